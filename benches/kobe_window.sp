* kobe_window: overlap of A and INB in the paper's circuit (run with lsca_schematic=benches/kobe_reference.spice)

* SUPPLIES
Vvss VSS 0 0
Vvdd VDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* STIMULUS, RISING AT 1 NS AND FALLING 1 US LATER
* The edges are those of lsca_convert. After the overlap MN1 goes on charging the node between the pair for
* hundreds of nanoseconds at low VDDL, which a microsecond takes in, and the leakage of the pair stays below an
* attocoulomb in it.
Va A 0 PULSE(0 {vddl} 1n 100p 100p 1u 2u)

* CELL AND LOAD
XDUT A X VDD VDDL VSS LSCA_X1
XLOAD X XLOADY VDD VSS HVINV_X1
Cload X 0 5f

* STARTING STATE
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* NODE REPLICAS
* VB and Q of the reference are copied here with their devices off and forced in 1 ns, so Vvb and Vq carry the
* charge of each node. VB falls from 1.5 V to 0.5 V across the threshold of MN5, and Q rises to VDD/2.
Vvb VB 0 PWL(0 1.5 2n 1.5 3n 0.5)
XMP3 VB VBGATE VBGATE VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN4 VB VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN5 VDD VB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Vvbgate VBGATE 0 1.5
Vq Q 0 PWL(0 0 2n 0 3n {vdd/2})
XMP5 Q VDD VDD VDD sg13_hv_pmos w=2.4u l=0.45u ng=2
XMN5Q Q VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMNQB VSS Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPQB VDD Q VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1

.options method=gear reltol=1e-4 chgtol=1e-16

.control
save all @n.xdut.xmn1.nsg13_hv_nmos[ids] i(Vvb) i(Vq)
tran 1p 2.001u 0 50p
let half = vecmax(v(vddl))/2

* CROSSINGS
* Both inputs stand above VDDL/2 from the rise of A to the fall of INB, and from the rise of INB to the fall of
* A. A negative window is an edge with no overlap at that level.
meas tran a_rise when v(a)=$&half rise=1
meas tran inb_fall when v(xdut.inb)=$&half fall=1
meas tran a_fall when v(a)=$&half fall=1
meas tran inb_rise when v(xdut.inb)=$&half rise=1
let window_rise_ps = (inb_fall - a_rise)*1e12
let window_fall_ps = (a_fall - inb_rise)*1e12
print window_rise_ps window_fall_ps

* PAIR CHARGE
* The channel current of MN1 is the charge taken from D. meas integ is not used because it gives a wrong charge
* in ngspice-45 when its window starts between time points.
let pair_charge = integ(@n.xdut.xmn1.nsg13_hv_nmos[ids])
meas tran rise_start find pair_charge at=$&a_rise
meas tran rise_end find pair_charge at=$&inb_fall
meas tran fall_start find pair_charge at=$&inb_rise
meas tran fall_end find pair_charge at=$&a_fall
meas tran edge_start find pair_charge at=0.99n
meas tran edge_middle find pair_charge at=1.0009u
meas tran edge_end find pair_charge at=2.0009u
let window_rise_fc = (window_rise_ps gt 0)*(rise_end - rise_start)*1e15
let window_fall_fc = (window_fall_ps gt 0)*(fall_end - fall_start)*1e15
let edge_rise_fc = (edge_middle - edge_start)*1e15
let edge_fall_fc = (edge_end - edge_middle)*1e15
print window_rise_fc window_fall_fc edge_rise_fc edge_fall_fc
meas tran peak_rise max @n.xdut.xmn1.nsg13_hv_nmos[ids] from=1n to=1.0009u
meas tran peak_fall max @n.xdut.xmn1.nsg13_hv_nmos[ids] from=1.0009u to=2.0009u
let peak_rise_na = peak_rise*1e9
let peak_fall_na = peak_fall*1e9
print peak_rise_na peak_fall_na

* MIRROR GATE
* The charge that the pair takes from D lowers the gate of the mirrors, and their current grows with that step.
meas tran d_rest find v(xdut.d) at=0.99n
meas tran d_low min v(xdut.d) from=1n to=1.0009u
let d_step_mv = (d_rest - d_low)*1e3
print d_step_mv

* NODE CHARGES
let vb_charge = integ(i(Vvb))
let q_charge = integ(i(Vq))
meas tran vb_start find vb_charge at=2n
meas tran vb_end find vb_charge at=3n
meas tran q_start find q_charge at=2n
meas tran q_end find q_charge at=3n
let vb_fc = abs(vb_end - vb_start)*1e15
let q_fc = abs(q_end - q_start)*1e15
print vb_fc q_fc
.endc
