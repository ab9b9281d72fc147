`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 4.0;

  int passed = 0;
  int failed = 0;
  int unknown_worst = 0;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b0;
  logic       rst_n;
  logic       up, dn, ref_late, fb_late, fb, clk4, clkout;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;
  logic [7:0] reg_rdata;
  real        vctrl, vreg, f_osc;

  localparam real ABSENT_NS = 1000.0;

  always #(PERIOD / 2.0) if (ref_run) ref_clk = ~ref_clk;

  int clkout_edges = 0;

  always @(posedge clkout) clkout_edges++;

  pll_logic dut (.*);

  pll_model model (
    .ref_clk, .row, .col, .trim, .cp_en, .psel, .pre_en, .reg_sel, .nsel, .div_rst, .out_en,
    .up, .dn, .ref_late, .fb_late, .fb, .clk4, .clkout, .vctrl, .vreg, .f_osc
  );

  // icarus returns 1 from $isunknown on a concatenation, so test bit by bit
  localparam int OUTPUT_BITS = 36;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {row, col, trim, nsel, psel, pre_en, reg_sel, cp_en, div_rst, out_en, lock, err,
               reg_rdata};
    unknown_bits = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic check_known(input string when);
    int unknown;
    unknown = unknown_bits();
    if (unknown > unknown_worst) unknown_worst = unknown;
    if (unknown == 0) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: unknown output %s", $realtime, when);
    end
  endtask

  initial begin
    // reset with the reference stopped; rst_n goes from unknown to low as at power-up
    rst_n = 1'b0;
    #(1.0);
    check_known("in reset before the first reference edge");

    // Released with no reference: the synchroniser holds every flop in reset, and the watch has
    // no FB to count, so err stays low. The rest must be safe.
    rst_n = 1'b1;
    #(ABSENT_NS);
    check_known("released with no reference");
    $display("reference absent from power-up: LOCK %b, out_en %b, %0d CLKOUT edges, cp_en %b, div_rst %b, err %b, ring %0.3f GHz",
             lock, out_en, clkout_edges, cp_en, div_rst, err, f_osc * 1e-9);
    if (lock === 1'b0 && out_en === 1'b0 && clkout_edges == 0 && cp_en === 1'b0 && div_rst === 1'b1 &&
        err === 1'b0)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: with no reference, LOCK, the gate, the pump, the dividers or err moved",
               $realtime);
    end
    rst_n = 1'b0;
    #(1.0);

    // reference starts in reset
    ref_run = 1'b1;
    repeat (5) @(posedge ref_clk);
    #(0.1);
    check_known("in reset with the reference running");

    // release, bias start, search, calibration, acquire and lock, reading a register every cycle
    rst_n = 1'b1;
    for (int n = 1; n <= 520; n++) begin
      reg_addr = 3'(n);
      @(negedge ref_clk);
      check_known($sformatf("%0d cycles after release", n));
    end

    if (lock === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: no lock 520 cycles after release", $realtime);
    end

    // reset asserted again between reference edges
    #(0.7) rst_n = 1'b0;
    #(0.1);
    check_known("right after a second reset");
    if (lock === 1'b0 && div_rst === 1'b1 && cp_en === 1'b0) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: reset does not clear lock and restart the dividers", $realtime);
    end

    $display("unknown_outputs = %0d", unknown_worst);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
