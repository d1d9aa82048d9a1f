* lsca_startup: LSCA_X1 leaves a wrong latch state with A held at either level

* SUPPLIES
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* STIMULUS
* A is held at level times VDDL, and the latch starts at the other level.
.param level=1
Va A 0 {level*vddl}

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDD VSS HVINV_X1
Cload X 0 5f

* WRONG STATE
* The operating point holds the latch nodes here, and the transient lets them go.
.ic v(xdut.q)={vdd*(1-level)} v(xdut.qb)={vdd*level}

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
* A HIGH
tran 1n 100u 0 100n
let supply = vecmax(v(vdd))
meas tran high_start find v(x) at=0
meas tran high_end find v(x) at=100u
let high_settled = (high_start le 0.1*supply) and (high_end ge 0.9*supply)
set high_settled = $&high_settled
set supply = $&supply

* A LOW
* Vectors of the first run belong to its own plot, so its results pass on as variables.
alterparam level=0
reset
tran 1n 100u 0 100n
meas tran low_start find v(x) at=0
meas tran low_end find v(x) at=100u
let low_settled = (low_start ge 0.9*$supply) and (low_end le 0.1*$supply)

let settled = $high_settled and low_settled
print settled
.endc
