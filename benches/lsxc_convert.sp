* lsxc_convert: LSXC_X1 converts one rising and one falling edge of A

* SUPPLIES
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* STIMULUS, RISING AT 1 US AND FALLING 50 US LATER
Va A 0 PULSE(0 {vddl} 1u 100p 100p 50u 100u)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSXC_X1
XLOAD X XLOADY VDD VSS HVINV_X1
Cload X 0 5f

* Trapezoidal integration rings without damping at the 50 ns steps of the flat parts and puts microamperes on the supplies.
.options method=gear

.control
tran 1n 101.2u 0 50n
let supply = vecmax(v(vdd))
let supply_low = vecmax(v(vddl))

* CONVERSION
* X must stay low over the last half of the settling time, since at a low VDDL the operating point can settle with
* the latch the wrong way round. After each edge X is judged where it has settled, at the end of the half period,
* so a pulse or a dip of X that does not last is no conversion.
meas tran x_before_rise max v(x) from=0.5u to=1u
meas tran x_after_rise find v(x) at=51u
meas tran x_after_fall find v(x) at=101u
let ok = (x_before_rise le 0.1*supply) and (x_after_rise ge 0.9*supply) and (x_after_fall le 0.1*supply)
print ok

* DELAYS
* The crossings are measured only after a conversion, so a failed edge leaves no failed measure behind. Each
* crossing of X is counted from the start of the edge of A, so a move of X while it settles is not taken for it.
if ok
  let half = supply/2
  let half_low = supply_low/2
  meas tran rise_s trig v(a) val=$&half_low rise=1 targ v(x) val=$&half rise=1 td=1u
  meas tran fall_s trig v(a) val=$&half_low fall=1 targ v(x) val=$&half fall=1 td=51.0001u
  let rise_ns = rise_s*1e9
  let fall_ns = fall_s*1e9
  print rise_ns fall_ns
end

* ENERGY PER TRANSITION
* Each edge is given its whole half period, so a slow edge at low VDDL is counted to its end, and the leakage
* over it is the rest power at the end of that half period. meas integ is not used because it gives a wrong
* charge in ngspice-45 when its window starts between time points.
let supply_power = -v(vdd)*i(Vvdd) - v(vddl)*i(Vvddl)
let supply_energy = integ(supply_power)
meas tran cycle_start find supply_energy at=0.99u
meas tran cycle_end find supply_energy at=100.99u
meas tran rest_high find supply_power at=50.99u
meas tran rest_low find supply_power at=100.99u
let energy_pj = (cycle_end - cycle_start - 50e-6*(rest_high + rest_low))/2*1e12
print energy_pj
.endc
