// HOOT logic reset test

`timescale 1ns / 1ps

module hoot_reset_tb;

  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic        hold_long = 1'b0;
  logic        sclk = 1'b0;
  logic        ck_b = 1'b0;
  logic        r1 = 1'b0;
  logic        r2 = 1'b0;
  logic        tin2 = 1'b0;
  logic        tin_b = 1'b0;
  logic [11:0] coef = hoot_pkg::COEF_RESET;
  logic [4:0]  d1;
  logic [4:0]  d2;
  logic [4:0]  db1;
  logic [15:0] code;
  logic        valid;
  logic        ovr;
  logic        force1;
  logic        force2;
  logic        sdo;

  hoot_logic dut (.*);

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  // Count unknown output bits at one instant
  task automatic check_known(string when);
    int unknown;
    unknown = $countbits({d1, d2, db1, code, valid, ovr, force1, force2, sdo}, 1'bx, 1'bz);
    unknown_outputs += unknown;
    if (unknown == 0) begin
      passed++;
      $display("hoot_reset_tb: %s: outputs known", when);
    end else begin
      failed++;
      $display("hoot_reset_tb: %s: %0d unknown output bits (d1 %b d2 %b db1 %b code %b valid %b ovr %b force %b%b sdo %b)",
               when, unknown, d1, d2, db1, code, valid, ovr, force1, force2, sdo);
    end
  endtask

  // Run every clock with the flops still unknown
  always #250 ck_b = !ck_b;
  always #17 r1 = !r1;
  always #19.5 r2 = !r2;
  always #20 sclk = !sclk;

  initial begin
    #2 rst_n = 1'b0;
    #1 check_known("right after reset");
    #700 check_known("during reset");
    rst_n = 1'b1;
    #1 check_known("after release");
    #600 check_known("after the first load");
    test = 1'b1;
    repeat (44) begin
      #380 tin_b = 1'b1;
      tin2 = 1'b0;
      #100 tin_b = 1'b0;
      #20 tin2 = 1'b1;
    end
    check_known("after a tester sequence");
    repeat (60) @(posedge sclk);
    check_known("after shifting the counts out");
    if (dut.marker_loaded !== 1'b1) begin
      failed++;
      $display("hoot_reset_tb: the tester sequence never reached done");
    end
    $display("unknown_outputs %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "hoot_reset_tb: unknown outputs");
    $finish(0);
  end

endmodule
