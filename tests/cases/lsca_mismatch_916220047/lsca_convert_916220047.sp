* lsca_convert on the extracted LSCA_X1, mismatch sample 916220047, typical corner, VDDL = 0.45 V

* MODELS AND CONDITIONS
* The sample's draws are written into the netlist, so the kit's nominal sections serve.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.param vddl=0.45
.include devices.spice
.include cells_916220047.spice

* SUPPLIES
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* STIMULUS, RISING AT 1 US AND FALLING 50 US LATER, ONCE
Va A 0 PULSE(0 {vddl} 1u 100p 100p 50u 200u)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDD VSS HVINV_X1
Cload X 0 5f

* STARTING STATE
* The latch starts at the level of A, since the operating point of a bistable cell can be either state or neither.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Trapezoidal integration rings without damping at the 50 ns steps of the flat parts and puts microamperes on the supplies.
* With the default tolerances the energy of a slow write came out wrong by up to four times, and some runs
* stopped with a time step too small at INB. The shunt of 1e15 ohm on every node takes 3 fA at VDD.
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15

.control
tran 1n 101.2u 0 50n
let supply = vecmax(v(vdd))
let supply_low = vecmax(v(vddl))

* CONVERSION
* X is judged where it has settled, at the end of each half period, so a pulse or a dip of X that does not last
* is no conversion.
meas tran x_before_rise max v(x) from=0.5u to=1u
meas tran x_after_rise find v(x) at=51u
meas tran x_after_fall find v(x) at=101u
let ok = (x_before_rise le 0.1*supply) and (x_after_rise ge 0.9*supply) and (x_after_fall le 0.1*supply)
print ok

* CURRENT AT THE END OF EACH HALF PERIOD
* A cell that hangs between its states after an edge draws microamperes from VDD for as long as it hangs, with X
* at either level.
meas tran end_rise find i(Vvdd) at=50.99u
meas tran end_fall find i(Vvdd) at=100.99u
let end_na = -1e9*((end_rise lt end_fall)*end_rise + (end_rise ge end_fall)*end_fall)
print end_na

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
