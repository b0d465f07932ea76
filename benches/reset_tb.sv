// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the self-test after reset
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

  localparam int PERIOD_PS = 5000;
  localparam int CYCLES    = 20;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        START = 1'b0;
  logic        DONE, FAIL;
  logic [2:0]  FUSE, TRIM;
  logic        CE, WE;
  logic [3:0]  A, B;
  logic [15:0] D;

  // Q stays unknown throughout, as from a macro that has not been read, so
  // that no output can depend on it.
  logic [15:0] Q = 'x;

  selftest dut (
    .CLK, .RST_N, .START, .DONE, .FAIL, .FUSE,
    .CE, .WE, .A, .B, .D, .TRIM, .Q
  );

  always #(PERIOD_PS / 2) CLK = ~CLK;

  int unknowns = 0;

  function automatic int count_unknown(input logic [15:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic port(input string name, input logic [15:0] value, input int width,
                      input string moment);
    int count;
    count = count_unknown(value, width);
    if (count > 0) begin
      unknowns += count;
      $display("reset_tb: %s has %0d unknown bits %s (%0t ps)", name, count, moment, $time);
    end
  endtask

  task automatic sample(input string moment);
    port("DONE", DONE, 1,  moment);
    port("FAIL", FAIL, 1,  moment);
    port("FUSE", FUSE, 3,  moment);
    port("CE",   CE,   1,  moment);
    port("WE",   WE,   1,  moment);
    port("A",    A,    4,  moment);
    port("B",    B,    4,  moment);
    port("D",    D,    16, moment);
    port("TRIM", TRIM, 3,  moment);
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------
  // The first sample falls between RST_N falling and the first clock edge,
  // so that it shows the reset acting without a clock.
  initial begin
    #1000;
    RST_N = 1'b0;
    #100;
    sample("before a clock edge in reset");
    repeat (3) @(negedge CLK);
    sample("in reset");
    RST_N = 1'b1;
    #100;
    sample("at release");
    repeat (CYCLES) begin
      @(negedge CLK);
      sample("after release with START low");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
