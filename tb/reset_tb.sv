`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 4.0;

  int passed = 0;
  int failed = 0;
  int unknown_worst = 0;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b0;
  logic       rst_n;
  logic       up, dn, ref_late, fb_late, fb;
  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;

  always #(PERIOD / 2.0) if (ref_run) ref_clk = ~ref_clk;

  pll_logic dut (.*);

  pfd_standin #(.PERIOD(PERIOD)) loop (.ref_clk, .div_rst, .fb, .up, .dn, .ref_late, .fb_late);

  // icarus returns 1 from $isunknown on a concatenation, so test bit by bit
  function automatic int unknown_bits();
    logic [27:0] outputs;
    outputs = {row, col, trim, nsel, psel, pre_en, reg_sel, cp_en, div_rst, out_en, lock, err};
    unknown_bits = 0;
    for (int i = 0; i < 28; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic check_known(input string when);
    int unknown;
    unknown = unknown_bits();
    if (unknown > unknown_worst) unknown_worst = unknown;
    if (unknown == 0) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: unknown output %s", $time, when);
    end
  endtask

  initial begin
    // reset with the reference stopped; rst_n goes from unknown to low as at power-up
    rst_n = 1'b0;
    #(1.0);
    check_known("in reset before the first reference edge");

    // reference starts in reset
    ref_run = 1'b1;
    repeat (5) @(posedge ref_clk);
    #(0.1);
    check_known("in reset with the reference running");

    // release, preset, acquire and lock
    rst_n = 1'b1;
    for (int n = 1; n <= 120; n++) begin
      @(negedge ref_clk);
      check_known($sformatf("%0d cycles after release", n));
    end

    // reset asserted again between reference edges
    #(0.7) rst_n = 1'b0;
    #(0.1);
    check_known("right after a second reset");
    if (lock === 1'b0 && div_rst === 1'b1 && cp_en === 1'b0) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: reset does not clear lock and restart the dividers", $time);
    end

    $display("unknown_outputs = %0d", unknown_worst);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
