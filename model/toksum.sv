// ----------------------------------------------------------------------------
// toksum.sv  timed model of the toksum macro
// ----------------------------------------------------------------------------
`timescale 1ps/1ps
`include "toksum_tt.svh"

module toksum #(
  parameter int           CLK_TO_WL_PS = `TOKSUM_TT_CLK_TO_WL_PS,
  parameter int           SAE_TO_Q_PS  = `TOKSUM_TT_SAE_TO_Q_PS,
  parameter logic [127:0] WL_TO_SAE_PS = `TOKSUM_TT_WL_TO_SAE_PS,
  parameter logic [127:0] SPLIT_MV     = `TOKSUM_TT_SPLIT_MV,
  parameter int           WAKE_PS      = 5000,
  parameter int           CYCLE_PS     = 4000
) (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [3:0]  B,
  input  logic [15:0] D,
  input  logic [2:0]  TRIM,
  input  logic        SLEEP,
  output logic [15:0] Q
);

  // the specification's minimum split at SAE
  localparam int MIN_SPLIT_MV = 100;

  logic [15:0] memory [0:15];
  logic [15:0] latch;
  time         last_access;
  bit          accessed;
  time         wake;
  bit          woken;

  initial begin
    for (int word = 0; word < 16; word++)
      memory[word] = 'x;
    latch    = 'x;
    accessed = 0;
    woken    = 0;
  end

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------
  function automatic int wl_to_sae(input logic [2:0] code);
    return WL_TO_SAE_PS[16*code +: 16];
  endfunction

  function automatic int split(input logic [2:0] code);
    return SPLIT_MV[16*code +: 16];
  endfunction

  // An unknown code is timed as code 7, the longest, and always fails.
  function automatic int access_ps(input logic [2:0] code);
    if (^code === 1'bx)
      return CLK_TO_WL_PS + wl_to_sae(3'd7) + SAE_TO_Q_PS;
    return CLK_TO_WL_PS + wl_to_sae(code) + SAE_TO_Q_PS;
  endfunction

  function automatic bit read_passes(input logic [2:0] code);
    if (^code === 1'bx)
      return 0;
    return split(code) >= MIN_SPLIT_MV;
  endfunction

  // --------------------------------------------------------------------------
  // Access
  // --------------------------------------------------------------------------
  always @(posedge CLK) begin : access
    logic [3:0] word;
    time        gap;
    bit         early, waking, unknown;

    if (CE !== 1'b0) begin
      word   = A + B;
      gap    = $time - last_access;
      early  = accessed && gap < CYCLE_PS;
      waking = woken && ($time - wake < WAKE_PS);

      accessed    = 1;
      last_access = $time;

      if (early)
        $display("%m: access at %0t ps comes %0t ps after the previous one, below CYCLE_PS (%0d ps)",
                 $time, gap, CYCLE_PS);
      if (waking)
        $display("%m: access at %0t ps comes %0t ps after SLEEP fell, below WAKE_PS (%0d ps)",
                 $time, $time - wake, WAKE_PS);
      if (SLEEP !== 1'b0)
        $display("%m: access at %0t ps while SLEEP is not low", $time);

      unknown = early || waking || SLEEP !== 1'b0 || CE !== 1'b1;

      // write
      if (WE !== 1'b0) begin
        if (^word === 1'bx) begin
          for (int row = 0; row < 16; row++)
            memory[row] = 'x;
        end else if (unknown || WE !== 1'b1) begin
          memory[word] = 'x;
        end else begin
          memory[word] = D;
        end
      end

      // read
      if (WE !== 1'b1) begin
        if (unknown || WE !== 1'b0 || ^word === 1'bx || !read_passes(TRIM))
          latch <= #(access_ps(TRIM)) 'x;
        else
          latch <= #(access_ps(TRIM)) memory[word];
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sleep and wake
  // --------------------------------------------------------------------------
  // The wake reset clears the output latches on both edges of SLEEP, so Q
  // reads 0 from waking until the first read.
  always @(SLEEP) begin
    if (SLEEP === 1'b0) begin
      wake  = $time;
      woken = 1;
      latch = '0;
    end else if (SLEEP === 1'b1) begin
      latch = '0;
    end else begin
      latch = 'x;
    end
  end

  assign Q = (SLEEP === 1'b1) ? 16'h0000 :
             (SLEEP === 1'b0) ? latch    : 16'hxxxx;

endmodule
