`timescale 1ns / 1ps

// Every output leaves complemented, because each one reaches the analog side through one kit
// inverter. The port order here is the d_cosim port order.
module cosim_top #(
  parameter logic [4:0] PRESET_CODE   = 5'd8,
  parameter logic [5:0] PRESET_TRIM   = 6'd32,
  parameter logic [1:0] PRESET_NSEL   = 2'b01,
  parameter int         PRESET_CYCLES = 25,
  parameter bit         PRECHARGE     = 1'b1
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       clk4,
  input  logic       up,
  input  logic       dn,
  input  logic       ref_late,
  input  logic       fb_late,
  output logic [4:0] row_b,
  output logic [3:0] col_b,
  output logic [5:0] trim_b,
  output logic [1:0] nsel_b,
  output logic [1:0] psel_b,
  output logic       pre_en_b,
  output logic       reg_sel_b,
  output logic       cp_en_b,
  output logic       div_rst_b,
  output logic       out_en_b,
  output logic       lock_b,
  output logic       err_b
);

  // The reset is applied once more at 1 ps: rst_n is already low when the logic starts, and
  // icarus starts the flops after that first value, so they would wait for the first reference edge.
  logic started = 1'b0;
  logic rst_logic_n;

  initial #1ps started = 1'b1;

  assign rst_logic_n = started ? rst_n : 1'b1;

  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;
  logic [7:0] reg_rdata;

  // No register writes here: the override's reset value skips the search and the calibration,
  // so the loop starts on the preset code, trim and N.
  pll_logic #(
    .PRESET_CODE   (PRESET_CODE),
    .PRESET_TRIM   (PRESET_TRIM),
    .PRESET_NSEL   (PRESET_NSEL),
    .PRESET_CYCLES (PRESET_CYCLES),
    .PRECHARGE     (PRECHARGE),
    .OVERRIDE_RESET(2'b11)
  ) logic_top (.*, .rst_n(rst_logic_n), .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0));

  assign row_b     = ~row;
  assign col_b     = ~col;
  assign trim_b    = ~trim;
  assign nsel_b    = ~nsel;
  assign psel_b    = ~psel;
  assign pre_en_b  = ~pre_en;
  assign reg_sel_b = ~reg_sel;
  assign cp_en_b   = ~cp_en;
  assign div_rst_b = ~div_rst;
  assign out_en_b  = ~out_en;
  assign lock_b    = ~lock;
  assign err_b     = ~err;

endmodule
