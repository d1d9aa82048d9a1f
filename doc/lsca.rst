LSCA_X1, the current-amplified level shifter
=============================================

LSCA_X1 gives X = A, with A from the VDDL domain, and keeps converting far below the 0.80 V at which LSXC_X1
and the kit's ``sg13g2_LevelUp`` stop. Its front end is the current amplifier of A wide input voltage range
level shifter circuit for extremely low-voltage digital LSIs (Osaki, Hirose, Kuroki, Numa, Section 2): two
series nMOS watch the input and its complement, and their current is the only current that the shifting
stage ever gets. We re-designed it for SG13G2. The schematic is ``cells/LSCA_X1.spice``, and
``relevo/cells/lsca.py`` draws the layout (section Layout below).

Circuit
-------

A Schmitt trigger on VDDL makes INB from A, and an sg13_lv inverter makes AP from INB. Every other device is
an sg13_hv device on VDD.

- The rising pair is MN1 (gate AP) in series with MN2 (gate QB). It conducts from the rising edge of A until
  the latch has taken the new state. The falling pair is MN3 (gate INB) in series with MN4 (gate Q).
- Both pairs draw their current through the diode-connected MP1. The tail MP2 mirrors MP1 eight times.
- The tail current goes to SET while Q is low (MP5, gate Q) and to RESET while Q is high (MP6, gate QB), that
  is to the side that can still flip the latch.
- SET drives MN7, which pulls QB low, and RESET drives MN8, which pulls Q low. SET is cleared by MN5 (gate
  INB) and RESET by MN6 (gate AP), so the node that wrote the last edge is cleared by the next input edge and
  never by the latch.
- The weak cross-coupled pair MN9 and MN10 keeps SET and RESET from both standing high. MPHS and MPHR are
  pMOS with gate and source on VDD. They pass only their off current and keep the last written node high
  against leakage, so that its partner stays low while VDDL is off.
- The latch (MPQ, MNQ, MPQB, MNQB) has pMOS of 0.3/2 um, so that MN7 and MN8 overcome it quickly. An X1
  inverter from QB drives X.

.. table:: Devices of LSCA_X1 (W and L in um)

   ======  ============  ====  ====  =======  =====  =====  ==============================================
   Device  Type          W     L     Fingers  Drain  Gate   Role
   ======  ============  ====  ====  =======  =====  =====  ==============================================
   MPA1    sg13_lv_pmos  0.52  0.13  2        N1     A      Schmitt trigger, pull-up stack
   MPA2    sg13_lv_pmos  0.52  0.13  2        INB    A      Schmitt trigger, pull-up stack
   MPAF    sg13_lv_pmos  0.26  0.50  1        VSS    INB    Schmitt trigger, feedback to N1
   MNA1    sg13_lv_nmos  0.26  0.13  1        INB    A      Schmitt trigger, pull-down stack
   MNA2    sg13_lv_nmos  0.26  0.13  1        N2     A      Schmitt trigger, pull-down stack
   MNAF    sg13_lv_nmos  0.26  0.50  1        VDDL   INB    Schmitt trigger, feedback to N2
   MNB     sg13_lv_nmos  0.26  0.13  1        AP     INB    inverter for AP
   MPB     sg13_lv_pmos  0.52  0.13  2        AP     INB    inverter for AP
   MP1     sg13_hv_pmos  0.30  0.45  1        D      D      diode of the current amplifier
   MN1     sg13_hv_nmos  1.84  0.45  2        P1     AP     rising pair, input
   MN2     sg13_hv_nmos  0.50  0.45  1        D      QB     rising pair, held window
   MN3     sg13_hv_nmos  1.84  0.45  2        P2     INB    falling pair, input
   MN4     sg13_hv_nmos  0.50  0.45  1        D      Q      falling pair, held window
   MP2     sg13_hv_pmos  2.40  0.45  2        T      D      tail, eight times MP1
   MP5     sg13_hv_pmos  0.30  0.45  1        SET    Q      tail to SET while Q is low
   MP6     sg13_hv_pmos  0.30  0.45  1        RESET  QB     tail to RESET while Q is high
   MN5     sg13_hv_nmos  1.84  0.45  2        SET    INB    clears SET on a falling edge
   MN6     sg13_hv_nmos  1.84  0.45  2        RESET  AP     clears RESET on a rising edge
   MN9     sg13_hv_nmos  0.30  0.45  1        SET    RESET  keeps SET and RESET from both standing high
   MN10    sg13_hv_nmos  0.30  0.45  1        RESET  SET    keeps SET and RESET from both standing high
   MPHS    sg13_hv_pmos  1.00  0.45  1        SET    VDD    off current keeps a written SET high
   MPHR    sg13_hv_pmos  1.00  0.45  1        RESET  VDD    off current keeps a written RESET high
   MN7     sg13_hv_nmos  0.50  0.45  1        QB     SET    writes the latch high
   MN8     sg13_hv_nmos  0.50  0.45  1        Q      RESET  writes the latch low
   MPQ     sg13_hv_pmos  0.30  2.00  1        Q      QB     latch
   MNQ     sg13_hv_nmos  0.30  0.45  1        Q      QB     latch
   MPQB    sg13_hv_pmos  0.30  2.00  1        QB     Q      latch
   MNQB    sg13_hv_nmos  0.30  0.45  1        QB     Q      latch
   MNX     sg13_hv_nmos  0.92  0.45  1        X      QB     output inverter
   MPX     sg13_hv_pmos  1.43  0.45  1        X      QB     output inverter
   ======  ============  ====  ====  =======  =====  =====  ==============================================

Every finger fits the bands of the row template: sg13_lv fingers of 0.26 um in the VDDL zone, sg13_hv_nmos
fingers of at most 0.92 um (the nMOS band over the VDDL zone) and sg13_hv_pmos fingers of at most 1.43 um.
The cell has 8 sg13_lv devices in 10 fingers, 13 sg13_hv_nmos in 17 fingers and 9 sg13_hv_pmos in 10
fingers, two of them 2 um long.

Source of the tail bias
~~~~~~~~~~~~~~~~~~~~~~~

The tail bias is the current of MN1 or MN3 with VDDL on its gate, mirrored by MP1 and MP2. Nothing else
biases the cell: there is no reference, no bias pin and no static current. At low VDDL this is subthreshold
current of an sg13_hv_nmos, so the delays grow exponentially as VDDL falls. SET or RESET is charged by the
mirrored current and the node to be cleared is cleared by an sg13_hv_nmos with the same VDDL-level gate, so
the contest in the first stage is a ratio of currents that holds at any VDDL where the input current
exceeds leakage.

Held window
~~~~~~~~~~~

On a rising edge of A, MN1 turns on while MN2 is still on (QB is high), so current flows through MP1. The
tail charges SET through MP5, MN6 clears RESET, and MN7 pulls QB low against the weak latch. When the latch
has flipped, QB turns MN2 off and Q turns MP5 off, so the current stops and SET keeps its charge. A falling
edge is the mirror image: MN3 and MN4 conduct, MN5 clears SET, the tail charges RESET through MP6, and MN8
pulls Q low.

The window lasts from the input edge until the latch has flipped, however long that is. It is not the
overlap of A and INB during the edge, which the sg13_lv input stage makes about one gate delay long, while
the sg13_hv devices need up to microseconds to move the first stage at low VDDL. The paper's circuit relies
on that overlap, and the reference deck below shows what this costs in SG13G2.

Slow input edges
~~~~~~~~~~~~~~~~

While A sits between the levels, a plain inverter leaves A and INB both high enough to open both pairs, so
each flip of the latch opens the other pair and the cell rings: 8 and 68 crossings of X for 4 edges of 1 us
and 10 us at the typical corner and 1.2 V, in an earlier schematic with a plain inverter (``lsca_slow_edge``,
review finding R4-1). The Schmitt trigger gives INB and AP sharp edges whatever the edge of A. Its feedback
devices are 0.5 um long, so that the hysteresis stays inside VDDL at -40 C and 0.3 V.

Power-up and VDDL off
~~~~~~~~~~~~~~~~~~~~~

With VDD up and VDDL at 0 V, A, INB and AP are all low, so neither pair conducts and the latch keeps its
state. The tail still passes the leakage of the pair that waits for the next edge, multiplied by eight, into
the node that could flip the latch. That node is held low by MN9 or MN10, whose gate is the node written last.
The off pMOS MPHS and MPHR keep that written node high, so the hold does not decay. In earlier schematics
without them the latch flipped after 0.69 ms at the slow corner and after about 1 s at ss and 25 C (review
finding R4-2).

After a VDD ramp with VDDL at 0 V, SET and RESET start at whatever the ramp couples onto them. The cross-coupled
pair leaves at most one of them high, which writes the latch once at most. From a wrong latch state, with A
held at either level, one pair conducts until the output agrees with the input (``lsca_startup``).

Changes from the plan
~~~~~~~~~~~~~~~~~~~~~

The plan drives the pMOS pair of the first stage with IN and INB and discharges the first-stage nodes from the
input side. We steer the pair with the latch instead and keep the discharge on the input side. A first
schematic with the pair on A and INB could not steer the tail: with the tail node near 1 V and the gates
0.45 V apart, the current escaped into the other branch, SET stopped one pMOS threshold above VDDL, and the
write fought the latch for hundreds of nanoseconds, which cost 34 pJ per transition at 0.45 V at the typical
corner and hung at 95 uA at ss and -40 C. It also stayed at 41 uA after a 10 us VDD ramp with VDDL at 0 V,
because the ramp coupled both first-stage nodes up and nothing cleared them. The Schmitt input, the
cross-coupled pair and the off pMOS came later, from the review of this circuit. The changes and the review
are in ``doc/design_review.rst``.

Benches
-------

The benches are plain ngspice decks under ``benches/``. They load X with HVINV_X1 and 5 fF, use Gear
integration, and start the latch by ``.ic`` on the nets Q and QB.

.. table:: LSCA benches

   ==============  ==================================================================================
   Bench           Figures
   ==============  ==================================================================================
   lsca_convert    ok (both edges of A, at 1 us and 51 us, reach 90 % and 10 % of VDD by the end of
                   their half period), end_na (VDD current at the end of each half period, the larger),
                   rise_ns, fall_ns (50 % of A to 50 % of X), energy_pj (per transition, VDD and VDDL)
   lsca_startup    settled (from the wrong latch state, with A held high and then low, X starts wrong and
                   reaches the level of A within 100 us)
   lsca_idle       vdd_na (current of the cell from VDD 40 us after each edge, the larger)
   lsca_vddl_off   held (X keeps its level while VDDL falls from its value to 0 V in 10 us, for either
                   level of A), vdd_na (the largest VDD current 40 us after that collapse, for either
                   level, and 40 us after a 10 us VDD ramp with VDDL at 0 V)
   lsca_slow_edge  crossings (of VDD/2 by X over two cycles of A with edges of tr), clean (1 if X crosses
                   exactly four times and ends each half period at the level of A)
   lsca_hold       held_long (X keeps its level for 20 ms with VDDL at 0 V, for either level of A)
   kobe_window     overlap of A and INB on each edge, and the charge that MN1 passes in it
   ==============  ==================================================================================

The first four give the locked figures. The rest current of ``lsca_idle`` and ``lsca_vddl_off`` is that of
the cell alone, since the load inverter has a VDD source of its own. ``lsca_convert`` keeps the load on VDD,
as ``lsxc_convert`` does, so the energy of both shifters includes the load.

The ``lsca_`` decks run with ``reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e15``. With ngspice's default tolerances the
energy of a slow write was wrong by a factor of up to four (2.2 pJ against 8.7 pJ to 9.4 pJ in an earlier
schematic at 0.45 V), and about one run in a hundred stopped with a time step too small at INB or N1. The
shunt of 1e15 ohm on every node takes 3 fA at VDD. ``lsca_convert`` makes one rising and one falling edge
only, because a third edge at the end of the run was where most of the remaining failures stopped.

The four benches of the locked figures are [[bench]] entries of ``signoff/relevo.toml``, so ``signoff run``
judges every locked LSCA row on the extracted netlist at both corners. ``signoff/lsca_schematic.toml``
includes that configuration and adds the benches that no row reads: ``lsca_slow_edge``, ``lsca_hold`` and
``kobe_window``. ``make lsca-robust``, which ``make test`` runs, runs ``benches/lsca_robust.py`` on the
extracted cell, and it fails unless every run of ``lsca_slow_edge`` (1 us and 10 us edges at both corners, and
at 0.6 V and -40 C) and ``lsca_hold`` (both corners) passes. The sweep, the energy check and the paper's
circuit run on schematics with ``--schematic``.

Results
-------

Every locked LSCA row is met on the extracted cell in ``signoff run signoff/relevo.toml``, and was met on
the schematic before the layout. The stretch rows fare as follows.

- Conversion at 0.35 V: met on both.
- Conversion at 0.45 V and -40 C: met on the schematic and missed on the extracted cell at the slow corner
  (section Extracted against schematic).
- ``lsca_energy_aim`` (1 pJ at 0.45 V, typical): missed at 1.90 pJ on the schematic and 2.40 pJ on the
  extracted cell.

The sweep and the tables of this section ran on the schematic.

The sweep ``python3 benches/lsca_sweep.py`` runs the four locked benches at every point of a 20 mV grid from
the corner's VDDL down to 0.20 V, plus 0.45 V, at the typical corner, at the slow corner and at the slow corner
at -40 C (576 runs for each circuit, one ngspice thread each). A point converts when ``ok`` is 1 and
``end_na`` is within the corner's locked rest bound (1 nA typical, 10 nA slow), and the lowest VDDL is the
lowest point down to which every point converts. The reports are ``doc/runs/lsca_sweep_LSCA_X1.txt`` and
``doc/runs/lsca_sweep_kobe_reference.txt``. LSXC_X1 ran ``lsxc_convert`` on the same grid with
``signoff sim signoff/relevo.toml lsxc_convert --schematic --samples 0 --corner C --at vddl=...`` at each
condition (``--at temp=-40`` for the cold one), and its lowest VDDL is counted the same way from ``ok``.

.. table:: Lowest converting VDDL on the schematic (V)

   =====================  ==========  ==========  ===============================  =============
   Condition              LSCA_X1     LSXC_X1     Paper circuit, re-sized          Paper
   =====================  ==========  ==========  ===============================  =============
   tt, 25 C               0.28        0.80        none (levels down to 0.94)       0.4 measured
   ss, 125 C              0.20        0.74        0.74 (levels down to 0.28)
   ss, -40 C              0.45        0.92        none (levels down to 0.98)
   =====================  ==========  ==========  ===============================  =============

.. table:: At the corner's VDDL (1.2 V typical, 1.08 V slow), on the schematic

   =====================  =========  =======  =======  =========  ==============
   Condition, cell        Converts   rise_ns  fall_ns  energy_pj  Rest current
   =====================  =========  =======  =======  =========  ==============
   tt 25 C, LSCA_X1       yes        0.827    1.991    0.725      0.025 nA
   tt 25 C, LSXC_X1       yes        0.389    0.533    0.222      15 pW
   tt 25 C, paper         no         966      7725     460        1400 nA
   ss 125 C, LSCA_X1      yes        1.351    3.329    0.594      0.236 nA
   ss 125 C, LSXC_X1      yes        0.856    1.024    0.193      266 pW
   ss 125 C, paper        yes        258      2900     21.8       0.363 nA
   ss -40 C, LSCA_X1      yes        1.098    2.131    0.516      0.026 nA
   ss -40 C, LSXC_X1      yes        0.763    0.797    0.207      0.5 pW
   ss -40 C, paper        no         4764     6543     498        3228 nA
   =====================  =========  =======  =======  =========  ==============

.. table:: LSCA_X1 at VDDL = 0.45 V, on the schematic

   =====================  =======  =======  =========  ============
   Condition              rise_ns  fall_ns  energy_pj  Rest current
   =====================  =======  =======  =========  ============
   tt, 25 C               268.8    245.7    1.899      0.025 nA
   ss, 125 C              207.7    95.5     0.608      0.238 nA
   ss, -40 C              28664    37703    48.1       0.459 nA
   =====================  =======  =======  =========  ============

The rest current of LSCA_X1 is ``lsca_idle.vdd_na``. LSXC_X1 has no idle bench, so its column is the rest
power of ``lsxc_convert`` at the end of the high half period, cell and load, both supplies. The paper
circuit's figures come from the same benches. Where it does not convert, the delays and energy are those of
an edge that reached its level with the cell still drawing microamperes.

The paper reports conversion at 0.4 V, the conventional circuit failing below about 0.54 V, power nearly flat
in VDDL, and rise and fall times of 20.1 us and 5.53 us at 0.4 V, 1.69 us and 1.13 us at 0.5 V, 0.237 us and
0.754 us at 0.6 V and 0.233 us and 0.694 us at 0.7 V (Table I), in a 0.35 um process with 3 V devices on
both sides. These figures are printed for comparison and are no pass marks. In SG13G2 the energy of LSCA_X1
is nearly flat from 1.2 V down to about 0.5 V (0.5 pJ to 0.8 pJ at 25 C) and grows below it as the write
contest lasts longer.

The mismatch row runs 30 samples at 0.5 V. Runs of 300 samples (``signoff sim signoff/lsca_schematic.toml
lsca_convert --schematic --corner typ_1p20V_3p30V_25C --samples 300``, and the same with ``--at vddl=0.45``)
converted in every sample. The energy per transition had a median of 0.80 pJ and a largest value of 1.96 pJ
at 0.5 V, and a median of 1.83 pJ, a 99th percentile of 7.4 pJ and a largest value of 10.4 pJ at 0.45 V. The
locked energy rows run the nominal netlist only, so that one sample above 10 pJ is listed in
``signoff/pending``.

Grid points that are not met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep flags a point below the lowest converting VDDL where the cell draws more than the rest bound at the
end of a half period. Two points are flagged, and ``signoff/pending`` lists them.

- At the typical corner and 0.26 V the rising edge is still being written 50 us after it, and draws 8.7 nA.
- At the slow corner, -40 C and 0.28 V, the operating point before the first edge already has SET near 1 V
  and the latch in a write contest, which lasts until the falling edge writes the latch (45.7 uA at the end
  of the half period). At this VDDL and temperature MN5 carries a few femtoamperes and cannot clear SET in
  the time of the bench.

``lsca_idle`` reads an edge still in progress 40 us after it as rest current at low VDDL (up to 0.77 nA below
0.30 V at the typical corner, 3.5 nA at 0.20 V at the slow corner, 19.7 uA at 0.44 V and -40 C), and ``lsca_vddl_off`` reports held = 0 at every point
where its first edge does not convert. Both are within the plan's bench definitions and are no hang.

Energy per transition above the budget, where no row bounds it: 48 pJ at 0.45 V and -40 C at the slow
corner, where both edges take 30 us to 40 us, and 85 pJ at 0.30 V at the typical corner. The energy goes
into the write contest of the latch keepers and into the output inverter while QB falls slowly. Stronger
tail current and weaker keepers lower it, at the cost of area: keepers of 0.3/3 um and a twelve-fold tail
gave 1.12 pJ at 0.45 V in a probe of an earlier schematic, and they would also close the 1 pJ aim.

The paper's circuit in SG13G2
-----------------------------

``benches/kobe_reference.spice`` is the paper's circuit, re-sized for SG13G2, as a subcircuit that stands in
for LSCA_X1 (``-D lsca_schematic=benches/kobe_reference.spice``), so that the same benches and the same sweep
run on it. The current amplifier is MN1 (gate A) in series with MN2 (gate INB) under the diode MP1. The
comparator has an eight-fold tail mirror, a pMOS pair on A and INB with an nMOS mirror load, and a second
stage in which VB drives MN5 against an eight-fold pMOS mirror of MP1. Its output is held by leakage alone
between edges, as in the paper, and two HV inverters buffer it to X. The input devices, MP1 and the tail
take the sizes of LSCA_X1, so the two circuits differ in topology and not in the devices that watch the
input.

The run ``signoff sim signoff/lsca_schematic.toml kobe_window --schematic --samples 0 --corner
typ_1p20V_3p30V_25C --at vddl=1.2,0.6,0.45 -D lsca_schematic=benches/kobe_reference.spice`` measured the
overlap window, and the same run without ``-D`` the step of D in LSCA_X1:

.. table:: Overlap window of the paper's circuit at the typical corner

   ========  ===========  ==============  ===========  =============  ===========
   VDDL (V)  Window (ps)  Charge in it    Charge over  Step of D      Step of D,
                          (fC)            the edge     (mV)           LSCA_X1
                                          (fC)                        (mV)
   ========  ===========  ==============  ===========  =============  ===========
   1.2       51.5         1.586           3.747        481            2694
   0.6       251.5        0.0934          0.932        127            796
   0.45      1878         0.00412         0.449        53             692
   ========  ===========  ==============  ===========  =============  ===========

The falling edge has no overlap at all, because INB always lags A. Moving VB across the threshold of MN5
takes 1.75 fC and raising the output to VDD/2 takes 4.57 fC. At 0.45 V the whole rising edge gives 0.45 fC,
which lowers the gate of the mirrors by 53 mV, so the mirrors stay near leakage, while the held window of
LSCA_X1 passes 6.1 fC and lowers D by 692 mV. Where the paper's circuit reaches its levels, its output, held
by leakage, drifts to mid-rail between edges and the buffer draws microamperes, which is why it converts
nowhere at the typical corner by the sweep's definition. At the slow corner below 0.74 V it reaches its
levels only by leakage.

Energy check
------------

``python3 benches/lsca_energy_check.py`` runs ``lsca_convert`` through signoff and then a second simulation
of the same netlist and stimulus in which a current-controlled source charges a 1 F capacitor from each
supply, so the charge is read without ``integ``. It takes each edge's charge from both supplies, less its rest
power over 50 us, and holds the mean of the two edges to ``energy_pj`` within 5 %. The report is
``doc/runs/lsca_energy_check.md``.

.. table:: Energy per transition, two methods

   =====================  ========  =========  =========  =========  ==========
   Corner                 VDDL (V)  energy_pj  Rise (pJ)  Fall (pJ)  Difference
   =====================  ========  =========  =========  =========  ==========
   typ_1p20V_3p30V_25C    1.2       0.7251     0.6634     0.7882     +0.10 %
   typ_1p20V_3p30V_25C    0.45      1.8992     2.5492     1.2523     +0.08 %
   slow_1p08V_3p00V_125C  1.08      0.5936     0.5500     0.6388     +0.13 %
   slow_1p08V_3p00V_125C  0.45      0.6079     0.6947     0.5223     +0.11 %
   =====================  ========  =========  =========  =========  ==========

The edges differ by 15 % to 100 %, so a swapped edge or a factor of two would show. A hand estimate at
1.2 V, C VDD^2/2 with 9.2 fF at X (the 5 fF load, 2.93 fF of HVINV_X1 input and 1.27 fF of the output
inverter's drains, from the kit's models), gives 0.050 pJ, a lower bound that the simulated 0.725 pJ
exceeds by the short-circuit current of the output and latch and the current of the amplifier.

Layout
------

``relevo/cells/lsca.py`` draws LSCA_X1 in 33 sites (15.84 um, 86.49 um2 in signoff's lvs figure
``LSCA_X1.area_um2``). The generator refuses a schematic whose devices, sizes or finger counts differ from
its table of what it draws. signoff's drc, abutment, lvs, pex, lef, original and logic pass for it in
``signoff run signoff/relevo.toml``.

- **VDDL zone.** The ThickGateOx hole runs from 0.43 um to 10.10 um. In it stand the sg13_lv nMOS (MNAF
  alone, then MNB, MNA2 and MNA1 in one stack) and the VDDL island with MPA1, MPA2 and MPB in one stack,
  MPAF beside it and the island's N+ tie last. Every sg13_lv finger is 0.26 um.
- **A.** The six input gates join in poly under the actives, and the poly runs on to the left end of the
  zone. The contact and the pin A stand there, left of the thin-oxide actives. The pin covers the Metal2
  track at x = 0.48 um and the Metal1 track at y = 0.84 um. The cell's Metal2 keeps M2.b from that track
  up to y = 3.26 um, and no inner Metal3 crosses it below y = 3.88 um, so the router can reach A from above
  as well as from below (design review R5-1).
- **INB to the HV gates.** The sg13_lv gates on INB join in poly above the actives in two groups. Each group
  rises in poly into the gates of MN5 or MN3 standing over it. A poly contact cannot stand between the
  thin-oxide actives and the HV nMOS over them: Gat.b to the HV end caps and Cnt.e to the thin-oxide actives
  leave no room for one.
- **HV nMOS.** All thirteen stand in one row of 17 gates over the zone and beside it, top-aligned. The
  sources of full-width devices are contacted low, on a Metal1 lane at y = 1.90 um that reaches the VSS rail
  at x = 10.23 um, past the zone. Drains are contacted high, next to the gap.
- **HV pMOS.** They stand in one row, bottom-aligned. Past MPQB, whose 2 um gate comes first, every pMOS
  column stands on an nMOS column.
- **Gate contacts.**
  - The HV nMOS gates are contacted in the gap at y = 2.92 um, each pair of fingers joined by poly.
  - The narrow pMOS gates are contacted above their actives at y = 3.98 um.
  - The MP2 gates join above their actives and are contacted at y = 4.90 um.
  - MPHS and MPHR have their gates on VDD.
  - MNQ, MNX, MPX, MPQ and MN2 share one piece of poly on QB.
- **X.** X runs straight up from MNX to MPX across the gap. The pin covers the Metal2 track at x = 11.04 um.
- **Internal nets.** T, N1 and N2 stay in Metal1. Each other internal net has a Metal3 track of its own, nine
  from y = 1.11 um to 4.39 um (``TRACK``). Every terminal reaches its track with a Via1, a Metal2 column and
  a Via2 at its own x. Every terminal stands on the 0.415 um pitch of the HV gates and diffusions. Columns of
  different nets are therefore never closer than 0.215 um when their heights overlap, and the tracks were
  chosen so that no two such columns overlap in height. Every Metal2 column ends at y = 5.045 um or lower,
  0.21 um below the Metal2 pad of a via stack that the power grid may drop on the VDD rail (R5-4). The plan
  has level-shifter cells wire inside on Metal2. The Metal3 tracks are a departure from it, and they are
  obstructions in the LEF for the router of the block (R5-5).
- **VDDL to the rail.** Each VDDL via to the Metal3 rail stands on a Metal2 track on the VSS edge. Where a
  source is not on a track, the Metal2 jog to the track stays 0.355 um above the edge, so a flipped
  neighbour's via pad, which reaches 0.145 um past the edge, keeps M2.b from it (R5-2).

Area
~~~~

The cell misses the 50 um2 budget (aim 40 um2, design review DR12) by 73 %, and ``signoff/pending`` holds the
row. The DR12 estimate counted 11 sg13_hv_nmos in one band. The circuit that met the locked rows has 13 in
17 fingers, 11 sg13_lv gates and two pMOS keepers 2 um long. Three rows set the width.

- The HV nMOS need 15.4 um in one row.
- The HV pMOS need 14.3 um in one row, of which the two keepers take 4.8 um.
- The VDDL zone is 9.7 um.

Two nMOS rows beside the zone (0.92 um and 0.63 um fingers in the full band) would shorten the nMOS row.
The lower row's drains and gates then need their own way to the gap. For a first placement of that kind, a
search over the Metal3 tracks found no assignment that kept their Metal2 columns apart. Even so, 19 sites (9.12 um, 49.8 um2) need the pMOS row at about 9 um, which
the keepers alone rule out unless they stand in two sub-rows of 0.3 um, and the zone at 9 um with a Schmitt
input of eight devices. A hand estimate of design review R5-6 puts the floor of this circuit in this
template near 26 sites (68 um2): the VDDL zone alone needs 22 sites. The budget therefore needs a change of the circuit (shorter keepers, a smaller input
stage) as well as a denser floorplan. We did not make that change in this issue, because every locked row
would have to be run again on a new schematic.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These commands made the figures below, each once on the extracted netlist and once more with
``--schematic``:

- ``signoff sim signoff/relevo.toml lsca_convert lsca_startup lsca_idle lsca_vddl_off --samples 0`` (every
  row's own points);
- ``signoff sim signoff/relevo.toml lsca_convert --samples 0 --corner typ_1p20V_3p30V_25C,slow_1p08V_3p00V_125C
  --at vddl=0.40,0.35,0.32,0.30,0.28,0.26``;
- ``signoff sim signoff/relevo.toml lsca_convert --samples 0 --corner slow_1p08V_3p00V_125C --at temp=-40 --at
  vddl=0.6,0.55,0.5,0.48,0.46,0.45,0.44``.

.. table:: LSCA_X1, schematic then extracted

   ===========================  ================  ================  ==============  ================
   Condition                    rise_ns           fall_ns           energy_pj       Rest (nA)
   ===========================  ================  ================  ==============  ================
   tt 25 C, 1.2 V               0.827 / 1.308     1.991 / 3.000     0.725 / 1.111   0.025 / 0.047
   ss 125 C, 1.08 V             1.351 / 2.256     3.329 / 5.162     0.594 / 0.947   0.236 / 0.259
   tt 25 C, 0.45 V              268.8 / 505.5     245.7 / 1261.9    1.899 / 2.398   0.025 / 0.049
   ss 125 C, 0.45 V             207.7 / 482.8     95.5 / 381.6      0.608 / 1.350   0.238 / 0.254
   tt -40 C, 0.6 V              18.3 / 30.3       20.2 / 76.6       0.544 / 1.225
   ss -40 C, 0.6 V              158.4 / 271.5     166.5 / 886.4     0.745 / 1.377
   ===========================  ================  ================  ==============  ================

The rest current is ``lsca_idle.vdd_na``. With VDDL at 0 V, ``lsca_vddl_off.vdd_na`` went from 0.027 nA to
0.050 nA (typical) and from 0.218 nA to 0.227 nA (slow), and X held in every run.

The extracted cell converts down to 0.32 V at the typical corner (the schematic to 0.28 V), down to 0.26 V,
the lowest point run, at the slow corner at 125 C (both), and down to 0.50 V at the slow corner at -40 C (the
schematic to 0.45 V). Here a point converts when ``ok`` is 1, over the points listed above only. At those
lowest cold points the schematic uses 48.1 pJ per transition at 0.45 V and the extracted cell 8.04 pJ at
0.50 V, with a fall of 33.2 us. So the
extracted cell misses the stretch row ``lsca_converts_cold_aim`` (0.45 V, -40 C), and ``signoff/pending``
holds it. Its locked row at 0.6 V and -40 C keeps a margin of about 0.1 V at the slow corner.

The wiring causes the loss. In the extracted netlist of these runs, SET, RESET, Q and QB each carry 6 fF to
7 fF and D, P1 and P2 about 3.5 fF, most of it on their Metal3 tracks of up to 14 um. In the schematic these
nodes hold only gate and junction capacitance. At low VDDL the write is a subthreshold current that charges
D, then SET or RESET, so the delays grow with that capacitance. The falling edge, whose nodes carry the
longer tracks (RESET from 2.76 um to 14.99 um, Q from 1.57 um to 14.27 um), slows the most: four to five
times at 0.45 V and -40 C. A floorplan that keeps the two pairs, the first stage and the latch close together
would shorten those tracks. The area section above asks for such a floorplan too.

With every wiring capacitor of the extracted netlist removed, the cell converted down to 0.45 V at the slow
corner and -40 C again (a run of design review R5-3), so the layout, not the devices, costs this margin.

``benches/lsca_robust.py`` passed 10 of 10 runs on the extracted cell: every slow edge was clean and the
20 ms hold held at both corners.

Faults
~~~~~~

Two planted patches under ``tests/faults/`` change the schematic and the layout generator alike, so that lvs
still matches and only the circuit is wrong. ``signoff run`` plants each in a copy of the project.

- ``lsca_cut_rising_pair``: MN2's source becomes a net of its own, and no Via1 joins its diffusion to the
  P1 track. The rising pair never conducts, and ``lsca_converts_low`` must fail. In a trial run it failed
  with every other conversion row at the typical corner. At the slow corner and 125 C leakage still writes
  the rising edge within the half period (a rise of 33.4 us at 1.2 V), and no row bounds that delay
  (design review R5-8).
- ``lsca_latch_fight``: MN6, which clears RESET, is gated from Q instead of AP, the first-stage discharge
  gated from the latch that design review DR9 warns of. ``lsca_rest_current`` must fail. In a trial run it
  read 120396 nA at 1.2 V, typical.

A schematic run of other latch-gated variants found the cells that convert and still burn energy that DR9
describes. With MN5's gate on RESET, the cell converts at the corner's VDDL with 63.4 pJ (typical) and
14.3 pJ (slow) per transition, and fails ``lsca_energy``. That variant is not planted. MN5's gate shares
its poly with the thin-oxide INB gates under it, so the patch would have to redraw the INB poly. The planted
fight hangs the cell, so it shows that the rest-current rows catch a fight and not that the energy rows do
(design review R5-7, a row of ``signoff/pending``).
