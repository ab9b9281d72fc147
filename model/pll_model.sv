`timescale 1ns / 1fs

module pll_model (
  input  logic       ref_clk,
  input  logic [4:0] row,
  input  logic [3:0] col,
  input  logic [5:0] trim,
  input  logic       cp_en,
  input  logic [1:0] psel,
  input  logic       pre_en,
  input  logic       reg_sel,
  input  logic [1:0] nsel,
  input  logic       div_rst,
  input  logic       out_en,
  output logic       up,
  output logic       dn,
  output logic       ref_late,
  output logic       fb_late,
  output logic       fb,
  output logic       clk4,
  output logic       clkout,
  output real        vctrl,
  output real        vreg,
  output real        f_osc
);

  localparam int CODES = 17;
  localparam int POINTS = 16;

  // parameters, from the file named by +model_params
  real f_ref;
  real ring_volts [0:POINTS-1];
  real ring_freq [0:CODES-1][0:POINTS-1];
  int  ring_points;
  real vsearch, vlo, vhi, vtop, vbottom;
  real icp_unit, icp_mismatch, r1, c1, c2;
  real reg_pole_hz, reg_offset;
  real pfd_reset_s, window_delay_s, div_delay_s;
  real buffer_r, buffer_current;
  real vctrl_min, vctrl_max;
  real buffer_offset = 0.0;
  real leak = 0.0;
  real freq_scale = 1.0;

  // The regulator and the ring phase are integrated in steps of at most step_s. The filter is
  // exact over each step, and every input change ends a step.
  real step_s = 20e-12;

  bit loaded = 1'b0;

  // state
  real vzero = 0.0;
  real phase = 0.0;
  real t_state = 0.0;

  // An input change ends the wait for a ring edge, which is then placed again.
  event moved;

  // inputs as the analog side last saw them
  bit       pump_on = 1'b0;
  bit       buffer_on = 1'b0;
  bit       regulate_pre = 1'b0;
  int       trim_code = 0;
  int       code = 0;
  bit [1:0] tap = 2'b00;

  // parameter file, required keys first
  localparam int REQUIRED = 21;
  localparam int KNOBS = 24;

  function automatic string key_name(input int index);
    case (index)
      0: return "f_ref";
      1: return "ring_volts";
      2: return "vsearch";
      3: return "vlo";
      4: return "vhi";
      5: return "vtop";
      6: return "vbottom";
      7: return "icp_unit";
      8: return "icp_mismatch";
      9: return "r1";
      10: return "c1";
      11: return "c2";
      12: return "reg_pole_hz";
      13: return "reg_offset";
      14: return "pfd_reset_s";
      15: return "window_delay_s";
      16: return "buffer_r";
      17: return "buffer_current";
      18: return "vctrl_min";
      19: return "vctrl_max";
      20: return "div_delay_s";
      21: return "buffer_offset";
      22: return "leak";
      23: return "freq_scale";
      default: return "";
    endcase
  endfunction

  string tokens [0:POINTS-1];
  int    token_count;

  // icarus reads "\r" as a plain r, so the white space is given by its codes
  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string s);
    int i, n;
    bit digits;
    i = 0;
    n = s.len();
    digits = 1'b0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && is_digit(s[i])) begin i++; digits = 1'b1; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; digits = 1'b1; end
    end
    if (!digits) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      if (!(i < n && is_digit(s[i]))) return 1'b0;
      while (i < n && is_digit(s[i])) i++;
    end
    return i == n;
  endfunction

  task automatic split(input string s, input string where);
    int i, start;
    token_count = 0;
    i = 0;
    while (i < s.len()) begin
      while (i < s.len() && is_space(s[i])) i++;
      if (i >= s.len()) break;
      start = i;
      while (i < s.len() && !is_space(s[i])) i++;
      if (token_count >= POINTS) $fatal(1, "%s: more than %0d values", where, POINTS);
      tokens[token_count] = s.substr(start, i - 1);
      token_count++;
    end
  endtask

  function automatic real number(input string s, input string where);
    if (!is_number(s)) $fatal(1, "%s: '%s' is not a number", where, s);
    return s.atoreal();
  endfunction

  task automatic load(input string path);
    int    fd, line_number, equals, stop, first, last, index, k, i;
    bit    seen [0:KNOBS-1];
    bit    freq_seen [0:CODES-1];
    int    freq_points [0:CODES-1];
    string line, key, value, where, prefix, suffix;
    real   x;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open '%s'", path);
    foreach (seen[k]) seen[k] = 1'b0;
    foreach (freq_seen[k]) freq_seen[k] = 1'b0;
    line_number = 0;

    while ($fgets(line, fd)) begin
      line_number++;
      $sformat(where, "%s:%0d", path, line_number);
      stop = 0;
      while (stop < line.len() && line[stop] != "#") stop++;
      equals = -1;
      for (i = 0; i < stop; i++)
        if (line[i] == "=" && equals < 0) equals = i;
      if (equals < 0) begin
        for (i = 0; i < stop; i++)
          if (!is_space(line[i])) $fatal(1, "%s: expected 'key = value'", where);
        continue;
      end
      if (equals == 0) $fatal(1, "%s: expected 'key = value'", where);
      first = 0;
      last = equals - 1;
      while (first < last && is_space(line[first])) first++;
      while (last > first && is_space(line[last])) last--;
      key = line.substr(first, last);
      if (equals + 1 < stop) value = line.substr(equals + 1, stop - 1);
      else value = " ";
      split(value, where);
      if (token_count == 0) $fatal(1, "%s: %s has no value", where, key);

      // ring table rows
      prefix = "";
      if (key.len() > 10) prefix = key.substr(0, 9);
      if (prefix == "ring_freq_") begin
        suffix = key.substr(10, key.len() - 1);
        for (i = 0; i < suffix.len(); i++)
          if (!is_digit(suffix[i])) $fatal(1, "%s: unknown key %s", where, key);
        index = suffix.atoi();
        if (index >= CODES || suffix.len() > 2) $fatal(1, "%s: unknown key %s", where, key);
        if (freq_seen[index]) $fatal(1, "%s: %s given twice", where, key);
        freq_seen[index] = 1'b1;
        freq_points[index] = token_count;
        for (i = 0; i < token_count; i++) begin
          ring_freq[index][i] = number(tokens[i], where);
          if (!(ring_freq[index][i] > 0.0)) $fatal(1, "%s: %s holds a frequency not above 0", where, key);
        end
        continue;
      end

      index = -1;
      for (k = 0; k < KNOBS; k++)
        if (key == key_name(k)) index = k;
      if (index < 0) $fatal(1, "%s: unknown key %s", where, key);
      if (seen[index]) $fatal(1, "%s: %s given twice", where, key);
      seen[index] = 1'b1;

      if (key == "ring_volts") begin
        ring_points = token_count;
        for (i = 0; i < token_count; i++) begin
          ring_volts[i] = number(tokens[i], where);
          if (i > 0 && !(ring_volts[i] > ring_volts[i-1]))
            $fatal(1, "%s: ring_volts must ascend", where);
        end
        continue;
      end

      if (token_count != 1) $fatal(1, "%s: %s takes one value", where, key);
      x = number(tokens[0], where);
      case (index)
        0:  f_ref = x;
        2:  vsearch = x;
        3:  vlo = x;
        4:  vhi = x;
        5:  vtop = x;
        6:  vbottom = x;
        7:  icp_unit = x;
        8:  icp_mismatch = x;
        9:  r1 = x;
        10: c1 = x;
        11: c2 = x;
        12: reg_pole_hz = x;
        13: reg_offset = x;
        14: pfd_reset_s = x;
        15: window_delay_s = x;
        16: buffer_r = x;
        17: buffer_current = x;
        18: vctrl_min = x;
        19: vctrl_max = x;
        20: div_delay_s = x;
        21: buffer_offset = x;
        22: leak = x;
        23: freq_scale = x;
      endcase
    end
    $fclose(fd);

    // completeness and ranges
    for (k = 0; k < REQUIRED; k++)
      if (!seen[k]) $fatal(1, "%s: %s is missing", path, key_name(k));
    if (ring_points < 2) $fatal(1, "%s: ring_volts needs at least two voltages", path);
    for (k = 0; k < CODES; k++) begin
      if (!freq_seen[k]) $fatal(1, "%s: ring_freq_%0d is missing", path, k);
      if (freq_points[k] != ring_points)
        $fatal(1, "%s: ring_freq_%0d has %0d values for %0d voltages", path, k, freq_points[k], ring_points);
    end
    if (!(f_ref > 0.0 && icp_unit > 0.0 && r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && reg_pole_hz > 0.0
          && buffer_r > 0.0 && buffer_current > 0.0 && freq_scale > 0.0))
      $fatal(1, "%s: f_ref, icp_unit, r1, c1, c2, reg_pole_hz, buffer_r, buffer_current and freq_scale must be above 0", path);
    if (!(pfd_reset_s >= 0.0 && window_delay_s >= 0.0 && div_delay_s >= 0.0 && leak >= 0.0))
      $fatal(1, "%s: delays and leak must not be negative", path);
    if (!(vctrl_max > vctrl_min)) $fatal(1, "%s: vctrl_max must lie above vctrl_min", path);
    if (!(icp_mismatch > -2.0 && icp_mismatch < 2.0)) $fatal(1, "%s: icp_mismatch out of range", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model parameters: no +model_params=PATH");
    load(path);
    sample();
    vctrl = 0.0;
    vreg = 0.0;
    f_osc = ring_frequency(code, vreg);
    loaded = 1'b1;
  end

  // ring, frequency against supply, held at the table's ends
  function automatic real ring_frequency(input int bank_code, input real supply);
    int  i;
    real x;
    if (supply <= ring_volts[0]) return freq_scale * ring_freq[bank_code][0];
    if (supply >= ring_volts[ring_points-1]) return freq_scale * ring_freq[bank_code][ring_points-1];
    for (i = 1; i < ring_points - 1; i++)
      if (supply < ring_volts[i]) break;
    x = (supply - ring_volts[i-1]) / (ring_volts[i] - ring_volts[i-1]);
    return freq_scale * (ring_freq[bank_code][i-1] + x * (ring_freq[bank_code][i] - ring_freq[bank_code][i-1]));
  endfunction

  // units on: a position is on when the row above it is on, or its own row and its column are
  function automatic int units(input logic [4:0] rows, input logic [3:0] cols);
    int count;
    count = 0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        if (rows[i+1] || (rows[i] && cols[j])) count++;
    return count;
  endfunction

  function automatic real tap_volts(input bit [1:0] select);
    case (select)
      2'b00:   return vlo;
      2'b01:   return vhi;
      2'b10:   return vbottom;
      default: return vtop;
    endcase
  endfunction

  // pump, with the leak and the compliance limits
  function automatic real pump_current(input real v);
    real mean, current;
    mean = trim_code * icp_unit;
    current = -leak;
    if (pump_on && up && v < vctrl_max) current += mean * (1.0 + icp_mismatch / 2.0);
    if (pump_on && dn && v > vctrl_min) current -= mean * (1.0 - icp_mismatch / 2.0);
    return current;
  endfunction

  // filter over h with a constant current into vctrl: the charge on C1 and C2 moves with the
  // current, and the voltage across R1 settles on R1 C1 C2 / (C1 + C2)
  task automatic filter_source(input real current, input real h);
    real charge, across, tau, settled;
    charge = c2 * vctrl + c1 * vzero + current * h;
    tau = r1 * c1 * c2 / (c1 + c2);
    settled = current * r1 * c1 / (c1 + c2);
    across = settled + (vctrl - vzero - settled) * $exp(-h / tau);
    vctrl = (charge + c1 * across) / (c1 + c2);
    vzero = vctrl - across;
  endtask

  // filter over h with the buffer in its linear range, a conductance to its target: the 2 x 2
  // system is solved through its two real eigenvalues
  task automatic filter_buffer(input real current, input real target, input real h);
    real g, a11, a12, a21, a22, half, root, l1, l2, e1, e2, settled, y1, y2;
    g = 1.0 / buffer_r;
    a11 = -(g + 1.0 / r1) / c2;
    a12 = 1.0 / (r1 * c2);
    a21 = 1.0 / (r1 * c1);
    a22 = -1.0 / (r1 * c1);
    half = (a11 + a22) / 2.0;
    root = $sqrt(half * half - (a11 * a22 - a12 * a21));
    l1 = half + root;
    l2 = half - root;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);
    settled = target + current / g;
    y1 = vctrl - settled;
    y2 = vzero - settled;
    vctrl = settled + (e1 * ((a11 - l2) * y1 + a12 * y2) - e2 * ((a11 - l1) * y1 + a12 * y2)) / (l1 - l2);
    vzero = settled + (e1 * (a21 * y1 + (a22 - l2) * y2) - e2 * (a21 * y1 + (a22 - l1) * y2)) / (l1 - l2);
  endtask

  task automatic integrate(input real h);
    real current, target, drive, vin_start, vin_end, source, f_start;

    vin_start = regulate_pre ? tap_volts(tap) : vctrl;
    f_start = ring_frequency(code, vreg);

    // filter, pump and preset buffer
    current = pump_current(vctrl);
    target = vsearch + buffer_offset;
    drive = (target - vctrl) / buffer_r;
    if (!buffer_on)
      filter_source(current, h);
    else if (drive > buffer_current)
      filter_source(current + buffer_current, h);
    else if (drive < -buffer_current)
      filter_source(current - buffer_current, h);
    else
      filter_buffer(current, target, h);

    // regulator, one pole
    vin_end = regulate_pre ? tap_volts(tap) : vctrl;
    source = (vin_start + vin_end) / 2.0 + reg_offset;
    vreg = source + (vreg - source) * $exp(-2.0 * 3.141592653589793 * reg_pole_hz * h);

    // ring phase in cycles
    f_osc = ring_frequency(code, vreg);
    phase += (f_start + f_osc) / 2.0 * h;
  endtask

  task automatic advance;
    real t_now, h;
    if (!loaded) return;
    t_now = $realtime * 1e-9;
    while (t_now > t_state) begin
      h = t_now - t_state;
      if (h > step_s) begin
        integrate(step_s);
        t_state += step_s;
      end else begin
        integrate(h);
        t_state = t_now;
      end
    end
  endtask

  task automatic sample;
    pump_on = cp_en === 1'b1;
    trim_code = $isunknown(trim) ? 0 : int'(trim);
    buffer_on = pre_en === 1'b1;
    regulate_pre = reg_sel === 1'b1;
    if (!$isunknown(psel)) tap = psel;
    if (!$isunknown({row, col})) code = units(row, col);
  endtask

  // inputs take effect after the state has been brought up to the change
  always @(cp_en, trim, pre_en, reg_sel, psel, row, col) begin
    advance();
    sample();
    -> moved;
  end

  // phase detector
  initial begin
    up = 1'b0;
    dn = 1'b0;
    ref_late = 1'b0;
    fb_late = 1'b0;
    fb = 1'b0;
  end

  always @(posedge ref_clk) begin
    advance();
    up = 1'b1;
  end

  always @(posedge fb) begin
    advance();
    dn = 1'b1;
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(pfd_reset_s * 1e9);
      advance();
      up = 1'b0;
      dn = 1'b0;
    end

  always @(ref_clk) ref_late <= #(window_delay_s * 1e9) ref_clk;
  always @(fb) fb_late <= #(window_delay_s * 1e9) fb;

  // Edges are thresholds on the ring phase, in cycles. Each is placed by the frequency at the
  // last step, which is exact to a few femtoseconds because the supply cannot move within one.
  bit  dividing = 1'b0;
  bit  gating = 1'b0;
  real next_div, next_out;
  int  count = 0;
  logic fb_early = 1'b0;

  initial begin
    clk4 = 1'b1;
    clkout = 1'b0;
  end

  always @(fb_early) fb <= #(div_delay_s * 1e9) fb_early;

  // The prescaler holds clk4 high in restart, so its first rising edge comes four ring cycles
  // after the first ring edge that follows the release, and FB rises after N ring cycles.
  always @(div_rst) begin
    advance();
    if (div_rst !== 1'b0) begin
      dividing = 1'b0;
      clk4 = 1'b1;
      count = 0;
      fb_early = 1'b0;
    end else if (!dividing) begin
      dividing = 1'b1;
      next_div = $ceil(phase) + 2.0;
    end
  end

  // output gate, opened on a ring edge one cycle after the enable
  always @(out_en) begin
    advance();
    if (out_en === 1'b1 && !gating) begin
      gating = 1'b1;
      if (clkout == 1'b0) next_out = $ceil(phase) + 1.0;
    end else if (out_en !== 1'b1) begin
      gating = 1'b0;
    end
  end

  function automatic int ratio(input logic [1:0] select);
    if (select == 2'b00) return 4;
    return select[0] === 1'b1 ? 5 : 6;
  endfunction

  task automatic divide;
    clk4 = !clk4;
    next_div += 2.0;
    if (!clk4) return;
    count++;
    if (count == 2) fb_early = 1'b0;
    if (count >= ratio(nsel)) begin
      count = 0;
      fb_early = 1'b1;
    end
  endtask

  task automatic gate;
    if (clkout) begin
      clkout = 1'b0;
    end else if (gating) begin
      clkout = 1'b1;
    end
    next_out += 0.5;
  endtask

  initial begin
    real wait_s, div_s, out_s, f, due;
    bit  out_running;
    wait (loaded);
    forever begin
      advance();
      f = ring_frequency(code, vreg);
      out_running = gating || clkout;
      div_s = dividing ? (next_div - phase) / f : 1.0;
      out_s = out_running ? (next_out - phase) / f : 1.0;
      wait_s = div_s < out_s ? div_s : out_s;
      if (wait_s > step_s) begin
        #(step_s * 1e9);
      end else begin
        due = $realtime + wait_s * 1e9;
        if (wait_s > 0.0) begin
          fork : edge_wait
            #(wait_s * 1e9);
            @(moved);
          join_any
          disable edge_wait;
        end
        advance();
        if ($realtime >= due - 1e-6) begin
          if (div_s <= wait_s + 1e-15) divide();
          if (out_s <= wait_s + 1e-15) gate();
        end
      end
    end
  end

endmodule
