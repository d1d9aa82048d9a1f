// Release 1 block: every row cell of the library, with the DR1 pairings placed by flow/floorplan.tcl.
module relevo_block (
  (* supply = "VDDL" *) input clk_l,
  (* supply = "VDDL" *) input [5:0] cfg_l,
  (* supply = "VDD" *) input mode_h,
  (* supply = "VDD" *) output clk_hn,
  (* supply = "VDD" *) output [6:0] ca_hn,
  (* supply = "VDD" *) output [11:0] xc_hn,
  (* supply = "VDD" *) output mode_q,
  (* supply = "VDD" *) output clk_hb,
  (* supply = "VDD" *) output mode_hn,
  (* supply = "VDD" *) output mode_hb,
  (* supply = "VDD" *) output [3:0] id_h
);

  wire clk_h;
  wire [6:0] ca_h;
  wire [11:0] xc_h;
  wire mode_n;

  // LSCA_X1 facing LSCA_X1 across VSS, shifted one site and one site clear, both flips
  LSCA_X1 ca_pair0_lo (.A(cfg_l[0]), .X(ca_h[0]));
  LSCA_X1 ca_pair0_hi (.A(cfg_l[1]), .X(ca_h[1]));
  LSCA_X1 ca_pair1_lo (.A(cfg_l[2]), .X(ca_h[2]));
  LSCA_X1 ca_pair1_hi (.A(cfg_l[3]), .X(ca_h[3]));

  // LSXC_X1 facing LSXC_X1 across VSS, shifted one site and one site clear, both flips
  LSXC_X1 xc_pair0_lo (.A(cfg_l[0]), .X(xc_h[0]));
  LSXC_X1 xc_pair0_hi (.A(cfg_l[1]), .X(xc_h[1]));
  LSXC_X1 xc_pair1_lo (.A(cfg_l[2]), .X(xc_h[2]));
  LSXC_X1 xc_pair1_hi (.A(cfg_l[3]), .X(xc_h[3]));

  // LSCA_X1 and LSXC_X1 one site clear across VSS
  LSCA_X1 ca_mix_lo (.A(cfg_l[4]), .X(ca_h[4]));
  LSXC_X1 xc_mix_hi (.A(cfg_l[4]), .X(xc_h[4]));
  LSXC_X1 xc_mix_lo (.A(cfg_l[3]), .X(xc_h[9]));
  LSCA_X1 ca_mix_hi (.A(cfg_l[0]), .X(ca_h[6]));

  // Shifters facing a tap and LSXC_X1 facing LSCA_X1 across VSS, above and below
  LSCA_X1 ca_tap_lo (.A(clk_l), .X(clk_h));
  LSCA_X1 ca_tap_hi (.A(cfg_l[5]), .X(ca_h[5]));
  LSXC_X1 xc_over_ca (.A(cfg_l[5]), .X(xc_h[5]));
  LSXC_X1 xc_under_ca (.A(cfg_l[0]), .X(xc_h[6]));
  LSXC_X1 xc_tap_lo (.A(cfg_l[1]), .X(xc_h[7]));
  LSXC_X1 xc_tap_hi (.A(cfg_l[2]), .X(xc_h[8]));
  HVTAP tap_over_ca ();
  HVTAP tap_under_ca ();
  HVTAP tap_over_xc ();
  HVTAP tap_under_xc ();

  // Shifters on the outer VSS edges of rows 0 and 5
  LSXC_X1 xc_edge_bottom (.A(cfg_l[4]), .X(xc_h[10]));
  LSXC_X1 xc_edge_top (.A(cfg_l[5]), .X(xc_h[11]));

  // HV outputs
  HVINV_X1 inv_clk (.A(clk_h), .Y(clk_hn));
  HVINV_X1 inv_ca0 (.A(ca_h[0]), .Y(ca_hn[0]));
  HVINV_X1 inv_ca1 (.A(ca_h[1]), .Y(ca_hn[1]));
  HVINV_X1 inv_ca2 (.A(ca_h[2]), .Y(ca_hn[2]));
  HVINV_X1 inv_ca3 (.A(ca_h[3]), .Y(ca_hn[3]));
  HVINV_X1 inv_ca4 (.A(ca_h[4]), .Y(ca_hn[4]));
  HVINV_X1 inv_ca5 (.A(ca_h[5]), .Y(ca_hn[5]));
  HVINV_X1 inv_ca6 (.A(ca_h[6]), .Y(ca_hn[6]));
  HVINV_X1 inv_xc0 (.A(xc_h[0]), .Y(xc_hn[0]));
  HVINV_X1 inv_xc1 (.A(xc_h[1]), .Y(xc_hn[1]));
  HVINV_X1 inv_xc2 (.A(xc_h[2]), .Y(xc_hn[2]));
  HVINV_X1 inv_xc3 (.A(xc_h[3]), .Y(xc_hn[3]));
  HVINV_X1 inv_xc4 (.A(xc_h[4]), .Y(xc_hn[4]));
  HVINV_X1 inv_xc5 (.A(xc_h[5]), .Y(xc_hn[5]));
  HVINV_X1 inv_xc6 (.A(xc_h[6]), .Y(xc_hn[6]));
  HVINV_X1 inv_xc7 (.A(xc_h[7]), .Y(xc_hn[7]));
  HVINV_X1 inv_xc8 (.A(xc_h[8]), .Y(xc_hn[8]));
  HVINV_X1 inv_xc9 (.A(xc_h[9]), .Y(xc_hn[9]));
  HVINV_X1 inv_xc10 (.A(xc_h[10]), .Y(xc_hn[10]));
  HVINV_X1 inv_xc11 (.A(xc_h[11]), .Y(xc_hn[11]));

  // HV path from an HV input
  HVINV_X1 inv_mode0 (.A(mode_h), .Y(mode_n));
  HVINV_X1 inv_mode1 (.A(mode_n), .Y(mode_q));

  // Buffered shifted clock, strong inverted mode and buffered mode
  HVBUF_X2 buf_clk (.A(clk_h), .X(clk_hb));
  HVINV_X4 drive_mode (.A(mode_h), .Y(mode_hn));
  HVBUF_X2 buf_mode (.A(mode_h), .X(mode_hb));

  // Hard-wired ID 4'b0101, bit 1 through an HV gate
  wire id_tied;
  HVTIEHI tie_id0 (.L_HI(id_h[0]));
  HVTIEHI tie_id1 (.L_HI(id_tied));
  HVINV_X1 inv_id1 (.A(id_tied), .Y(id_h[1]));
  HVTIEHI tie_id2 (.L_HI(id_h[2]));
  HVTIELO tie_id3 (.L_LO(id_h[3]));

endmodule
