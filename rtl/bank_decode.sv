`timescale 1ns / 1ps

module bank_decode (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  output logic [4:0] row,
  output logic [3:0] col
);

  logic [4:0] clamped;
  logic [1:0] partial;
  logic [4:0] row_next;
  logic [3:0] col_next;

  assign clamped = (code > 5'd16) ? 5'd16 : code;
  assign partial = clamped[1:0];

  // row i is reached from code 4i, column j is on in the partial row above j
  always_comb begin
    for (int i = 0; i < 5; i++)
      row_next[i] = clamped >= 5'(4 * i);
    for (int j = 0; j < 4; j++)
      col_next[j] = partial > 2'(j);
  end

  // registered so the bank sees one clean edge per change
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      row <= 5'b00001;
      col <= 4'b0000;
    end else begin
      row <= row_next;
      col <= col_next;
    end

endmodule
