Cells
=====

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
- The sg13_lv inverter uses one nMOS finger and two pMOS fingers of 0.26 um, because the sg13_lv pMOS is the
  weaker device and its edge of AN turns XMN2 on.

The cell uses five HV nMOS fingers, three HV pMOS fingers and three sg13_lv fingers, which fits a width of
about ten sites.

.. table:: LSXC_X1 devices (W is the total of all fingers)

   ======  ============  ======  ======  ==  =====  ====  ======  ======
   Device  Model         W (um)  L (um)  ng  Drain  Gate  Source  Bulk
   ======  ============  ======  ======  ==  =====  ====  ======  ======
   XMNA    sg13_lv_nmos  0.26    0.13    1   AN     A     VSS     VSS
   XMPA    sg13_lv_pmos  0.52    0.13    2   AN     A     VDDL    VDDL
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
rising and one falling edge of 100 ps, 50 us apart. ``ok`` is 1 when X starts below 10 % of VDD, reaches 90 %
of VDD within 50 us of the rising edge and 10 % of VDD within 50 us of the falling edge. The start condition
is there because at low VDDL the operating point can leave the latch the wrong way round. The delays run
from 50 % of A to 50 % of X, and they are measured only when ``ok`` is 1, so a failed edge never leaves a
failed measure. ``energy_pj`` is the energy drawn from VDD and VDDL over each edge and the rest of its half
period, less the rest power at the end of that half period over the same time, averaged over the two edges.
It includes the switching energy of the load inverter itself, which is about 0.024 pJ of the 0.222 pJ at
the typical corner.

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
   typ_1p20V_3p30V_25C    1.20      0.388    0.478    0.222      0.80
   slow_1p08V_3p00V_125C  1.08      0.882    0.932    0.197      0.74
   =====================  ========  =======  =======  =========  =================

The first failing VDDL was 0.78 V at the typical corner and 0.72 V at the slow corner, where the falling
edge of X does not complete within 50 us. The cell converts well below the corner's VDDL, but only by a long
fight near its limit. At the lowest converting VDDL the delays are 16 us and 46 us at the typical corner and
9.2 us and 32 us at the slow corner, and the energy per transition is about 2.0 nJ and 0.63 nJ. These
limits match those of the kit's ``sg13g2_LevelUp`` in a first schematic run (0.80 V and 0.75 V).
