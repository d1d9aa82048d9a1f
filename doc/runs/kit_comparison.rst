.. Written by python -m relevo.kitcompare --ours lib/relevo_typ_1p20V_3p30V_25C.lib --kit /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib --transition 0.1 --load 0.01; do not edit.

.. list-table:: Our cells at VDD 3.3 V beside the kit's nearest cells at VDD 1.2 V, at an input transition of 0.1 ns and a load of 0.01 pF
   :header-rows: 1

   * - Cell
     - VDD (V)
     - Area (um2)
     - Rise delay (ns)
     - Fall delay (ns)
     - Rise energy (pJ)
     - Fall energy (pJ)
     - Leakage (pW)
   * - HVINV_X1
     - 3.3
     - 7.86
     - 0.110
     - 0.0676
     - 0.0421
     - -0.00751
     - 0.465
   * - sg13g2_inv_1
     - 1.2
     - 5.44
     - 0.0759
     - 0.0720
     - 0.00160
     - 0.00156
     - 63.0
   * - HVINV_X4
     - 3.3
     - 23.59
     - 0.0610
     - 0.0310
     - 0.156
     - -0.0357
     - 1.84
   * - sg13g2_inv_4
     - 1.2
     - 10.89
     - 0.0408
     - 0.0408
     - 0.00566
     - 0.00470
     - 252
   * - HVBUF_X2
     - 3.3
     - 18.35
     - 0.129
     - 0.152
     - 0.0642
     - 0.134
     - 1.39
   * - sg13g2_buf_2
     - 1.2
     - 9.07
     - 0.109
     - 0.111
     - 0.00959
     - 0.00938
     - 182
   * - HVTIEHI
     - 3.3
     - 7.86
     - none
     - none
     - none
     - none
     - 0
   * - sg13g2_tiehi
     - 1.2
     - 7.26
     - none
     - none
     - none
     - none
     - 58.1
   * - HVTIELO
     - 3.3
     - 7.86
     - none
     - none
     - none
     - none
     - 0
   * - sg13g2_tielo
     - 1.2
     - 7.26
     - none
     - none
     - none
     - none
     - 57.8
   * - HVFILL1
     - 3.3
     - 2.62
     - none
     - none
     - none
     - none
     - 0
   * - sg13g2_fill_1
     - 1.2
     - 1.81
     - none
     - none
     - none
     - none
     - 0
   * - HVFILL2
     - 3.3
     - 5.24
     - none
     - none
     - none
     - none
     - 0
   * - sg13g2_fill_2
     - 1.2
     - 3.63
     - none
     - none
     - none
     - none
     - 0
   * - HVFILL4
     - 3.3
     - 10.48
     - none
     - none
     - none
     - none
     - 0
   * - sg13g2_fill_4
     - 1.2
     - 7.26
     - none
     - none
     - none
     - none
     - 0

Our cells run at VDD 3.3 V and the kit's at 1.2 V. Energy per transition scales about with the square of VDD, a factor of 7.6 between the two.
