// ----------------------------------------------------------------------------
// search_tb.sv  trim search against the timed model at one corner
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module search_tb;

`include "corner.svh"

  localparam int PERIOD_PS   = 5000;
  localparam int CYCLE_LIMIT = 2000;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        START = 1'b0;
  logic        SLEEP = 1'b0;
  logic        DONE, FAIL;
  logic [2:0]  FUSE, TRIM;
  logic        CE, WE;
  logic [3:0]  A, B;
  logic [15:0] D, Q;

  selftest search (
    .CLK, .RST_N, .START, .DONE, .FAIL, .FUSE,
    .CE, .WE, .A, .B, .D, .TRIM, .Q
  );

  toksum #(
    .CLK_TO_WL_PS (CLK_TO_WL_PS),
    .SAE_TO_Q_PS  (SAE_TO_Q_PS),
    .WL_TO_SAE_PS (WL_TO_SAE_PS),
    .SPLIT_MV     (SPLIT_MV)
  ) macro (
    .CLK, .CE, .WE, .A, .B, .D, .TRIM, .SLEEP, .Q
  );

  always #(PERIOD_PS / 2) CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Search
  // --------------------------------------------------------------------------
  initial begin : run
    int cycles;

    #100;
    RST_N = 1'b0;
    repeat (2) @(negedge CLK);
    RST_N = 1'b1;
    repeat (2) @(negedge CLK);
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;

    cycles = 0;
    while (DONE !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge CLK);
      cycles++;
    end

    if (DONE !== 1'b1) begin
      $display("search_tb: no DONE within %0d cycles", CYCLE_LIMIT);
      $display("selftest_fail = 1");
      $fatal(1, "search_tb: search did not end");
    end

    $display("search_tb: DONE after %0d cycles", cycles);
    $display("fused_code = %0d", FUSE);
    $display("selftest_fail = %0d", FAIL);
    $finish;
  end

endmodule
