`timescale 1ns / 1ps

module pll_logic #(
  parameter logic [4:0] PRESET_CODE   = 5'd8,
  parameter logic [5:0] PRESET_TRIM   = 6'd32,
  parameter logic [1:0] PRESET_NSEL   = 2'b01,
  parameter int         PRESET_CYCLES = 25,
  parameter bit         PRECHARGE     = 1'b1
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       up,
  input  logic       dn,
  input  logic       ref_late,
  input  logic       fb_late,
  output logic [4:0] row,
  output logic [3:0] col,
  output logic [5:0] trim,
  output logic [1:0] nsel,
  output logic [1:0] psel,
  output logic       pre_en,
  output logic       reg_sel,
  output logic       cp_en,
  output logic       div_rst,
  output logic       out_en,
  output logic       lock,
  output logic       err
);

  // reset: asserted at once, released on a reference edge
  logic [1:0] rst_sync;
  logic       rst_ref_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_ref_n = rst_sync[1];

  logic [4:0] code;

  sequencer #(
    .PRESET_CODE  (PRESET_CODE),
    .PRESET_TRIM  (PRESET_TRIM),
    .PRESET_NSEL  (PRESET_NSEL),
    .PRESET_CYCLES(PRESET_CYCLES),
    .PRECHARGE    (PRECHARGE)
  ) sequencer (
    .ref_clk,
    .rst_n  (rst_ref_n),
    .code,
    .trim,
    .nsel,
    .psel,
    .pre_en,
    .reg_sel,
    .cp_en,
    .div_rst
  );

  bank_decode #(.RESET_CODE(PRESET_CODE)) bank_decode (
    .ref_clk,
    .rst_n(rst_ref_n),
    .code,
    .row,
    .col
  );

  lock_detect lock_detect (
    .ref_clk,
    .rst_n (rst_ref_n),
    .enable(cp_en),
    .up,
    .dn,
    .ref_late,
    .fb_late,
    .lock
  );

  assign out_en = lock;
  assign err    = 1'b0;

endmodule
