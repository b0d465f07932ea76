// ----------------------------------------------------------------------------
// model_read_tb.sv  model access of two complementary reads
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module model_read_tb;

  localparam int PERIOD_PS = 5000;

  logic        clk = 0, ce = 0, we = 0, sleep = 1;
  logic [3:0]  a = 0, b = 0;
  logic [15:0] d = 0;
  logic [2:0]  trim = 0;
  wire  [15:0] q;
  int          code, worst = -1, errors = 0;

  // With MODEL_DEFAULTS the model is instantiated as a chip does, with no
  // parameter, and reads with the defaults of model/toksum_tt.svh; without
  // it, with the corner's parameters from the block run's corner.svh.
`ifdef MODEL_DEFAULTS
  toksum macro (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .B(b), .D(d),
    .TRIM(trim), .SLEEP(sleep), .Q(q)
  );
`else
  `include "corner.svh"

  toksum #(
    .CLK_TO_WL_PS (CLK_TO_WL_PS),
    .SAE_TO_Q_PS  (SAE_TO_Q_PS),
    .WL_TO_SAE_PS (WL_TO_SAE_PS),
    .SPLIT_MV     (SPLIT_MV)
  ) macro (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .B(b), .D(d),
    .TRIM(trim), .SLEEP(sleep), .Q(q)
  );
`endif

  // one access, inputs set half a period ahead of the edge
  task automatic access(input logic write, input logic [3:0] word, input logic [15:0] data);
    #(PERIOD_PS / 2);
    ce = 1;
    we = write;
    a  = word;
    b  = 0;
    d  = data;
    #(PERIOD_PS / 2) clk = 1;
    #(PERIOD_PS / 2) clk = 0;
    ce = 0;
  endtask

  // a read, timed from its clock edge to the last change of Q
  task automatic read(input logic [3:0] word, input logic [15:0] expected);
    time edge_at, settled;
    fork
      access(0, word, expected);
      begin
        @(posedge clk) edge_at = $time;
        settled = edge_at;
        fork : watch
          forever @(q) settled = $time;
          #(PERIOD_PS - 1) disable watch;
        join
      end
    join
    if (q !== expected) begin
      $display("model_read_tb: word %0d read %h, expected %h", word, q, expected);
      errors++;
    end else if (settled == edge_at) begin
      $display("model_read_tb: word %0d, Q did not change", word);
      errors++;
    end else if (int'(settled - edge_at) > worst) begin
      worst = int'(settled - edge_at);
    end
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_read_tb: no +code=N");
    trim = code[2:0];

    // wake, then two complementary words written and read
    #1000 sleep = 0;
    #(macro.WAKE_PS + PERIOD_PS);
    access(1, 4'd6, 16'haaaa);
    access(1, 4'd7, 16'h5555);
    read(4'd6, 16'haaaa);
    read(4'd7, 16'h5555);

    if (errors != 0) $fatal(1, "model_read_tb: %0d reads wrong", errors);
    $display("model_access_ps = %0d", worst);
    $finish;
  end

endmodule
