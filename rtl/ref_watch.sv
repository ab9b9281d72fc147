`timescale 1ns / 1ps

module ref_watch #(
  parameter int LIMIT = 8
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb,
  input  logic clear,
  output logic lost
);

  localparam int COUNT_BITS = $clog2(LIMIT + 1);

  // Reference edges as a gray count, not a toggle: fb runs well below the reference during the
  // search (down to about a seventh of it), and a sampled toggle then aliases into a stopped one.
  logic [3:0] ref_count, ref_count_next, ref_gray;

  assign ref_count_next = ref_count + 4'd1;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end

  // The flag is cleared asynchronously, because the sequencer takes it while the dividers are
  // held and fb is still. clear comes straight from a flop, so the reset net sees no glitch.
  logic watch_rst_n;

  assign watch_rst_n = rst_n & ~clear;

  logic [3:0]            gray_meta, gray_sync, gray_last;
  logic [COUNT_BITS-1:0] edges, edges_next;

  always_comb
    if (gray_sync != gray_last)           edges_next = '0;
    else if (edges == COUNT_BITS'(LIMIT)) edges_next = edges;
    else                                  edges_next = edges + 1'b1;

  always_ff @(posedge fb or negedge watch_rst_n)
    if (!watch_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
      edges     <= '0;
      lost      <= 1'b0;
    end else begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      edges     <= edges_next;
      if (edges_next == COUNT_BITS'(LIMIT)) lost <= 1'b1;
    end

endmodule
