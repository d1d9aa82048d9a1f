* lsca_slow_edge: LSCA_X1 with slow edges of A, two full cycles

* SUPPLIES
* The load has a VDD of its own, so Vvdd carries the cell's current alone.
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vload VDDLOAD 0 {vdd}

* STIMULUS
* Each edge of A takes tr, and each level lasts 50 us from the start of its edge.
.param tr=10u
Va A 0 PULSE(0 {vddl} 1u {tr} {tr} {50u-tr} 100u)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDDLOAD VSS HVINV_X1
Cload X 0 5f

* STARTING STATE
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
tran 1n 200.99u 0 20n
let supply = vecmax(v(vdd))

* LEVELS AT THE END OF EACH HALF PERIOD
meas tran first_high find v(x) at=50.99u
meas tran first_low find v(x) at=100.99u
meas tran second_high find v(x) at=150.99u
meas tran second_low find v(x) at=200.99u
let levels = (first_high ge 0.9*supply) and (first_low le 0.1*supply) and (second_high ge 0.9*supply) and (second_low le 0.1*supply)

* CROSSINGS OF HALF VDD
* Every change of side between two time points counts once, so four edges of A must give exactly four.
let high = v(x) gt supply/2
let count = length(high)
let changes = abs(high[1,count-1] - high[0,count-2])
let crossings = floor(mean(changes)*length(changes) + 0.5)
let clean = levels and (crossings eq 4)
print crossings clean
.endc
