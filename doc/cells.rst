Cells
=====

Every cell is drawn by ``python -m relevo.build`` from its schematic under ``cells/`` on the row template of
``doc/template.rst``. The layout code reads the device list and sizes from the schematic (LSCA_X1's refuses a schematic that
differs from its table of what it draws), places and wires
the devices, and signoff's lvs checks the wiring. The areas below are signoff's lvs figures
(``CELL.area_um2``) from ``signoff run signoff/relevo.toml``.

.. table:: Cells of the thick-oxide row

   ========  ==============================  =====  ===========
   Cell      Function                        Sites  Area (um2)
   ========  ==============================  =====  ===========
   HVINV_X1  Y = !A                          3      7.86
   HVINV_X4  Y = !A                          9      23.59
   HVBUF_X2  X = A                           7      18.35
   HVTIEHI   L_HI = 1                        3      7.86
   HVTIELO   L_LO = 0                        3      7.86
   HVTAP     n-well and substrate ties       2      5.24
   HVFILL1   fill                            1      2.62
   HVFILL2   fill                            2      5.24
   HVFILL4   fill                            4      10.48
   LSXC_X1   X = A, A from the VDDL domain   10     26.21
   LSCA_X1   X = A, A from the VDDL domain,  27     70.76
             current amplified
   ========  ==============================  =====  ===========

HVINV_X1
--------

HVINV_X1 is one sg13_hv_nmos of 1.0/0.45 um and one sg13_hv_pmos of 1.43/0.45 um, each a single finger. The
pMOS fills the pMOS band of the template, because an sg13_hv_pmos carries well under half the current of an
sg13_hv_nmos of the same width. The input A is a Metal1 pin over the Metal2 track at x = 0.48 um and the
Metal1 track at y = 2.52 um. Y covers the Metal2 track at x = 0.96 um.

HVINV_X4 and HVBUF_X2
---------------------

The stronger HV cells repeat the devices of HVINV_X1 in fingers, so a drive of Xn is n times its current at
equal load. The generator takes any finger count (``tests/test_hv_cells.py`` builds one, two and four), and
refuses an nMOS finger over 1.69 um, which would reach the poly bar that joins the gates. HVINV_X4 has four nMOS fingers of 1.0 um and four pMOS fingers of 1.43 um on one poly line each,
with sources at both ends and in the middle, in nine sites. HVBUF_X2 is an HVINV_X1 stage driving AN, on the
left, and an output stage of two such fingers, on the right, in seven sites. AN crosses the gap between the
bands in Metal1 to a contact on the first output gate, above the pins. Both cells wire in Metal1 alone.

The typical Liberty bears the drive out. Between loads of 50 fF and 200 fF at an input transition of 0.08 ns
the delay grows by 5.60 ns/pF (rise) and 3.19 ns/pF (fall) in HVINV_X1, by 1.41 and 0.80 in HVINV_X4 and by
2.81 and 1.61 in HVBUF_X2, ratios of 3.97 and 3.99 for four fingers and 1.99 and 1.98 for two.

.. table:: Metal1 pins of the new HV cells and the track crossings they hold

   ========  ====  ===============  ==========
   Cell      Pin   x (um)           y (um)
   ========  ====  ===============  ==========
   HVINV_X4  A     0.48             2.52
   HVINV_X4  Y     1.44 to 2.40     2.94
   HVBUF_X2  A     0.96 and 1.44    2.52
   HVBUF_X2  X     1.92 and 2.40    2.52
   HVTIEHI   L_HI  0.96             2.94
   HVTIELO   L_LO  0.96             2.52
   ========  ====  ===============  ==========

HVTIEHI and HVTIELO
-------------------

A tie cell gives a constant to an HV input without tying that gate to a rail. In HVTIEHI a diode-connected
sg13_hv_nmos of 0.5 um holds the gate of a 1.0 um sg13_hv_pmos near VSS, and the pMOS drives L_HI to VDD.
HVTIELO is the mirror, a 0.5 um pMOS diode holding the gate of a 1.0 um nMOS near VDD. The output is always a
drain, so the input it feeds never sees a rail through a gate. Neither cell copies the kit's sg13g2_tiehi or
sg13g2_tielo, which use four sg13_lv devices each.

Once a tie cell has settled, no device has a drain-source voltage, and the thick gate oxide of the output
device carries VDD with no current that the models show. The DC leakage is then at the resolution of
ngspice's operating point, a few 1e-17 W either side of zero. For tie cells alone the characteriser reads a
DC power within 1 fW of zero as zero and refuses a more negative one. After power-up the diode node settles
in subthreshold. In ``tests/test_models.py`` the supply power of a tie cell is still about 0.2 pW 1 ms after
VDD rises and 0.02 pW after 10 ms at the typical corner, falling towards the Liberty's figure, after ramps of
1 ns, 1 us and 1 ms at both corners and at the slow corner at -40 C. The models hold no n-well junction, so
the leakage of the well itself to the substrate is not in these figures.

HVTAP
-----

HVTAP ties the n-well to VDD and the substrate to VSS under the rails, two contacts each, on the site grid
so that the ties of taps in facing rows coincide or clear each other. It is two sites wide, so that the pSD
of its substrate tie meets the least pSD area. The block places it at each row end and at most every 36 um.

HVFILL1, HVFILL2 and HVFILL4
----------------------------

The fill cells carry the rails, wells, implants, ThickGateOx and DigiBnd of the row and nothing else, in one,
two and four sites. The block's filler placement takes the widest that fits each gap.

LSXC_X1
-------

LSXC_X1 is the conventional cross-coupled level shifter (X = A, with A from the VDDL domain). An sg13_lv
inverter on VDDL makes AN from A. The sg13_hv_nmos pull-downs XMN1 (gate A) and XMN2 (gate AN) fight the
cross-coupled sg13_hv_pmos pull-ups XMP1 and XMP2, and an HV inverter on N1 drives X. The schematic is
``cells/LSXC_X1.spice``.

We sized it as a fair library cell and not as a weak reference.

- Each pull-down has two fingers of 0.92 um, the widest finger that the nMOS band above the VDDL zone
  holds, so 1.84 um in all against the 1.9 um of the kit's ``sg13g2_LevelUp``.
- Each pull-up is a single finger of 0.30 um, the narrowest that the template allows and the same width as
  the kit's pull-ups. The pull-down then wins at the slow corner with VDDL well below 1.08 V.
- The output inverter is an X1 stage of 0.92/0.45 um and 1.43/0.45 um. The nMOS is 0.92 um and not the
  1.0 um of HVINV_X1 for the same finger limit.
- The sg13_lv inverter is one nMOS and one pMOS finger of 0.26 um, the finger width of the VDDL zone. A
  second pMOS finger would need a second VDDL contact beyond AN, and the zone of a ten-site cell has no
  room for it. The inverter only drives the gates of XMN2, and the sweep below found the same lowest VDDL
  with one pMOS finger as with two (0.80 V and 0.74 V). The falling delay at the corner's VDDL grew from
  0.48 ns to 0.53 ns at the typical corner.

The cell uses five HV nMOS fingers, three HV pMOS fingers and two sg13_lv fingers in ten sites. All five
nMOS fingers stand over the VDDL zone, where the band holds 0.92 um. The cross-coupling needs one crossing,
which N1 makes in Metal2 over the gap between the nMOS and pMOS bands. The inner nMOS sources join the outer
one in Metal2 above the zone and reach VSS in Metal1, because Metal2 at the VSS edge is kept for the VDDL
via of a flipped neighbour.

.. table:: LSXC_X1 devices (W is the total of all fingers)

   ======  ============  ======  ======  ==  =====  ====  ======  ======
   Device  Model         W (um)  L (um)  ng  Drain  Gate  Source  Bulk
   ======  ============  ======  ======  ==  =====  ====  ======  ======
   XMNA    sg13_lv_nmos  0.26    0.13    1   AN     A     VSS     VSS
   XMPA    sg13_lv_pmos  0.26    0.13    1   AN     A     VDDL    VDDL
   XMN1    sg13_hv_nmos  1.84    0.45    2   N1     A     VSS     VSS
   XMN2    sg13_hv_nmos  1.84    0.45    2   N2     AN    VSS     VSS
   XMP1    sg13_hv_pmos  0.30    0.45    1   N1     N2    VDD     VDD
   XMP2    sg13_hv_pmos  0.30    0.45    1   N2     N1    VDD     VDD
   XMNX    sg13_hv_nmos  0.92    0.45    1   X      N1    VSS     VSS
   XMPX    sg13_hv_pmos  1.43    0.45    1   X      N1    VDD     VDD
   ======  ============  ======  ======  ==  =====  ====  ======  ======

Bench
~~~~~

The bench ``benches/lsxc_convert.sp`` loads X with the input of HVINV_X1 and 5 fF, and drives A with one
rising and one falling edge of 100 ps, 50 us apart. ``ok`` is 1 when X starts below 10 % of VDD, stands above
90 % of VDD at the end of the half period after the rising edge and below 10 % of VDD at the end of the half
period after the falling edge, so a pulse of X that does not stay is no conversion. The start condition
is there because at low VDDL the operating point can leave the latch the wrong way round. The delays run
from 50 % of A to the first 50 % crossing of X after that edge, and they are measured only when ``ok`` is 1, so a failed edge never leaves a
failed measure. ``energy_pj`` is the energy drawn from VDD and VDDL over each edge and the rest of its half
period, less the rest power at the end of that half period over the same time, averaged over the two edges.
It includes the switching energy of the load inverter itself, which was about 0.024 pJ of 0.222 pJ at the
typical corner in a schematic run with the load on a supply of its own.

The deck uses Gear integration. With the trapezoidal rule the 50 ns steps of the flat parts ring without
damping and put a few microamperes on the supplies, which spoils the rest power.

Results
~~~~~~~

The figures below are pre-layout, on the schematic, from ``python3 benches/lsxc_sweep.py``. It runs
``signoff sim signoff/relevo.toml lsxc_convert --schematic --corner C --at vddl=V`` on a grid of 20 mV steps
from each corner's VDDL downwards and stops at the first VDDL that fails. The delays and energy are at the
corner's own VDDL.

.. table:: LSXC_X1 on the schematic

   =====================  ========  =======  =======  =========  =================
   Corner                 VDDL (V)  rise_ns  fall_ns  energy_pj  Lowest VDDL (V)
   =====================  ========  =======  =======  =========  =================
   typ_1p20V_3p30V_25C    1.20      0.389    0.533    0.222      0.80
   slow_1p08V_3p00V_125C  1.08      0.856    1.024    0.193      0.74
   =====================  ========  =======  =======  =========  =================

The first failing VDDL was 0.78 V at the typical corner and 0.72 V at the slow corner, where the falling
edge of X does not complete within 50 us. The cell converts well below the corner's VDDL, but only by a long
fight near its limit. At the lowest converting VDDL the delays are 16 us and 46 us at the typical corner and
9.2 us and 32 us at the slow corner, and the energy per transition is about 2.0 nJ and 0.63 nJ. These
limits match those of the kit's ``sg13g2_LevelUp`` in a first schematic run (0.80 V and 0.75 V).

After extraction, signoff runs the same bench on the netlist that ``signoff extract`` writes. The run
``signoff sim signoff/relevo.toml lsxc_convert --corner C`` gave:

.. table:: LSXC_X1 after extraction, at the corner's VDDL

   =====================  ========  ==  =======  =======  =========
   Corner                 VDDL (V)  ok  rise_ns  fall_ns  energy_pj
   =====================  ========  ==  =======  =======  =========
   typ_1p20V_3p30V_25C    1.20      1   0.385    0.528    0.220
   slow_1p08V_3p00V_125C  1.08      1   0.882    0.995    0.195
   =====================  ========  ==  =======  =======  =========

The locked row ``lsxc_converts`` is met at both corners in ``signoff run``.

LSCA_X1
-------

LSCA_X1 is the current-amplified level shifter (X = A, with A from the VDDL domain), which keeps converting
far below the VDDL at which LSXC_X1 stops. ``doc/lsca.rst`` gives its circuit, benches, layout and results.
It takes 27 sites (70.76 um2) against the 50 um2 budget of the plan, and ``signoff/pending`` holds that row.
Its internal nets run on Metal2 columns and Metal3 tracks, which the LEF lists as obstructions. A is a Metal1
pin over the Metal2 track at x = 0.48 um and the Metal1 track at y = 0.84 um. X is a Metal1 pin beside the
drain of MPX over the Metal1 track at y = 4.20 um and the Metal2 track at x = 12.48 um, with the Metal2 column
that lands on it.

Liberty and Verilog models
--------------------------

``make models`` characterises every cell with a signal pin on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), in ngspice with the kit's corner models, and writes one Liberty file a
corner under ``lib/`` (``relevo_typ_1p20V_3p30V_25C.lib`` and ``relevo_slow_1p08V_3p00V_125C.lib``). The
characteriser is ``relevo/characterise.py`` and the writer ``relevo/liberty.py``.

- One ngspice process runs all points of a cell at a corner, one thread, looping with ``alterparam`` and
  ``reset`` so that the models load once. The runs go in parallel, one folder each under ``build/char``.
  The cell is connected by the port order of the extracted subcircuit.
- Each point is two transients, one for each direction of A. Each starts from the DC state with A at its
  first level and has one input edge, a straight ramp from rail to rail, so a transition of t takes t / 0.6.
  The output is loaded by a capacitor only, and the time step is at most 20 ps and half the transition.
- Delays are taken at 50 % of each pin's own swing, and transitions from 20 % to 80 %, as in the kit's
  Liberty. Inputs of LSXC_X1 and LSCA_X1 swing to VDDL, inputs of HV cells to VDD. A point fails unless the
  output starts within 2 % of one rail and ends within 2 % of the other, 20 ns (25 ns for LSCA_X1) after the
  input ramp.
- The tables are 7 by 7, input transition by output load. The transition index of a VDDL input is the
  kit's (0.0186 ns to 2.51 ns). HV inputs take 0.003 ns to 4.0 ns, which covers every transition that an
  HV output gives from 1 fF up to its ``max_capacitance`` of 0.2 pF (``tests/test_models.py``). The
  fastest is HVINV_X4 at 1 fF, 6.1 ps at the typical corner, and about 4.5 ps at 3.6 V and -40 C with the
  fast models in a review run, which leaves room for the fast corner of Release 2.
- Internal energy is the energy drawn from VDD and VDDL over the edge's window, less the leakage of the
  state it leads to and C·VDD² of the load on a rising output. The supply current of LSCA_X1 decays slowly
  after an edge (about 0.5 uW at the window's end, 6 % of the edge's energy after it), so to each window the
  tail of the same edge is added, taken from a 10 ms run of that edge against the power at its end.
- Input capacitance is the charge from the input source over the swing, at a transition of 0.33 ns (VDDL
  inputs) or 0.2 ns (HV inputs) and a load of 25 fF.
- Leakage of an input state is the power from every source, the input's own source included, which carries
  the gate leakage of the sg13_lv input stage, 1 % of the run before the end of the 10 ms run whose edge
  leads to that state. That run starts with the supplies and the input at 0 V, ramps them up together in
  10 us, and makes its edge 90 us later, so the state follows from a power-up and one edge. A DC operating
  point does not serve, because the extracted LSCA_X1 has two stable states for each level of A that differ in the
  bias of its current mirror (node D at 3.21 V or 3.05 V at the typical corner with A low), not in the latch,
  and draw 35.6 pW or 863 pW with A low. ngspice's operating point with A low lay between them at 608 pW,
  and an edge from it led into the second state. In review runs a power-up and one edge led to the first state at both corners, and four edges
  from the second kept to the second. In the run that changed the method, the other cells' leakage moved
  by 0.02 % at most.
- Each pin carries ``related_power_pin`` and ``related_ground_pin`` from ``relevo/cells/pins.py``, the
  pin table that the block's domain check reads too. The shifters carry ``is_level_shifter``,
  ``level_shifter_type LH``, ``level_shifter_data_pin`` and ``input_signal_level VDDL`` on A and
  ``std_cell_main_rail`` on VDD, as the lpflow_lsbuf cells of sky130_fd_sc_hd do.
- Both shifters are ``dont_use``. They share function, pins and supplies, so OpenSTA takes them for
  equivalent, and a timing repair would swap LSCA_X1 for the faster LSXC_X1, which stops converting below
  about 0.8 V (design review R7-1). A design instantiates them by name.
- The input voltage range is what the locked rows sign off: 1.08 V to 1.2 V for LSXC_X1 (``lsxc_converts``
  at the two corners) and 0.6 V to 1.2 V for LSCA_X1 (``lsca_converts_cold`` at -40 C). At 25 C and 125 C
  LSCA_X1 also holds ``lsca_converts_low`` at 0.45 V. The output range is 3.0 V to 3.3 V. No fast corner is
  built, so nothing above the typical supplies is claimed.
- ``power_down_function`` is ``!VDD + !VDDL + VSS`` on LSXC_X1.X and ``!VDD + VSS`` on LSCA_X1.X, which
  keeps its level with VDDL off at the typical and slow corners (``lsca_holds_without_vddl``). With fast nMOS
  at 125 C the hold fails, and X loses its level and then toggles while VDDL stays off. HVTAP and the fill
  cells have area and pg_pins only. A tie cell has its output's function (``"1"`` or ``"0"``), related
  supplies and DC leakage, from one operating point a corner, and no arc.

The Verilog models take their ``specify`` delays from the typical Liberty at a transition of 0.174 ns
(VDDL inputs) or 0.08 ns (HV inputs) and a load of 12 fF, and say so in their first line. ``make block-sim``
and the routed testbench compile them with ``-gspecify`` and require every output to hold for 10 ps after an
input change. signoff's liberty and arcs checks simulate the tables again at both corners. It does not
compare a pin's related supply with the devices on it, so ``make supplies`` (``python -m relevo.supplies``)
checks that every input's gates and every output's drains sit in the wells of the pin's related supplies,
that no input related to VDD gates an sg13_lv device, and that pg_pins, voltage names and
``input_signal_level`` agree.

In the run of ``make update-views`` that wrote ``lib/``, on the 8-core build machine with no other
simulation running, the characterisation took ten ngspice runs of 100 transients each and four runs of one
DC point for the tie cells. At the typical and the slow corner LSCA_X1 took 107 s and 80 s, HVINV_X4 29 s
and 29 s, HVBUF_X2 23 s and 24 s, LSXC_X1 19 s and 19 s and HVINV_X1 9.5 s and 9.2 s, so the stage ended in
109 s. The characteriser prints the time that these runs would take on 2 and 8 cores, here 176 s and 107 s.
``.ci/run`` prints the stage time of its own machine.

The tables below are read from the Liberty files that this run wrote, at a transition of 0.174 ns (VDDL
inputs) or 0.08 ns (HV inputs) and a load of 12 fF. Energy is the internal energy of a rising and a falling
output together. Leakage is the mean of the two input states.

.. table:: HVINV_X1, A to Y

   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise       Fall       Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns)  slew (ns)                          (pW)
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   typ_1p20V_3p30V_25C    7.86   0.114    0.072    0.111      0.063      32.2         5.05       0.47
   slow_1p08V_3p00V_125C  7.86   0.163    0.098    0.175      0.087      25.7         4.84       52.7
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======

.. table:: HVINV_X4, A to Y

   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise       Fall       Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns)  slew (ns)                          (pW)
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   typ_1p20V_3p30V_25C    23.59  0.060    0.034    0.042      0.031      104.2        19.52      1.84
   slow_1p08V_3p00V_125C  23.59  0.077    0.050    0.058      0.037      72.0         18.67      209
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======

.. table:: HVBUF_X2, A to X

   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise       Fall       Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns)  slew (ns)                          (pW)
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   typ_1p20V_3p30V_25C    18.35  0.132    0.150    0.062      0.048      193.7        5.51       1.39
   slow_1p08V_3p00V_125C  18.35  0.188    0.217    0.098      0.072      153.7        5.30       157
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======

HVTIEHI and HVTIELO have a leakage of 0 pW in both Liberty files.

.. table:: LSXC_X1, A to X

   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise       Fall       Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns)  slew (ns)                          (pW)
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   typ_1p20V_3p30V_25C    26.21  0.482    0.610    0.132      0.108      285.1        5.91       13.9
   slow_1p08V_3p00V_125C  26.21  1.068    1.199    0.229      0.168      284.7        5.65       187
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======

.. table:: LSCA_X1, A to X

   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise       Fall       Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns)  slew (ns)                          (pW)
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======
   typ_1p20V_3p30V_25C    70.76  1.528    3.058    0.145      0.380      1801         3.42       65.0
   slow_1p08V_3p00V_125C  70.76  2.597    5.294    0.228      0.588      1445         3.34       1138
   =====================  =====  =======  =======  =========  =========  ===========  =========  =======

signoff's arcs check compares the sum of the rise and fall energies at one point with its own simulation:
in the run of ``signoff run signoff/relevo.toml`` on these files, LSCA_X1 gave 1835 fJ against signoff's
1660 fJ at the typical corner and 1471 fJ against 1299 fJ at the slow corner, within its factor of 1.35. Our figure
holds the tail of each edge out to 10 ms, about 0.06 pJ an edge at the typical corner and 0.07 pJ at the
slow corner. We did not find out which window signoff's figure takes. The other cells agree within 0.2 %.

Four kinds of figure were compared with a second calculation: the delays, the rise and fall energies, the
leakage of the tie cells and the input capacitance. ``tests/test_models.py`` simulates one table point of
every logic cell again in decks of its own with ngspice's own measures, each edge from the DC state and
followed for 50 us, and requires the delays within 2 % and the rise and fall energies within 5 % (or 2 fJ)
of the typical Liberty. The rise and fall energies matter there, since signoff compares only their sum. On
the Liberty that ``lib/`` holds, LSCA_X1's energies at 0.33 ns and 0.2 pF came out 2.6 % and 2.0 % below
the table, and the other cells' within 1.2 % or 0.8 fJ. For the tie
cells, which signoff does not simulate, the same file powers VDD up and requires the output at its rail
and the supply power within 0.1 pW of the Liberty's leakage after 10 ms. The input capacitance of HVINV_X1
agrees with a hand estimate. The kit's models give the thick oxide
7.43 nm in the nMOS and 6.95 nm in the pMOS, or 4.65 fF/um2 and 4.97 fF/um2, so gates of 1.0 um and
1.43 um by 0.45 um hold 2.09 fF and 3.20 fF, 5.3 fF in all against 5.05 fF in the typical Liberty.

Beside the kit's cells
----------------------

``python -m relevo.kitcompare`` sets each cell of our row beside the nearest cell of the kit's
sg13g2_stdcell library. HVINV_X1 and HVINV_X4 stand beside sg13g2_inv_1 and sg13g2_inv_4, HVBUF_X2 beside
sg13g2_buf_2, HVTIEHI and HVTIELO beside sg13g2_tiehi and sg13g2_tielo, and HVFILL1, HVFILL2 and HVFILL4
beside sg13g2_fill_1, sg13g2_fill_2 and sg13g2_fill_4. Our figures are read from our typical Liberty and
the kit's from its own typical Liberty, ``sg13g2_stdcell_typ_1p20V_25C``.

- Delay is cell_rise and cell_fall, and energy is rise_power and fall_power of the output's internal power.
  Rise and fall name the output's edge. Each is taken at one input transition and one load, given in the
  table's title.
- Values between grid points are interpolated bilinearly in each table's own index_1 (input transition)
  and index_2 (load), as STA tools read Liberty. A point outside a table's index is never extrapolated. It
  stops the script, as a missing cell, table or attribute does.
- Energy is per transition, in pJ. Neither Liberty gives a unit for internal power, which STA tools take
  as capacitive_load_unit times voltage_unit squared (1 pF and 1 V in both files). Neither header says
  whether the load's C·VDD² is included. Our characterisation takes it off (see Liberty and Verilog models
  above), and the kit's tables leave it out too. The rise_power and fall_power of sg13g2_inv_1 stay below
  11 fJ over the whole table, while C·VDD² of its largest load of 0.3 pF is 432 fJ.
- Leakage is cell_leakage_power in pW, which both libraries give as the mean over the input states.
- Tie and fill cells have no timing, so their delay and energy read "none".

The supplies differ. Our cells are sg13_hv devices on VDD 3.3 V and the kit's are sg13_lv devices on
1.2 V, and each library is read at its own nominal supply. Area and leakage are the main comparison.
Energy per transition scales about with the square of the supply, and the note below the table gives the
factor between the two. Each delay is measured on its own cell's swing, so a delay at our 3.3 V swing is
not a like-for-like speed figure against a 1.2 V cell. In our Liberty the fall energy of HVINV_X1 and
HVINV_X4 is below zero at fast input edges, so the sum of rise and fall energy is the figure to set beside
the kit's.

In the table below, written from the Liberty of the run above, the thick-oxide row pays 1.1 to 2.2 times the
kit's area for the same function, most for the strong cells, whose 0.45 um gates and wider fingers set the
pitch. In return its leakage at 25 C is 130 to 140 times lower in the logic cells, and the leakage of the tie
cells is below the resolution of the operating point, against the 58 pW of the kit's.

.. include:: runs/kit_comparison.rst
