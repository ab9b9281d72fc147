`timescale 1ns / 1ps

module pll_logic #(
  parameter logic [4:0] PRESET_CODE    = 5'd8,
  parameter logic [5:0] PRESET_TRIM    = 6'd32,
  parameter logic [1:0] PRESET_NSEL    = 2'b01,
  parameter int         PRESET_CYCLES  = 25,
  parameter bit         PRECHARGE      = 1'b1,
  parameter logic [1:0] OVERRIDE_RESET = 2'b00
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       clk4,
  input  logic       up,
  input  logic       dn,
  input  logic       ref_late,
  input  logic       fb_late,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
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
  output logic       err,
  output logic [7:0] reg_rdata
);

  // reset: asserted at once, released on a reference edge
  logic [1:0] rst_sync;
  logic       rst_ref_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_ref_n = rst_sync[1];

  // registers
  logic [1:0] nsel_request;
  logic       band_override, trim_override, restart;
  logic [4:0] band_request, code;
  logic [5:0] trim_request;
  logic [7:0] status, difference;
  logic [3:0] state_code;

  regs #(
    .RESET_BAND    (PRESET_CODE),
    .RESET_TRIM    (PRESET_TRIM),
    .RESET_NSEL    (PRESET_NSEL),
    .RESET_OVERRIDE(OVERRIDE_RESET)
  ) regs (
    .ref_clk,
    .rst_n     (rst_ref_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .status,
    .code,
    .trim_used (trim),
    .difference,
    .nsel      (nsel_request),
    .band_override,
    .trim_override,
    .band      (band_request),
    .trim      (trim_request),
    .restart,
    .reg_rdata
  );

  // sequence
  logic       lost, lost_seen, clear_lost, lock_seen, err_range, err_cal;
  logic       search_start, search_hold, search_vpre, search_done, search_out_of_range;
  logic [4:0] search_code;
  logic [1:0] search_tap;
  logic       cal_start, cal_done, cal_error, window;
  logic [1:0] cal_tap;
  logic [5:0] cal_trim;
  logic [9:0] fast_total;
  logic [1:0] psel_ref;
  logic       reg_sel_ref, cp_en_ref, cp_en_next;

  sequencer #(
    .PRESET_CODE  (PRESET_CODE),
    .PRESET_TRIM  (PRESET_TRIM),
    .PRESET_NSEL  (PRESET_NSEL),
    .PRESET_CYCLES(PRESET_CYCLES),
    .PRECHARGE    (PRECHARGE)
  ) sequencer (
    .ref_clk,
    .rst_n        (rst_ref_n),
    .nsel_request,
    .band_override,
    .trim_override,
    .band_request,
    .trim_request,
    .restart,
    .lost,
    .lock_seen,
    .search_start,
    .search_code,
    .search_hold,
    .search_vpre,
    .search_tap,
    .search_done,
    .search_out_of_range,
    .cal_start,
    .cal_tap,
    .cal_done,
    .cal_trim,
    .cal_error,
    .code,
    .trim,
    .nsel,
    .psel         (psel_ref),
    .pre_en,
    .reg_sel      (reg_sel_ref),
    .cp_en        (cp_en_ref),
    .cp_en_next,
    .div_rst,
    .clear_lost,
    .err_range,
    .err_cal,
    .lost_seen,
    .state_code
  );

  band_search band_search (
    .ref_clk,
    .rst_n       (rst_ref_n),
    .fb,
    .start       (search_start),
    .code        (search_code),
    .hold        (search_hold),
    .use_vpre    (search_vpre),
    .tap         (search_tap),
    .done        (search_done),
    .out_of_range(search_out_of_range)
  );

  gain_cal #(.FALLBACK_TRIM(PRESET_TRIM)) gain_cal (
    .ref_clk,
    .rst_n     (rst_ref_n),
    .start     (cal_start),
    .nsel,
    .count     (fast_total),
    .window,
    .tap       (cal_tap),
    .done      (cal_done),
    .trim      (cal_trim),
    .error     (cal_error),
    .difference
  );

  fast_count fast_count (
    .clk4,
    .rst_n(rst_ref_n),
    .window,
    .count(fast_total)
  );

  ref_watch ref_watch (
    .ref_clk,
    .rst_n(rst_ref_n),
    .fb,
    .clear(clear_lost),
    .lost
  );

  lock_detect lock_detect (
    .ref_clk,
    .rst_n (rst_ref_n),
    .enable(cp_en_next),
    .up,
    .dn,
    .ref_late,
    .fb_late,
    .lock  (lock_seen)
  );

  bank_decode #(.RESET_CODE(PRESET_CODE)) bank_decode (
    .ref_clk,
    .rst_n(rst_ref_n),
    .code,
    .row,
    .col
  );

  // A lost reference overrides the REF flops from the fb domain, because no REF edge will come
  // to clear them. The REF flops are still while it acts, so these gates cannot glitch. LOCK
  // and the clock gate come from the detector's flop alone, which the pump's next enable
  // clears on the edge where the pump stops.
  assign cp_en   = cp_en_ref & ~lost;
  assign reg_sel = reg_sel_ref | lost;
  assign psel    = lost ? 2'b00 : psel_ref;
  assign lock    = lock_seen & ~lost;
  assign out_en  = lock;
  assign err     = err_range | err_cal | lost;

  // status from REF flops only, with the lost flag through the sequencer's synchroniser
  assign status  = {state_code, lost_seen, err_cal, err_range, lock_seen & ~lost_seen};

endmodule
