* lsca_idle: current that LSCA_X1 draws from VDD 40 us after each edge of A

* SUPPLIES
* The load has a VDD of its own, so Vvdd carries the cell's current alone.
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vload VDDLOAD 0 {vdd}

* STIMULUS, RISING AT 1 US AND FALLING 50 US LATER
Va A 0 PULSE(0 {vddl} 1u 100p 100p 50u 100u)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDDLOAD VSS HVINV_X1
Cload X 0 5f

* STARTING STATE
* The latch starts at the level of A, since the operating point of a bistable cell can be either state or neither.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
tran 1n 91.2u 0 50n

* REST CURRENT
meas tran after_rise find i(Vvdd) at=41u
meas tran after_fall find i(Vvdd) at=91u
let vdd_na = -1e9*((after_rise lt after_fall)*after_rise + (after_rise ge after_fall)*after_fall)
print vdd_na
.endc
