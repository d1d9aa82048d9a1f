* lsca_upset: LSCA_X1 leaves a state with Q and QB both high and SET and RESET both low, with A held at either level

* SUPPLIES
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* STIMULUS
.param level=1
Va A 0 {level*vddl}

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDD VSS HVINV_X1
Cload X 0 5f

* UPSET STATE
* Neither side of the latch low and neither first-stage node written, as an upset may leave them. The operating
* point holds these nodes here, and the transient lets them go.
.ic v(xdut.q)={vdd} v(xdut.qb)={vdd} v(xdut.set)=0 v(xdut.reset)=0

.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
* A HIGH, THEN A LOW
* X is read at the end of each run. No meas here, since signoff would print a measure of both runs as one figure.
set settled = 1
foreach level 1 0
  alterparam level=$level
  reset
  tran 1n 100u 0 100n
  let supply = vecmax(v(vdd))
  let end_x = v(x)[length(time) - 1]
  let settled = $settled and (abs(end_x - $level*supply) le 0.1*supply)
  set settled = $&settled
end

let settled = $settled
print settled
.endc
