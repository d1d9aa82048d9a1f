Routed block
============

``relevo_block`` holds every row cell of the library, placed and routed by OpenROAD, and signoff's routed check
judges it in every ``signoff run``: each cell must be used as it is now drawn, and the block's GDS must pass the
kit's DRC and LVS. In Release 1 it shifts a VDDL clock and six VDDL configuration inputs to 3.3 V through both
level shifters and drives each shifted signal out through HVINV_X1. One HVBUF_X2 drives a buffered copy of
the shifted clock and another a buffered copy of the HV input, HVINV_X4 drives the inverted HV input as a
strong output, and HVTIEHI and HVTIELO hold a hard-wired ID on four HV outputs, one bit through an HV
inverter. The floorplan places on purpose the pairs of design review DR1, so that the
kit's DRC sees them in every run. In Release 3 the block becomes the 16-bit register bank.

.. table:: Cells of relevo_block

   ==========================  =====  ============================================================
   Cell                        Count  Use
   ==========================  =====  ============================================================
   LSCA_X1                     8      clk_l and cfg_l bits to VDD, in the DR1 pairs
   LSXC_X1                     12     cfg_l bits to VDD, in the DR1 pairs
   HVINV_X1                    23     the inverted outputs, the two inverters from mode_h and id_h[1]
   HVINV_X4                    1      ``drive_mode``, mode_hn from mode_h
   HVBUF_X2                    2      ``buf_clk``, clk_hb from the shifted clock, and ``buf_mode``,
                                      mode_hb from mode_h
   HVTIEHI                     3      id_h[0], id_h[2] and the input of ``inv_id1``, which drives
                                      id_h[1]
   HVTIELO                     1      id_h[3]
   HVTAP                       22     18 in the tap columns and 4 facing shifters
   HVFILL4, HVFILL2, HVFILL1          every free site after routing
   ==========================  =====  ============================================================

The ID bits come from tie cells, because the domain check refuses a constant on a pin or a port, and a tie
output is a VDD driver like any other. The four outputs always read 0101 (id_h[3] to id_h[0]).

``make block`` runs the flow and writes ``build/block/relevo_block.odb``, ``.def``, ``.gds`` and the routed
netlists ``relevo_block.v`` and ``relevo_block_supplies.v``. It also runs the domain check and the logic
testbench on the routed netlist. ``make block-run`` runs the same steps on the views already in ``build/``.
``make block-sim`` and ``make domain-check`` run the same two on the structural Verilog ``flow/block.v``
before placement.

Ports
-----

Every port declares its supply with a ``supply`` attribute in ``flow/block.v``.

.. table:: Ports of relevo_block

   ===========  =========  ======  =================================================================
   Port         Direction  Supply  Function
   ===========  =========  ======  =================================================================
   clk_l        input      VDDL    clock of the VDDL domain, shifted by LSCA_X1 ``ca_tap_lo``
   cfg_l[5:0]   input      VDDL    configuration bits, each to two LSXC_X1 and to one or two LSCA_X1
   mode_h       input      VDD     an HV input through two HVINV_X1, HVINV_X4 and HVBUF_X2
   clk_hn       output     VDD     inverted clk_l
   ca_hn[6:0]   output     VDD     inverted cfg_l[5:0] and cfg_l[0] through LSCA_X1
   xc_hn[11:0]  output     VDD     inverted cfg_l[5:0], twice, through LSXC_X1
   mode_q       output     VDD     mode_h
   clk_hb       output     VDD     clk_l through LSCA_X1 and HVBUF_X2
   mode_hn      output     VDD     inverted mode_h from HVINV_X4
   mode_hb      output     VDD     mode_h from HVBUF_X2
   id_h[3:0]    output     VDD     0101 from HVTIELO and HVTIEHI, id_h[1] through HVINV_X1
   VDD          inout      3.3 V   Metal4 strap
   VDDL         inout      VDDL    Metal4 straps, top edge
   VSS          inout      0 V     Metal2 straps
   ===========  =========  ======  =================================================================

``flow/block_tb.v`` drives all 256 patterns of the eight inputs through the Verilog models of the cells and
compares every output, the ID bits included. 10 ps after each input change every output must still hold its
old value, so the testbench fails if a cell model has no specify delay. mode_hn and mode_hb come straight
from HVINV_X4 and HVBUF_X2, so this covers both models, and id_h[1] shows a tie cell driving an HV gate.

Floorplan
---------

The core is six rows of 146 sites (70.08 um by 32.76 um) at (4.80, 5.46) um in a die of 79.68 um by 43.68 um,
so that the cells' pin tracks fall on the router's Metal1 tracks (0.42 um) and Metal2 tracks (0.48 um). Row 0
has VSS at its bottom, so rows 1 and 2 and rows 3 and 4 share a VSS edge, and the bottom of row 0 and the top
of row 5 are VSS edges of their own. HVTAP stands in three columns at sites 0, 72 and 144 of every row, 34.56 um
apart, which meets the template's tap pitch of 36 um and puts a tap at each row end. ``flow/floorplan.tcl``
places the taps and the cells below as fixed before placement.

.. table:: Pairs across a VSS edge placed by the floorplan (row, site, flip of each cell)

   ============  ==========  ============  ==========  ==============================================
   Lower cell    Placed at   Upper cell    Placed at   Pair
   ============  ==========  ============  ==========  ==============================================
   ca_pair0_lo   1, 2, FS    ca_pair0_hi   2, 3, N     LSCA_X1 facing LSCA_X1, shifted by one site
   ca_pair1_lo   1, 31, S    ca_pair1_hi   2, 30, FN   the same pair mirrored
   ca_pair0_lo   1, 2, FS    ca_pair1_hi   2, 30, FN   LSCA_X1 and LSCA_X1, one site clear
   ca_pair1_lo   1, 31, S    ca_pair0_hi   2, 3, N     the same pair mirrored
   xc_pair0_lo   1, 74, FS   xc_pair0_hi   2, 75, N    LSXC_X1 facing LSXC_X1, shifted by one site
   xc_pair1_lo   1, 86, S    xc_pair1_hi   2, 85, FN   the same pair mirrored
   xc_pair0_lo   1, 74, FS   xc_pair1_hi   2, 85, FN   LSXC_X1 and LSXC_X1, one site clear
   xc_pair1_lo   1, 86, S    xc_pair0_hi   2, 75, N    the same pair mirrored
   ca_mix_lo     1, 97, S    xc_mix_hi     2, 125, FN  LSCA_X1 and LSXC_X1, one site clear
   xc_mix_lo     3, 100, FS  ca_mix_hi     4, 111, N   LSXC_X1 and LSCA_X1, one site clear
   ca_tap_lo     3, 2, FS    tap_over_ca   4, 16, N    HVTAP above LSCA_X1
   tap_under_ca  3, 50, FS   ca_tap_hi     4, 38, N    HVTAP below LSCA_X1
   xc_tap_lo     3, 74, FS   tap_over_xc   4, 78, N    HVTAP above LSXC_X1
   tap_under_xc  3, 90, FS   xc_tap_hi     4, 86, N    HVTAP below LSXC_X1
   ca_tap_lo     3, 2, FS    xc_over_ca    4, 22, N    LSXC_X1 above LSCA_X1
   xc_under_ca   3, 56, FS   ca_tap_hi     4, 38, N    LSXC_X1 below LSCA_X1
   ============  ==========  ============  ==========  ==============================================

``xc_edge_bottom`` (row 0, site 20) and ``xc_edge_top`` (row 5, site 120) take their VDDL from the stripes on
the outer VSS edges. The placer puts the 30 HV logic and tie cells in the free sites, and the fill cells take
every gap after routing.

Supply grid
-----------

- VDD and VSS run on the Metal1 rails of the rows (``pdngen`` followpins, 0.44 um).
- VSS is strapped on Metal2 alone (design review DR4): stripes of 0.38 um over tap columns 0 and 2
  (x = 5.28 um and 74.40 um), with Via1 to every VSS rail, out to the top and bottom edges as VSS pins.
- VDD is strapped on Metal4 over tap column 1 (x = 39.84 um), with a Via1 to Via3 stack on every VDD rail
  inside the tap, out to both edges as VDD pins.
- VDDL is a Metal3 stripe of 0.44 um on each of the four VSS edges, over the VDDL rails of the level shifters,
  tied by Metal4 straps over tap columns 0 and 2 with a Via3 at every crossing, up to two VDDL pins at the top
  edge. ``flow/vddl.tcl`` draws it through OpenROAD's database API.

``check_power_grid`` checks VDD, VSS and VDDL after fill, and the flow stops if a shape or a cell's supply pin
is not connected to the net's pins. The planted patch ``vddl_via3_missing`` leaves out the Via3 above the
upper three VSS edges, and ``make block`` must then fail on VDDL.

Every strap stands over a tap column, and HVTAP holds Metal1 only, so no stripe crosses a cell that wires inside
on Metal2 (design review R3-3). Every level shifter lies between the two VSS stripes, which are 69.12 um apart.
OpenROAD's ``check_placement`` reports a cell that uses Metal2 under a vertical Metal2 stripe, and the flow
stops on it. The planted patch ``vss_stripe_over_shifters`` moves the VSS stripes 4.80 um to the right, over
the LSCA_X1 cells beside tap column 0, and ``make block`` must then fail with the blocked-layers check. The VDD
via stacks are not covered by that check, and signoff routed is what judges them.

pdngen cannot draw VDDL. In a trial with ``set_voltage_domain -secondary_power VDDL``, a Metal3 followpin stripe
and a Metal4 stripe both given ``-nets VDDL``, pdngen warned that it created no shape for VDDL (PDN-0213), drew
the Metal3 followpins as VDD and VSS on every row edge, which would short the cells' VDDL rails to VSS, and
drew the Metal4 stripe as VSS. pdngen supports one power and one ground net for its followpins and straps, as
OpenROAD issues 8763 and 8770 describe, so the VDDL grid is drawn by the flow's own Tcl.

Placement and routing
---------------------

``flow/block.tcl`` runs OpenROAD with one thread. It reads no Liberty, so nothing is timing driven, and the
flow runs no ``repair_design``, no buffering and no clock-tree synthesis. When the flow reads the Liberty of
``lib/``, these must be kept off every VDDL net, because HVBUF_X2 is the only buffer that OpenROAD could
insert (design review DR3).

- ``place_pins`` puts signal pins on Metal2 at the top and bottom edges and on Metal3 at the sides. It keeps
  0.96 um clear on each side of a VSS stripe, because a pin on the next Metal2 track would stand 0.19 um from
  the stripe (M2.b 0.21 um).
- ``global_placement -density 0.6`` and ``detailed_placement`` place the HV logic and tie cells, and
  ``check_placement`` runs after placement and again after fill.
- ``global_route`` and ``detailed_route`` route on Metal2 to Metal5, with at most 64 iterations. The flow stops
  if detailed routing leaves a violation.
- ``filler_placement`` fills every free site with HVFILL4, HVFILL2 and HVFILL1. OpenROAD fills each gap with
  as many of the widest cell as fit, then with the next, so a gap holds at most one HVFILL2 and one HVFILL1.
  The routed check of signoff requires every row cell in the block, so at least one gap must leave 2 or 3
  sites over after its HVFILL4 cells. The placement at density 0.6 leaves enough such gaps, and the floorplan
  and density were not changed for the fill.
- ``write_verilog`` writes the routed netlist twice, once with the supply pins for the domain check and once
  without them for the testbench.

``flow/merge_gds.py`` writes the GDS in KLayout. It reads the routed DEF with the kit's technology LEF and the
cells' LEF views, and takes every cell from its own GDS under ``build/gds``. It refuses a cell that has no GDS
and a cell name found in two GDS files, and writes no time stamps, so the same DEF gives the same bytes. The
DEF layers are mapped by ``flow/sg13g2_block.map``.

Domain check
------------

``python -m relevo.domain`` checks that the driver of every net and every load on it have the same related
power and ground pin. Cell pins take their supplies from ``relevo/cells/pins.py``, the one table of every
cell's pins, from which the Verilog models and the Liberty pins are written too. Block ports take theirs from
the ``supply`` attributes of ``flow/block.v``. There is no exemption, for level-shifter inputs or anything else:
a correct driver of LSCA_X1.A is on VDDL anyway. The check fails on a port without a declaration, an unknown
cell or pin, a cell without a Verilog view, a net without a driver or with two, and on any line it cannot read.
The routed netlist carries the supply pins, and each must be tied to the net of its own name.

.. table:: Planted faults of the domain check

   ==============================  ===========================================================  =============
   Fault                           Change to ``flow/block.v``                                   Design review
   ==============================  ===========================================================  =============
   hvbuf_on_vddl_clock             an HVBUF_X2 between clk_l and the clock shifter              DR3
   hvtiehi_on_shifter_input        an HVTIEHI on LSCA_X1.A of ``ca_mix_hi``                     R2-1
   hv_output_on_shifter_input      an HVINV_X1 output on LSCA_X1.A of ``ca_pair0_lo``           R2-1
   vddl_port_on_hv_input           cfg_l[5] straight to an HVINV_X1 input                       R3-2
   port_supply_deleted             the supply attribute of clk_l deleted                        R3-2
   ==============================  ===========================================================  =============

Each is a ``[[fault]]`` entry of ``signoff/relevo.toml`` whose command is ``make domain-check``, so signoff's
faults check applies each patch to a copy and requires the check to fail there with the message it names.
hvtiehi_on_shifter_input and hv_output_on_shifter_input change nothing but a shifter input, so they fail only
because no exemption is left. hvbuf_on_vddl_clock fails twice, on the VDD input that loads clk_l and on the VDD
output that drives the shifter input.

Results
-------

From ``make block-run`` on this machine (8 cores, OpenROAD on one thread), with the views in ``build/``:

- The run took 4 s. Two runs gave identical DEF, netlists and GDS.
- The block holds 197 instances: 20 level shifters (8 LSCA_X1, 12 LSXC_X1), 23 HVINV_X1, 1 HVINV_X4,
  2 HVBUF_X2, 3 HVTIEHI, 1 HVTIELO, 22 HVTAP and 125 fill cells (80 HVFILL4, 27 HVFILL2, 18 HVFILL1).
- Global routing reports 1965 um of wire and uses 14.8 % of the Metal2 and 11.8 % of the Metal3 tracks. Detailed routing left no violation, and ``check_power_grid`` found every shape and supply pin of VDD,
  VSS and VDDL connected.
- The domain check passed on the routed netlist with its supply pins (58 nets, 74 loads), and the testbench
  passed all 256 patterns on the routed netlist. ``make domain-check`` gives the same count on ``flow/block.v``.

In the ``signoff run signoff/relevo.toml`` on these views, routed passed: every row cell is used as now drawn,
the kit's KLayout DRC found no violation and LVS matched 392 devices, which is 8 × 29 + 12 × 8 + 23 × 2 from
LSCA_X1, LSXC_X1 and HVINV_X1 and 18 from the new cells (two in HVINV_X4 and in each tie cell, four in each
HVBUF_X2). The faults check caught all seven planted faults of the block.

Not checked on the block: timing and power (the flow reads no Liberty), antennas and metal density, which signoff's
routed check leaves out.
