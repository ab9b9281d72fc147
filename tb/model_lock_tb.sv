`timescale 1ns / 1fs

module model_lock_tb #(
  parameter logic [1:0] NSEL         = 2'b01,
  parameter int         LIMIT_CYCLES = 1500,
  parameter int         HOLD_CYCLES  = 64
);

  localparam int RESET_CYCLES = 4;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;
  logic [7:0] reg_rdata;
  logic       up, dn, ref_late, fb_late, fb, clk4, clkout;
  real        vctrl, vreg, f_osc;

  pll_logic #(.PRESET_NSEL(NSEL)) logic_top (
    .ref_clk, .rst_n, .fb, .clk4, .up, .dn, .ref_late, .fb_late,
    .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0),
    .row, .col, .trim, .nsel, .psel, .pre_en, .reg_sel, .cp_en, .div_rst, .out_en, .lock, .err,
    .reg_rdata
  );

  pll_model model (.*);

  // reference at the model's f_ref, started once the parameters are in
  real period_ns;

  initial begin
    wait (model.loaded);
    period_ns = 1e9 / model.f_ref;
    forever begin
      #(period_ns / 2.0) ref_clk = 1'b1;
      #(period_ns / 2.0) ref_clk = 1'b0;
    end
  end

  bit holding = 1'b0;
  int drops = 0;

  always @(negedge lock) if (holding) drops++;

  // reset, then count reference cycles until LOCK
  initial begin
    real released, locked_at;
    int  cycles;

    // asserted after time 0, so that every flop sees the edge
    #0.001 rst_n = 1'b0;
    wait (model.loaded);
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(period_ns / 4.0) rst_n = 1'b1;
    released = $realtime;

    cycles = 0;
    while (lock !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge ref_clk or posedge lock);
      if (lock !== 1'b1) cycles++;
    end
    if (lock !== 1'b1) begin
      model.advance();
      $display("locked = 0");
      $display("cycles = %0d", cycles);
      $display("err = %0d", err);
      $display("code = %0d", model.code);
      $display("trim = %0d", trim);
      $display("vctrl = %.5f", vctrl);
      $finish;
    end
    locked_at = $realtime;

    // LOCK must hold
    holding = 1'b1;
    repeat (HOLD_CYCLES) @(posedge ref_clk);

    // the model moves its real outputs only at events
    model.advance();
    $display("locked = 1");
    $display("lock_time_us = %.4f", (locked_at - released) * 1e-3);
    $display("lock_drops = %0d", drops);
    $display("err = %0d", err);
    $display("code = %0d", model.code);
    $display("trim = %0d", trim);
    $display("nsel = %0d", nsel);
    $display("vctrl = %.5f", vctrl);
    $display("f_osc_ghz = %.5f", f_osc * 1e-9);
    $finish;
  end

endmodule
