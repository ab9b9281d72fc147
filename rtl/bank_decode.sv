`timescale 1ns / 1ps

module bank_decode #(
  parameter logic [4:0] RESET_CODE = 5'd8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  output logic [4:0] row,
  output logic [3:0] col
);

  // row i is reached from code 4i, column j is on in the partial row above j
  function automatic logic [8:0] lines(input logic [4:0] value);
    logic [4:0] clamped;
    clamped = (value > 5'd16) ? 5'd16 : value;
    for (int i = 0; i < 5; i++)
      lines[4+i] = clamped >= 5'(4 * i);
    for (int j = 0; j < 4; j++)
      lines[j] = clamped[1:0] > 2'(j);
  endfunction

  localparam logic [8:0] RESET_LINES = lines(RESET_CODE);

  // registered so the bank sees one clean edge per change
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {row, col} <= RESET_LINES;
    else        {row, col} <= lines(code);

endmodule
