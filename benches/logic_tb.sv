// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of the self-test and the model
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// One search: the self-test against the model with stub parameters
// ----------------------------------------------------------------------------
module logic_search #(
  parameter int           CLK_TO_WL_PS = 830,
  parameter int           SAE_TO_Q_PS  = 465,
  parameter logic [127:0] WL_TO_SAE_PS = {16'd360, 16'd330, 16'd300, 16'd270,
                                          16'd240, 16'd210, 16'd180, 16'd150},
  parameter logic [127:0] SPLIT_MV     = 128'd0
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       START,
  output logic       DONE,
  output logic       FAIL,
  output logic [2:0] FUSE
);

  logic        CE, WE;
  logic [3:0]  A, B;
  logic [15:0] D, Q;
  logic [2:0]  TRIM;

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
    .CLK, .CE, .WE, .A, .B, .D, .TRIM, .SLEEP (1'b0), .Q
  );

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
module logic_tb;

  localparam int PERIOD_PS   = 5000;
  localparam int CYCLE_LIMIT = 2000;

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("logic_tb: FAILED %s", what);
    end
  endtask

  // --------------------------------------------------------------------------
  // Searches
  // --------------------------------------------------------------------------
  // Splits in mV, code 7 first. The first passing code is the lowest with at
  // least 100 mV, and 100 mV itself passes.
  localparam logic [127:0] SPLIT_PASS0 = {16'd497, 16'd458, 16'd408, 16'd358,
                                          16'd308, 16'd258, 16'd208, 16'd151};
  localparam logic [127:0] SPLIT_PASS3 = {16'd300, 16'd250, 16'd200, 16'd150,
                                          16'd100, 16'd99,  16'd60,  16'd20};
  localparam logic [127:0] SPLIT_PASS7 = {16'd100, 16'd99,  16'd90,  16'd80,
                                          16'd70,  16'd60,  16'd50,  16'd40};
  localparam logic [127:0] SPLIT_NONE  = {16'd99,  16'd95,  16'd90,  16'd0,
                                          16'd0,   16'd60,  16'd50,  16'd40};

  // Slow set: code 4 reads in 3450 ps, close to the 3.5 ns access limit, and
  // still passes the compare one clock period after the macro's edge.
  localparam logic [127:0] WL_TO_SAE_SLOW = {16'd820, 16'd790, 16'd760, 16'd700,
                                             16'd640, 16'd580, 16'd520, 16'd460};

  logic       CLK   = 1'b0;
  logic       RST_N = 1'b1;
  logic       START = 1'b0;

  logic [4:0] DONE, FAIL;
  logic [2:0] FUSE [0:4];

  always #(PERIOD_PS / 2) CLK = ~CLK;

  logic_search #(.SPLIT_MV (SPLIT_PASS0)) pass0 (
    .CLK, .RST_N, .START, .DONE (DONE[0]), .FAIL (FAIL[0]), .FUSE (FUSE[0]));
  logic_search #(.SPLIT_MV (SPLIT_PASS3)) pass3 (
    .CLK, .RST_N, .START, .DONE (DONE[1]), .FAIL (FAIL[1]), .FUSE (FUSE[1]));
  logic_search #(.SPLIT_MV (SPLIT_PASS7)) pass7 (
    .CLK, .RST_N, .START, .DONE (DONE[2]), .FAIL (FAIL[2]), .FUSE (FUSE[2]));
  logic_search #(.SPLIT_MV (SPLIT_NONE)) none (
    .CLK, .RST_N, .START, .DONE (DONE[3]), .FAIL (FAIL[3]), .FUSE (FUSE[3]));
  logic_search #(
    .CLK_TO_WL_PS (2000),
    .SAE_TO_Q_PS  (750),
    .WL_TO_SAE_PS (WL_TO_SAE_SLOW),
    .SPLIT_MV     (SPLIT_PASS3)
  ) slow (
    .CLK, .RST_N, .START, .DONE (DONE[4]), .FAIL (FAIL[4]), .FUSE (FUSE[4]));

  // expected results
  string      search_name [0:4] = '{"first pass at code 0", "first pass at code 3",
                                    "first pass at code 7", "no pass",
                                    "first pass at code 3, slow access"};
  logic [2:0] fuse_expected [0:4] = '{3'd1, 3'd4, 3'd7, 3'd7, 3'd4};
  logic       fail_expected [0:4] = '{1'b0, 1'b0, 1'b1, 1'b1, 1'b0};

  task automatic run_searches;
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
    while (DONE !== 5'b11111 && cycles < CYCLE_LIMIT) begin
      @(posedge CLK);
      cycles++;
    end

    for (int i = 0; i < 5; i++) begin
      check(DONE[i] === 1'b1,
            $sformatf("%s: no DONE within %0d cycles", search_name[i], CYCLE_LIMIT));
      check(FUSE[i] === fuse_expected[i],
            $sformatf("%s: FUSE %0d, expected %0d", search_name[i], FUSE[i], fuse_expected[i]));
      check(FAIL[i] === fail_expected[i],
            $sformatf("%s: FAIL %b, expected %b", search_name[i], FAIL[i], fail_expected[i]));
    end
  endtask

  // --------------------------------------------------------------------------
  // Model checks
  // --------------------------------------------------------------------------
  // Access at code k is 800 + (100 + 20 k) + 400 ps. Code 0 gives 90 mV and
  // fails, every other code passes.
  localparam int           UNIT_CLK_TO_WL = 800;
  localparam int           UNIT_SAE_TO_Q  = 400;
  localparam int           UNIT_WAKE      = 5000;
  localparam int           UNIT_CYCLE     = 4000;
  localparam logic [127:0] UNIT_WL_TO_SAE = {16'd240, 16'd220, 16'd200, 16'd180,
                                             16'd160, 16'd140, 16'd120, 16'd100};
  localparam logic [127:0] UNIT_SPLIT     = {16'd500, 16'd450, 16'd400, 16'd350,
                                             16'd300, 16'd250, 16'd200, 16'd90};

  logic        unit_clk   = 1'b0;
  logic        unit_ce    = 1'b0;
  logic        unit_we    = 1'b0;
  logic [3:0]  unit_a     = 4'd0;
  logic [3:0]  unit_b     = 4'd0;
  logic [15:0] unit_d     = 16'd0;
  logic [2:0]  unit_trim  = 3'd1;
  logic        unit_sleep = 1'b0;
  logic [15:0] unit_q;

  toksum #(
    .CLK_TO_WL_PS (UNIT_CLK_TO_WL),
    .SAE_TO_Q_PS  (UNIT_SAE_TO_Q),
    .WL_TO_SAE_PS (UNIT_WL_TO_SAE),
    .SPLIT_MV     (UNIT_SPLIT),
    .WAKE_PS      (UNIT_WAKE),
    .CYCLE_PS     (UNIT_CYCLE)
  ) unit (
    .CLK (unit_clk), .CE (unit_ce), .WE (unit_we), .A (unit_a), .B (unit_b),
    .D (unit_d), .TRIM (unit_trim), .SLEEP (unit_sleep), .Q (unit_q)
  );

  function automatic int unit_access(input int code);
    return UNIT_CLK_TO_WL + 100 + 20 * code + UNIT_SAE_TO_Q;
  endfunction

  task automatic at(input time moment);
    if (moment > $time)
      #(moment - $time);
  endtask

  // One clock edge at the given moment, with CE high and the inputs set
  // 200 ps ahead.
  task automatic access(input time moment, input logic write, input logic [3:0] base,
                        input logic [3:0] offset, input logic [15:0] data,
                        input logic [2:0] code);
    at(moment - 200);
    unit_ce   = 1'b1;
    unit_we   = write;
    unit_a    = base;
    unit_b    = offset;
    unit_d    = data;
    unit_trim = code;
    at(moment);
    unit_clk = 1'b1;
    #200;
    unit_clk = 1'b0;
    unit_ce  = 1'b0;
  endtask

  task automatic idle_edge(input time moment);
    at(moment);
    unit_clk = 1'b1;
    #200;
    unit_clk = 1'b0;
  endtask

  task automatic expect_q(input time moment, input logic [15:0] value, input string what);
    at(moment);
    check(unit_q === value,
          $sformatf("%s: Q %h at %0t ps, expected %h", what, unit_q, moment, value));
  endtask

  task automatic run_model_checks;
    time t;

    // writes, one through the wrap of the sum
    access(10000, 1'b1, 4'd2,  4'd3, 16'h1234, 3'd1);   // word 5
    access(15000, 1'b1, 4'd15, 4'd7, 16'hFFFF, 3'd1);   // word 6

    // access time and hold until the next read
    access(20000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd1);
    expect_q(20000 + unit_access(1) + 1, 16'hFFFF, "read of word 6 at code 1");
    access(25000, 1'b0, 4'd7, 4'd14, 16'h0000, 3'd1);   // word 5
    expect_q(25000 + unit_access(1) - 1, 16'hFFFF, "Q held until the access time at code 1");
    expect_q(25000 + unit_access(1) + 1, 16'h1234, "read of word 5 at code 1");

    // held through a write and an idle edge
    access(30000, 1'b1, 4'd5, 4'd0, 16'h0000, 3'd1);
    expect_q(34000, 16'h1234, "Q held through a write");
    idle_edge(35000);
    expect_q(39000, 16'h1234, "Q held through an edge with CE low");

    // access time follows the code
    access(40000, 1'b0, 4'd3, 4'd3, 16'h0000, 3'd2);    // word 6
    expect_q(40000 + unit_access(2) - 1, 16'h1234, "Q held until the access time at code 2");
    expect_q(40000 + unit_access(2) + 1, 16'hFFFF, "read of word 6 at code 2");
    access(45000, 1'b0, 4'd0, 4'd5, 16'h0000, 3'd2);
    expect_q(45000 + unit_access(2) + 1, 16'h0000, "read of word 5 after its write");
    access(50000, 1'b0, 4'd0, 4'd6, 16'h0000, 3'd2);
    expect_q(50000 + unit_access(2) + 1, 16'hFFFF, "read of word 6 before sleep");

    // sleep and wake
    at(55000);
    unit_sleep = 1'b1;
    expect_q(55001, 16'h0000, "Q at 0 as SLEEP rises");
    expect_q(59000, 16'h0000, "Q at 0 in sleep");
    at(60000);
    unit_sleep = 1'b0;
    expect_q(61000, 16'h0000, "Q at 0 after SLEEP falls, before a read");
    access(60000 + UNIT_WAKE - 1000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd2);
    expect_q(60000 + UNIT_WAKE - 1000 + unit_access(2) + 1, 16'hxxxx,
             "read within WAKE_PS of SLEEP falling");
    access(70000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd2);
    expect_q(70000 + unit_access(2) + 1, 16'hFFFF, "read after wake, data kept through sleep");

    // reads sooner than the minimum cycle
    access(75000, 1'b0, 4'd5, 4'd0, 16'h0000, 3'd2);
    expect_q(75000 + unit_access(2) + 1, 16'h0000, "read of word 5 ahead of an early read");
    access(75000 + UNIT_CYCLE - 1000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd2);
    expect_q(75000 + UNIT_CYCLE - 1000 + unit_access(2) + 1, 16'hxxxx,
             "read sooner than CYCLE_PS");

    // writes sooner than the minimum cycle
    access(85000, 1'b1, 4'd9, 4'd0, 16'hA5A5, 3'd2);
    access(85000 + UNIT_CYCLE - 1000, 1'b1, 4'd4, 4'd5, 16'h5A5A, 3'd2);   // word 9
    access(95000, 1'b0, 4'd9, 4'd0, 16'h0000, 3'd2);
    expect_q(95000 + unit_access(2) + 1, 16'hxxxx, "word written sooner than CYCLE_PS");
    access(100000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd2);
    expect_q(100000 + unit_access(2) + 1, 16'hFFFF, "other words kept by an early write");

    // exactly one minimum cycle is allowed
    t = 100000 + UNIT_CYCLE;
    access(t, 1'b0, 4'd5, 4'd0, 16'h0000, 3'd2);
    expect_q(t + unit_access(2) + 1, 16'h0000, "read exactly CYCLE_PS after the previous one");

    // split below 100 mV
    access(110000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd0);
    expect_q(110000 + unit_access(0) + 1, 16'hxxxx, "read at a code with 90 mV of split");
    access(115000, 1'b0, 4'd6, 4'd0, 16'h0000, 3'd1);
    expect_q(115000 + unit_access(1) + 1, 16'hFFFF, "read at a code with 200 mV of split");
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    fork
      run_searches;
      run_model_checks;
    join
    $display("logic_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
