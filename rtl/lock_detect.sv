`timescale 1ns / 1ps

module lock_detect #(
  parameter int WINDOW     = 32,
  parameter int MISS_LIMIT = 4
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic enable,
  input  logic up,
  input  logic dn,
  input  logic ref_late,
  input  logic fb_late,
  output logic lock
);

  localparam int RUN_BITS = $clog2(WINDOW);
  localparam int SUM_BITS = $clog2(WINDOW + 2) + 1;
  localparam logic [SUM_BITS-1:0] SUM_MAX = '1;

  // window samples. Until the first samples arrive, up reads as a miss, so that a run
  // never starts before the edge count has passed its synchroniser.
  logic up_late, dn_late;

  always_ff @(posedge ref_late or negedge rst_n)
    if (!rst_n) up_late <= 1'b1;
    else        up_late <= up;

  always_ff @(posedge fb_late or negedge rst_n)
    if (!rst_n) dn_late <= 1'b0;
    else        dn_late <= dn;

  // fb edges a reference cycle
  logic [3:0] fb_delta;

  edge_count fb_edges (.count_clk(fb_late), .ref_clk, .rst_n, .delta(fb_delta));

  // synchronisers
  logic [1:0] up_sync, dn_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      up_sync <= '1;
      dn_sync <= '0;
    end else begin
      up_sync <= {up_sync[0], up_late};
      dn_sync <= {dn_sync[0], dn_late};
    end

  // run, edge sum and miss history
  logic                miss;
  logic [RUN_BITS-1:0] run;
  logic [SUM_BITS-1:0] fb_sum, fb_sum_next;
  logic [WINDOW-2:0]   history;
  logic [WINDOW-1:0]   history_next;
  logic [RUN_BITS:0]   misses;
  logic                run_done, count_good;

  assign miss         = up_sync[1] | dn_sync[1];
  assign history_next = {history, miss};
  assign run_done     = run == RUN_BITS'(WINDOW - 1);

  always_comb begin
    if (fb_sum > SUM_MAX - SUM_BITS'(fb_delta))
      fb_sum_next = SUM_MAX;
    else
      fb_sum_next = fb_sum + SUM_BITS'(fb_delta);
    count_good = fb_sum_next >= SUM_BITS'(WINDOW - 1) &&
                 fb_sum_next <= SUM_BITS'(WINDOW + 1);
    misses = '0;
    for (int i = 0; i < WINDOW; i++)
      misses = misses + (RUN_BITS + 1)'(history_next[i]);
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      fb_sum  <= '0;
      history <= '0;
      lock    <= 1'b0;
    end else begin
      if (!enable) begin
        run     <= '0;
        fb_sum  <= '0;
        history <= '0;
        lock    <= 1'b0;
      end else if (!lock) begin
        // acquire: a miss restarts the run
        history <= '0;
        if (miss) begin
          run    <= '0;
          fb_sum <= '0;
        end else if (run_done) begin
          run    <= '0;
          fb_sum <= '0;
          lock   <= count_good;
        end else begin
          run    <= run + 1'b1;
          fb_sum <= fb_sum_next;
        end
      end else begin
        // locked: misses in a sliding window, edges in frames of WINDOW
        history <= history_next[WINDOW-2:0];
        run     <= run_done ? '0 : run + 1'b1;
        fb_sum  <= run_done ? '0 : fb_sum_next;
        if (misses >= (RUN_BITS + 1)'(MISS_LIMIT) || (run_done && !count_good)) begin
          lock    <= 1'b0;
          run     <= '0;
          fb_sum  <= '0;
          history <= '0;
        end
      end
    end

endmodule
