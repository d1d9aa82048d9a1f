Design review
=============

The plan of the library was reviewed once before any design work (design review DR1 to DR13), and a second
review of the plan and the specification raised three more cases (R2-1 to R2-3). Nothing in the second
review was simulated. The table gives, for each finding, the failing case, its severity, what the project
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
       to two sites clear, and LSXC_X1 side by side with no gap and one site apart, each in every flip
       (``doc/template.rst``). The planted patch ``dr1_island_low`` lowers the VDDL island, and the faults
       check requires drc to fail on ``DR1_ARRAY`` with it. signoff abutment adds its own sample of pairs.
       The pairs in the routed block come with issue 11.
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
     - The project's own domain check of the block netlist, without the level-shifter exemption (see R2-1).
     - Issue 11, with a planted patch that puts HVBUF_X2 on the VDDL clock.
   * - DR4
     - medium
     - A VDDL Metal3 stripe on every VSS edge leaves no Metal3 for VSS via stacks.
     - Recorded in the template: VSS is strapped on Metal2 alone in the block. Inside a cell Metal2 never
       crosses the VSS edge except the VDDL via to the Metal3 rail, centred on the edge and on a Metal2 track.
     - Issue 11: routed block LVS and the grid check.
   * - DR5
     - medium
     - The bench names did not give the locked figures, and one bench held both shifters.
     - One bench per cell and figure family, named as in the lock. ``lsxc_convert`` prints ok, rise_ns,
       fall_ns and energy_pj (VDD and VDDL together).
     - signoff spec finds ``lsxc_convert.ok`` and ``lsxc_converts`` is met at both corners. The LSCA benches
       come with issue 9.
   * - DR6
     - high
     - With VDD up and VDDL at 0 V the first-stage nodes of LSCA_X1 leak up and the cell draws 75 uA to
       144 uA.
     - Locked rows ``lsca_holds_without_vddl`` and ``lsca_rest_without_vddl``.
     - Issue 9: bench ``lsca_vddl_off`` at both corners.
   * - DR7
     - high
     - The hot slow corner is the easiest for low-VDDL conversion, and the gated rows never ran cold.
     - Locked rows ``lsca_converts_cold`` and ``lsca_starts_right_cold`` at 0.6 V and -40 C.
     - Issue 9: signoff spec at -40 C.
   * - DR8
     - medium
     - Release 2 goals locked early would fail every Release 1 run.
     - The lock holds no Release 2 row.
     - Every CI run: ``signoff run`` ends SIGNOFF OPEN with only the items of ``signoff/pending``.
   * - DR9
     - medium
     - A latch that fights the write for 10 us uses nanojoules per transition and still converts.
     - Locked rows ``lsca_energy`` and ``lsca_energy_low`` at 10 pJ, and rest current 40 us after each edge.
     - Issue 9, and the planted latch-fight patch of issue 10.
   * - DR10
     - medium
     - In LSDFF at 0.45 V, a few millivolts of mismatch let about 40 % of parts capture the next D.
     - A transparent-low sg13_lv latch in front of each data shifter.
     - Release 2 mismatch rows.
   * - DR11
     - high
     - Full tables on every arc need about 37 min on 8 cores and 149 min on 2.
     - Small constraint tables, one ngspice process per cell and corner, each stage budgeted and timed.
     - CI prints the time of each stage. The characteriser comes with the Liberty of Release 1.
   * - DR12
     - medium
     - LSCA_X1 needs about 48 um2 in one diffusion band against a 35 um2 budget.
     - Budget 50 um2, aim 40 um2.
     - Issue 10: signoff's ``LSCA_X1.area_um2``.
   * - DR13
     - medium
     - One LSDFF bit slice has a floor of about 100 um2, so 80 um2 per bit is out of reach.
     - Budget 110 um2 per bit, aim 90 um2.
     - Release 2: area per bit printed by the build.
   * - R2-1
     - high
     - The domain check exempts level-shifter data inputs, which only lets wrong drivers through: HVTIEHI or
       an inserted HVBUF_X2 on LSCA_X1.A puts 3.3 V on an sg13_lv gate and passes every check.
     - Not built yet. The check will drop the exemption, require the same related_power_pin on a net's
       driver and all its loads, declare a supply for each block port, and run on the routed netlist.
     - Issue 11, with planted cases of HVTIEHI and HVBUF_X2 on a shifter input.
   * - R2-2
     - high
     - At the bit-slice floor LSDFF2_X1 and LSDFF4_X1 are about 37 um and 73 um wide, so neither has a legal
       place between taps every 36 um.
     - Not built yet. The flow will place LSDFF2_X1 and LSDFF4_X1 first as fixed cells, put HVTAP at both
       ends of each and at most every 36 um in the rest of the row, and the cells carry their own ties.
     - Release 2 and the block of issue 11.
   * - R2-3
     - medium
     - LSXC_X1 on the bank's control inputs stops converting near 0.8 V, so the bank no longer obeys them at
       low VDDL while every row passes.
     - Not built yet. The bank will use LSCA_X1 on every control input the registers need and keep LSXC_X1
       on a separate test path with its own output. LSXC_X1 converts down to 0.80 V (typical) and 0.74 V
       (slow) in the pre-layout sweep of ``doc/cells.rst``, which confirms the case.
     - Release 3, with a bank run at low VDDL.
