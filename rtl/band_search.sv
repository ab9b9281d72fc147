`timescale 1ns / 1ps

module band_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int RACE_EDGES    = 32
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       start,
  output logic [4:0] code,
  output logic       hold,
  output logic       use_vpre,
  output logic [1:0] tap,
  output logic       done,
  output logic       out_of_range
);

  localparam logic [1:0] TAP_BOTTOM = 2'b10;
  localparam logic [1:0] TAP_TOP    = 2'b11;

  // The dividers start on the edge after RACE is entered, and the count read through the
  // synchroniser lags two edges, so the race is decided two edges after its last reference edge.
  localparam int DECIDE_AT = RACE_EDGES + 2;
  localparam int SUM_BITS  = $clog2(4 * RACE_EDGES + 1);

  // fb edges a reference cycle. Four bits hold the edges of one reference cycle up to a ring of
  // 4 GHz times N, far above any code's reach.
  logic [3:0] fb_delta;

  edge_count fb_edges (.count_clk(fb), .ref_clk, .rst_n, .delta(fb_delta));

  // binary search from low to high, with high_raced set once the code at high has lost a race
  typedef enum logic [1:0] {IDLE, SET, RACE, FINISH} step_t;

  step_t               step;
  logic [5:0]          timer;
  logic [4:0]          low, high;
  logic                high_raced, retry;
  logic [SUM_BITS-1:0] fb_sum, fb_sum_next;
  logic                fast;

  always_comb begin
    fb_sum_next = fb_sum + SUM_BITS'(fb_delta);
    if (fb_sum_next < fb_sum) fb_sum_next = '1;
    fast = fb_sum_next >= SUM_BITS'(RACE_EDGES);
  end

  assign hold = step != RACE;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      timer        <= '0;
      low          <= '0;
      high         <= 5'd16;
      high_raced   <= 1'b0;
      retry        <= 1'b0;
      code         <= 5'd8;
      use_vpre     <= 1'b0;
      tap          <= '0;
      fb_sum       <= '0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else if (!start) begin
      step     <= IDLE;
      code     <= 5'd8;
      use_vpre <= 1'b0;
      tap      <= '0;
      done     <= 1'b0;
    end else begin
      case (step)
        IDLE: begin
          step         <= SET;
          timer        <= '0;
          low          <= '0;
          high         <= 5'd16;
          high_raced   <= 1'b0;
          retry        <= 1'b0;
          out_of_range <= 1'b0;
        end

        // one cycle for the bank's own register, then the settling wait
        SET:
          if (timer == 6'(SETTLE_CYCLES)) begin
            step   <= RACE;
            timer  <= '0;
            fb_sum <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        RACE:
          if (timer != 6'(DECIDE_AT)) begin
            timer  <= timer + 1'b1;
            fb_sum <= fb_sum_next;
          end else begin
            step  <= SET;
            timer <= '0;
            if (retry) begin
              // code 0 must win on vtop, code 16 must lose on vbottom
              step         <= FINISH;
              out_of_range <= (code == 5'd0) ? !fast : fast;
            end else if (fast && code == 5'd16) begin
              retry    <= 1'b1;
              use_vpre <= 1'b1;
              tap      <= TAP_BOTTOM;
            end else if (fast && code + 5'd1 == high && !high_raced) begin
              low  <= high;
              code <= high;
            end else if (fast && code + 5'd1 == high) begin
              low  <= high;
              code <= high;
              step <= FINISH;
            end else if (fast) begin
              low  <= code + 5'd1;
              code <= 5'((6'(code) + 6'd1 + 6'(high)) >> 1);
            end else if (code == 5'd0) begin
              high       <= code;
              high_raced <= 1'b1;
              retry      <= 1'b1;
              use_vpre   <= 1'b1;
              tap        <= TAP_TOP;
            end else if (code == low) begin
              high       <= code;
              high_raced <= 1'b1;
              step       <= FINISH;
            end else begin
              high       <= code;
              high_raced <= 1'b1;
              code       <= 5'((6'(low) + 6'(code)) >> 1);
            end
          end

        FINISH: begin
          done     <= 1'b1;
          use_vpre <= 1'b0;
          tap      <= '0;
        end

        default: step <= IDLE;
      endcase
    end

endmodule
