`timescale 1ns / 1ps

module gain_cal #(
  parameter int         SETTLE_CYCLES = 6,
  parameter int         WINDOW_CYCLES = 64,
  parameter int         DRAIN_CYCLES  = 4,
  parameter int         SCALE         = 182,
  parameter logic [5:0] FALLBACK_TRIM = 6'd32
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] nsel,
  input  logic [9:0] count,
  output logic       window,
  output logic [1:0] tap,
  output logic       done,
  output logic [5:0] trim,
  output logic       error,
  output logic [7:0] difference
);

  localparam logic [1:0] TAP_LOW  = 2'b00;
  localparam logic [1:0] TAP_HIGH = 2'b01;
  localparam int         QUOTIENT_BITS = 7;
  localparam int         WIDE = 19;

  // The window leaves a flop because it crosses into the clk4 domain. The count is read only
  // after the window has closed and DRAIN_CYCLES have passed, so it is static while these flops
  // sample it and needs no gray code.
  logic [9:0] count_meta, count_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count_meta <= '0;
      count_sync <= '0;
    end else begin
      count_meta <= count;
      count_sync <= count_meta;
    end

  // K(N) = SCALE x N. The default gives trim 35.5 for 20 GHz/V at N = 20, which is a count
  // difference of 102.4 over the 80 mV from vlo to vhi. It centres the model bench's simulated
  // bandwidth near 10 MHz at every corner; the continuous loop formula reads about 10% high.
  logic [WIDE-1:0] scale_n;

  always_comb
    case (nsel)
      2'b00:   scale_n = WIDE'(SCALE * 16);
      2'b01:   scale_n = WIDE'(SCALE * 20);
      default: scale_n = WIDE'(SCALE * 24);
    endcase

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DRAIN, DIVIDE, FINISH} phase_t;

  phase_t                   phase;
  logic                     high_side;
  logic [6:0]               timer;
  logic [9:0]               count_low;
  logic [10:0]              span;
  logic [WIDE-1:0]          remainder, divisor;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [2:0]               bit_index;

  assign tap    = high_side ? TAP_HIGH : TAP_LOW;

  // trim = round(K / span), as floor((2K + span) / (2 span)) by restoring division
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      window     <= 1'b0;
      high_side  <= 1'b0;
      timer      <= '0;
      count_low  <= '0;
      span       <= '0;
      remainder  <= '0;
      divisor    <= '0;
      quotient   <= '0;
      bit_index  <= '0;
      done       <= 1'b0;
      trim       <= FALLBACK_TRIM;
      error      <= 1'b0;
      difference <= '0;
    end else if (!start) begin
      phase     <= IDLE;
      window    <= 1'b0;
      high_side <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          phase <= SETTLE;
          timer <= '0;
          error <= 1'b0;
        end

        SETTLE:
          if (timer == 7'(SETTLE_CYCLES - 1)) begin
            phase  <= COUNT;
            window <= 1'b1;
            timer  <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNT:
          if (timer == 7'(WINDOW_CYCLES - 1)) begin
            phase  <= DRAIN;
            window <= 1'b0;
            timer  <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        DRAIN:
          if (timer != 7'(DRAIN_CYCLES - 1)) begin
            timer <= timer + 1'b1;
          end else if (!high_side) begin
            phase     <= SETTLE;
            timer     <= '0;
            high_side <= 1'b1;
            count_low <= count_sync;
          end else begin
            phase      <= DIVIDE;
            span       <= 11'(count_sync) - 11'(count_low);
            difference <= (count_sync <= count_low) ? 8'd0 :
                          (count_sync - count_low > 10'd255) ? 8'd255 : 8'(count_sync - count_low);
            remainder  <= (scale_n << 1) + WIDE'(count_sync) - WIDE'(count_low);
            divisor    <= WIDE'(11'(count_sync) - 11'(count_low)) << (QUOTIENT_BITS + 1);
            bit_index  <= 3'(QUOTIENT_BITS);
            quotient   <= '0;
          end

        // the first pass only tests for a quotient too large for the divider
        DIVIDE: begin
          if (span[10] || span == '0) begin
            phase <= FINISH;
            error <= 1'b1;
          end else if (bit_index == 3'(QUOTIENT_BITS)) begin
            if (remainder >= divisor) begin
              phase <= FINISH;
              error <= 1'b1;
            end
          end else if (remainder >= divisor) begin
            remainder           <= remainder - divisor;
            quotient[bit_index] <= 1'b1;
          end
          divisor <= divisor >> 1;
          if (bit_index == '0) phase <= FINISH;
          bit_index <= bit_index - 1'b1;
        end

        FINISH: begin
          done <= 1'b1;
          if (!error && quotient != '0 && quotient < 7'd64)
            trim <= 6'(quotient);
          else begin
            trim  <= FALLBACK_TRIM;
            error <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
