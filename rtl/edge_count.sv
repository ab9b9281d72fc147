`timescale 1ns / 1ps

module edge_count (
  input  logic       count_clk,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [3:0] delta
);

  // edges of count_clk, gray coded for the crossing
  logic [3:0] count, count_next, gray;

  assign count_next = count + 4'd1;

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // synchroniser and the edges seen since the last reference edge
  logic [3:0] gray_meta, gray_sync, seen, seen_last;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      seen_last <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      seen_last <= seen;
    end

  always_comb
    for (int i = 0; i < 4; i++)
      seen[i] = ^(gray_sync >> i);

  assign delta = seen - seen_last;

endmodule
