Row template
============

Every cell sits on one row of 5.46 um and is a whole number of 0.48 um sites wide. VDD runs along the top
edge and VSS along the bottom edge, both on Metal1 and centred on the edges, so flipped rows share their
rails. The HV n-well starts 3.15 um above the VSS edge in every cell, with the pMOS band above it and the
nMOS band below, and ThickGateOx, pSD and DigiBnd run from side to side, so any two cells abut in either
flip. A level-shifter cell adds a VDDL zone just above the VSS edge, a hole in ThickGateOx that holds an
n-well island on VDDL for the sg13_lv pMOS, and a Metal3 VDDL rail along the VSS edge.

Constants
---------

The numbers live only in ``relevo/template.py``, which the generator and the LEF writer import. We worked
them out from the SG13G2 Layout Rules and checked them with signoff's drc, abutment and lvs on the drawn
cells. Lengths are in um, and heights are measured from the VSS edge. The section numbers in the table are
those of the SG13G2 Layout Rules, Rev. 0.4, and for rules with a DigiBnd value we give that value.

.. table:: Row template constants

   =========================  ============  ==================================================================
   Constant                   Value         Rule and arithmetic
   =========================  ============  ==================================================================
   ``SITE_NAME``              ``"HVSite"``  Site of every cell, CLASS CORE, SYMMETRY Y.
   ``SITE_WIDTH``             0.48          Metal2 PITCH 0.48, OFFSET 0 of the kit's technology LEF, so pins
                                            land on the router's tracks.
   ``ROW_HEIGHT``             5.46          13 Metal1 tracks, 13 × 0.42. Set by the fixed n-well edge (see
                                            below).
   ``M1_PITCH``               0.42          Metal1 PITCH of the kit's technology LEF.
   ``M2_PITCH``               0.48          Metal2 PITCH of the kit's technology LEF.
   ``MAX_TAPLESS_WIDTH``      30.0          LU.a, LU.b 20.00 (7.2.2). A tapless cell fits between two taps,
                                            30.0 + 0.96 < 36.0.
   ``TAP_PITCH``              36.0          LU.a, LU.b 20.00 (7.2.2). No device is over 36.0 / 2 = 18.0 from a
                                            tie.
   ``RAIL_LAYER``             ``"Metal1"``  VDD and VSS centred on the row edges as in the kit's rows, so
                                            flipped rows share them.
   ``RAIL_WIDTH``             0.44          As the kit's rails.
   ``VDDL_RAIL_LAYER``        ``"Metal3"``  VDDL centred on the VSS edge across every cell that uses VDDL,
                                            SHAPE ABUTMENT in the LEF. A flipped row shares it, so islands
                                            that face each other across VSS are one net.
   ``VDDL_RAIL_WIDTH``        0.44          As the VDD and VSS rails.
   ``NWELL_EDGE``             3.15          NW.b1 1.80 (5.1) above every VDDL island,
                                            ISLAND_TOP + 1.80 = 1.35 + 1.80.
   ``NWELL_OVERHANG``         0.40          Past the VDD edge and each side. NW.e1 0.24 in DigiBnd (8.1.1)
                                            around the HVTAP n-well tie, which reaches 0.13 past the VDD edge,
                                            0.13 + 0.24 = 0.37. NW.c1 0.31 in DigiBnd (8.1.1) for a pMOS
                                            active 0.12 from a side at a row end, 0.31 − 0.12 = 0.19.
   ``PSD_BOTTOM``             3.06          pSD.i1 0.40 (5.10), PMOS_BOTTOM − 0.40 = 3.46 − 0.40.
   ``PSD_TOP``                5.29          ROW_HEIGHT − 0.17. Cnt.g1 0.09 (5.14) from the n-well tie contact
                                            at ROW_HEIGHT − 0.08, 5.38 − 0.09. pSD.d1 0.03 (5.10) from the tie
                                            active at ROW_HEIGHT − 0.13 (0.04 is left). pSD.b 0.31 (5.10) to
                                            the band of a flipped row above, 2 × 0.17 = 0.34.
   ``PSD_OVERHANG``           0.10          Past each side. pSD.c 0.18 (5.10) for a pMOS active 0.12 from a
                                            side at a row end, 0.12 + 0.10 = 0.22.
   ``TGO_OVERHANG``           0.43          Past the row edges and the sides. TGO.e, TGO.f 0.86 (5.7),
                                            0.86 / 2. TGO.a 0.27 (5.7) over the tie actives,
                                            0.13 + 0.27 = 0.40.
   ``DIGIBND_OVERHANG``       0.22          Past the row edges, RAIL_WIDTH / 2 = 0.44 / 2, so DigiBnd covers
                                            the ties under the rails (TIE_HALF 0.13) and the DigiBnd rules of
                                            8.1 hold in the whole cell.
   ``HV_L``                   0.45          Gat.a3 0.45 (5.8), above Gat.a4 0.40.
   ``LV_L``                   0.13          Gat.a1, Gat.a2 0.13 (5.8).
   ``NMOS_BOTTOM``            0.57          pSD.j1 0.40 (5.10) to a tap's tie pSD under VSS in this or a
                                            flipped row, TIE_PSD_HALF + 0.40 = 0.17 + 0.40.
   ``NMOS_TOP``               2.66          pSD.j1 0.40 (5.10), PSD_BOTTOM − 0.40 = 3.06 − 0.40. NW.d1 0.31 in
                                            DigiBnd (8.1.1) would allow 3.15 − 0.31 = 2.84. nMOS fingers up to
                                            2.09.
   ``PMOS_BOTTOM``            3.46          NW.c1 0.31 in DigiBnd (8.1.1), NWELL_EDGE + 0.31 = 3.15 + 0.31.
   ``PMOS_TOP``               4.89          pSD.i1 0.40 (5.10), PSD_TOP − 0.40 = 5.29 − 0.40. pMOS fingers up
                                            to 1.43.
   ``NMOS_OVER_ZONE_BOTTOM``  1.74          pSD.j1 0.40 (5.10) to the island pSD,
                                            ISLAND_PSD_TOP + 0.40 = 1.34 + 0.40. NW.d1 0.31 in DigiBnd
                                            (1.35 + 0.31 = 1.66) and TGO.a 0.27 (1.38 + 0.27 = 1.65) hold.
                                            nMOS fingers up to 2.66 − 1.74 = 0.92.
   ``ACTIVE_SIDE_MARGIN``     0.12          Act.b 0.21 (5.5) between the actives of two neighbours,
                                            2 × 0.12 = 0.24.
   ``TIE_HALF``               0.13          Cnt.c 0.05 in DigiBnd (8.1.2) around a contact of Cnt.a 0.16
                                            (5.14) centred on the row edge, 0.08 + 0.05.
   ``TIE_PSD_HALF``           0.17          Cnt.g2 0.09 (5.14) beyond the contact, 0.08 + 0.09.
   ``TAP_WIDTH``              0.96          pSD.k 0.25 um2 (5.10). The tie pSD is 0.96 × 0.34 = 0.33 um2.
   ``TIE_SIDE_MARGIN``        0.11          Tie contacts lie on the site grid, 0.24 from a side, so the ties
                                            of taps in facing rows coincide or clear each other,
                                            0.24 − 0.08 − 0.05.
   ``ZONE_TOP``               1.38          TGO.d 0.34 (5.7) above the sg13_lv gates,
                                            LV_TOP + 0.34 = 1.04 + 0.34.
   ``ZONE_BOTTOM``            0.43          TGO.e, TGO.f 0.86 (5.7), 0.86 / 2 from the VSS edge (design review
                                            DR1).
   ``ZONE_SIDE_MARGIN``       0.43          TGO.e, TGO.f 0.86 (5.7), 0.86 / 2 from each side edge (design
                                            review DR1).
   ``ISLAND_BOTTOM``          0.47          NW.c 0.31 (5.1), LV_BOTTOM − 0.31 = 0.78 − 0.31. NW.f1 0.24 in
                                            DigiBnd (8.1.1) to a tap's substrate tie across VSS,
                                            0.47 − 0.13 = 0.34.
   ``ISLAND_TOP``             1.35          NW.c 0.31 (5.1), LV_TOP + 0.31 = 1.04 + 0.31.
   ``ISLAND_PSD_BOTTOM``      0.48          pSD.b 0.31 (5.10) to a tap's tie pSD,
                                            TIE_PSD_HALF + 0.31 = 0.17 + 0.31.
   ``ISLAND_PSD_TOP``         1.34          pSD.i 0.30 (5.10), LV_TOP + 0.30 = 1.04 + 0.30.
   ``LV_BOTTOM``              0.78          pSD.i 0.30 (5.10), ISLAND_PSD_BOTTOM + 0.30 = 0.48 + 0.30. TGO.d
                                            0.34 (5.7) holds, ZONE_BOTTOM + 0.34 = 0.77.
   ``LV_TOP``                 1.04          LV_BOTTOM + 0.26, one contact of 0.16 with Cnt.c 0.05 in DigiBnd
                                            (8.1.2) on each side. sg13_lv fingers of 0.26.
   ``ISLAND_TIE_BOTTOM``      0.71          NW.e 0.24 (5.1), ISLAND_BOTTOM + 0.24 = 0.47 + 0.24. TGO.b 0.27
                                            (5.7) holds, ZONE_BOTTOM + 0.27 = 0.70.
   ``ISLAND_TIE_TOP``         1.11          NW.e 0.24 (5.1), ISLAND_TOP − 0.24 = 1.35 − 0.24.
   ``PIN_LAYER``              ``"Metal1"``  Every signal pin covers one Metal2 track (x = 0.48 k inside the
                                            cell) and one Metal1 track (y = 0.42 j), so a Via1 reaches it from
                                            Metal2.
   =========================  ============  ==================================================================

ThickGateOx covers every cell from edge to edge, except the VDDL hole of a level-shifter cell. The hole stays
0.43 um inside the cell from the VSS edge and from each side, so the hole of a neighbour, beside it or facing
it across VSS, is always 0.86 um away (TGO.e) and the ThickGateOx between the two is 0.86 um wide (TGO.f).
This is the fix of design review DR1, which found that holes reaching the edge meet corner to corner. The
island starts 0.47 um above the VSS edge, so a tap's substrate tie, which reaches 0.13 um past the edge on
either side, is 0.34 um away (NW.f1 in DigiBnd is 0.24 um). That was the first case of DR1. The island
carries its own N+ tie to VDDL.

pSD runs from side to side in every cell, so a neighbour never sees a pSD edge that stops short of the
boundary (pSD.b). Outside the VDDL zone all cells have the same wells, implants and markers.

Cells are tapless. HVTAP ties VDD to the n-well and VSS to the substrate with tie actives centred under the
rails, and it is placed at each row end and at most every 36 um. Substrate ties exist only in HVTAP and,
later, in cells over 30 um wide, and always under the rails. The level-shifting flip-flops wider than 30 um
carry their own tie column per bit slice (design review DR2, Release 2).

Metal2 inside a cell never crosses the VSS edge. The only exceptions are VDDL vias to the Metal3 rail,
which are centred on the edge and on a Metal2 track, so those of a flipped neighbour coincide with them or
clear them. VSS of a cell reaches its rail in Metal1. In the block, VSS is strapped on Metal2 alone, because
the VDDL stripe holds the Metal3 over each VSS edge (design review DR4).

Pairs across the VSS edge
-------------------------

signoff's abutment check places every pair of row cells side by side but only a sample of them above and
below, so the pairs of design review DR1 are drawn as an array cell of their own. ``DR1_ARRAY`` is placed
by ``python -m relevo.arrays`` from the built cells and a placement list, which also writes its structural
schematic ``cells/DR1_ARRAY.spice``. It is listed in ``signoff/relevo.toml`` as a block (``row = false``),
so signoff's drc, lvs and pex run on it in every ``signoff run``.

The array has eight rows of 1,284 sites (616 um by 44 um), and rows 2k and 2k + 1 share a VSS edge. Each
row holds two sections, and on each edge one row of a section is its ladder and the other its vernier.

- In the first section the ladder repeats LSXC_X1 and HVTAP every 12 sites, and the vernier repeats LSXC_X1,
  HVFILL1 and HVTAP every 13 sites, so each vernier shifter sits one site further along the ladder than the
  one before it.
- In the wide section the ladder repeats LSCA_X1, LSXC_X1 and HVTAP every 39 sites (21 times), and the vernier
  repeats LSCA_X1, LSXC_X1, HVFILL1 and HVTAP every 40 sites (20 times).

The first section holds, on every edge and so in every flip:

- HVTAP facing LSXC_X1 at every site offset, from two sites clear on the left to two sites clear on the
  right, with the tap above the shifter and below it;
- two LSXC_X1 facing each other at every shift from −12 to 12 sites, which takes in the diagonal pairs one
  and two sites apart.

The wide section adds the pairs with LSCA_X1:

- HVTAP facing LSCA_X1, above it and below it, at every site offset over its VDDL zone and two sites beyond
  on each side. The ThickGateOx hole ends 8.62 um into the cell, so the zone takes 18 of its 27 sites, at
  the left in N and FS and at the right in FN and S;
- LSXC_X1 above LSCA_X1 at every shift from −29 to 12 sites, and LSCA_X1 above LSXC_X1 from −12 to 29;
- two LSCA_X1 facing each other at every shift from −29 to 29 sites.

We count these pairs up to their images. A pair mirrored in a vertical line, reflected in the VSS edge, or
both, holds the same shapes turned over, so DRC judges it alike. Edge 1 (N over FS) is the mirror image of
edge 3 (FN over S), so it holds no wide section, and its rows are filled with a tap every 45 sites instead.
With the 33-site LSCA_X1, holding every LSCA_X1 pair in every flip as drawn took 364 LSCA_X1 instead of 141,
and signoff's lvs check then took 167 s, because it runs on the flattened array. The 27-site cell needs 21
units in each wide ladder and 20 in each wide vernier, 123 LSCA_X1 in all.

.. table:: Edges of DR1_ARRAY (flips as in DEF)

   ====  ==========  ==================  ==================  ============
   Edge  Rows        Upper row           Lower row           Wide section
   ====  ==========  ==================  ==================  ============
   1     0 and 1     ladder, N           vernier, FS         no
   2     2 and 3     vernier, N          ladder, S           yes
   3     4 and 5     ladder, FN          vernier, S          yes
   4     6 and 7     vernier, FN         ladder, FS          yes
   ====  ==========  ==================  ==================  ============

Taps and fill take the flip of their row. Each row ends in three LSXC_X1 side by side, two in the row's flip
and one in the other, with no gap in rows 0, 1, 2 and 5 and one site of fill in the others, so every flip
pair stands side by side at both gaps. The rows sharing a VDD edge (1 and 2, 3 and 4, 5 and 6) face each
other as well. Taps stand at most 25.44 um apart in every row, within the 36 um tap pitch.

``tests/test_arrays.py`` checks that the placement list holds each of these pairings, that leaving out one
unit or one wide section loses some, that the images found for a pair are those of the rows turned over, that
the zone width matches the hole in the built LSCA_X1, that the instances read back from the drawn array give
the same pairings, and that every piece of a supply rail carries a label. The planted patch
``tests/faults/dr1_island_low.patch`` lowers the VDDL island to 0.33 um, which puts a facing tap's substrate
tie 0.20 um from it, and the faults check requires signoff's drc to fail on ``DR1_ARRAY`` with it.

We ran ``make views``, the tests of ``tests/test_arrays.py`` and ``signoff run signoff/relevo.toml`` with the
array of 123 LSCA_X1 (27 sites) and 251 LSXC_X1. The array passes drc, lvs with 5,575 devices and pex (4,962 fF
of wiring), and the patch is still caught. With the array of 141 LSCA_X1 of 33 sites and 269 LSXC_X1 it had
passed drc in 18 s and lvs with 6,382 devices in 24 s, and the whole run took 57 s, against 44 s with the array
of LSXC_X1 alone on the same machine. The array with every pair of that cell in every flip as drawn also
passed drc.

Fixed or local n-well edge
--------------------------

The architecture left open where the HV n-well edge of a cell without a VDDL zone lies. We chose a fixed
edge at 3.15 um in every cell, on a row of 5.46 um. The alternative was a local edge on a row of 5.04 um
(12 Metal1 tracks), where ordinary cells put their edge at 2.30 um and only level-shifter cells raise it to
3.15 um above the island. We drew the fixed edge and worked the local edge out from the rules.

.. table:: Device bands of an ordinary cell (um)

   ==========  ====  ===========  =======================  =======================
   Choice      Row   N-well edge  nMOS band                pMOS band
   ==========  ====  ===========  =======================  =======================
   Fixed edge  5.46  3.15         0.57 to 2.66, 2.09 tall  3.46 to 4.89, 1.43 tall
   Local edge  5.04  2.30         0.57 to 1.81, 1.24 tall  2.61 to 4.47, 1.86 tall
   ==========  ====  ===========  =======================  =======================

With the local edge the nMOS band ends at 1.81 um, because the pSD of the pMOS band starts at 2.21 um
(pSD.j1).

A level-shifter cell with the local edge must keep its island clear of an ordinary neighbour's well. That
well starts at 2.30 um, 0.95 um above the island top, so NW.b1 (1.80 um) measured diagonally needs
sqrt(1.80² − 0.95²) = 1.53 um across, from the island to where the neighbour's well ends. In the drawn
LSXC_X1 the island spans x = 1.82 um to 3.72 um.

- If the neighbour's well ended at its side edge, the cell would need 3.72 + 1.53 = 5.25 um, or 11 sites.
  That holds only if ordinary cells keep their pMOS actives 0.31 um (NW.c1) from their sides.
- With the template's well, which reaches 0.40 um past each side (``NWELL_OVERHANG``), the island must stay
  1.93 um from each side. It moves 0.11 um to the right, and the cell needs 3.83 + 1.93 = 5.76 um, or 12
  sites. A well that reaches only the 0.19 um that NW.c1 needs for a pMOS active 0.12 um from a side also
  gives 12 sites (5.44 um).

The pMOS band above the island shrinks to 1.01 um (3.46 um to 4.47 um), so the 1.43 um output pMOS would
need two fingers.

.. table:: Cell areas for the two choices

   ==================================  ========  =====  ============  ==========
   Choice                              Cell      Sites  Size (um)     Area (um2)
   ==================================  ========  =====  ============  ==========
   Fixed edge, 5.46 um row (drawn)     HVINV_X1  3      1.44 × 5.46   7.86
   Fixed edge, 5.46 um row (drawn)     LSXC_X1   10     4.80 × 5.46   26.21
   Local edge, 5.04 um row             HVINV_X1  3      1.44 × 5.04   7.26
   Local edge, neighbour's well flush  LSXC_X1   11     5.28 × 5.04   26.61
   Local edge, template's well         LSXC_X1   12     5.76 × 5.04   29.03
   ==================================  ========  =====  ============  ==========

The drawn areas are signoff's lvs figures ``HVINV_X1.area_um2`` and ``LSXC_X1.area_um2`` from
``signoff run signoff/relevo.toml``.

HVINV_X1 is 8 % smaller with the local edge, but LSXC_X1 is no smaller (26.61 um2 at best, 29.03 um2 with
the template's well), and the cells that carry a VDDL zone (LSXC_X1, LSCA_X1 and every bit of the
level-shifting flip-flops) make up most of the 16-bit register bank.
With the fixed edge every cell has the same wells and implants, so any two cells abut in any flip without a
side-margin rule, and the nMOS band of an ordinary cell is 2.09 um tall instead of 1.24 um. The cost is a
5.46 um row for every cell.

The architecture's budget for LSXC_X1 is 20 um2, and the drawn cell is 26.21 um2. Neither choice of row
meets it, so the budget stays open as a listed item in ``signoff/pending``.
