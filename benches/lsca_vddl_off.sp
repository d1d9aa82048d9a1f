* lsca_vddl_off: LSCA_X1 with VDD up and VDDL at 0 V, after a VDDL collapse and after a VDD ramp

* SUPPLIES
* The load has a VDD of its own, so Vvdd carries the cell's current alone. ramp is 1 for the VDD ramp, when
* VDDL stays at 0 V, and 0 for the VDDL collapse, when VDD stays up.
.param level=1 ramp=0
Vvss VSS 0 0
Vvdd VDD 0 PWL(0 {vdd*(1-ramp)} 50u {vdd*(1-ramp)} 60u {vdd})
Vvddl VDDL 0 PWL(0 {vddl*(1-ramp)} 50u {vddl*(1-ramp)} 60u 0)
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
* The latch starts at the level that A has before its edge. Before the VDD ramp every node starts at 0 V.
.ic v(xdut.q)={vdd*(1-level)*(1-ramp)} v(xdut.qb)={vdd*level*(1-ramp)}

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
* VDDL COLLAPSE, A HIGH
tran 1n 100u 0 100n
let supply = vecmax(v(vdd))
meas tran high_low min v(x) from=40u to=100u
meas tran high_current find i(Vvdd) at=100u
let held = high_low ge 0.9*supply
let vdd_na = -1e9*high_current
set supply = $&supply
set held = $&held
set vdd_na = $&vdd_na

* VDDL COLLAPSE, A LOW
* Vectors of a run belong to its own plot, so its results pass on as variables.
alterparam level=0
reset
tran 1n 100u 0 100n
meas tran low_high max v(x) from=40u to=100u
meas tran low_current find i(Vvdd) at=100u
let held = $held and (low_high le 0.1*$supply)
let vdd_na = -1e9*low_current
let vdd_na = $vdd_na + (vdd_na - $vdd_na)*(vdd_na gt $vdd_na)
set held = $&held
set vdd_na = $&vdd_na

* VDD RAMP WITH VDDL AT 0 V
alterparam ramp=1
reset
tran 1n 100u 0 100n
meas tran ramp_current find i(Vvdd) at=100u
let held = $held
let vdd_na = -1e9*ramp_current
let vdd_na = $vdd_na + (vdd_na - $vdd_na)*(vdd_na gt $vdd_na)

print held vdd_na
.endc
