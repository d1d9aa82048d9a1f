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
- The latch is the cross-coupled pair of pMOS MPQ and MPQB, 0.3/2 um, so that MN7 and MN8 overcome it
  quickly, and one nMOS, MNQB, which pulls QB low while Q is high. The written one of SET and RESET keeps its
  side low through MN7 or MN8, and the pMOS keep the other side high. MNQB ends a state with Q and QB both high
  and SET and RESET both low, in which MP5 and MP6 are both off, so that neither pair could write the latch
  (design review R10-1). An X1 inverter from QB drives X.

.. table:: Devices of LSCA_X1 (W and L in um)

   ======  ============  ====  ====  =======  =====  =====  ==============================================
   Device  Type          W     L     Fingers  Drain  Gate   Role
   ======  ============  ====  ====  =======  =====  =====  ==============================================
   MPA1    sg13_lv_pmos  0.26  0.13  1        N1     A      Schmitt trigger, pull-up stack
   MPA2    sg13_lv_pmos  0.26  0.13  1        INB    A      Schmitt trigger, pull-up stack
   MPAF    sg13_lv_pmos  0.26  0.50  1        VSS    INB    Schmitt trigger, feedback to N1
   MNA1    sg13_lv_nmos  0.26  0.13  1        INB    A      Schmitt trigger, pull-down stack
   MNA2    sg13_lv_nmos  0.26  0.13  1        N2     A      Schmitt trigger, pull-down stack
   MNAF    sg13_lv_nmos  0.26  0.50  1        VDDL   INB    Schmitt trigger, feedback to N2
   MNB     sg13_lv_nmos  0.26  0.13  1        AP     INB    inverter for AP
   MPB     sg13_lv_pmos  0.26  0.13  1        AP     INB    inverter for AP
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
   MPQB    sg13_hv_pmos  0.30  2.00  1        QB     Q      latch
   MNQB    sg13_hv_nmos  0.30  0.45  1        QB     Q      latch, ends Q and QB both high
   MNX     sg13_hv_nmos  0.92  0.45  1        X      QB     output inverter
   MPX     sg13_hv_pmos  1.43  0.45  1        X      QB     output inverter
   ======  ============  ====  ====  =======  =====  =====  ==============================================

Every finger fits the bands of the row template: sg13_lv fingers of 0.26 um in the VDDL zone, sg13_hv_nmos
fingers of at most 0.92 um (the nMOS band over the VDDL zone) and sg13_hv_pmos fingers of at most 1.43 um.
The cell has 8 sg13_lv devices in 8 fingers, 12 sg13_hv_nmos in 16 fingers and 9 sg13_hv_pmos in 10
fingers, two of them 2 um long. Until the area work of section Area, MPA1, MPA2 and MPB had two fingers each
(w = 0.52 um), and the latch had a second nMOS, MNQ (0.3/0.45 um, Q low while QB is high), so that it was a
pair of cross-coupled inverters (candidates C2 and C5 there). One finger moves the Schmitt trigger's falling
switch point down by 18 mV to 62 mV, and by 143 mV at 0.6 V, slow corner and -40 C, inside VDDL everywhere (a
DC run of design review R9-11).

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
The off pMOS MPHS and MPHR keep that written node up against the leakage of MN5 and MN9 on SET (MN6 and MN10
on RESET) at the typical and slow corners. With fast nMOS at 125 C that leakage wins. The node decays, the
latch flips, and X toggles while VDDL stays off. In earlier schematics without them the latch flipped after
0.69 ms at the slow corner and after about 1 s at ss and 25 C (review finding R4-2).

After a VDD ramp with VDDL at 0 V, SET and RESET start at whatever the ramp couples onto them. The cross-coupled
pair leaves at most one of them high, which writes the latch once at most. From a wrong latch state, with A
held at either level, one pair conducts until the output agrees with the input (``lsca_startup``). When both
supplies come up from 0 V, the VDD ramp itself passes current through MP1 and the tail and may write the
latch the wrong way. The pair that then conducts must clear it while VDDL is low and cold, which at the
lowest VDDL takes tens of microseconds (``lsca_powerup``, section Start-up at the cold end).

Changes from the plan
~~~~~~~~~~~~~~~~~~~~~

The plan drives the pMOS pair of the first stage with IN and INB and discharges the first-stage nodes from the
input side. We steer the pair with the latch instead and keep the discharge on the input side. A first
schematic with the pair on A and INB could not steer the tail: with the tail node near 1 V and the gates
0.45 V apart, the current escaped into the other branch, SET stopped one pMOS threshold above VDDL, and the
write fought the latch for hundreds of nanoseconds, which cost 34 pJ per transition at 0.45 V at the typical
corner and hung at 95 uA at ss and -40 C. It also stayed at 41 uA after a 10 us VDD ramp with VDDL at 0 V,
because the ramp coupled both first-stage nodes up and nothing cleared them. The Schmitt input, the
cross-coupled pair and the off pMOS came later, from the review of this circuit. The latch lost its nMOS later
still, in the area work (section Area). The changes and the reviews are in ``doc/design_review.rst``.

Benches
-------

The benches are plain ngspice decks under ``benches/``. They load X with HVINV_X1 and 5 fF, use Gear
integration, and start the latch by ``.ic`` on the nets Q and QB, except ``lsca_powerup``, which starts from no
state at all.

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
   lsca_powerup    settled (both supplies ramp from 0 V in 10 us, in either order, with A held at either
                   level and no .ic, and X is at the level of A 100 us after the second is up), vdd_na (the
                   cell's current from VDD then, the larger)
   lsca_upset      settled (from Q and QB both high and SET and RESET both low, set by ``.ic``, with A held
                   at either level, X is within 10 % of VDD of the level of A 100 us later)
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
includes that configuration and adds the benches that no row reads: ``lsca_slow_edge``, ``lsca_hold``,
``lsca_powerup``, ``lsca_upset`` and ``kobe_window``. ``make lsca-robust``, which ``make test`` runs, runs
``benches/lsca_robust.py`` on the extracted cell, 23 runs, and it fails unless every run of ``lsca_slow_edge``
(1 us and 10 us edges at both corners, and at 0.6 V and -40 C), ``lsca_hold`` (both corners), ``lsca_powerup``
(at each corner's VDDL, at 0.6 V and -40 C and at the lowest VDDL of each condition) and ``lsca_upset`` (at
each corner's VDDL, at 0.45 V and at 0.6 V and -40 C) passes. The sweep, the energy check and the paper's
circuit run on schematics with ``--schematic``.

Results
-------

Every locked LSCA row is met on the extracted cell in ``signoff run signoff/relevo.toml``, and was met on
the schematic before the layout. The stretch rows fare as follows.

- Conversion at 0.35 V: met on both.
- Conversion at 0.45 V and -40 C (``lsca_converts_cold_aim``): met on the schematic, which converts down to
  0.44 V there, and missed on the extracted cell, which converts down to 0.50 V, as the 33-site cell did
  (section Extracted against schematic). ``signoff/pending`` lists it.
- ``lsca_energy_aim`` (1 pJ at 0.45 V and 1.2 V, both corners): missed at 0.45 V, typical corner, with 1.25 pJ
  on the schematic and 1.47 pJ on the extracted cell, and at 0.45 V, slow corner, with 1.04 pJ on the
  extracted cell. At 1.2 V it is met: 0.70 pJ on the schematic and 0.96 pJ extracted at the typical corner,
  0.84 pJ extracted at the slow corner. The
  ``signoff run`` of this cell reads 1.473 pJ for the row.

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
   ss, -40 C              0.44        0.92        none (levels down to 0.98)
   =====================  ==========  ==========  ===============================  =============

.. table:: At the corner's VDDL (1.2 V typical, 1.08 V slow), on the schematic

   =====================  =========  =======  =======  =========  ==============
   Condition, cell        Converts   rise_ns  fall_ns  energy_pj  Rest current
   =====================  =========  =======  =======  =========  ==============
   tt 25 C, LSCA_X1       yes        0.878    2.072    0.701      0.025 nA
   tt 25 C, LSXC_X1       yes        0.389    0.533    0.222      15 pW
   tt 25 C, paper         no         966      7725     460        1400 nA
   ss 125 C, LSCA_X1      yes        1.442    3.481    0.576      0.236 nA
   ss 125 C, LSXC_X1      yes        0.856    1.024    0.193      266 pW
   ss 125 C, paper        yes        258      2900     21.8       0.363 nA
   ss -40 C, LSCA_X1      yes        1.182    2.336    0.498      0.026 nA
   ss -40 C, LSXC_X1      yes        0.763    0.797    0.207      0.5 pW
   ss -40 C, paper        no         4764     6543     498        3228 nA
   =====================  =========  =======  =======  =========  ==============

.. table:: LSCA_X1 at VDDL = 0.45 V, on the schematic

   =====================  =======  =======  =========  ============
   Condition              rise_ns  fall_ns  energy_pj  Rest current
   =====================  =======  =======  =========  ============
   tt, 25 C               246.9    241.6    1.251      0.025 nA
   ss, 125 C              201.4    114.4    0.585      0.238 nA
   ss, -40 C              24168    32355    24.2       0.135 nA
   =====================  =======  =======  =========  ============

The rest current of LSCA_X1 is ``lsca_idle.vdd_na``. LSXC_X1 has no idle bench, so its column is the rest
power of ``lsxc_convert`` at the end of the high half period, cell and load, both supplies. The paper
circuit's figures come from the same benches. Where it does not convert, the delays and energy are those of
an edge that reached its level with the cell still drawing microamperes.

The paper reports conversion at 0.4 V, the conventional circuit failing below about 0.54 V, power nearly flat
in VDDL, and rise and fall times of 20.1 us and 5.53 us at 0.4 V, 1.69 us and 1.13 us at 0.5 V, 0.237 us and
0.754 us at 0.6 V and 0.233 us and 0.694 us at 0.7 V (Table I), in a 0.35 um process with 3 V devices on
both sides. These figures are printed for comparison and are no pass marks. In SG13G2 the energy of LSCA_X1
is nearly flat from 1.2 V down to about 0.5 V (0.50 pJ to 0.71 pJ at 25 C) and grows below it as the write
contest lasts longer.

The mismatch row runs 30 samples at 0.5 V. Runs of 300 samples (``signoff sim signoff/lsca_schematic.toml
lsca_convert --schematic --corner typ_1p20V_3p30V_25C --samples 300``, and the same with ``--at vddl=0.45``)
converted in every sample. The energy per transition had a median of 0.73 pJ and a largest value of 1.29 pJ
at 0.5 V, and a median of 1.24 pJ, a 99th percentile of 3.40 pJ and a largest value of 3.78 pJ at 0.45 V. The
schematic without any latch nMOS had 2.21 pJ in its largest sample at 0.45 V, and the 33-site schematic, with
both, 10.4 pJ.

Grid points that are not met
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep flags a point below the lowest converting VDDL where the cell draws more than the rest bound at the
end of a half period. One point is flagged, and ``signoff/pending`` lists it: at the typical corner and 0.26 V
the rising edge is still being written at the end of its half period and draws 2.12 uA from VDD (8.7 nA in the
33-site schematic, with both latch nMOS). A review run of 1 ms found such a write finished by about 300 us.
The flag of the 33-site schematic at 0.28 V, -40 C, a write contest that lasted until the next edge, is gone.

``lsca_idle`` reads an edge still in progress 40 us after it as rest current at low VDDL (up to 0.77 nA at
0.26 V at the typical corner, 3.2 nA at 0.20 V at the slow corner, 0.73 nA at 0.44 V and -40 C), and
``lsca_vddl_off`` reports held = 0 at every point where its first edge does not convert. Both are within the
plan's bench definitions and are no hang.

Energy per transition above the 10 pJ of ``lsca_energy``, at points where no row bounds it: 17.4 pJ to 34.0 pJ
from 0.46 V down to 0.44 V at the slow corner and -40 C, where both edges take 17 us to 46 us (24.2 pJ at
0.45 V, 48 pJ in the 33-site schematic), and 11.5 pJ to 52.4 pJ from 0.34 V down to 0.28 V at the typical
corner (31.2 pJ at 0.30 V, 85 pJ in the 33-site schematic). The energy goes into the write contest of the
keepers and MNQB and into the output inverter while QB falls slowly.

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
   typ_1p20V_3p30V_25C    1.2       0.7015     0.6662     0.7383     +0.11 %
   typ_1p20V_3p30V_25C    0.45      1.2509     1.2700     1.2340     +0.09 %
   slow_1p08V_3p00V_125C  1.08      0.5757     0.5499     0.6029     +0.13 %
   slow_1p08V_3p00V_125C  0.45      0.5851     0.6612     0.5102     +0.10 %
   =====================  ========  =========  =========  =========  ==========

The edges differ by 3 % to 30 %, and the run of the 33-site schematic differed by 15 % to 100 %, with the same
agreement, so a factor of two would show at every point and a swapped edge at three of the four. A hand estimate at 1.2 V,
C VDD^2/2 with 9.2 fF at X (the 5 fF load, 2.93 fF of HVINV_X1 input and 1.27 fF of the output inverter's
drains, from the kit's models), gives 0.050 pJ, a lower bound that the simulated 0.701 pJ exceeds by the
short-circuit current of the output and latch and the current of the amplifier.

Layout
------

``relevo/cells/lsca.py`` draws LSCA_X1 in 27 sites (12.96 um, 70.76 um2 in signoff's lvs figure
``LSCA_X1.area_um2``). The generator refuses a schematic whose devices, sizes or finger counts differ from its
table of what it draws. signoff's drc, abutment, lvs, pex, lef, original and logic pass for it in
``signoff run signoff/relevo.toml``.

- **VDDL zone.** The ThickGateOx hole runs from 0.43 um to 8.62 um. In it stand the sg13_lv nMOS (one stack
  INB, MNA1, N2, MNA2, VSS, MNB, AP, then MNAF alone) and the VDDL island with MPAF alone, the stack AP, MPB,
  VDDL, MPA1, N1, MPA2, INB and the island's N+ tie last. Every sg13_lv finger is 0.26 um. The zone starts
  0.05 um further in than the side margin asks, so that the Metal2 of INB's drain keeps M2.b from pin A's track.
- **A.** The four input gates join below the actives in one poly bar, which runs on to the left end of the zone.
  The contact and the pin A stand there. The pin covers the Metal2 track at x = 0.48 um and the Metal1 track at
  y = 0.84 um. No other Metal2 of the cell comes within M2.b of that track below y = 3.25 um, so the router can
  reach A from below and, on Metal2, from above up to that height (design review R5-1). The cell's Metal3
  tracks cross the track higher up.
- **INB in the zone.** The four thin-oxide gates on INB (MNB, MNAF, MPAF and MPB) stand side by side across the
  island's edge and join above their actives, with one contact midway between the thin-oxide nMOS and the
  island.
- **HV nMOS.** One row, top-aligned. Over the zone stand the narrow devices in fingers of 0.92 um or less: the
  pull-downs of the first stage and the latch's nMOS in two stacks from x = 0.95 um (RESET, MN10, VSS, MN7, QB,
  MNQB, VSS and SET, MN9, VSS, MN8, Q), MNX, and MN4 and MN2 of the pairs. Beside the zone, 0.27 um past
  the hole, MN1 and MN3 stand in two fingers each in the upper part of the band (P1, MN1, VSS, MN3, P2, MN3,
  VSS, MN1, P1, continuing the pairs' stack), and MN6 and MN5 in two fingers each in a lower row from 0.57 um to
  1.49 um, on the same gate columns: MN6 under MN1, both on AP, and MN5 under MN3, both on INB.
- **HV pMOS.** One row, bottom-aligned: D, MP1, VDD, MPHR, RESET, MP6, T, MP2, VDD, MP2, T, MP5, SET, MPHS, VDD,
  MPQB (2 um long), QB from x = 0.535 um, and Q, MPQ (2 um long), VDD, MPX, X at the right end. MPX takes QB
  from MPQ through a poly bar under the pMOS.
- **Supplies.** The sources of the HV nMOS over the zone join on a Metal1 lane at y = 1.68 um, which reaches
  the VSS rail through the two inner diffusions beside the zone, where the sources of the upper and the lower
  row meet in one Metal1 column. The pMOS sources run up to the VDD rail. MPHS and MPHR have their gates on VDD.
- **P1.** MN2's source and the first drain of MN1 share a diffusion. The second drain joins it by a Metal1
  strap at y = 2.44 um over the inner diffusions, which are contacted low for that reason.
- **Gate contacts.** The HV nMOS gates are contacted in the gap at y = 2.92 um, one contact for each run of
  neighbouring gates on one net. The narrow pMOS gates are contacted above their actives at y = 3.98 um, and
  the two MP2 gates on a bar above them at y = 4.90 um.
- **Internal nets.** INB, AP, SET, RESET, Q, QB, D, P2 and X leave their diffusions and gate contacts through a
  Via1 and a Metal2 column to Metal3 tracks at y = 0.70 um to 4.80 um, 0.41 um apart. T, N1 and N2 stay in
  Metal1. A net takes one track, or a low and a high track joined by one column, as SET, RESET and Q do. Terminals of one
  net closer than a pitch share one column, which the others reach with a Metal2 jog. The generator chooses the
  tracks itself (``route``): of the assignments that keep the Metal2 of different nets M2.b apart, the Metal2 of
  one net touching or M2.b apart, the Via2 of one track 0.41 um apart or on one x, no two nets on one stretch
  of a track, every stretch long enough for M3.d, and Q and QB, and SET and RESET, off neighbouring tracks where
  their stretches meet, it takes the first found with each net's shortest ways first, in a fixed order, so the
  layout is the same on every run. Every Metal2 column ends at y = 5.045 um or lower (R5-4).
- **X.** Pin X covers the drain of MPX and reaches over the Metal1 track at y = 4.20 um to the Metal2 track at
  x = 12.48 um, where X's column from MNX lands. That column is part of the pin in the LEF, and no other Metal2
  comes within M2.b of the track from the pin up to y = 5.045 um, so the router reaches X on Metal1, or on
  Metal2 from above.
- **VDDL to the rail.** Each VDDL via to the Metal3 rail stands on a Metal2 track on the VSS edge, and a Metal2
  jog to it stays 0.355 um above the edge (R5-2).

The cell wires inside on Metal1, Metal2 and Metal3, as the 33-site cell did, while the plan has level-shifter
cells wire inside on Metal2. The LEF gives the inner Metal2 and Metal3 as obstructions, and no Metal3 routing
track of the block (y = 0.42 k um) crosses the cell clear of them with M3.b, so a router crosses LSCA_X1 on
Metal4 and above and on Metal3 only in the stretches between the cell's tracks. ``signoff/pending`` keeps that
row.

Area
~~~~

The cell misses the 50 um2 budget (aim 40 um2, design review DR12) by 42 %, and ``signoff/pending`` holds the
row with the measured area. The VDDL zone and the four columns beside it set the width: the lower row must
stand 0.27 um past the hole (TGO.a), at 8.89 um or more, and holds MN6 and MN5 in four columns, so it ends at
12.66 um or later, and the cell needs 27 sites. The upper row, 12 gates in four stacks, ends at 12.74 um, just
inside that.

Two circuit changes of the candidates below made the cell smaller without losing a locked row: one finger for
each pull-up of the Schmitt trigger and for MPB (C2), which shortens the zone by 1.53 um, and one latch nMOS
instead of two (from C5, which took both out), which takes one gate out of the upper row. C5 as measured left
a state that no pair can write (design review R10-1), so MNQB stays. The 33-site floorplan with C2 alone would
have needed 30 sites, and this floorplan with C2 alone 28 (73.38 um2, drawn and signed off on the way).
The next step the candidates show is T5, which halves MN1 and MN3 and puts MN5 and MN6 in one finger each, so
that the columns beside the zone drop from four to two: a floorplan estimate, not drawn, gives 23 sites (about
60 um2), at 0.02 V of the lowest converting VDDL at the typical corner and 0.01 V at -40 C on the schematic.
A cell of 19 sites (49.8 um2) has no room beside a zone that needs 18 sites by itself, so every HV nMOS would
stand in the 0.92 um band over the zone, where about 10 gates fit against the 16 fingers of this circuit. The
budget therefore needs either a circuit with about ten HV nMOS gates, or a template whose VDDL zone holds two
rows of thin-oxide devices.

The candidates ran on the schematic of commit 9260bb9 with one change each, and in a few combinations:
``benches/lsca_sweep.py --schematic`` for the lowest VDDL and the energy at 0.45 V (typical corner),
``signoff sim signoff/relevo.toml`` with the four locked benches and ``--schematic`` for the rows, and
``lsca_slow_edge`` at the six points of ``lsca_robust``, each with ``-D lsca_schematic=`` the variant. The sites
are those of this floorplan with the change on top of B0, counted from the two constraints above (the upper
row from x = 0.95 um, the lower row 0.27 um past the hole), and drawn for C2 + C5 with and without MNQB.

.. table:: Trim candidates on the schematic

   ===========  ======================================  =====  ==================  ======  ==========================
   Candidate    Change                                  Sites  Lowest VDDL (V)     Energy  Kept or dropped
                                                               tt / ss 125 C /     at
                                                               ss -40 C            0.45 V
                                                                                   (pJ)
   ===========  ======================================  =====  ==================  ======  ==========================
   B0           none (the 33-site cell's schematic)     30     0.28 / 0.20 / 0.45  1.90    reference
   C1           no AP inverter, MN1 and MN6 on A        28     0.28 / 0.20 / 0.48  1.86    dropped: a 10 us edge at
                                                                                           -40 C rings (8 crossings)
   C2           one finger for MPA1, MPA2 and MPB       28     0.28 / 0.20 / 0.45  1.92    kept
   C3           MN5 and MN6 in one finger of 0.92 um    28     0.30 / 0.32 / 0.46  1.88    dropped: 0.02 V at tt;
                                                                                           part of T5
   C4a          keepers 1 um long                       30     0.28 / 0.20 / 0.45  3.97    dropped: twice the energy
   C4b          keepers 0.45 um long                    30     0.30 / 0.20 / 0.46  13.3    dropped: fails
                                                                                           lsca_energy_low
   C5           no latch nMOS (MNQ, MNQB)               30     0.28 / 0.20 / 0.44  1.11    kept in part: MNQB
                                                                                           back (R10-1)
   C6           MPHS and MPHR 0.3 um wide               30     0.28 / 0.20 / 0.45  1.79    dropped: no site alone
   C7           MN1 and MN3 in one finger of 0.92 um    30     0.28 / 0.20 / 0.45  3.14    dropped: no site alone
   C8           MP2 in one finger of 1.43 um            30     0.28 / 0.20 / 0.45  6.70    dropped: 3.5 times the
                                                                                           energy
   C2 + C5      both latch nMOS out                     27     0.28 / 0.20 / 0.44  1.12    dropped: leaves a state
                                                                                           no pair writes (R10-1)
   C2 + C5Q     C2, and C5 with MNQB kept (this cell)   27     0.28 / 0.20 / 0.44  1.25    drawn
   T5           C2, C3, C4a, C5, C6, C7                 23     0.30 / 0.20 / 0.46  1.87    the next step
   ===========  ======================================  =====  ==================  ======  ==========================

C3 stopped at 0.30 V at the slow corner with a time step too small at node N1, so its sweep counts that point
and everything below it as not converting, although points from 0.28 V down converted. The row of this cell is the sweep of
its schematic (``doc/runs/lsca_sweep_LSCA_X1.txt``). T5 was measured without latch nMOS, so it still needs
MNQB, one more gate in the upper row. Every candidate met every locked row on the
schematic except C4b, and all but C1 were clean in the six slow-edge runs.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These commands made the extracted figures below, on the 27-site cell as the library holds it:

- ``signoff sim signoff/relevo.toml lsca_convert lsca_startup lsca_idle lsca_vddl_off --samples 0`` (every
  row's own points);
- ``signoff sim signoff/relevo.toml lsca_convert --samples 0 --corner typ_1p20V_3p30V_25C,slow_1p08V_3p00V_125C
  --at vddl=0.40,0.35,0.32,0.30,0.28,0.26``;
- ``signoff sim signoff/relevo.toml lsca_convert --samples 0 --corner slow_1p08V_3p00V_125C --at temp=-40 --at
  vddl=0.6,0.55,0.5,0.48,0.46,0.45,0.44``.

The schematic figures are the same benches at the same points with ``--schematic``: those of the sweep
(``doc/runs/lsca_sweep_LSCA_X1.txt``), and at 0.6 V, typical corner and -40 C those of the 300-sample run of
section Results, whose nominal point is printed apart.

.. table:: LSCA_X1, schematic then extracted

   ===========================  ================  ================  ==============  ================
   Condition                    rise_ns           fall_ns           energy_pj       Rest (nA)
   ===========================  ================  ================  ==============  ================
   tt 25 C, 1.2 V               0.878 / 1.451     2.072 / 3.046     0.701 / 0.964   0.025 / 0.047
   ss 125 C, 1.08 V             1.442 / 2.510     3.481 / 5.275     0.576 / 0.804   0.236 / 0.253
   tt 25 C, 0.45 V              246.9 / 545.9     241.6 / 1281.4    1.251 / 1.473   0.025 / 0.048
   ss 125 C, 0.45 V             201.4 / 503.7     114.4 / 440.6     0.585 / 1.045   0.238 / 0.256
   tt -40 C, 0.6 V              18.1 / 34.4       25.7 / 91.8       0.544 / 0.953
   ss -40 C, 0.6 V              144.3 / 273.2     187.9 / 893.6     0.635 / 0.926
   ===========================  ================  ================  ==============  ================

The rest current is ``lsca_idle.vdd_na``. With VDDL at 0 V, ``lsca_vddl_off.vdd_na`` went from 0.028 nA to
0.052 nA (typical) and from 0.218 nA to 0.245 nA (slow), and X held in every run.

The extracted cell converts down to 0.32 V at the typical corner (the schematic to 0.28 V), down to 0.26 V,
the lowest point run, at the slow corner at 125 C (the schematic to 0.20 V), and down to 0.50 V at the slow
corner at -40 C (the schematic to 0.44 V). Here a point converts when ``ok`` is 1, over the points listed above
only. So the extracted cell misses the stretch row ``lsca_converts_cold_aim`` (0.45 V, -40 C), as the 33-site
cell did, and ``signoff/pending`` lists it. At 0.50 V and -40 C it takes 3.18 pJ per transition, with a rise
of 8.2 us and a fall of 31.6 us, and at 0.32 V, typical corner, 18.5 pJ with a rise of 22.3 us and a fall of
40.2 us. Below these points the write does not finish within its half period. At 0.30 V, typical corner, the
falling edge leaves X high and 2.26 nA from VDD at its end, and at 0.48 V and 0.45 V, -40 C, the falling edge
leaves X high with 3.32 nA and 1.15 nA from VDD.

The wiring and MNQB set the difference from the schematic. In the extracted netlist of these runs INB carries
7.2 fF, AP 6.7 fF, RESET 6.6 fF, SET 6.4 fF, Q 5.5 fF, QB 5.4 fF, D 4.7 fF and P2 1.9 fF, against 6 fF to 7 fF on
SET, RESET, Q and QB of the 33-site cell, and Q and QB couple by 0.68 fF. Each edge is written by a
subthreshold current at low VDDL, so every femtofarad on SET, RESET, Q and QB slows it. The falling write
also has to pull Q, against MPQ, down to where the weak MPQB overcomes MNQB before QB rises. The extracted
fall is 2.3 times the rise at 0.45 V, typical corner (1.0 times on the schematic), and 3.9 times at 0.50 V
and -40 C. The 27-site form without
latch nMOS (C2 + C5), drawn and extracted on the way, converted down to 0.30 V at the typical corner and to
0.45 V at -40 C, with 1.95 pJ at 0.45 V, typical corner, and a fall of 262 ns there. The 33-site cell, with
both latch nMOS, took 2.40 pJ there with a fall of 1262 ns, and a 28-site form with Q and QB on neighbouring
tracks (4.3 fF between them) 3.98 pJ, with 14 of 100 mismatch samples above 10 pJ. The router now keeps Q and
QB, and SET and RESET, off neighbouring tracks (design review R9-2).

Start-up at the cold end
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/lsca_powerup.sp`` ramps the two supplies from 0 V in 10 us each, in either order, with A held at 0 or
at VDDL and no ``.ic``, and reads X 100 us after the second supply is up (``settled``) and the cell's current
from VDD then (``vdd_na``). A review run found that the 33-site cell, extracted, powered up at 0.45 V, slow
corner and -40 C with A low, still had X high at that time in both orders, drawing 1.1 nA: the VDD ramp passes
current through MP1 and the tail, the latch comes up with QB first, the tail writes SET, and MN10, gated by that
SET, holds RESET down while MN5, with its gate at 0.45 V, clears SET at about 5 mV/us. X fell 190.8 us after
the ramp, after a write contest that drew 26.5 pC. That point lies below the lowest VDDL at which the 33-site
cell converts at -40 C (0.50 V), where it settled 22 us to 26 us after the second supply.

The 27-site cell settles in every run at the lowest VDDL that it claims at each condition, and above it, on the
extracted netlist (``signoff sim signoff/lsca_schematic.toml lsca_powerup --samples 0`` with ``--corner`` and
``--at`` as in the table):

.. table:: lsca_powerup on the extracted 27-site cell, both supply orders and both levels of A

   ============================  =========================  ========  ===================
   Condition                     VDDL (V)                   settled   vdd_na (nA)
   ============================  =========================  ========  ===================
   tt 25 C                       0.32, 0.45, 1.2            1, 1, 1   0.027, 0.020, 0.020
   ss 125 C                      0.26, 0.45, 1.08           1, 1, 1   0.236, 0.236, 0.236
   ss -40 C                      0.50, 0.55, 0.6            1, 1, 1   0.027, 0.022, 0.021
   ============================  =========================  ========  ===================

At 0.45 V, slow corner and -40 C, below the range in which it converts there, the cell still has X high
100 us after the second supply is up and draws 1.13 nA from VDD, as the 33-site cell did (the same command
with ``--at vddl=0.45``).

``make lsca-robust`` runs ``lsca_powerup`` at each corner's VDDL, at 0.6 V and -40 C at both corners, and at the
lowest VDDL of each condition (0.32 V typical, 0.26 V slow, 0.50 V slow and -40 C), and fails unless it settles
in every run. It also runs ``lsca_upset``, which starts from Q and QB both high and SET and RESET both low
(design review R10-1), at each corner's VDDL, at 0.45 V and at 0.6 V and -40 C at both corners. The cell
leaves that state in every run. The schematic without MNQB stayed there at the typical corner.

The extracted cell has a second stable state for each level of A, found when ``make models`` started from a
DC operating point. The latch and X are right, but the current mirror sits at another bias (node D at
3.05 V instead of 3.21 V with A low, typical corner), and the cell draws 0.86 nW to 0.91 nW instead of 36 pW to
94 pW, which is still below the 1 nA of ``lsca_rest_current``. Input edges keep the cell in whichever state
it is in, and a power-up and one edge at either corner led to the low one in review runs, so the benches and
the Liberty (``doc/cells.rst``) read the low one. No bench yet shows that no power-up reaches the other, and
``signoff/pending`` lists it.

Mismatch sample 916220047
~~~~~~~~~~~~~~~~~~~~~~~~~

A review draw of 100 samples at 0.45 V, typical corner, on the extracted 33-site cell (``signoff sim
signoff/relevo.toml lsca_convert --corner typ_1p20V_3p30V_25C --samples 100 --seed 91622 --at vddl=0.45``)
converted 99 and left sample 916220047 undecided: ngspice stopped with a time step too small at node X,
51.94 us into the run, while the cell was in an ordinary slow write of the falling edge (RESET at 0.37 V and
rising about 2.6 mV/ns, QB low, X held high by MPX). The simulator is at fault, not the cell.

- The same sample converts when the deck changes by a physically negligible amount: 0.01 fF more on X, RESET,
  SET or P1, a load of 5.01 fF instead of 5 fF, a time step of 0.999 ns or 1.001 ns, a largest step of 20 ns
  or less, another abstol, vntol or chgtol, or the KLU solver. Every one of these gives the same cell: a rise
  of 737 ns to 752 ns, a fall of 1084 ns to 1086 ns and 2.16 pJ to 2.17 pJ per transition.
- Up to the stop, the runs that stop and those that go on agree to about 1e-9 in every node, and no node of
  the run that goes on runs away.
- Gear of order 2 (ngspice's default), gmin of 1e-15 and more iterations keep the stop.

``tests/cases/lsca_mismatch_916220047`` holds the sample with its 40 device draws written into a copy of the
extracted netlist (``tests/fixtures/lsca_mismatch_916220047`` holds signoff's own deck, netlist and log), and
``tests/test_lsca_mismatch_case.py`` runs it: the deck stops as recorded, and the deck with 0.01 fF more on X
converts. ``signoff/pending`` lists the sample while the simulator stops on it.

The 27-site cell, extracted, converted in all 100 samples of the same draw (the command above on this cell),
with a median of 1.52 pJ per transition and a largest value of 4.47 pJ (sample 916220081). The 33-site cell had
a median of 2.38 pJ and a largest value of 7.96 pJ, and the 27-site form without latch nMOS 1.95 pJ and 3.69 pJ.
Sample 916220047 converted with 2.48 pJ. ngspice draws the devices' values in the order of the netlist, so the
same sample puts its values on other devices of the 27-site netlist than of the 33-site one.

Faults
~~~~~~

Two planted patches under ``tests/faults/`` change the schematic and the layout generator alike, so that lvs
still matches and only the circuit is wrong. ``signoff run`` plants each in a copy of the project. Both were
drawn again for the 27-site cell, and each patched copy passes drc and lvs.

- ``lsca_cut_rising_pair``: MN2's source becomes a net of its own, P1CUT. In the 27-site cell MN2's source and
  MN1's first drain share a diffusion, so the patch puts MN2 at the far end of the pairs' stack, on a
  diffusion that no Via1 joins to anything, and lets the two fingers of MN1 share P1 between them (MN6 and
  MN5 swap their columns with them). The rising pair never conducts, and ``lsca_converts_low`` must fail. In
  the faults check of ``signoff run`` it read 0 at 0.45 V at both corners. The 33-site cell with this fault
  still converted at the slow corner and 125 C, where leakage wrote the rising edge within the half period
  (design review R5-8).
- ``lsca_latch_fight``: MN10, which discharges RESET, is gated from Q instead of SET, the first-stage discharge
  gated from the latch that design review DR9 warns of. While Q is high MN10 holds RESET down against the
  tail current of the falling write, so the cell hangs in it. ``lsca_rest_current`` must fail, and in the faults
  check it read 119759 nA at 1.2 V, typical corner. The 33-site cell planted the fight on MN6 (gated from Q),
  which in the 27-site cell shares its gate poly with MN1 in the column above it, so it cannot take another
  gate without moving the lower row.

A schematic run of other latch-gated variants on the 33-site cell found the cells that convert and still burn
energy that DR9 describes. With MN5's gate on RESET, the cell converted at the corner's VDDL with 63.4 pJ
(typical) and 14.3 pJ (slow) per transition, and failed ``lsca_energy``. That variant is not planted: MN5
shares its gate poly with MN3 in the 27-site cell, so its patch would have to move the lower row. The planted
fight hangs the cell, so it shows that the rest-current rows catch a fight and not that the energy rows do
(design review R5-7, a row of ``signoff/pending``).
