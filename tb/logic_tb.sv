`timescale 1ns / 1ps

module logic_tb;

  localparam int  RESET_CYCLES = 4;
  localparam real LOCK_LIMIT_US = 3.0;

  // calibration: trim = round(SCALE N / difference of clk4 counts over 64 reference cycles)
  localparam real SCALE = 182.0;
  localparam int  WINDOW_CYCLES = 64;

  // Under half the smallest band step: a code change while CLKOUT runs shows, the pump's ripple
  // in lock does not.
  localparam real GATE_MARGIN = 0.02;

  // register map
  localparam logic [2:0] CONTROL    = 3'd0;
  localparam logic [2:0] OVERRIDE   = 3'd1;
  localparam logic [2:0] BAND       = 3'd2;
  localparam logic [2:0] TRIM       = 3'd3;
  localparam logic [2:0] STATUS     = 3'd4;
  localparam logic [2:0] CODE       = 3'd5;
  localparam logic [2:0] TRIM_USED  = 3'd6;
  localparam logic [2:0] DIFFERENCE = 3'd7;

  localparam logic [3:0] ACQUIRE_STATE = 4'd5;
  localparam logic [3:0] LOCKED_STATE  = 4'd6;
  localparam logic [3:0] STOP_STATE    = 4'd8;
  localparam logic [3:0] FAULT_STATE   = 4'd10;

  string case_name;
  int    passed = 0;
  int    failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  // reference, stopped low on request
  real period_ns = 4.0;
  bit  ref_run = 1'b1;
  logic ref_clk = 1'b0;

  initial begin
    wait (model.loaded);
    period_ns = 1e9 / model.f_ref;
    forever begin
      #(period_ns / 2.0);
      if (ref_run || ref_clk) ref_clk = ~ref_clk;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // logic around the model; miss_up forces misses at the logic's input only
  logic       rst_n;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic       miss_up = 1'b0;
  logic       up, dn, ref_late, fb_late, fb, clk4, clkout;
  logic [4:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [1:0] nsel, psel;
  logic       pre_en, reg_sel, cp_en, div_rst, out_en, lock, err;
  logic [7:0] reg_rdata;
  real        vctrl, vreg, f_osc;

  pll_logic dut (
    .ref_clk, .rst_n, .fb, .clk4, .up(up | miss_up), .dn, .ref_late, .fb_late,
    .reg_addr, .reg_wdata, .reg_we,
    .row, .col, .trim, .nsel, .psel, .pre_en, .reg_sel, .cp_en, .div_rst, .out_en, .lock, .err,
    .reg_rdata
  );

  pll_model model (
    .ref_clk, .row, .col, .trim, .cp_en, .psel, .pre_en, .reg_sel, .nsel, .div_rst, .out_en,
    .up, .dn, .ref_late, .fb_late, .fb, .clk4, .clkout, .vctrl, .vreg, .f_osc
  );

  function automatic int ratio(input logic [1:0] select);
    case (select)
      2'b00:   return 16;
      2'b01:   return 20;
      default: return 24;
    endcase
  endfunction

  function automatic logic [1:0] select_of(input int n);
    return (n == 16) ? 2'b00 : (n == 20) ? 2'b01 : 2'b10;
  endfunction

  function automatic int units_on(input logic [4:0] r, input logic [3:0] c);
    units_on = 0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        units_on += (r[i+1] || (r[i] && c[j])) ? 1 : 0;
  endfunction

  // clock gate: CLKOUT never runs above target while it runs
  int  gate_over = 0;
  real gate_worst = 0.0;

  always @(posedge clkout) begin
    real target;
    target = ratio(nsel) * model.f_ref;
    if (f_osc / target - 1.0 > gate_worst) gate_worst = f_osc / target - 1.0;
    if (f_osc > target * (1.0 + GATE_MARGIN)) gate_over++;
  end

  // lock events and divider restarts
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  restarts = 0;
  real first_lock_ns = -1.0;
  real lock_fell_ns = -1.0;

  always @(posedge lock) begin
    lock_rises++;
    if (first_lock_ns < 0.0) first_lock_ns = $realtime;
  end
  always @(negedge lock) begin
    lock_falls++;
    lock_fell_ns = $realtime;
  end
  always @(posedge div_rst) restarts++;

  // No CLKOUT edge while LOCK is low, except within one ring cycle of its fall, in which the
  // gate lets the last high phase end. This is checked at the model's output, not at out_en.
  int  gate_stray = 0;
  real gate_late_ns = 0.0;

  always @(posedge clkout or negedge clkout)
    if ($realtime > 0.0 && lock !== 1'b1) begin
      real since_ns;
      since_ns = $realtime - lock_fell_ns;
      if (lock_fell_ns >= 0.0 && since_ns > gate_late_ns) gate_late_ns = since_ns;
      if (lock_fell_ns < 0.0 || since_ns > 1e9 / f_osc) gate_stray++;
    end

  task automatic clear_counts;
    gate_over = 0;
    gate_worst = 0.0;
    lock_rises = 0;
    lock_falls = 0;
    restarts = 0;
    first_lock_ns = -1.0;
  endtask

  // searches that visited a tap
  bit seen_vtop = 1'b0;
  bit seen_vbottom = 1'b0;

  always @(posedge ref_clk) begin
    if (reg_sel && psel == 2'b11 && !div_rst) seen_vtop = 1'b1;
    if (reg_sel && psel == 2'b10 && !div_rst) seen_vbottom = 1'b1;
  end

  // Races as the ring saw them: the code and the mean ring frequency while the dividers ran in
  // the search. The search is judged against these, because vctrl still settles on the filter
  // while it runs.
  real race_freq [0:16];
  bit  race_seen [0:16];
  int  race_code;
  real race_sum;
  int  race_samples;

  always @(negedge ref_clk)
    if (dut.sequencer.state == 4'd1 && !div_rst && !reg_sel) begin
      if (race_code != units_on(row, col)) begin
        race_sum = 0.0;
        race_samples = 0;
      end
      race_code = units_on(row, col);
      race_sum += f_osc;
      race_samples++;
    end

  always @(posedge div_rst)
    if (dut.sequencer.state == 4'd1 && race_code >= 0) begin
      race_freq[race_code] = race_sum / race_samples;
      race_seen[race_code] = 1'b1;
      race_code = -1;
    end

  task automatic clear_races;
    race_code = -1;
    foreach (race_seen[c]) race_seen[c] = 1'b0;
  endtask

  // The found code lost its race and the code below won its own. Code 0 must then have been
  // retried on vtop, and code 16, when it won too, on vbottom. A race closer than 0.2% to the
  // target may go either way.
  function automatic bit search_right(input int code, input real target);
    bit below_won;
    if (code > 16 || !race_seen[code]) return 1'b0;
    below_won = code == 0 || (race_seen[code - 1] && race_freq[code - 1] > target * 0.998);
    if (code == 16 && race_freq[code] > target * 0.998) return below_won && seen_vbottom;
    if (race_freq[code] > target * 1.002) return 1'b0;
    return below_won && (code != 0 || seen_vtop);
  endfunction

  function automatic string races_text();
    string text;
    text = "";
    for (int c = 0; c <= 16; c++)
      if (race_seen[c]) text = {text, $sformatf(" code %0d %0.3f GHz", c, race_freq[c] * 1e-9)};
    return text;
  endfunction

  // registers, driven between reference edges
  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  real released_ns;

  task automatic reset_dut;
    rst_n = 1'b0;
    cycles(RESET_CYCLES);
    @(negedge ref_clk);
    rst_n = 1'b1;
    released_ns = $realtime;
    clear_counts();
    seen_vtop = 1'b0;
    seen_vbottom = 1'b0;
    clear_races();

    // the registers leave reset with the reference-domain flops, two edges later
    cycles(2);
  endtask

  // reference cycles until LOCK, or -1 within the limit
  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      @(posedge ref_clk);
      #0.1;
      if (lock) begin
        taken = n;
        break;
      end
    end
  endtask

  // expected results from the model's own table
  function automatic int first_slow_code(input real target, input real volts);
    for (int c = 0; c <= 16; c++)
      if (model.ring_frequency(c, volts) <= target) return c;
    return 17;
  endfunction

  function automatic real clk4_counts(input int code, input real volts);
    return model.ring_frequency(code, volts) / 4.0 * WINDOW_CYCLES * period_ns * 1e-9;
  endfunction

  function automatic int expected_trim(input int n, input int code);
    real span;
    span = clk4_counts(code, model.vhi) - clk4_counts(code, model.vlo);
    return $rtoi(SCALE * n / span + 0.5);
  endfunction

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // lock from reset at N, with N written during the bias start
  task automatic lock_from_reset(input int n, input real search_volts, output int taken);
    int         code_expected, trim_expected;
    real        target, span;
    logic [7:0] status, value;

    target = n * model.f_ref;
    code_expected = first_slow_code(target, search_volts);
    reset_dut();
    write_reg(CONTROL, {6'd0, select_of(n)});
    wait_lock(900, taken);
    $display("%s: N = %0d, lock %0.3f us after reset, code %0d (%0d at the nominal search voltage), trim %0d, err %0b",
             case_name, n, (first_lock_ns - released_ns) * 1e-3, units_on(row, col), code_expected,
             trim, err);
    check(taken > 0, $sformatf("N = %0d: no lock within 900 cycles", n));
    if (taken <= 0) return;
    check((first_lock_ns - released_ns) * 1e-3 <= LOCK_LIMIT_US,
          $sformatf("N = %0d: lock after %0.3f us, limit %0.1f us", n,
                    (first_lock_ns - released_ns) * 1e-3, LOCK_LIMIT_US));
    check(nsel == select_of(n), $sformatf("nsel %b for N = %0d", nsel, n));
    check(search_right(units_on(row, col), target),
          $sformatf("code %0d, not the first code at or below %0.3f GHz in its own races:%s",
                    units_on(row, col), target * 1e-9, races_text()));
    trim_expected = expected_trim(n, units_on(row, col));
    check(distance(trim, trim_expected) <= 1,
          $sformatf("trim %0d, expected %0d within 1", trim, trim_expected));
    check(!err, "err set after a clean lock");

    // status and the values in use, as read through the registers
    cycles(2);
    read_reg(STATUS, status);
    check(status[3:0] == 4'b0001 && status[7:4] == LOCKED_STATE,
          $sformatf("status %b after lock", status));
    read_reg(CODE, value);
    check(value == 8'(units_on(row, col)), $sformatf("CODE reads %0d", value));
    read_reg(TRIM_USED, value);
    check(value == 8'(trim), $sformatf("TRIM_USED reads %0d", value));
    read_reg(DIFFERENCE, value);
    span = clk4_counts(units_on(row, col), model.vhi) - clk4_counts(units_on(row, col), model.vlo);
    check($abs(value - span) <= 2.0, $sformatf("DIFFERENCE reads %0d, expected %0.1f within 2", value, span));
  endtask

  // phase detector pulses, averaged per reference cycle over the last cycles
  real up_rise, dn_rise, up_time, dn_time;

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_time += $realtime - up_rise;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_time += $realtime - dn_rise;

  task automatic measure_offset(input int count, output real offset_ns);
    up_time = 0.0;
    dn_time = 0.0;
    cycles(count);
    offset_ns = (up_time - dn_time) / count;
  endtask

  // case bodies
  task automatic case_lock(input int n, input real search_offset);
    int taken;
    lock_from_reset(n, model.vsearch + search_offset, taken);
    cycles(64);
    check(lock && lock_falls == 0, "lock not held for 64 cycles");
  endtask

  // the end code retried on a tap: found in range, or out of every band
  task automatic case_end_code(input int n, input real scale, input bit in_range);
    int         taken, code_end;
    logic [7:0] status;
    model.freq_scale = scale;
    code_end = (first_slow_code(n * model.f_ref, model.vsearch) == 0) ? 0 : 16;
    if (in_range) begin
      lock_from_reset(n, model.vsearch, taken);
    end else begin
      reset_dut();
      write_reg(CONTROL, {6'd0, select_of(n)});
      for (int k = 0; k < 600 && dut.sequencer.state != FAULT_STATE; k++) cycles(1);
      wait_lock(100, taken);
      read_reg(STATUS, status);
      $display("%s: N = %0d, scale %0.2f, code %0d, status %b", case_name, n, scale,
               units_on(row, col), status);
      check(taken < 0 && lock_rises == 0, "LOCK asserted out of every band");
      check(status[1] && err, "err_range not set out of every band");
      check(status[7:4] == FAULT_STATE, $sformatf("state %0d, expected the range fault", status[7:4]));
      check(units_on(row, col) == code_end, $sformatf("code %0d, expected %0d", units_on(row, col), code_end));
      check(!out_en && !cp_en, "clock gate or pump on out of every band");
    end
    check(code_end == 0 ? seen_vtop : seen_vbottom,
          $sformatf("end code %0d was not raced on %s", code_end, code_end == 0 ? "vtop" : "vbottom"));
  endtask

  task automatic case_cal_fail;
    int         taken;
    logic [7:0] status;
    model.vhi = model.vlo;
    reset_dut();
    wait_lock(900, taken);
    read_reg(STATUS, status);
    $display("%s: lock %0.3f us after reset, trim %0d, status %b", case_name,
             (first_lock_ns - released_ns) * 1e-3, trim, status);
    check(taken > 0 && (first_lock_ns - released_ns) * 1e-3 <= LOCK_LIMIT_US,
          "no lock within the limit after a failed calibration");
    check(status[2] && err, "err_cal not set with vhi equal to vlo");
    check(!status[1], "err_range set by a failed calibration");
    check(trim == 6'd32, $sformatf("trim %0d after a failed calibration, expected 32", trim));
    read_reg(DIFFERENCE, status);
    check(status <= 8'd1, $sformatf("DIFFERENCE reads %0d with vhi equal to vlo", status));
  endtask

  task automatic case_writes;
    int         taken, code_before, restarts_before, falls_before;
    real        write_ns, fall_ns, move_ns;
    logic [7:0] status, value;

    lock_from_reset(20, model.vsearch, taken);
    if (taken <= 0) return;
    cycles(8);
    code_before = units_on(row, col);
    restarts_before = restarts;
    falls_before = lock_falls;

    // writes that leave N, band and trim alone
    write_reg(CONTROL, 8'h01);
    write_reg(CONTROL, 8'h03);
    write_reg(BAND, 8'd3);
    write_reg(TRIM, 8'd10);
    write_reg(STATUS, 8'hff);
    read_reg(CONTROL, value);
    check(value == 8'h01, $sformatf("CONTROL reads %h after a write of 11, expected 01", value));
    read_reg(BAND, value);
    check(value == 8'd3, $sformatf("BAND reads %0d, expected 3", value));
    write_reg(BAND, 8'd20);
    read_reg(BAND, value);
    check(value == 8'd16, $sformatf("BAND reads %0d after a write of 20, expected 16", value));
    read_reg(TRIM, value);
    check(value == 8'd10, $sformatf("TRIM reads %0d, expected 10", value));
    read_reg(OVERRIDE, value);
    check(value == 8'h00, $sformatf("OVERRIDE reads %h, expected 00", value));
    cycles(100);
    read_reg(STATUS, status);
    check(lock && lock_falls == falls_before && restarts == restarts_before,
          "a write that changes nothing in use dropped lock or restarted the dividers");
    check(units_on(row, col) == code_before && status[7:4] == LOCKED_STATE,
          $sformatf("code %0d and state %0d after writes that change nothing in use",
                    units_on(row, col), status[7:4]));

    // N from 20 to 16: the gate closes before the code, vctrl or the dividers move
    fork
      begin
        write_reg(CONTROL, 8'h00);
      end
      begin
        wait (reg_we === 1'b1);
        @(posedge ref_clk);
        write_ns = $realtime;
        @(negedge lock);
        fall_ns = $realtime;
      end
      begin
        wait (reg_we === 1'b1);
        @(posedge ref_clk);
        @(row, col, nsel, psel, pre_en, reg_sel, div_rst);
        move_ns = $realtime;
      end
    join
    check(fall_ns < move_ns, $sformatf("LOCK fell at %0.1f ns, after the analog controls moved at %0.1f ns",
                                       fall_ns, move_ns));
    check(fall_ns - write_ns <= 2.5 * period_ns,
          $sformatf("LOCK fell %0.1f ns after the write", fall_ns - write_ns));
    first_lock_ns = -1.0;
    released_ns = $realtime;
    wait_lock(900, taken);
    $display("%s: relock at N = 16 after %0.3f us, code %0d", case_name,
             (first_lock_ns - released_ns) * 1e-3, units_on(row, col));
    check(taken > 0 && (first_lock_ns - released_ns) * 1e-3 <= LOCK_LIMIT_US,
          "no lock within the limit after N changed to 16");
    check(nsel == 2'b00, "nsel not 16 after the write");
    check(units_on(row, col) == first_slow_code(16 * model.f_ref, model.vsearch),
          $sformatf("code %0d at N = 16, expected %0d", units_on(row, col),
                    first_slow_code(16 * model.f_ref, model.vsearch)));
  endtask

  // Exits from ACQUIRE on the edge where the lock detector's verdict rises, seen before the edge
  int  verdict_exits = 0;
  real verdict_exit_ns = -1.0;
  int  out_en_rises = 0;
  int  verdict_rises = 0;

  always @(posedge out_en) out_en_rises++;
  always @(posedge dut.lock_detect.lock) verdict_rises++;

  always @(posedge ref_clk)
    if (dut.sequencer.state == ACQUIRE_STATE && dut.sequencer.next == STOP_STATE &&
        dut.lock_detect.run_done && !dut.lock_detect.miss && dut.lock_detect.count_good) begin
      verdict_exits++;
      verdict_exit_ns = $realtime;
    end

  // A restart and the 256-cycle time-out, each on the edge of the verdict. The write goes in on
  // a run two cycles from its end whose next two samples are already clean, and is tried again
  // when the edge count spoils it. The time-out is brought to that edge by forcing the
  // sequencer's count, since a run that fails for 255 cycles and passes on the next is not
  // otherwise made. The detector's own flop is watched as well as the pins, because in a
  // zero-delay simulation two flops that cross on one edge show no runt at their gate.
  task automatic case_acquire_end;
    localparam int WINDOW = 32;
    int  attempts, rises_before, opens_before, verdicts_before, taken;
    bit  fired;

    reset_dut();
    attempts = 0;
    while (verdict_exits == 0 && attempts < 4) begin
      wait (dut.sequencer.state == ACQUIRE_STATE);
      attempts++;
      fired = 1'b0;
      while (!fired && dut.sequencer.state == ACQUIRE_STATE) begin
        @(negedge ref_clk);
        if (dut.lock_detect.run == WINDOW - 2 && dut.lock_detect.up_sync == 2'b00 &&
            dut.lock_detect.dn_sync == 2'b00) begin
          reg_addr = CONTROL;
          reg_wdata = (nsel == 2'b01) ? 8'h00 : 8'h01;
          reg_we = 1'b1;
          @(negedge ref_clk);
          reg_we = 1'b0;
          fired = 1'b1;
        end
      end
      cycles(4);
    end
    $display("%s: restart on the verdict's edge at %0.1f ns (-1 if not reached, %0d attempts), LOCK rose %0d times, out_en %0d times, the detector's flop %0d times",
             case_name, verdict_exits > 0 ? verdict_exit_ns : -1.0, attempts, lock_rises, out_en_rises,
             verdict_rises);
    check(verdict_exits == 1, "a restart on the edge of the lock verdict was not reached");
    check(lock_rises == 0 && out_en_rises == 0 && verdict_rises == 0,
          "LOCK, the clock gate or the detector's flop rose on a restart at the lock verdict");

    rises_before = lock_rises;
    opens_before = out_en_rises;
    verdicts_before = verdict_rises;
    fired = 1'b0;
    for (int k = 0; k < 2000 && !fired; k++) begin
      @(negedge ref_clk);
      if (dut.sequencer.state == ACQUIRE_STATE && dut.lock_detect.run_done &&
          !dut.lock_detect.miss && dut.lock_detect.count_good) begin
        force dut.sequencer.count = dut.sequencer.RELOCK_CYCLES - 1;
        @(negedge ref_clk);
        release dut.sequencer.count;
        fired = 1'b1;
      end
    end
    cycles(4);
    $display("%s: time-out on the verdict's edge at %0.1f ns (-1 if not reached), LOCK rose %0d times, out_en %0d times, the detector's flop %0d times",
             case_name, verdict_exits > 1 ? verdict_exit_ns : -1.0, lock_rises - rises_before,
             out_en_rises - opens_before, verdict_rises - verdicts_before);
    check(verdict_exits == 2, "a time-out on the edge of the lock verdict was not reached");
    check(lock_rises == rises_before && out_en_rises == opens_before && verdict_rises == verdicts_before,
          "LOCK, the clock gate or the detector's flop rose on a time-out at the lock verdict");

    first_lock_ns = -1.0;
    released_ns = verdict_exit_ns;
    wait_lock(900, taken);
    $display("%s: lock %0.3f us after the time-out, code %0d", case_name,
             (first_lock_ns - released_ns) * 1e-3, units_on(row, col));
    check(taken > 0 && (first_lock_ns - released_ns) * 1e-3 <= LOCK_LIMIT_US,
          "no lock within the limit after the time-out");
    cycles(16);
  endtask

  task automatic case_misses;
    int         taken, code_before, trim_before, restarts_before, pre_rises;
    logic [7:0] status;
    bit         dropped, reacquiring;

    // the scale puts 4 GHz midway between codes 15 and 16 at vsearch, in ratio
    model.freq_scale = 16.0 * model.f_ref /
                       $sqrt(model.ring_frequency(15, model.vsearch) * model.ring_frequency(16, model.vsearch));
    $display("%s: freq_scale %0.3f", case_name, model.freq_scale);
    lock_from_reset(16, model.vsearch, taken);
    if (taken <= 0) return;
    code_before = units_on(row, col);
    trim_before = trim;
    check(code_before == 16, $sformatf("locked on code %0d, expected 16", code_before));
    write_reg(CONTROL, 8'h00);
    cycles(40);
    check(lock && lock_falls == 0, "an unrelated write dropped lock");
    restarts_before = restarts;

    // four forced misses within the window
    pre_rises = 0;
    fork
      begin
        for (int k = 0; k < 4; k++) begin
          @(posedge ref_clk);
          miss_up = 1'b1;
          #(period_ns / 4.0 + 0.4);
          miss_up = 1'b0;
          cycles(3);
        end
      end
      begin
        repeat (30) begin
          @(posedge ref_clk);
          if (pre_en) pre_rises++;
        end
      end
    join
    dropped = !lock;
    read_reg(STATUS, status);
    reacquiring = status[7:4] == 4'd7;
    check(dropped && reacquiring, $sformatf("four misses: lock %b, state %0d", lock, status[7:4]));
    wait_lock(256, taken);
    $display("%s: relock %0d cycles after the misses, code %0d, trim %0d", case_name, taken,
             units_on(row, col), trim);
    check(taken > 0, "no relock within 256 cycles on the held code");
    check(units_on(row, col) == code_before && trim == trim_before && restarts == restarts_before &&
          pre_rises == 0, "code, trim or dividers moved on loss of lock");
  endtask

  // fb edges, for the parked ring
  int fb_edges = 0;

  always @(posedge fb) fb_edges = fb_edges + 1;

  // reference stopped for 10 us, then restored
  task automatic case_ref_lost;
    int         taken, code_before, restarts_before, edges_before, rises_before, park_bound, park_edges;
    int         lost_reads, lost_locked_reads;
    real        last_edge_ns, parked_ns, return_ns, parked_target;
    bit         parked, restarted, cleared;

    lock_from_reset(20, model.vsearch, taken);
    if (taken <= 0) return;
    cycles(16);
    code_before = units_on(row, col);
    rises_before = lock_rises;

    // Stop with REF low, then wait for the park without any REF edge, counting FB edges. The
    // watch needs LIMIT quiet FB edges, its synchroniser and last-value stage see the final gray
    // count 3 FB edges late, and one more is allowed for an FB edge that samples it as it changes.
    @(posedge ref_clk);
    last_edge_ns = $realtime;
    edges_before = fb_edges;
    ref_run = 1'b0;
    park_bound = dut.ref_watch.LIMIT + 4;
    parked = 1'b0;
    park_edges = -1;
    fork : park_wait
      begin
        wait (!cp_en && reg_sel && psel == 2'b00 && !lock && !out_en && err);
        parked = 1'b1;
        park_edges = fb_edges - edges_before;
      end
      #(4.0 * park_bound * period_ns);
    join_any
    disable park_wait;
    parked_ns = $realtime - last_edge_ns;
    $display("%s: parked on FB edge %0d after the last reference edge (%0.1f ns), bound %0d edges",
             case_name, park_edges, parked_ns, park_bound);
    check(parked && park_edges <= park_bound,
          $sformatf("pump, regulator, LOCK and err not parked within %0d FB edges of the last reference edge",
                    park_bound));

    // parked for the rest of the 10 us, with FB still running
    #(10000.0 - ($realtime - last_edge_ns) - 1000.0);
    edges_before = fb_edges;
    #1000.0;
    parked_target = model.ring_frequency(code_before, model.vlo);
    $display("%s: parked at vreg %0.4f V, ring %0.3f GHz, %0d FB edges in the last us", case_name,
             vreg, f_osc * 1e-9, fb_edges - edges_before);
    check(fb_edges - edges_before > 0, "FB stopped while the reference was lost");
    check($abs(vreg - model.vlo) < 0.005, $sformatf("vreg %0.4f V while parked, expected vlo", vreg));
    check($abs(f_osc / parked_target - 1.0) < 0.01,
          $sformatf("ring at %0.3f GHz while parked, expected %0.3f GHz", f_osc * 1e-9, parked_target * 1e-9));
    check(lock_rises == rises_before && !lock && !out_en && !cp_en && err,
          "LOCK, the clock gate, the pump or err moved while the reference was lost");

    // return: dividers restarted on a REF edge, the flag taken, then the search and lock, with
    // STATUS read every cycle
    restarts_before = restarts;
    reg_addr = STATUS;
    ref_run = 1'b1;
    return_ns = $realtime;
    restarted = 1'b0;
    cleared = 1'b0;
    lost_reads = 0;
    lost_locked_reads = 0;
    for (int k = 0; k < 8; k++) begin
      @(posedge ref_clk);
      #0.1;
      if (restarts > restarts_before) restarted = 1'b1;
      if (restarted && !err) cleared = 1'b1;
      if (reg_rdata[3]) lost_reads++;
      if (reg_rdata[3] && reg_rdata[0]) lost_locked_reads++;
    end
    $display("%s: STATUS read the lost flag in %0d of 8 cycles after the return, with lock in %0d",
             case_name, lost_reads, lost_locked_reads);
    check(restarted, "dividers not restarted within 8 REF edges of the return");
    check(cleared, "lost-reference flag not taken within 8 REF edges of the return");
    check(lost_reads > 0 && lost_locked_reads == 0, "STATUS did not show the lost flag alone after the return");
    first_lock_ns = -1.0;
    released_ns = return_ns;
    wait_lock(900, taken);
    $display("%s: lock %0.3f us after the return, code %0d", case_name,
             (first_lock_ns - return_ns) * 1e-3, units_on(row, col));
    check(taken > 0 && (first_lock_ns - return_ns) * 1e-3 <= LOCK_LIMIT_US,
          "no lock within the limit after the reference returned");
    check(units_on(row, col) == code_before && !err,
          $sformatf("code %0d and err %0b after the return, expected code %0d", units_on(row, col),
                    err, code_before));
  endtask

  // Steady phase offsets through the pump's leak, each from reset. The verdict is read once the
  // loop has settled, because the acquisition can cross the window on its way, and before the
  // 256-cycle limit restarts the search.
  task automatic case_offsets;
    real offsets [6] = '{0.2, -0.2, 0.5, -0.5, 3.0, -3.0};
    bit  verdict [6];
    int  trim_expected, falls;
    real offset_seen, window_ns;

    window_ns = model.window_delay_s * 1e9;
    trim_expected = expected_trim(20, first_slow_code(20 * model.f_ref, model.vsearch));
    foreach (offsets[k]) begin
      model.leak = offsets[k] * 1e-9 * trim_expected * model.icp_unit * model.f_ref;
      reset_dut();
      wait (cp_en === 1'b1);
      cycles(200);
      falls = lock_falls;
      measure_offset(50, offset_seen);
      verdict[k] = lock && lock_falls == falls;
      $display("%s: offset %0.1f ns (pump pulses %0.3f ns), lock %0b", case_name, offsets[k],
               offset_seen, verdict[k]);
      check(offset_seen * offsets[k] > 0.0 &&
            ($abs(offset_seen) < window_ns) == ($abs(offsets[k]) < window_ns),
            $sformatf("offset %0.1f ns: the pump's pulses average %0.3f ns, on the other side of the window",
                      offsets[k], offset_seen));
      check(verdict[k] == ($abs(offsets[k]) < window_ns),
            $sformatf("offset %0.1f ns: lock %0b", offsets[k], verdict[k]));
    end
    for (int k = 0; k < 6; k += 2)
      check(verdict[k] == verdict[k+1], $sformatf("verdicts at +/-%0.1f ns differ", offsets[k]));
    model.leak = 0.0;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL: no +case=NAME");
      $display("0 passed, 1 failed");
      $finish;
    end
    rst_n = 1'b0;
    wait (model.loaded);
    #1;

    if (case_name == "lock_n16") case_lock(16, 0.0);
    else if (case_name == "lock_n20") case_lock(20, 0.0);
    else if (case_name == "lock_n24") case_lock(24, 0.0);
    else if (case_name == "buffer_offset_p42") begin
      model.buffer_offset = 0.042;
      case_lock(20, 0.042);
    end else if (case_name == "buffer_offset_m42") begin
      model.buffer_offset = -0.042;
      case_lock(20, -0.042);
    end else if (case_name == "buffer_offset_p65") begin
      model.buffer_offset = 0.065;
      case_lock(20, 0.065);
    end else if (case_name == "buffer_offset_m65") begin
      model.buffer_offset = -0.065;
      case_lock(20, -0.065);
    end
    else if (case_name == "range_top_retry") case_end_code(24, 0.6, 1'b1);
    else if (case_name == "range_bottom_retry") case_end_code(16, 2.0, 1'b1);
    else if (case_name == "range_slow") case_end_code(24, 0.5, 1'b0);
    else if (case_name == "range_fast") case_end_code(16, 2.5, 1'b0);
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "writes") case_writes();
    else if (case_name == "misses") case_misses();
    else if (case_name == "acquire_end") case_acquire_end();
    else if (case_name == "offsets") case_offsets();
    else if (case_name == "ref_lost") case_ref_lost();
    else check(1'b0, "unknown case");

    check(gate_over == 0, $sformatf("CLKOUT ran %0.2f%% above target while enabled (%0d edges)",
                                    gate_worst * 100.0, gate_over));
    check(gate_stray == 0, $sformatf("%0d CLKOUT edges while LOCK was low, beyond one ring cycle after its fall",
                                     gate_stray));
    $display("%s: CLKOUT at most %0.3f%% above target while enabled", case_name, gate_worst * 100.0);
    $display("%s: %0d CLKOUT edges with LOCK low beyond the allowance, latest %0.3f ns after LOCK fell",
             case_name, gate_stray, gate_late_ns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
