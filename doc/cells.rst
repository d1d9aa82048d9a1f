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
   HVTAP     n-well and substrate ties       2      5.24
   HVFILL1   fill                            1      2.62
   LSXC_X1   X = A, A from the VDDL domain   10     26.21
   LSCA_X1   X = A, A from the VDDL domain,  33     86.49
             current amplified
   ========  ==============================  =====  ===========

HVINV_X1
--------

HVINV_X1 is one sg13_hv_nmos of 1.0/0.45 um and one sg13_hv_pmos of 1.43/0.45 um, each a single finger. The
pMOS fills the pMOS band of the template, because an sg13_hv_pmos carries well under half the current of an
sg13_hv_nmos of the same width. The input A is a Metal1 pin over the Metal2 track at x = 0.48 um and the
Metal1 track at y = 2.52 um. Y covers the Metal2 track at x = 0.96 um.

HVTAP
-----

HVTAP ties the n-well to VDD and the substrate to VSS under the rails, two contacts each, on the site grid
so that the ties of taps in facing rows coincide or clear each other. It is two sites wide, so that the pSD
of its substrate tie meets the least pSD area. The block places it at each row end and at most every 36 um.

HVFILL1
-------

HVFILL1 carries the rails, wells, implants, ThickGateOx and DigiBnd of the row and nothing else.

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
It takes 33 sites against the 50 um2 budget of the plan, and ``signoff/pending`` holds that row. Its
internal nets run on Metal3 tracks, which the LEF lists as obstructions. A is a Metal1 pin over the Metal2
track at x = 0.48 um and the Metal1 track at y = 0.84 um, and X covers the Metal2 track at x = 11.04 um.

Liberty and Verilog models
--------------------------

``make models`` characterises every cell with a signal pin on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), in ngspice with the kit's corner models, and writes one Liberty file a
corner under ``lib/`` (``relevo_typ_1p20V_3p30V_25C.lib`` and ``relevo_slow_1p08V_3p00V_125C.lib``). The
characteriser is ``relevo/characterise.py`` and the writer ``relevo/liberty.py``.

- One ngspice process runs all points of a cell at a corner, one thread, looping with ``alterparam`` and
  ``reset`` so that the models load once. The runs go in parallel, one folder each under ``build/char``.
- Each point is a transient in which A rises to set the state, falls and rises again. The output is loaded
  by a capacitor only. The input is a straight ramp from rail to rail, so a transition of t takes t / 0.6.
- Delays are taken at 50 % of each pin's own swing, and transitions from 20 % to 80 %, as in the kit's
  Liberty. Inputs of LSXC_X1 and LSCA_X1 swing to VDDL, inputs of HV cells to VDD.
- The tables are 7 by 7, input transition by output load. The transition index of a VDDL input is the
  kit's (0.0186 ns to 2.51 ns). HV inputs take 0.05 ns to 5.6 ns, so that an HV output at its
  ``max_capacitance`` of 0.2 pF still drives an HV input inside its table (``tests/test_models.py``).
- Internal energy is the charge drawn from VDD and VDDL over the edge and 20 ns to 25 ns of settling,
  times each supply, less the rest power at the window's end over the window, less C·VDD² of the load on
  a rising output. Input capacitance is the charge from the input source over the swing, at a transition
  of 0.33 ns (VDDL inputs) or 0.7 ns (HV inputs) and a load of 25 fF. Leakage is the power from both
  supplies 1 ms after each input state is set, which lets the slow tail of LSCA_X1's current settle.
- Each pin carries ``related_power_pin`` and ``related_ground_pin`` from ``relevo/cells/pins.py``, the
  pin table that the block's domain check reads too. The shifters carry ``is_level_shifter``,
  ``level_shifter_type LH``, ``level_shifter_data_pin`` and ``input_signal_level VDDL`` on A,
  input and output voltage ranges and a ``power_down_function`` on X, as the lpflow_lsbuf cells of
  sky130_fd_sc_hd do. HVTAP and HVFILL1 have area and pg_pins only.

The Verilog models take their ``specify`` delays from the typical Liberty at a transition of 0.174 ns
(VDDL inputs) or 0.35 ns (HV inputs) and a load of 12 fF, and say so in their first line. signoff's liberty
and arcs checks simulate the tables again at both corners. It does not compare a pin's related supply with
the devices on it, so ``make supplies`` (``python -m relevo.supplies``) checks that every input's gates
and every output's drains sit in the wells of the pin's related supplies.

On the 8-core build machine the characterisation takes six ngspice runs, 50 transients each. In the run of
``make models`` that wrote ``lib/``, LSCA_X1 took 107 s and 103 s at the two corners, LSXC_X1 22 s and HVINV_X1
6 s, so the stage ended in 108 s. From these times, two cores would need about 2.5 minutes.

The tables below are read from the Liberty files that ``make models`` wrote, at a transition of 0.174 ns
(VDDL inputs) or 0.35 ns (HV inputs) and a load of 12 fF. Energy is the internal energy of a rising and a
falling output together. Leakage is the mean of the two input states, from both supplies.

.. table:: HVINV_X1, A to Y

   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise      Fall      Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns) slew (ns)                          (pW)
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   typ_1p20V_3p30V_25C    7.86   0.206    0.100    0.154     0.126     71.6         5.05       0.47
   slow_1p08V_3p00V_125C  7.86   0.256    0.154    0.207     0.148     38.1         4.83       52.7
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======

.. table:: LSXC_X1, A to X

   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise      Fall      Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns) slew (ns)                          (pW)
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   typ_1p20V_3p30V_25C    26.21  0.482    0.610    0.132     0.108     285.1        5.91       11.6
   slow_1p08V_3p00V_125C  26.21  1.068    1.199    0.229     0.168     284.7        5.65       187
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======

.. table:: LSCA_X1, A to X

   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   Corner                 Area   Rise     Fall     Rise      Fall      Energy (fJ)  A (fF)     Leakage
                          (um2)  (ns)     (ns)     slew (ns) slew (ns)                          (pW)
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======
   typ_1p20V_3p30V_25C    86.49  1.399    3.047    0.136     0.386     1957         3.88       79.7
   slow_1p08V_3p00V_125C  86.49  2.290    5.169    0.215     0.594     1566         3.78       1250
   =====================  =====  =======  =======  ========  ========  ===========  =========  =======

Two figures were compared with a second calculation. ``tests/test_models.py`` simulates one table point
of HVINV_X1, LSXC_X1 and LSCA_X1 again in a deck of its own with ngspice's own measures, and requires the
delays within 2 % and the rise and fall energies within 5 % of the typical Liberty. The rise and fall
energies matter there, since signoff compares only their sum. The input capacitance of HVINV_X1 agrees
with a hand estimate. The kit's models give the thick oxide 7.43 nm in the nMOS and 6.95 nm in the pMOS,
or 4.65 fF/um2 and 4.97 fF/um2, so gates of 1.0 um and 1.43 um by 0.45 um hold 2.09 fF and 3.20 fF,
5.3 fF in all against 5.05 fF in the typical Liberty.
