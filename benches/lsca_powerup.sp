* lsca_powerup: LSCA_X1 powered up in either supply order with A held and no starting state

* SUPPLIES
* order is 0 for VDD first and 1 for VDDL first. Each supply ramps from 0 V in 10 us, and the second starts when
* the first is up, at 10 us. The load has a VDD of its own, so Vvdd carries the cell's current alone.
.param level=1 order=0
Vvss VSS 0 0
Vvdd VDD 0 PULSE(0 {vdd} {10u*order} 10u 10u 1 2)
Vvddl VDDL 0 PULSE(0 {vddl} {10u*(1-order)} 10u 10u 1 2)
Vload VDDLOAD 0 PULSE(0 {vdd} {10u*order} 10u 10u 1 2)

* STIMULUS
* A comes from a gate on VDDL, so it rises with VDDL and has no edge of its own.
Ba A 0 V = {level}*v(VDDL)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDDLOAD VSS HVINV_X1
Cload X 0 5f

* With the default tolerances some runs stopped with a time step too small at INB. The shunt of 1e15 ohm on
* every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
* EACH ORDER AND LEVEL
* X is read 100 us after the second supply is up. Vectors of a run belong to its own plot, so the results pass
* from run to run as variables.
set settled = 1
set vdd_na = 0
foreach order 0 1
  foreach level 1 0
    alterparam order=$order
    alterparam level=$level
    reset
    tran 1n 120u 0 100n
    * The run ends at 120 us, so the last point of each vector is the reading. No meas here, since signoff
    * would print a measure of every run as one figure.
    let supply = vecmax(v(vdd))
    let last = length(time) - 1
    let end_x = v(x)[last]
    let end_current = i(Vvdd)[last]
    let settled = $settled and (abs(end_x - $level*supply) le 0.1*supply)
    let vdd_na = -1e9*end_current
    let vdd_na = $vdd_na + (vdd_na - $vdd_na)*(vdd_na gt $vdd_na)
    set settled = $&settled
    set vdd_na = $&vdd_na
  end
end

let settled = $settled
let vdd_na = $vdd_na
print settled vdd_na
.endc
