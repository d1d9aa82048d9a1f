* lsca_hold: LSCA_X1 keeps its state for a long time with VDD up and VDDL at 0 V

* SUPPLIES
* VDDL falls to 0 V between 50 us and 60 us and stays there until hold.
.param level=1 hold=20m
.csparam hold={hold}
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 PWL(0 {vddl} 50u {vddl} 60u 0)
Vload VDDLOAD 0 {vdd}

* STIMULUS
* A comes from a gate on VDDL, so it falls with VDDL. It sets the latch with an edge at 1 us.
Vedge EDGE 0 PULSE({1-level} {level} 1u 100p 100p 1 2)
Ba A 0 V = v(EDGE)*v(VDDL)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDDLOAD VSS HVINV_X1
Cload X 0 5f

* STARTING STATE
.ic v(xdut.q)={vdd*(1-level)} v(xdut.qb)={vdd*level}

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
* A HIGH
* The steps may grow to a hundredth of the hold, since nothing moves between the edges.
let stop = hold
let step = hold/100
tran 1n $&stop 0 $&step
let supply = vecmax(v(vdd))
meas tran high_low min v(x) from=40u to=$&stop
let high_held = high_low ge 0.9*supply
set high_held = $&high_held
set supply = $&supply

* A LOW
* Vectors of a run belong to its own plot, so its results pass on as variables.
alterparam level=0
reset
let stop = hold
let step = hold/100
tran 1n $&stop 0 $&step
meas tran low_high max v(x) from=40u to=$&stop
let held_long = $high_held and (low_high le 0.1*$supply)
print held_long
.endc
