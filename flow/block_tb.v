// Drives every input pattern of relevo_block through the timed cell models and compares each output.
`timescale 1ns/1ps
module block_tb;
  reg clk_l, mode_h;
  reg [5:0] cfg_l;
  wire clk_hn, mode_q, clk_hb, mode_hn, mode_hb;
  wire [6:0] ca_hn;
  wire [11:0] xc_hn;
  wire [3:0] id_h;
  wire [27:0] outputs = {clk_hn, ca_hn, xc_hn, mode_q, clk_hb, mode_hn, mode_hb, id_h};
  reg [27:0] want, was;
  integer pattern, failed, errors;

  relevo_block dut (.clk_l(clk_l), .cfg_l(cfg_l), .mode_h(mode_h), .clk_hn(clk_hn), .ca_hn(ca_hn),
                    .xc_hn(xc_hn), .mode_q(mode_q), .clk_hb(clk_hb), .mode_hn(mode_hn), .mode_hb(mode_hb),
                    .id_h(id_h));

  // Each pattern is held for 20 ns, longer than the slowest path of the slow Liberty. 10 ps after a change
  // every output must still hold its old value, which fails if the models lost their specify delays.
  initial begin
    errors = 0;
    for (pattern = 0; pattern < 256; pattern = pattern + 1) begin
      was = want;
      {mode_h, clk_l, cfg_l} = pattern;
      want = {~clk_l, ~{cfg_l[0], cfg_l}, ~{cfg_l, cfg_l}, mode_h, clk_l, ~mode_h, mode_h, 4'b0101};
      failed = 0;
      #0.01;
      if (pattern > 0 && outputs !== was) begin
        $display("FAIL pattern %0d: outputs %b moved within 10 ps of the inputs", pattern, outputs);
        failed = 1;
      end
      #20;
      if (outputs !== want) begin
        $display("FAIL pattern %0d: clk_hn %b ca_hn %b xc_hn %b mode_q %b clk_hb %b mode_hn %b mode_hb %b id_h %b",
                 pattern, clk_hn, ca_hn, xc_hn, mode_q, clk_hb, mode_hn, mode_hb, id_h);
        failed = 1;
      end
      errors = errors + failed;
    end
    if (errors == 0) $display("PASS 256 patterns");
    else $display("FAIL %0d of 256 patterns", errors);
    $finish;
  end
endmodule
