`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD        = 4.0;
  localparam int  PRESET_CYCLES = 25;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  logic ref_clk = 1'b0;
  always #(PERIOD / 2.0) ref_clk = ~ref_clk;

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // device under test around the stand-in
  logic       rst_n = 1'b0;
  logic       up, dn, ref_late, fb_late, fb;
  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;

  pll_logic #(.PRESET_CYCLES(PRESET_CYCLES)) dut (.*);

  pfd_standin #(.PERIOD(PERIOD)) loop (.ref_clk, .div_rst, .fb, .up, .dn, .ref_late, .fb_late);

  // out_en follows lock, err stays low
  int gate_errors = 0;
  always @(negedge ref_clk)
    if (rst_n && (out_en !== lock || err !== 1'b0)) gate_errors++;

  // the same logic with the precharge off and one preset cycle, as the loop bench runs it
  logic [4:0] quiet_row;
  logic [3:0] quiet_col;
  logic [5:0] quiet_trim;
  logic [1:0] quiet_nsel, quiet_psel;
  logic       quiet_pre_en, quiet_reg_sel, quiet_cp_en, quiet_div_rst, quiet_out_en;
  logic       quiet_lock, quiet_err;
  int         quiet_precharges = 0;

  pll_logic #(.PRESET_CODE(5'd5), .PRESET_CYCLES(1), .PRECHARGE(1'b0)) quiet (
    .ref_clk, .rst_n, .up(1'b0), .dn(1'b0), .ref_late, .fb_late,
    .row(quiet_row), .col(quiet_col), .trim(quiet_trim), .nsel(quiet_nsel), .psel(quiet_psel),
    .pre_en(quiet_pre_en), .reg_sel(quiet_reg_sel), .cp_en(quiet_cp_en), .div_rst(quiet_div_rst),
    .out_en(quiet_out_en), .lock(quiet_lock), .err(quiet_err)
  );

  always @(quiet_pre_en) if (quiet_pre_en !== 1'b0) quiet_precharges++;

  // decoder alone
  logic       decode_rst_n = 1'b0;
  logic [4:0] decode_code = '0;
  logic [4:0] decode_row;
  logic [3:0] decode_col;

  bank_decode decode (
    .ref_clk, .rst_n(decode_rst_n), .code(decode_code), .row(decode_row), .col(decode_col)
  );

  // lock detector alone, driven with clean samples and a chosen fb edge count
  logic detect_rst_n = 1'b0;
  logic detect_enable = 1'b0;
  logic detect_fb = 1'b0;
  logic detect_lock;
  int   drop_edges = 0;
  int   extra_edges = 0;

  lock_detect detect (
    .ref_clk, .rst_n(detect_rst_n), .enable(detect_enable), .up(1'b0), .dn(1'b0),
    .ref_late(ref_late), .fb_late(detect_fb), .lock(detect_lock)
  );

  always @(posedge ref_clk) begin
    #(0.5);
    if (drop_edges > 0) drop_edges--;
    else begin
      detect_fb = 1'b1;
      #(0.5) detect_fb = 1'b0;
      if (extra_edges > 0) begin
        extra_edges--;
        #(0.5) detect_fb = 1'b1;
        #(0.5) detect_fb = 1'b0;
      end
    end
  end

  // units on in the serpentine order: position (i, j) is on when row i+1 is reached,
  // or row i is reached and column j is on
  function automatic int units_on(input logic [4:0] r, input logic [3:0] c);
    units_on = 0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        units_on += (r[i+1] || (r[i] && c[j])) ? 1 : 0;
  endfunction

  task automatic restart(input real offset);
    rst_n = 1'b0;
    loop.offset = offset;
    loop.slips = 0;
    cycles(2);
    #(0.3) rst_n = 1'b1;
  endtask

  // cycles from now until lock, or -1 within the limit
  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      @(posedge ref_clk);
      #(0.1);
      if (lock) begin
        taken = n;
        break;
      end
    end
  endtask

  task automatic inject_slips(input int spacing, input int count, output bit held);
    held = 1'b1;
    for (int k = 0; k < count; k++) begin
      loop.slips = 1;
      repeat (spacing) begin
        @(posedge ref_clk);
        #(0.1);
        if (!lock) held = 1'b0;
      end
    end
    repeat (8) begin
      @(posedge ref_clk);
      #(0.1);
      if (!lock) held = 1'b0;
    end
  endtask

  // a clean run of 32 cycles with `missing` fb edges dropped; 1 if it locked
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
      #(0.1);
      if (detect_lock) locked = 1'b1;
    end
  endtask

  real offsets[8] = '{0.2, -0.2, 0.3, -0.3, 0.5, -0.5, 3.0, -3.0};

  initial begin
    int  taken, release_cycle, lock_cycle;
    bit  held;
    bit  verdict[8];

    // decode table
    cycles(2);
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
    decode_code = 5'd5;
    cycles(2);
    check(decode_row == 5'b00011 && decode_col == 4'b0001, "code 5 is row 00011, col 0001");
    decode_code = 5'd16;
    cycles(2);
    check(decode_row == 5'b11111 && decode_col == 4'b0000, "code 16 is row 11111, col 0000");

    // preset hold and release
    restart(0.1);
    #(0.1);
    check(!pre_en === 1'b0 && cp_en === 1'b0 && div_rst === 1'b1 && reg_sel === 1'b0,
          "preset levels during reset");
    release_cycle = -1;
    for (int n = 1; n <= 60; n++) begin
      @(posedge ref_clk);
      #(0.1);
      if (n == 4)
        check(row == 5'b00111 && col == 4'b0000 && trim == 6'd32 && nsel == 2'b01,
              "preset code 8, trim 32, nsel 01");
      if (release_cycle < 0 && !div_rst) release_cycle = n;
      if (release_cycle < 0)
        check(pre_en && !cp_en && !reg_sel && !out_en, $sformatf("preset held at cycle %0d", n));
    end
    // two cycles of reset synchroniser, then PRESET_CYCLES cycles of preset
    check(release_cycle == PRESET_CYCLES + 2,
          $sformatf("release %0d cycles after reset, expected %0d", release_cycle, PRESET_CYCLES + 2));
    check(!pre_en && cp_en && !reg_sel, "released: pre_en low, cp_en high, regulator on vctrl");

    // pump one cycle behind the dividers
    restart(0.1);
    wait (div_rst === 1'b0);
    #(0.1);
    check(!cp_en && !pre_en, "dividers restarted with the pump still off");
    @(posedge ref_clk);
    #(0.1);
    check(cp_en && !div_rst, "pump enabled one cycle after the dividers");

    // precharge off: code 5 from reset, release after the synchroniser and one cycle
    restart(0.1);
    #(0.1);
    check(quiet_row == 5'b00011 && quiet_col == 4'b0001 && !quiet_pre_en && quiet_div_rst && !quiet_cp_en,
          "precharge off: code 5 and pump off during reset");
    release_cycle = -1;
    for (int n = 1; n <= 6; n++) begin
      @(posedge ref_clk);
      #(0.1);
      if (release_cycle < 0 && !quiet_div_rst) release_cycle = n;
    end
    check(release_cycle == 3, $sformatf("precharge off: release %0d cycles after reset, expected 3", release_cycle));
    check(quiet_cp_en && quiet_row == 5'b00011, "precharge off: pump on, code held");

    // lock after 32 clean cycles
    restart(0.1);
    wait (div_rst === 1'b0);
    wait_lock(80, lock_cycle);
    check(lock_cycle >= 32 && lock_cycle <= 36,
          $sformatf("lock %0d cycles after release, expected 32 to 36", lock_cycle));

    // loss after 4 misses within 32 cycles
    inject_slips(5, 3, held);
    check(held, "3 misses in 15 cycles keep lock");
    cycles(40);
    inject_slips(11, 4, held);
    check(held, "4 misses 11 cycles apart keep lock");
    cycles(40);
    inject_slips(10, 4, held);
    check(!held && !lock, "4 misses within 31 cycles drop lock");
    wait_lock(80, taken);
    check(taken > 0, "lock returns after the misses");

    // window: mirror-image offsets
    foreach (offsets[k]) begin
      restart(offsets[k]);
      wait (div_rst === 1'b0);
      wait_lock(100, taken);
      verdict[k] = taken > 0;
      check(verdict[k] == ($abs(offsets[k]) < 0.36),
            $sformatf("offset %0.1f ns: lock %0d", offsets[k], verdict[k]));
    end
    // offsets come in pairs of opposite sign
    for (int k = 0; k < 8; k += 2)
      check(verdict[k] == verdict[k+1], $sformatf("mirror verdicts at %0.1f ns", offsets[k]));

    // fb edge count through the late sampling
    count_run(0, 0, held);
    check(held, "32 fb edges lock");
    count_run(1, 0, held);
    check(held, "31 fb edges lock");
    count_run(2, 0, held);
    check(!held, "30 fb edges do not lock");
    count_run(0, 2, held);
    check(!held, "34 fb edges do not lock");

    check(quiet_precharges == 0, $sformatf("precharge off: pre_en rose %0d times", quiet_precharges));
    check(gate_errors == 0, $sformatf("out_en differs from lock or err high in %0d cycles", gate_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
