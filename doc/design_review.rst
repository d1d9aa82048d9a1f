Design review
=============

The plan of the library was reviewed once before any design work (design review DR1 to DR13), and a second
review of the plan and the specification raised three more cases (R2-1 to R2-3). Nothing in the second
review was simulated. A review of the plan's changed parts (R3-1 to R3-5) followed, with short OpenROAD
trials for R3-3 and R3-4. The circuit of LSCA_X1, which departs from the plan, had a review of its own (R4-0 to
R4-5), and so did its layout (R5-1 to R5-9), the routed block (R6-1 to R6-7), the characteriser (R7-1 to R7-10)
and the rest of the Release 1 row cells (R8-1 to R8-11), each in a section of its own at the end. The table gives, for each finding, the failing case, its severity, what the project
did about it and the test or run that covers it. Where the part is not built yet, the table names the issue
or release that will cover it, and ``signoff/pending`` holds the row.

.. list-table:: Findings of the reviews
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - high
     - Across a shared VSS edge a tap's substrate tie lay within NW.f1 of a VDDL island at the edge, and the
       ThickGateOx cut-outs of two level-shifter cells one site apart met corner to corner (TGO.e).
     - The VDDL hole stays 0.43 um inside the cell from the VSS edge and from each side, and the island starts
       0.47 um above the edge (``ZONE_BOTTOM``, ``ZONE_SIDE_MARGIN``, ``ISLAND_BOTTOM`` in the template), so
       facing holes are always 0.86 um apart and a tie is 0.34 um from an island.
     - signoff drc on the array cell ``DR1_ARRAY`` in every ``signoff run``. It holds HVTAP facing
       LSXC_X1 across VSS at every site offset, two LSXC_X1 facing each other across VSS at every shift up
       to two sites clear, and LSXC_X1 side by side with no gap and one site apart, each in every flip, and
       the same pairs across VSS of LSCA_X1 with HVTAP, LSXC_X1 and LSCA_X1, each flip or its mirror image
       (``doc/template.rst``). The planted patch ``dr1_island_low`` lowers the VDDL island, and the faults
       check requires drc to fail on ``DR1_ARRAY`` with it. signoff abutment adds its own sample of pairs.
       The routed block ``relevo_block`` places across VSS, in both flips, LSCA_X1 and LSXC_X1 each against
       itself one site clear and facing shifted by one site, LSCA_X1 and LSXC_X1 one site clear, and HVTAP
       above and below each shifter (``doc/block.rst``). signoff routed runs the kit's DRC on it in every
       ``signoff run``.
   * - DR2
     - high
     - LSDFF4_X1 is at least 53 um wide, so its middle devices are about 27 um from a tie and it fits no gap
       between taps.
     - Recorded in the template: cells over 30 um carry their own ties at most 36 um apart, one column per
       bit slice (``MAX_TAPLESS_WIDTH``, ``TAP_PITCH``).
     - Release 2: signoff drc on LSDFF2_X1 and LSDFF4_X1 between taps, and their placement in the block.
   * - DR3
     - high
     - An HV buffer on a VDDL clock never clocks the bank and puts 3.3 V on thin oxide, and no tool in the
       flow compares supply domains.
     - The project's own domain check (``python -m relevo.domain``): the driver of every net and each load on
       it have the same related power and ground pin, from the one pin table ``relevo/cells/pins.py``. The
       flow reads no Liberty and runs no buffering, resizing or clock-tree synthesis.
     - ``make domain-check`` on ``flow/block.v`` and ``make block`` on the routed netlist, in every CI run.
       The planted patch ``hvbuf_on_vddl_clock`` puts two HVINV_X1 on the VDDL clock in place of HVBUF_X2,
       which is not drawn yet, and the faults check requires the domain check to fail with it.
   * - DR4
     - medium
     - A VDDL Metal3 stripe on every VSS edge leaves no Metal3 for VSS via stacks.
     - Recorded in the template: VSS is strapped on Metal2 alone in the block. Inside a cell Metal2 never
       crosses the VSS edge except the VDDL via to the Metal3 rail, centred on the edge and on a Metal2 track.
       In the block VSS has Metal2 stripes with Via1 to the rails, VDD has Metal4 straps, and VDDL holds the
       Metal3 of every VSS edge (``doc/block.rst``).
     - signoff routed (LVS and DRC of the routed block) in every ``signoff run``, and ``check_power_grid`` on
       VDD, VSS and VDDL in the flow. The planted patch ``vddl_via3_missing`` cuts three VDDL stripes off the
       VDDL pins, and the faults check requires ``make block`` to fail on it.
   * - DR5
     - medium
     - The bench names did not give the locked figures, and one bench held both shifters.
     - One bench per cell and figure family, named as in the lock. ``lsxc_convert`` prints ok, rise_ns,
       fall_ns and energy_pj (VDD and VDDL together).
     - signoff spec finds ``lsxc_convert.ok`` and ``lsxc_converts`` is met at both corners. The four LSCA
       benches print every locked LSCA figure, and signoff spec judges each locked LSCA row on the
       extracted LSCA_X1 in every ``signoff run``.
   * - DR6
     - high
     - With VDD up and VDDL at 0 V the first-stage nodes of LSCA_X1 leak up and the cell draws 75 uA to
       144 uA.
     - Locked rows ``lsca_holds_without_vddl`` and ``lsca_rest_without_vddl``. LSCA_X1 keeps SET and RESET
       from both standing high with a weak cross-coupled nMOS pair, and holds the last written one high with
       an off pMOS, so neither depends on VDDL (``doc/lsca.rst``).
     - signoff spec in every ``signoff run``: ``lsca_holds_without_vddl`` and ``lsca_rest_without_vddl``
       from ``lsca_vddl_off`` on the extracted cell at both corners (held, at most 0.23 nA). ``lsca_hold``
       (20 ms with VDDL at 0 V) in ``make lsca-robust`` on the extracted cell.
   * - DR7
     - high
     - The hot slow corner is the easiest for low-VDDL conversion, and the gated rows never ran cold.
     - Locked rows ``lsca_converts_cold`` and ``lsca_starts_right_cold`` at 0.6 V and -40 C.
     - signoff spec in every ``signoff run``: both rows met on the extracted cell at both process corners.
       The stretch row at 0.45 V and -40 C, met on the schematic, is missed on the extracted cell at the slow
       corner, which converts down to 0.50 V there (``doc/lsca.rst``, ``signoff/pending``). The VDDL sweep
       of ``doc/lsca.rst`` runs the slow corner at -40 C on the schematic.
   * - DR8
     - medium
     - Release 2 goals locked early would fail every Release 1 run.
     - The lock holds no Release 2 row.
     - Every CI run: ``signoff run`` ends SIGNOFF OPEN with only the items of ``signoff/pending``.
   * - DR9
     - medium
     - A latch that fights the write for 10 us uses nanojoules per transition and still converts.
     - Locked rows ``lsca_energy`` and ``lsca_energy_low`` at 10 pJ, and rest current 40 us after each edge.
       LSCA_X1 uses weak latch keepers and an eight-fold tail mirror so that the write contest is short.
     - signoff spec in every ``signoff run``: ``lsca_energy``, ``lsca_energy_low`` and the rest-current rows
       on the extracted cell (at most 2.40 pJ and 0.26 nA). The planted patch ``lsca_latch_fight`` gates MN6
       from Q instead of AP, and the faults check must see ``lsca_rest_current`` fail (120 uA in a trial
       run). The sweep and the energy check of ``doc/lsca.rst`` ran on the schematic.
   * - DR10
     - medium
     - In LSDFF at 0.45 V, a few millivolts of mismatch let about 40 % of parts capture the next D.
     - A transparent-low sg13_lv latch in front of each data shifter.
     - Release 2 mismatch rows.
   * - DR11
     - high
     - Full tables on every arc need about 37 min on 8 cores and 149 min on 2.
     - Small constraint tables, one ngspice process per cell and corner, each stage budgeted and timed.
     - CI prints the time of each stage. ``make models`` runs one ngspice process a cell and corner with
       ``alterparam``, six runs of 100 transients and two DC points that end in about 90 s on 8 cores, and
       prints their time on 2 and 8 cores from each run's seconds (``doc/cells.rst``). No sequential cell is
       characterised yet.
   * - DR12
     - medium
     - LSCA_X1 needs about 48 um2 in one diffusion band against a 35 um2 budget.
     - Budget 50 um2, aim 40 um2.
     - signoff's ``LSCA_X1.area_um2`` against the goal of 50 um2 in every ``signoff run``: 86.49 um2, open
       in ``signoff/pending``. The circuit grew past the estimate (13 HV nMOS in 17 fingers, a Schmitt
       input, 2 um keepers), and ``doc/lsca.rst`` gives the floor of this template.
   * - DR13
     - medium
     - One LSDFF bit slice has a floor of about 100 um2, so 80 um2 per bit is out of reach.
     - Budget 110 um2 per bit, aim 90 um2.
     - Release 2: area per bit printed by the build.
   * - R2-1
     - high
     - The domain check exempts level-shifter data inputs, which only lets wrong drivers through: HVTIEHI or
       an inserted HVBUF_X2 on LSCA_X1.A puts 3.3 V on an sg13_lv gate and passes every check.
     - The domain check has no exemption. Each block port declares its supply in ``flow/block.v``, and the
       check runs on the structural Verilog and on the routed netlist.
     - The planted patch ``hv_output_on_shifter_input`` drives LSCA_X1.A from an HVINV_X1 output in place of
       HVTIEHI, which is not drawn yet, and the faults check requires the domain check to fail with it.
   * - R2-2
     - high
     - At the bit-slice floor LSDFF2_X1 and LSDFF4_X1 are about 37 um and 73 um wide, so neither has a legal
       place between taps every 36 um.
     - Not built yet. The flow will place LSDFF2_X1 and LSDFF4_X1 first as fixed cells, put HVTAP at both
       ends of each and at most every 36 um in the rest of the row, and the cells carry their own ties.
     - Release 2, in the routed block.
   * - R2-3
     - medium
     - LSXC_X1 on the bank's control inputs stops converting near 0.8 V, so the bank no longer obeys them at
       low VDDL while every row passes.
     - Not built yet. The bank will use LSCA_X1 on every control input the registers need and keep LSXC_X1
       on a separate test path with its own output. LSXC_X1 converts down to 0.80 V (typical) and 0.74 V
       (slow) in the pre-layout sweep of ``doc/cells.rst``, which confirms the case.
     - Release 3, with a bank run at low VDDL.
   * - R3-1
     - high
     - The bank buffered its clock with HVBUF_X2, but every CLK and D pin of the flip-flops belongs to VDDL,
       so that buffer is the domain fault itself and never clocks at 1.2 V.
     - Not built yet. CLK and D will run unbuffered from VDDL ports to the flip-flop pins, with clock-tree
       synthesis and repair_design kept off VDDL nets.
     - Release 3: the domain check on the bank's structural Verilog and routed netlist.
   * - R3-2
     - medium
     - HVBUF_X2 on the VDDL clock is caught whether or not the exemption is gone and whether or not port
       supplies are read, so it proves neither.
     - Three more planted faults of the block netlist.
     - The faults check with ``hv_output_on_shifter_input``, ``vddl_port_on_hv_input`` (a VDDL port straight
       to an HVINV_X1 input) and ``port_supply_deleted`` (the supply of clk_l deleted), each of which must fail
       ``make domain-check`` with its own message (``doc/block.rst``).
   * - R3-3
     - medium
     - pdngen draws Metal2 VSS stripes straight through a cell that wires inside on Metal2, which shorts VSS to
       inner nets or to VDDL.
     - The flow places HVTAP in four columns of every row and lays every strap over a tap column, so no stripe
       crosses another cell. Every level shifter of the block lies between the two VSS stripes, 69.12 um
       apart.
     - signoff routed (LVS and DRC) in every ``signoff run``, and ``check_placement`` in the flow. The planted
       patch ``vss_stripe_over_shifters`` moves the VSS stripes over the shifters, and the faults check
       requires ``make block`` to stop on the blocked-layers check of ``check_placement``.
   * - R3-4
     - low
     - tapcell put its end cap on top of a fixed wide cell at a row end.
     - Not built yet. Wide fixed cells will stand at least one tap width from the row ends.
     - Release 2: ``check_placement`` in the flow and the routed block with the wide flip-flops.
   * - R3-5
     - medium
     - A flip-flop front end without the DR6 disable draws 75 to 144 uA with VDDL at 0 V and can make a false
       clock edge.
     - Not built yet. Every front end will be the LSCA_X1 subcircuit unchanged.
     - Release 2: bench ``lsdff_vddl_off`` on LSDFF_X1 and LSDFF4_X1 at both corners.

Review of the LSCA_X1 circuit
-----------------------------

The schematic of LSCA_X1 steers the first-stage pMOS pair with the latch instead of with IN and INB, and adds
a cross-coupled nMOS pair on SET and RESET (``doc/lsca.rst``). One reviewer who had not worked on the cell was
given the requirements, the plan, the locked specification, the paper and the schematic, and hunted failures
in ordinary operation, at limits and mode changes, and against the budgets, in ngspice through
``signoff sim``. Each finding below was run by the reviewer, except R4-4, which was worked out from the
template's numbers. The fixes were then made and run again on the schematic.

.. list-table:: Findings of the LSCA_X1 review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R4-0
     - high
     - The plan's first stage, a pMOS pair on IN and INB, cannot steer the tail once the tail node is near
       1 V: SET stopped one threshold above VDDL, the write fought the latch (34 pJ at 0.45 V, typical) and
       hung at 95 uA at ss and -40 C. After a VDD ramp with VDDL at 0 V the cell drew 41 uA.
     - The pair is steered by Q and QB, and SET and RESET are still cleared from the input side. A weak
       cross-coupled nMOS pair keeps them from both standing high.
     - signoff spec in every ``signoff run``: every locked LSCA row on the extracted cell.
   * - R4-1
     - high
     - A slow edge of A held both pairs open, so the latch flipped back and forth: 8 and 68 crossings of X
       for four edges of 1 us and 10 us at 1.2 V, typical.
     - A Schmitt trigger on VDDL makes INB, and an inverter makes AP for MN1 and MN6.
     - ``lsca_slow_edge`` in ``benches/lsca_robust.py`` (1 us and 10 us edges at both corners and at 0.6 V
       and -40 C, exactly four crossings), run by ``make lsca-robust`` on the extracted cell. A wider run of
       42 cases on the schematic from 0.3 V to 1.32 V and edges of 100 ns to 10 us was clean.
   * - R4-2
     - high
     - With VDDL at 0 V the tail passes eight times the leakage of the waiting pair into the node that can
       flip the latch, and the partner that held it low decays: the latch flipped after 0.69 ms at the
       slow corner (1 s at ss and 25 C) and then toggled.
     - Off pMOS on SET and RESET keep the written node high, so its partner stays low.
     - ``lsca_hold`` (20 ms with VDDL at 0 V, both corners) in ``benches/lsca_robust.py``, on the extracted
       cell in ``make lsca-robust``. The same bench with a hold of 3 s at ss and 25 C was run once on the
       schematic and held.
   * - R4-3
     - medium
     - Energy exceeds 10 pJ where the write is slow and no row bounds it: 48 pJ at 0.45 V at ss and -40 C,
       85 pJ at 0.30 V typical. At 0.45 V typical, 1 of 300 mismatch samples used 10.4 pJ (median 1.8 pJ).
     - None yet. A stronger tail and weaker keepers lower it at the cost of area, which is decided with the
       layout.
     - The sweep and the mismatch run of ``doc/lsca.rst``. The mismatch case is a row of
       ``signoff/pending``.
   * - R4-4
     - medium
     - The layout cannot meet 50 um2 with every nMOS finger in one band over the VDDL zone. The cell had
       1.0 um fingers, wider than the 0.92 um that band holds.
     - Fingers are now at most 0.92 um. The layout puts all 17 nMOS fingers in one row and takes 86.49 um2.
     - signoff's ``LSCA_X1.area_um2`` against its goal, open in ``signoff/pending``.
   * - R4-5
     - low
     - About one run in a hundred stopped with a time step too small at INB, so a mismatch row could fail
       for the simulator's sake.
     - Tighter tolerances, a 1e15 ohm shunt on every node, and one cycle of A in ``lsca_convert``.
     - 300 mismatch samples at 0.45 V and at 0.5 V, and the 576 runs of the sweep, all ran.

Review of the LSCA_X1 layout
----------------------------

The layout of LSCA_X1 routes its internal nets on Metal3 tracks, where the plan has level-shifter cells wire
inside on Metal2, and it misses the area budget (``doc/lsca.rst``). One reviewer who had not worked on the
layout was given the plan, its review, the locked specification, the schematic, the generator and the
extracted results, and hunted failures in ordinary operation, at limits and mode changes, and against the
budgets. The reviewer ran OpenROAD trials of a small block (placement, power grid, VDDL Metal3 on the VSS
edges, global and detailed routing), KLayout overlays of flipped cells facing LSCA_X1 across VSS and VDD
with space checks at the rule values (not the kit's deck), and ``signoff sim`` on the extracted netlist with
its wiring capacitance changed and on the fault schematics. R5-6 is a hand estimate. After the fixes, the
overlay and the two routing trials were run again on the new LEF and GDS.

.. list-table:: Findings of the LSCA_X1 layout review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R5-1
     - high
     - Pin A could be reached only by Metal2 straight down across the VSS edge: upwards its track was blocked
       by a Metal2 column at y = 2.28 um and by the Metal3 tracks. With two LSCA_X1 facing across VSS at 0
       and 1 site, the trial's detailed routing ended with 5 violations on the A nets.
     - The A poly runs on to the left end of the zone, and the pin stands over the Metal2 track at
       x = 0.48 um, which the cell keeps free up to y = 3.26 um with no inner Metal3 across it below
       3.88 um. The VSS drop that stood there moved past the zone.
     - The reviewer's two trials, run again: 0 violations each. The routed block ``relevo_block``, where
       LSCA_X1 faces LSCA_X1 and LSXC_X1 above and below across VSS, routes without a violation and passes
       signoff routed in every ``signoff run``.
   * - R5-2
     - high
     - The Metal2 jog from a VDDL source to its track started on the VSS edge, so a flipped neighbour's
       jog or pad came within 0.06 um to 0.205 um of it (M2.b 0.21 um), LSCA_X1 against LSCA_X1 and against
       LSXC_X1, in both hands.
     - The jog stays 0.355 um above the edge (``JOG_LOWEST``), and the nMOS source's via stands on its
       track.
     - The overlay, run again: no case across VSS or VDD against LSCA_X1, LSXC_X1, HVTAP, HVINV_X1 or
       HVFILL1 at -40 to 40 sites in both hands. signoff drc on ``DR1_ARRAY`` with LSCA_X1 pairs.
   * - R5-3
     - medium
     - The extracted cell loses the cold margin to wiring: it converts down to 0.50 V at ss and -40 C, and
       with every wiring capacitor removed it converts down to 0.45 V. SET and RESET, and Q and QB, lie on
       adjacent tracks (3.46 fF and 2.60 fF of coupling), and P1 and P2 exist as tracks only because each
       pair's nMOS stand in different stacks.
     - None yet: a compact floorplan with each pair in one stack, the first stage beside the latch,
       complementary nets apart and short Metal2 wiring. It is the same work as the area of R5-6.
     - The comparison of ``doc/lsca.rst`` and the row ``study:lsca_aim:cold_0.45V`` of ``signoff/pending``.
   * - R5-4
     - medium
     - A Metal2 column grew to y = 5.12 um, 0.196 um from the Metal2 pad of a via stack that pdngen drops on
       the VDD rail (M2.b 0.21 um).
     - A terminal more than 0.45 um above its track grows its Metal2 downwards. The highest Metal2 of the
       cell now ends at 5.045 um.
     - In ``relevo_block`` every VDD strap and its via stack stand in a tap column, so no via stack lands on
       LSCA_X1. In the review of the routed block (R6-5) a copy with the VDD straps moved ten sites onto
       LSCA_X1 passed signoff routed, LVS and DRC, once.
   * - R5-5
     - medium
     - The cell's Metal3 obstructions (y = 1.01 um to 4.49 um) leave the router 2 of 13 horizontal Metal3
       tracks over its 15.84 um. Shown from the LEF, not by a congested routing run.
     - None yet: the compact floorplan of R5-3 would wire on Metal1 and Metal2.
     - The row ``study:lsca_layout:metal3`` of ``signoff/pending``. ``relevo_block`` routes its eight LSCA_X1
       without a violation, but it is too sparse to show congestion. In the review of the routed block a
       copy with six more LSCA_X1 in rows 0 and 5 routed without a violation at 13 % Metal3 use and passed
       signoff routed, once.
   * - R5-6
     - medium
     - The 50 um2 budget is out of reach with this circuit: the VDDL zone alone needs 22 sites
       (57.7 um2), and with the 17 HV nMOS gates the floor is about 26 sites (68 um2). Of the 86.5 um2 drawn,
       about 18 um2 is layout and about 18 um2 is circuit.
     - Open: a circuit change (a smaller input stage, shorter keepers) and the floorplan of R5-3.
     - signoff's ``LSCA_X1.area_um2`` against its goal, open in ``signoff/pending``.
   * - R5-7
     - medium
     - The planted latch fight hangs the cell and is caught by conversion and rest current. It is not the
       DR9 case of a cell that converts and burns energy, so ``lsca_energy`` is not shown to catch a fight.
     - Open. The variant with MN5 on RESET converts and uses 63.4 pJ, but MN5's poly carries INB to the
       thin-oxide gates under it, so planting it means redrawing that poly in the patch.
     - The row ``study:lsca_fault:energy_fight`` of ``signoff/pending``.
   * - R5-8
     - low
     - The cut rising pair still converts at ss and 125 C (rise of 33.4 us at 1.2 V), because leakage writes
       SET within the 50 us half period. The patch said the latch never takes a rising edge.
     - The patch's text now says so. No row bounds the slow corner's delay, so the slow-corner conversion
       rows cannot tell a cut write path from a working one.
     - ``lsca_converts_low`` fails at the typical corner in the faults check.
   * - R5-9
     - low
     - The cold comparison left out energy: the schematic converts at 0.45 V and -40 C with 48.1 pJ per
       transition, the extracted cell at 0.50 V with 8.04 pJ.
     - ``doc/lsca.rst`` gives the energy beside the cold result.
     - ``doc/lsca.rst``.

Review of the routed block
--------------------------

One reviewer who had not worked on the block was given the plan, its reviews, the block's documents, the flow,
the domain check and its tests and faults, and probed copies of the project with OpenROAD and ``signoff run
--only routed``. The reviewer read OpenROAD's ``check_placement`` source in a reference copy, not in the
installed build. The block then had four tap columns, 12 shifters and no shifter on the outer VSS edges. Every
planted break of the VDDL grid that the reviewer tried (a missing Via3, a missing or cut Metal3 stripe, shifter
VDDL pins joined to VDD) passed ``make block`` and failed signoff routed's LVS. The fixes below were run again
on the block as it now stands.

.. list-table:: Findings of the routed-block review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R6-1
     - medium
     - Violations left by detailed routing did not stop ``make block``. With the pins crowded into two windows
       at the top edge and routing capped at 3 iterations, the flow passed with 4 Metal2 spacing violations,
       which signoff routed's DRC then found.
     - The flow reads the router's violation count and stops on any, and caps routing at 64 iterations.
     - Every ``make block``. No planted case: neither the reviewer's crowded pins nor a pin forced beside a
       VSS stripe leaves a violation in the present flow.
   * - R6-2
     - medium
     - ``place_pins`` kept only the slot under each VSS stripe free, so a pin on the next Metal2 track stood
       0.19 um from the stripe (M2.b 0.21 um). The kit's DRC found two such pins in the crowded trial.
     - ``place_pins`` keeps 0.96 um clear on each side of a VSS stripe at the top and bottom edges.
     - signoff routed's DRC in every ``signoff run``.
   * - R6-3
     - low
     - The block's pairs named "one site apart" were facing pairs shifted by one site. DR1's case, two shifters
       one site clear across VSS, was in the block only for LSXC_X1, unnamed.
     - The tap columns stand 72 sites apart, so the floorplan now places LSCA_X1 with LSCA_X1, LSXC_X1 with
       LSXC_X1, and LSCA_X1 with LSXC_X1 one site clear across VSS in both flips, beside the shifted pairs.
     - ``tests/test_block_flow.py`` checks the placements, and signoff routed's DRC runs on them.
   * - R6-4
     - low
     - The flow had no grid check of its own, and the routed netlist given to the domain check had no supply
       pins, so a shifter's VDDL pin joined to VDD passed ``make block``.
     - ``check_power_grid`` on VDD, VSS and VDDL stops the flow on an unconnected shape or pin, and the domain
       check reads a routed netlist with supply pins.
     - The planted patch ``vddl_via3_missing`` in the faults check, and ``tests/test_domain.py``.
   * - R6-5
     - low
     - ``doc/block.rst`` said that ``check_placement`` reports a cell whose Metal2 lies under a Metal2 stripe.
       It marks the sites under vertical Metal2 and Metal3 special wires only, so VDD via stacks are not
       checked. A copy with the VDD straps moved ten sites onto LSCA_X1 still passed signoff routed.
     - The text says what the check covers.
     - ``doc/block.rst``.
   * - R6-6
     - low
     - The block GDS differed between runs in KLayout's time stamps.
     - ``flow/merge_gds.py`` writes no time stamps. Two runs now give identical GDS, DEF and netlists.
     - Two runs of ``make block`` compared byte for byte, once.
   * - R6-7
     - low
     - ``flow/merge_gds.py`` read every cell GDS into one layout, where KLayout merges cells of one name, so a
       subcell shared by two hierarchical cells would be merged without a word. Every cell GDS is flat today.
     - Each file is read alone first, and a cell name found in two files stops the merge.
     - ``tests/test_block_flow.py``.

Review of the characteriser and Liberty
---------------------------------------

One reviewer who had not worked on the models was given the plan's characterisation section, DR11 and R2-1,
the characteriser, the Liberty and Verilog writers, the supply check, the committed Liberty and Verilog, their
tests and ``doc/cells.rst``. The reviewer ran the tests, read both libraries in OpenSTA, ran OpenROAD's
``repair_timing`` on a small placed design with a scratch buffer cell added, ran the characteriser's deck of
LSCA_X1 with windows from 25 ns to 50 us, simulated the block with ``-gspecify`` and ran the supply check on an
altered Liberty. The characteriser then took each point from a precondition edge and two measured edges 25 ns
apart. The fixes below were run again in ``make models`` and ``signoff run``.

.. list-table:: Findings of the characteriser review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R7-1
     - high
     - LSCA_X1 and LSXC_X1 have the same function, pins and supplies, so OpenSTA takes them for equivalent.
       ``repair_timing`` swapped LSCA_X1 for LSXC_X1, even with ``set_dont_touch`` on the VDDL net, and the
       block would stop converting below about 0.8 V with no tool complaining.
     - Both shifters are ``dont_use``, since a design instantiates them by name. The flow reads no Liberty and
       runs no repair (DR3). When it does, every shifter instance is to be ``set_dont_touch`` first.
     - ``tests/test_liberty.py`` requires ``dont_use`` on every cell with ``is_level_shifter``, and reads it
       back through OpenSTA. No OpenROAD run of ``repair_timing`` is kept.
   * - R7-2
     - high
     - ``input_voltage_range (0.35, 1.32)`` on both shifters claimed an aim and an unbuilt fast corner. LSXC_X1
       stops converting near 0.8 V, and LSCA_X1's cold row holds at 0.6 V.
     - Ranges per cell from the locked rows: LSXC_X1 1.08 V to 1.2 V, LSCA_X1 0.6 V to 1.2 V, outputs 3.0 V to
       3.3 V.
     - ``tests/test_liberty.py`` derives each bound from ``signoff/relevo.limits.toml``.
   * - R7-3
     - medium
     - LSCA_X1's supply current still drew about 0.5 uW at the end of its 25 ns window, against 0.1 nW of
       leakage. Its energies were 6 % (typical) to 12 % (slow) low, and its delays 1 % to 2.6 % short, since
       each measured edge followed the previous one by 25 ns. Leakage was still falling at 1 ms.
     - Each point starts from the DC state and has one edge. The DC leakage of the state that the edge leads to
       is taken off, and the edge's tail beyond the window is added from a 10 ms run. Leakage is the DC power
       of each state from every source.
     - ``tests/test_models.py`` holds each level 50 us in its second simulation. signoff arcs now agrees
       with LSCA_X1's delays within 0.1 %.
   * - R7-4
     - medium
     - ``make block-sim`` compiled without ``-gspecify``, so the delays were never used, and with it
       ``flow/block_tb.v`` failed 160 of 256 patterns, since its 1 ns step was shorter than LSCA_X1's fall
       delay. HVTAP.v and HVFILL1.v had no ``timescale``.
     - The testbench holds each pattern 20 ns, compiles with ``-gspecify`` and fails if an output moves within
       10 ps of an input change. Every model carries ``timescale``.
     - ``make block-sim``, the routed testbench in every ``make block`` and ``tests/test_verilog.py``.
   * - R7-5
     - low
     - ``power_down_function`` said that LSCA_X1.X is corrupt with VDDL off, which the cell is built to
       survive. No ``std_cell_main_rail`` marked VDD. Leakage is not split by supply.
     - LSCA_X1.X has ``!VDD + VSS``, and VDD carries ``std_cell_main_rail``. Leakage stays one figure a state,
       as signoff compares it.
     - ``tests/test_liberty.py``.
   * - R7-6
     - low
     - The supply check passed a Liberty whose VDDL pg_pin had ``voltage_name VDD`` and whose A had
       ``input_signal_level VDD``.
     - The check requires each pg_pin's voltage name to be its own and in ``voltage_map``, the pg_types of
       VDD, VDDL and VSS, and ``input_signal_level`` equal to the related power pin.
     - Four cases in ``tests/cases/supplies``, just past each rule.
   * - R7-7
     - low
     - The HV transition index began at 0.05 ns, above HVINV_X1's fall transitions at small loads (19 ps to
       43 ps).
     - The HV index ran from 0.01 ns to 4.0 ns, and runs from 0.003 ns since R8-2.
     - ``tests/test_models.py`` requires every output transition inside the HV index at both corners.
   * - R7-8
     - low
     - The deck connected the cell by the pin table's port order, not by the extracted subcircuit's.
     - The deck reads the ``.subckt`` line and refuses ports that differ.
     - ``tests/test_characterise.py``.
   * - R7-9
     - low
     - The leakage states were read with no check of the output's level, so a lost latch state would be
       written under the wrong ``when``.
     - Each DC state requires the output at its rail, and each point requires it at one rail before the edge.
     - ``tests/test_characterise.py``, with the states in both orders and an output just past the limit.
   * - R7-10
     - low
     - Nothing estimated the stage's time on the runner's core count (DR11).
     - The characteriser prints, from each run's seconds, the time on 2 and 8 cores.
     - ``tests/test_characterise.py`` and the CI log.

Review of the Release 1 row cells
---------------------------------

One reviewer who had not worked on HVINV_X4, HVBUF_X2, HVTIEHI, HVTIELO, HVFILL2 and HVFILL4 was given the plan,
its reviews, the commit that added them and ``doc/cells.rst`` and ``doc/block.rst``. The reviewer built the
cells, compared HVINV_X1 with its earlier build layer by layer, powered the tie cells up from their extracted
netlists with ramps of 1 ns, 1 us and 1 ms at five corner and temperature pairs, ran the domain faults on
patched copies, read a transposed Liberty through the kit comparison and probed the generator with sizes that
the library does not build. The fixes below were run again in ``make update-views``, ``make block-run`` and
``signoff run``.

.. list-table:: Findings of the row-cell review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R8-1
     - medium
     - The kit comparison read index_1 as transition and index_2 as load without reading the template's
       variables, so a table of load by transition was read transposed with no error.
     - Each table's template must give an input transition as variable_1 and the output load as variable_2.
     - ``tests/test_kitcompare.py`` with the variables swapped and missing.
   * - R8-2
     - low
     - The HV transition index began at 0.005 ns, 1.1 ps under HVINV_X4's fastest output, which falls in
       4.45 ps at 3.6 V and -40 C with the fast models.
     - The HV index starts at 0.003 ns.
     - ``tests/test_models.py`` requires every output transition inside the index at both corners.
   * - R8-3
     - low
     - The rule that read a small negative DC power as zero applied to every state of every cell, and positive
       noise of a tie cell (5e-5 pW) was written as a figure.
     - Tie cells alone read a DC power within 1 fW of zero as zero. Logic cells refuse any negative power.
     - ``tests/test_characterise.py``, with 0.9 fW of either sign, 1.1 fW and -1.1 fW.
   * - R8-4
     - low
     - The tie generator drew a pMOS whose gate sat on VSS, and a diode over 1.31 um put its gate contact
       over active.
     - A diode node that is a port or a rail is refused, and so is a diode finger that reaches the contact.
     - ``tests/test_hv_cells.py``, with fingers just inside and just past the limit.
   * - R8-5
     - low
     - HVBUF_X2's A pin held its one Metal2 track by 5 nm, and X held one track.
     - A runs from beside the AN strap to X, and X to the last source column, so each holds two tracks.
     - ``tests/test_hv_cells.py`` and signoff lef.
   * - R8-6
     - low
     - A two-finger inverter had no Y pin at a track crossing, and an nMOS finger over 1.69 um reached the poly
       bar.
     - The Y bar reaches the track beside the first drain, and a finger that reaches the bar is refused.
     - ``tests/test_hv_cells.py`` builds two fingers and refuses 1.70 um.
   * - R8-7
     - low
     - The supply check's tie rule was tested with a constant 1 only.
     - A case of HVTIELO with a pMOS on L_LO.
     - ``tests/cases/supplies/tie_pull_up``.
   * - R8-8
     - low
     - Two sentences said that no device of a tie cell has a voltage across it and that the tie cells hold no
       leaking path at all.
     - Reworded to no drain-source voltage and to a leakage below the resolution of the operating point.
     - ``doc/cells.rst``.
   * - R8-9
     - low
     - The tie sentence split the paragraph on the second simulation.
     - The paragraph names the four kinds of figure compared and keeps the tie test apart.
     - ``doc/cells.rst``.
   * - R8-10
     - low
     - In the block no tie drove an HV gate, and HVBUF_X2 sat behind LSCA_X1, whose delay hid a missing
       specify delay in its model. HVFILL2 and HVFILL1 are present only because the placer leaves such gaps.
     - HVTIEHI ``tie_id1`` drives HVINV_X1 ``inv_id1``, and a second HVBUF_X2 drives ``mode_hb`` from mode_h.
       The fill is left to the placer. signoff routed fails if a fill cell goes missing, so the loss cannot
       pass unseen.
     - ``flow/block_tb.v``, in ``make block-sim`` and ``make block``, and signoff routed.
   * - R8-11
     - low
     - The tie power-up test ran one ramp of 1 us at two corners.
     - Ramps of 1 ns, 1 us and 1 ms, at both corners and at the slow corner at -40 C.
     - ``tests/test_models.py``.

Review of the smaller LSCA_X1
-----------------------------

The area work of LSCA_X1 (``doc/lsca.rst``, section Area) changed its circuit and redrew it. One reviewer who
had not worked on it read a 28-site form, with one finger for the Schmitt pull-ups and MPB and with the latch
nMOS still in, against the plan, its reviews and the locked rows. The reviewer built it in a copy, ran every
locked LSCA bench on the extracted cell, the old cell beside it, the slow-edge, hold and power-up benches,
variants of the extracted netlist with chosen couplings moved to ground, the two planted faults and variants of
them, a DC sweep of the Schmitt trigger, the block flow, and once, apart from the project's checks, the kit's
DRC deck with its antenna rules on the cell and the block. The fixes were made in the 27-site cell that the
library now holds, and ``signoff run``, ``make lsca-robust`` and the tests ran on it. Findings about that cell
from a second fresh reviewer, who read the 27-site cell without latch nMOS, follow in the next table.

.. list-table:: Findings of the first review of the smaller LSCA_X1
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R9-1
     - high
     - ``lsca_powerup`` measured inside its loop, so signoff printed each measure as a range, which
       ``lsca_robust`` read as garbled, and ``make lsca-robust`` failed. Its test used an invented line. The
       bench ran at one low VDDL per condition only.
     - The bench reads the last point of each run without ``meas`` and prints ``settled`` and ``vdd_na`` only.
       ``lsca_robust`` runs it at each corner's VDDL, at 0.6 V and -40 C at both corners, and at the lowest
       converting VDDL of each condition.
     - ``make lsca-robust`` (23 runs with those of R10-1) and ``tests/test_lsca_robust.py``, with a range as
       a garbled figure.
   * - R9-2
     - high
     - Q and QB, and SET and RESET, ran on neighbouring Metal3 tracks (Q to QB 4.3 fF). At 0.45 V, typical
       corner, the extracted energy rose from 2.38 pJ to 3.98 pJ, and 3 of 30 mismatch samples passed 10 pJ.
     - The router keeps those pairs off neighbouring tracks where their stretches meet, and the latch lost
       MNQ (candidate C5, with MNQB kept for R10-1). The 27-site cell takes 1.47 pJ, and 100 samples of the
       review draw at most 4.47 pJ.
     - ``signoff run`` (lsca_energy_low) and the draw of section Mismatch sample 916220047 in
       ``doc/lsca.rst``.
   * - R9-3
     - medium
     - ``flow/floorplan.tcl`` still spaced the shifters for 33 sites, so the block's LSCA pairs were six sites
       clear instead of one.
     - The floorplan follows the new width.
     - ``tests/test_block_flow.py`` and signoff routed.
   * - R9-4
     - medium
     - Every Metal3 routing track of the block is blocked over most of the cell, and ``doc/lsca.rst`` said that
       no Metal3 crosses pin A's track, which its QB wiring does above 3.25 um.
     - The document says what the cell leaves, and the row of ``signoff/pending`` stays. Tracks on the block's
       0.42 um grid are left for a later layout.
     - ``signoff/pending`` (study:lsca_layout:metal3).
   * - R9-5
     - medium
     - The faults show that a hanging fight is caught, not that the energy rows catch one that converts.
       Keepers 0.45 um long convert and fail only lsca_energy_low (13.8 pJ).
     - Not planted in this work. The pending row of R5-7 names it.
     - ``signoff/pending`` (study:lsca_fault:energy_fight).
   * - R9-6
     - medium
     - A has 0.135 um2 of thin-oxide gate, and no LEF gives antenna areas. Nothing in the project checks
       antennas.
     - A row of ``signoff/pending``. The reviewer's run of the kit's antenna rules found the cell and the
       block clean.
     - ``signoff/pending`` (study:antenna:lef).
   * - R9-7
     - medium
     - Just below the converting range the cell draws microamperes at the end of a half period (2.16 uA at
       0.26 V, typical, on the schematic), and the document said the change cost no measured figure.
     - The document and the pending row give these figures.
     - The sweep report ``doc/runs/lsca_sweep_LSCA_X1.txt``.
   * - R9-8
     - low
     - The router did not check Metal3 area or gaps between Metal2 of one net on one x, so a forced way could
       pass its checks and fail M3.d.
     - Stretches widen to M3.d, and Metal2 of one net touches or keeps M2.b.
     - ``tests/test_lsca_layout.py``, with cases just inside and past each limit.
   * - R9-9
     - low
     - Both LSCA fault patches applied with offset or fuzz, and only the flow's patches were tested for it.
     - Both patches drawn again. Every patch must apply exactly and say first that it is a test bug.
     - ``tests/test_faults.py``.
   * - R9-10
     - low
     - A router test assumed the old order of tracks.
     - Rewritten: it asks which tracks the ways allow, with the fixed box on another net and on its own.
     - ``tests/test_lsca_layout.py``.
   * - R9-11
     - low
     - One finger moves the Schmitt trigger's falling switch point down by 18 mV to 62 mV (143 mV at 0.6 V,
       slow corner, -40 C).
     - None needed, since it stays inside VDDL. ``doc/lsca.rst`` gives the figures.
     - The slow-edge runs of ``make lsca-robust``.
   * - R9-12
     - low
     - Figures of the old cell stood in ``signoff/pending`` and the documents.
     - Replaced by those of the 27-site cell.
     - ``doc/lsca.rst``, ``doc/cells.rst``, ``doc/template.rst``, ``signoff/pending``.

A second reviewer who had not worked on the cell read the 27-site form without any latch nMOS, with the first
review's findings beside it. The reviewer built it in a copy, ran the locked LSCA benches on the extracted cell,
mismatch at 0.5 V and 0.45 V, the slow-edge, hold, VDDL-off and power-up benches at more points, ramps of 10 us
and 1 ms in either supply order, long runs from chosen starting states, and the two planted faults. The cell that
the library holds keeps MNQB for R10-1, and ``signoff run``, ``make lsca-robust`` and the tests ran on it.

.. list-table:: Findings of the second review of the smaller LSCA_X1
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R10-1
     - high
     - Without latch nMOS, a state with Q and QB both high and SET and RESET both low lasts until MPHS or
       MPHR leaks SET or RESET up, because MP5 and MP6 are then both off and the pair that conducts cannot write
       either node: 25 ms at 57 uA (typical, 1.2 V, A high) and 0.44 s at 44 uA (slow, -40 C). No power-up
       reached it, but the plan wants every wrong state to end by the pair that conducts.
     - MNQB stays (0.3/0.45 um). It pulls QB low while Q is high and ends the state within nanoseconds.
       The new bench ``lsca_upset`` starts from that state with A at either level.
     - ``make lsca-robust`` (``lsca_upset`` at both corners, at their VDDL, at 0.45 V and at 0.6 V and
       -40 C), which fails on the schematic without MNQB at the typical corner.
   * - R10-2
     - medium
     - The review's snapshot held views of the 28-site cell, so signoff's rebuilt, lef and drc checks failed
       on it.
     - The views are written by ``make update-views`` and committed with the generator.
     - signoff rebuilt.
   * - R10-3
     - low
     - ``signoff/pending`` and ``doc/lsca.rst`` still described the 28-site cell, and the row of the cold aim
       was wrong once the cell converted at 0.45 V and -40 C.
     - Rows and text give the figures of the cell as drawn. The cold row went while the cell without latch
       nMOS converted at 0.45 V and -40 C, and came back with MNQB, with which the extracted cell converts
       down to 0.50 V there.
     - ``signoff run`` (stretch rows as notes) and ``doc/lsca.rst``.
   * - R10-4
     - low
     - ``lsca_robust`` ran power-up at the lowest VDDL of the 28-site cell.
     - It runs at the lowest converting VDDL of the cell as drawn (0.32 V, 0.26 V and 0.50 V at -40 C).
     - ``tests/test_lsca_robust.py``.
   * - R10-5
     - low
     - The low side of the latch is held through SET or RESET, which only off current keeps up. The 20 ms hold
       passes at -40 C, 25 C and 125 C, and VDDL off at -40 C, but no hold bench runs with mismatch.
     - None in this work. It is listed in ``signoff/pending``.
     - ``signoff/pending`` (study:lsca_hold:mismatch).
   * - R10-6
     - low
     - Both fault patches still test what their names say. A fight that converts and only burns energy is
       still not planted (R9-5).
     - None.
     - signoff faults.
   * - A1
     - low
     - Found after this review. The documents claimed the hold with VDDL off at every condition, but with fast
       nMOS at 125 C X is lost and toggles.
     - They name the typical and slow corners and the failure.
     - No bench runs that corner.
