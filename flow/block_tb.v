// Drives every input pattern of relevo_block through the cell models and compares each output.
`timescale 1ns/1ps
module block_tb;
  reg clk_l, mode_h;
  reg [5:0] cfg_l;
  wire clk_hn, mode_q;
  wire [6:0] ca_hn;
  wire [11:0] xc_hn;
  integer pattern, errors;

  relevo_block dut (.clk_l(clk_l), .cfg_l(cfg_l), .mode_h(mode_h), .clk_hn(clk_hn), .ca_hn(ca_hn),
                    .xc_hn(xc_hn), .mode_q(mode_q));

  initial begin
    errors = 0;
    for (pattern = 0; pattern < 256; pattern = pattern + 1) begin
      {mode_h, clk_l, cfg_l} = pattern;
      #1;
      if (clk_hn !== ~clk_l || ca_hn !== ~{cfg_l[0], cfg_l} || xc_hn !== ~{cfg_l, cfg_l} || mode_q !== mode_h) begin
        $display("FAIL pattern %0d: clk_hn %b ca_hn %b xc_hn %b mode_q %b", pattern, clk_hn, ca_hn, xc_hn,
                 mode_q);
        errors = errors + 1;
      end
    end
    if (errors == 0) $display("PASS 256 patterns");
    else $display("FAIL %0d of 256 patterns", errors);
    $finish;
  end
endmodule
