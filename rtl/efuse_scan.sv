// Margin-read scan of the 64 eFuse addresses against an expected map.
`timescale 1ns/1ps
module efuse_scan #(
  parameter int T_EN = 100,  // cycles from rden rising to the first read
  parameter int T_EN_HIGH = 300,  // the same before a margin-high scan, for the clamp gate to settle
  parameter int T_AS = 4,    // cycles from address to strobe rising
  parameter int T_CQ = 2     // cycles from strobe rising to the dout sample
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [1:0]  margin,
  input  logic [63:0] expected,
  input  logic        dout,
  output logic        rden,
  output logic        strobe,
  output logic [5:0]  address,
  output logic [1:0]  margin_out,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [5:0]  fail_address
);

  localparam int WAKE_LONGEST = (T_EN_HIGH > T_EN) ? T_EN_HIGH : T_EN;
  localparam int LONGEST = (WAKE_LONGEST > T_AS) ? ((WAKE_LONGEST > T_CQ) ? WAKE_LONGEST : T_CQ) : ((T_AS > T_CQ) ? T_AS : T_CQ);
  localparam logic [1:0] MARGIN_HIGH = 2'b10;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] WAKE   = 2'd1;
  localparam logic [1:0] SETUP  = 2'd2;
  localparam logic [1:0] SAMPLE = 2'd3;

  logic [1:0]             state;
  logic [COUNT_WIDTH-1:0] count;  // cycles left in the state, less one
  logic                   mismatch;

  // A case inequality, so that an X or Z on dout fails the scan in simulation. Synthesis
  // builds it as an ordinary inequality.
  assign mismatch = dout !== expected[address];

  always_ff @(posedge clk) begin
    if (rst) begin
      state        <= IDLE;
      count        <= '0;
      rden         <= 1'b0;
      strobe       <= 1'b0;
      address      <= '0;
      margin_out   <= 2'b00;
      busy         <= 1'b0;
      done         <= 1'b0;
      pass         <= 1'b0;
      fail_address <= '0;
    end else begin
      case (state)

        // WAIT FOR START
        IDLE: begin
          if (start) begin
            state        <= WAKE;
            count        <= (margin == MARGIN_HIGH) ? COUNT_WIDTH'(T_EN_HIGH - 1) : COUNT_WIDTH'(T_EN - 1);
            rden         <= 1'b1;
            address      <= '0;
            margin_out   <= margin;
            busy         <= 1'b1;
            done         <= 1'b0;
            pass         <= 1'b1;
            fail_address <= '0;
          end
        end

        // BIAS WAKE-UP
        WAKE: begin
          if (count == 0) begin
            state <= SETUP;
            count <= COUNT_WIDTH'(T_AS - 1);
          end else begin
            count <= count - 1'b1;
          end
        end

        // ADDRESS PLACED, STROBE LOW
        SETUP: begin
          if (count == 0) begin
            state  <= SAMPLE;
            count  <= COUNT_WIDTH'(T_CQ - 1);
            strobe <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        // STROBE HIGH, DOUT SAMPLED ON THE LAST CYCLE
        SAMPLE: begin
          if (count == 0) begin
            strobe <= 1'b0;
            if (mismatch && pass) begin
              pass         <= 1'b0;
              fail_address <= address;
            end
            if (address == 6'd63) begin
              state <= IDLE;
              rden  <= 1'b0;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              state   <= SETUP;
              count   <= COUNT_WIDTH'(T_AS - 1);
              address <= address + 1'b1;
            end
          end else begin
            count <= count - 1'b1;
          end
        end
      endcase
    end
  end

endmodule
