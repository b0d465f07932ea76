// ----------------------------------------------------------------------------
// selftest.sv  trim search and fuse of the toksum macro
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module selftest (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  output logic        DONE,
  output logic        FAIL,
  output logic [2:0]  FUSE,

  output logic        CE,
  output logic        WE,
  output logic [3:0]  A,
  output logic [3:0]  B,
  output logic [15:0] D,
  output logic [2:0]  TRIM,
  input  logic [15:0] Q
);

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WRITE  = 3'd1;
  localparam logic [2:0] READ   = 3'd2;
  localparam logic [2:0] DRAIN  = 3'd3;
  localparam logic [2:0] SETTLE = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;
  localparam logic [2:0] HOLD   = 3'd6;

  localparam logic [2:0] LAST_CODE = 3'd7;

  logic [2:0]  state;
  logic [3:0]  word;
  logic [2:0]  code;
  logic        phase;
  logic        errored;
  logic        check_pending;
  logic [15:0] expected;

  // --------------------------------------------------------------------------
  // Checkerboard
  // --------------------------------------------------------------------------
  // Bit j of word w is (j + w) mod 2, inverted in the second phase.
  function automatic logic [15:0] pattern(input logic [3:0] w, input logic p);
    pattern = (w[0] ^ p) ? 16'h5555 : 16'hAAAA;
  endfunction

  // The second phase runs the words downward, so that every read of the
  // search, across phases and codes, changes Q.
  logic [3:0] address;
  assign address = word ^ {4{phase}};

  // --------------------------------------------------------------------------
  // Search
  // --------------------------------------------------------------------------
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state         <= IDLE;
      word          <= 4'd0;
      code          <= 3'd0;
      phase         <= 1'b0;
      errored       <= 1'b0;
      check_pending <= 1'b0;
      expected      <= 16'd0;
      DONE          <= 1'b0;
      FAIL          <= 1'b0;
      FUSE          <= LAST_CODE;
      CE            <= 1'b0;
      WE            <= 1'b0;
      A             <= 4'd0;
      B             <= 4'd0;
      D             <= 16'd0;
      TRIM          <= LAST_CODE;
    end else begin

      // compare pipeline
      // The compare stage takes the access that the macro samples at this
      // edge, and Q is compared at the next edge, one whole clock period
      // after the macro's own edge. A read carries its expected word on D,
      // which the macro ignores in a read.
      check_pending <= CE & ~WE;
      expected      <= D;

      // An unknown Q must count as a miss, so the match is tested and the
      // miss is its else branch.
      if (check_pending) begin
        if (Q == expected) begin
        end else begin
          errored <= 1'b1;
        end
      end

      // sequence
      case (state)
        IDLE: begin
          CE <= 1'b0;
          if (START) begin
            DONE    <= 1'b0;
            FAIL    <= 1'b0;
            FUSE    <= LAST_CODE;
            code    <= 3'd0;
            TRIM    <= 3'd0;
            phase   <= 1'b0;
            word    <= 4'd0;
            errored <= 1'b0;
            state   <= WRITE;
          end
        end

        WRITE: begin
          CE   <= 1'b1;
          WE   <= 1'b1;
          A    <= address;
          B    <= 4'd0;
          D    <= pattern(address, phase);
          word <= word + 4'd1;
          if (word == 4'd15)
            state <= READ;
        end

        // Reads address through the offset, writes through the base, so
        // both operands of the sum decode are exercised.
        READ: begin
          CE   <= 1'b1;
          WE   <= 1'b0;
          A    <= 4'd0;
          B    <= address;
          D    <= pattern(address, phase);
          word <= word + 4'd1;
          if (word == 4'd15)
            state <= DRAIN;
        end

        DRAIN: begin
          CE    <= 1'b0;
          state <= SETTLE;
        end

        SETTLE:
          state <= DECIDE;

        DECIDE: begin
          if (!phase) begin
            phase <= 1'b1;
            state <= WRITE;
          end else if (!errored) begin
            // first pass, fused one step longer
            if (code == LAST_CODE) begin
              FAIL <= 1'b1;
              FUSE <= LAST_CODE;
              TRIM <= LAST_CODE;
            end else begin
              FUSE <= code + 3'd1;
              TRIM <= code + 3'd1;
            end
            DONE  <= 1'b1;
            state <= HOLD;
          end else if (code == LAST_CODE) begin
            FAIL  <= 1'b1;
            FUSE  <= LAST_CODE;
            TRIM  <= LAST_CODE;
            DONE  <= 1'b1;
            state <= HOLD;
          end else begin
            code    <= code + 3'd1;
            TRIM    <= code + 3'd1;
            phase   <= 1'b0;
            errored <= 1'b0;
            state   <= WRITE;
          end
        end

        HOLD: begin
          CE <= 1'b0;
          if (!START)
            state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
