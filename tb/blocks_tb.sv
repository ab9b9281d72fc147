`timescale 1ns / 1ps

module blocks_tb;

  localparam real PERIOD = 4.0;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL blocks at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // reference with the loop bench's timing: first rising edge at 0.5 ns
  logic ref_clk = 1'b1;
  logic ref_late;

  initial begin
    #0.5 ref_clk = 1'b0;
    forever begin
      #(PERIOD / 4.0) ref_clk = 1'b1;
      #(PERIOD * 3.0 / 4.0) ref_clk = 1'b0;
    end
  end

  assign #0.4 ref_late = ref_clk;

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  int ref_edges = 0;

  always @(posedge ref_clk) ref_edges = ref_edges + 1;

  // decoder alone
  logic       decode_rst_n;
  logic [4:0] decode_code = '0;
  logic [4:0] decode_row;
  logic [3:0] decode_col;

  bank_decode decode (
    .ref_clk, .rst_n(decode_rst_n), .code(decode_code), .row(decode_row), .col(decode_col)
  );

  function automatic int units_on(input logic [4:0] r, input logic [3:0] c);
    units_on = 0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        units_on += (r[i+1] || (r[i] && c[j])) ? 1 : 0;
  endfunction

  // lock detector alone, with clean samples and a chosen fb edge count
  logic detect_rst_n;
  logic detect_enable = 1'b0;
  logic detect_fb = 1'b0;
  logic detect_lock;
  int   drop_edges = 0;
  int   extra_edges = 0;

  lock_detect detect (
    .ref_clk, .rst_n(detect_rst_n), .enable(detect_enable), .up(1'b0), .dn(1'b0),
    .ref_late, .fb_late(detect_fb), .lock(detect_lock)
  );

  always @(posedge ref_clk) begin
    #0.5;
    if (drop_edges > 0) drop_edges = drop_edges - 1;
    else begin
      detect_fb = 1'b1;
      #0.5 detect_fb = 1'b0;
      if (extra_edges > 0) begin
        extra_edges = extra_edges - 1;
        #0.5 detect_fb = 1'b1;
        #0.5 detect_fb = 1'b0;
      end
    end
  end

  task automatic count_run(input int missing, input int extra, output bit locked);
    detect_rst_n = 1'b0;
    detect_enable = 1'b0;
    cycles(2);
    detect_rst_n = 1'b1;
    detect_enable = 1'b1;
    cycles(10);
    drop_edges = missing;
    extra_edges = extra;
    locked = 1'b0;
    for (int n = 0; n < 28; n++) begin
      @(posedge ref_clk);
      #0.1;
      if (detect_lock) locked = 1'b1;
    end
  endtask

  // calibration arithmetic alone, with the counts driven and short windows
  logic       cal_rst_n;
  logic       cal_start = 1'b0;
  logic [1:0] cal_nsel = 2'b01;
  logic [9:0] cal_count = '0;
  logic       cal_window, cal_done, cal_error;
  logic [1:0] cal_tap;
  logic [5:0] cal_trim;
  logic [7:0] cal_difference;

  gain_cal #(.SETTLE_CYCLES(2), .WINDOW_CYCLES(4), .DRAIN_CYCLES(2)) cal (
    .ref_clk, .rst_n(cal_rst_n), .start(cal_start), .nsel(cal_nsel), .count(cal_count),
    .window(cal_window), .tap(cal_tap), .done(cal_done), .trim(cal_trim), .error(cal_error),
    .difference(cal_difference)
  );

  task automatic calibrate(input int n, input int low, input int high, input int trim_expected,
                           input bit error_expected);
    int taken;
    cal_nsel = (n == 16) ? 2'b00 : (n == 20) ? 2'b01 : 2'b10;
    cal_count = 10'(low);
    @(negedge ref_clk);
    cal_start = 1'b1;
    wait (cal_tap == 2'b01);
    cal_count = 10'(high);
    taken = 0;
    while (!cal_done && taken < 100) begin
      @(posedge ref_clk);
      taken++;
    end
    #0.1;
    check(cal_done && cal_trim == 6'(trim_expected) && cal_error == error_expected,
          $sformatf("N = %0d, counts %0d then %0d: trim %0d error %0b, expected %0d and %0b",
                    n, low, high, cal_trim, cal_error, trim_expected, error_expected));
    @(negedge ref_clk);
    cal_start = 1'b0;
    cycles(2);
  endtask

  // The wrapper as the loop bench builds it: every output is complemented, and the override's
  // reset value skips the search and the calibration.
  logic       cosim_rst_n;
  logic [4:0] row_b;
  logic [3:0] col_b;
  logic [5:0] trim_b;
  logic [1:0] nsel_b, psel_b;
  logic       pre_en_b, reg_sel_b, cp_en_b, div_rst_b, out_en_b, lock_b, err_b;

  cosim_top #(
    .PRESET_CODE(5'd5), .PRESET_TRIM(6'd35), .PRESET_NSEL(2'b01), .PRESET_CYCLES(1), .PRECHARGE(1'b0)
  ) cosim (
    .ref_clk, .rst_n(cosim_rst_n), .fb(1'b0), .clk4(1'b0), .up(1'b0), .dn(1'b0), .ref_late,
    .fb_late(1'b0), .row_b, .col_b, .trim_b, .nsel_b, .psel_b, .pre_en_b, .reg_sel_b, .cp_en_b,
    .div_rst_b, .out_en_b, .lock_b, .err_b
  );

  int  cosim_release_edge = -1;
  int  cosim_pump_edge = -1;
  int  cosim_reset_edge = -1;
  int  cosim_precharges = 0;
  int  cosim_moves = 0;

  always @(posedge div_rst_b) if (ref_edges > 0 && cosim_release_edge < 0) cosim_release_edge = ref_edges;
  always @(negedge cp_en_b) if (ref_edges > 0 && cosim_pump_edge < 0) cosim_pump_edge = ref_edges;
  always @(posedge cosim.logic_top.rst_ref_n) if (cosim_reset_edge < 0) cosim_reset_edge = ref_edges;
  always @(pre_en_b) if (pre_en_b !== 1'b1) cosim_precharges = cosim_precharges + 1;
  always @(row_b, col_b, trim_b, nsel_b, psel_b, reg_sel_b) if (ref_edges > 0) cosim_moves = cosim_moves + 1;

  initial begin
    bit held;

    // resets as at power-up; the wrapper's rst_n rises at 0.22 ns, as in the loop deck
    decode_rst_n = 1'b0;
    detect_rst_n = 1'b0;
    cal_rst_n = 1'b0;
    cosim_rst_n = 1'b0;
    #0.22 cosim_rst_n = 1'b1;

    // cosim wrapper timing
    cycles(8);
    check(cosim_reset_edge == 2, $sformatf("wrapper leaves reset on REF edge %0d, expected 2", cosim_reset_edge));
    check(cosim_release_edge == 3, $sformatf("wrapper restarts the dividers on REF edge %0d, expected 3",
                                             cosim_release_edge));
    check(cosim_pump_edge == 4, $sformatf("wrapper enables the pump on REF edge %0d, expected 4", cosim_pump_edge));
    check(row_b === 5'b11100 && col_b === 4'b1110 && trim_b === ~6'd35 && nsel_b === 2'b10 &&
          psel_b === 2'b11 && reg_sel_b === 1'b1 && pre_en_b === 1'b1 && lock_b === 1'b1 &&
          err_b === 1'b1 && out_en_b === 1'b1,
          "wrapper outputs: code 5, trim 35, N = 20, regulator on vctrl, no precharge, lock or err");
    check(cosim_precharges == 0 && cosim_moves == 0,
          $sformatf("wrapper moved the precharge %0d times and the code, trim or selects %0d times",
                    cosim_precharges, cosim_moves));
    cycles(40);
    check(div_rst_b === 1'b1 && cp_en_b === 1'b0 && cosim_moves == 0,
          "wrapper did not hold the dividers running and the pump on for 40 cycles");

    // decode table
    decode_rst_n = 1'b1;
    for (int k = 0; k < 32; k++) begin
      int expect_units;
      decode_code = 5'(k);
      cycles(2);
      expect_units = (k > 16) ? 16 : k;
      check(units_on(decode_row, decode_col) == expect_units,
            $sformatf("code %0d turns on %0d units", k, units_on(decode_row, decode_col)));
      for (int i = 0; i < 5; i++)
        check(decode_row[i] == (expect_units >= 4 * i), $sformatf("code %0d row %0d", k, i));
      for (int j = 0; j < 4; j++)
        check(decode_col[j] == ((expect_units % 4) > j), $sformatf("code %0d col %0d", k, j));
    end

    // fb edge count through the late sampling: 31 to 33 edges in 32 cycles
    count_run(0, 0, held);
    check(held, "32 fb edges lock");
    count_run(1, 0, held);
    check(held, "31 fb edges lock");
    count_run(2, 0, held);
    check(!held, "30 fb edges do not lock");
    count_run(0, 1, held);
    check(held, "33 fb edges lock");
    count_run(0, 2, held);
    check(!held, "34 fb edges do not lock");

    // calibration: round(182 N / difference), 1 to 63, and trim 32 with an error otherwise
    cal_rst_n = 1'b1;
    cycles(2);
    calibrate(20, 300, 402, 36, 1'b0);
    calibrate(20, 402, 300, 32, 1'b1);
    calibrate(20, 300, 300, 32, 1'b1);
    calibrate(16, 100, 1023, 3, 1'b0);
    calibrate(24, 1023, 100, 32, 1'b1);
    calibrate(20, 0, 58, 63, 1'b0);
    calibrate(20, 0, 57, 32, 1'b1);
    calibrate(24, 500, 541, 32, 1'b1);
    calibrate(24, 200, 293, 47, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
