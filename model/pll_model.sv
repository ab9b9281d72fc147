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
  real leak = 0.0;  // out of vctrl, negative into it
  real freq_scale = 1.0;
  real pfd_offset_s = 0.0;

  // The filter, the regulator and the ring phase are solved in closed form from one event to the
  // next. A change of the pump's compliance or of the buffer's limit between events ends a piece
  // too, but never sooner than step_s after its start, so that a pump held at its compliance
  // switches as a sampled pump rather than chattering.
  real step_s = 20e-12;

  bit loaded = 1'b0;

  // state
  real vzero = 0.0;
  real phase = 0.0;
  real t_state = 0.0;

  // Any change of the drive ends the wait for a ring edge, which is then placed again.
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
  localparam int KNOBS = 25;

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
      24: return "pfd_offset_s";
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
        24: pfd_offset_s = x;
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
    if (!(pfd_reset_s >= 0.0 && window_delay_s >= 0.0 && div_delay_s >= 0.0))
      $fatal(1, "%s: delays must not be negative", path);
    if (!(vctrl_max > vctrl_min)) $fatal(1, "%s: vctrl_max must lie above vctrl_min", path);
    if (!(icp_mismatch > -2.0 && icp_mismatch < 2.0)) $fatal(1, "%s: icp_mismatch out of range", path);
  endtask

  // The tasks and functions from here on are static, which Icarus runs faster. None of them
  // waits, so two calls never overlap.

  // knobs in use
  real scale_used, leak_used, target_used, tap_used;

  task take_knobs;
    scale_used = freq_scale;
    leak_used = leak;
    target_used = vsearch + buffer_offset;
    tap_used = tap_volts(tap);
  endtask

  // rates of the filter, the buffer and the regulator
  real rate_filter, rate_fast, rate_slow, pole;
  real a11, a12, a21, a22;

  task solve_rates;
    real half, root;
    rate_filter = -(c1 + c2) / (r1 * c1 * c2);
    a11 = -(1.0 / buffer_r + 1.0 / r1) / c2;
    a12 = 1.0 / (r1 * c2);
    a21 = 1.0 / (r1 * c1);
    a22 = -1.0 / (r1 * c1);
    half = (a11 + a22) / 2.0;
    root = $sqrt(half * half - (a11 * a22 - a12 * a21));
    rate_fast = half - root;
    rate_slow = half + root;
    pole = 2.0 * 3.141592653589793 * reg_pole_hz;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model parameters: no +model_params=PATH");
    load(path);
    solve_rates();
    sample();
    take_knobs();
    vctrl = 0.0;
    vreg = 0.0;
    f_osc = scale_used * table_frequency(code, vreg);
    loaded = 1'b1;
  end

  // ring, frequency against supply, held at the table's ends
  function real table_frequency(input int bank_code, input real supply);
    int  i;
    real x;
    if (supply <= ring_volts[0]) return ring_freq[bank_code][0];
    if (supply >= ring_volts[ring_points-1]) return ring_freq[bank_code][ring_points-1];
    for (i = 1; i < ring_points - 1; i++)
      if (supply < ring_volts[i]) break;
    x = (supply - ring_volts[i-1]) / (ring_volts[i] - ring_volts[i-1]);
    return ring_freq[bank_code][i-1] + x * (ring_freq[bank_code][i] - ring_freq[bank_code][i-1]);
  endfunction

  function real ring_frequency(input int bank_code, input real supply);
    return freq_scale * table_frequency(bank_code, supply);
  endfunction

  // The table splits the supply into segments: 0 below the first voltage, k from voltage k-1 to
  // voltage k, and ring_points above the last.
  function int segment(input real supply);
    int k;
    k = 0;
    while (k < ring_points && supply >= ring_volts[k]) k++;
    return k;
  endfunction

  // units on: a position is on when the row above it is on, or its own row and its column are
  function int units(input logic [4:0] rows, input logic [3:0] cols);
    int count;
    count = 0;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        if (rows[i+1] || (rows[i] && cols[j])) count++;
    return count;
  endfunction

  function real tap_volts(input bit [1:0] select);
    case (select)
      2'b00:   return vlo;
      2'b01:   return vhi;
      2'b10:   return vbottom;
      default: return vtop;
    endcase
  endfunction

  // Drive on vctrl: bit 0 the pump's UP current and bit 1 its DN current, each within the
  // compliance, and bits 3:2 the buffer (0 off, 1 sourcing its limit, 2 sinking it, 3 linear).
  function int drive_mode(input real v);
    int  drives;
    real drive;
    drives = 0;
    if (pump_on && up && v < vctrl_max) drives += 1;
    if (pump_on && dn && v > vctrl_min) drives += 2;
    if (buffer_on) begin
      drive = (target_used - v) / buffer_r;
      if (drive > buffer_current) drives += 4;
      else if (drive < -buffer_current) drives += 8;
      else drives += 12;
    end
    return drives;
  endfunction

  // A piece starts at t_origin and holds one drive. In the time t since its start
  //   vctrl = drift + ramp t + sum amp[i] exp(rate[i] t)
  //   vzero = zero_drift + ramp t + sum zero_amp[i] exp(rate[i] t)
  //   vreg  = reg_drift + reg_ramp t + sum reg_amp[i] exp(rate[i] t) + (reg_tail + sum reg_beat[i] t) exp(-pole t)
  // where reg_beat carries a rate equal to the regulator's pole. While vreg stays in the table
  // segment that it starts in, the ring phase is
  //   phase = origin_phase + phase_rate t + phase_bend t^2 + sum phase_amp[i] (exp(rate[i] t) - 1)
  //           + phase_tail (exp(-pole t) - 1)
  bit  shaped = 1'b0;
  bit  resonant, watch_drive;
  int  mode, terms, reg_terms;
  real t_origin, origin_phase;
  real drift, zero_drift, ramp, reg_drift, reg_ramp, reg_tail;
  real rate [0:1], amp [0:1], zero_amp [0:1], reg_amp [0:1], reg_beat [0:1];
  real segment_low, segment_high, f_base, f_slope;
  real phase_rate, phase_bend, phase_tail;
  real phase_amp [0:1];

  // The piece evaluated at one time. at_valid tells that vreg is still in its start segment and
  // the drive unchanged at that time, so a swing out and back between two evaluations is missed.
  bit  at_valid;
  real at_vctrl, at_vzero, at_vreg, at_phase, at_f, at_slew;

  // latest point of the piece with known phase, frequency and slope
  real known_time = -1.0;
  real known_phase, known_f, known_slope;

  task shape;
    real current, settled, y1, y2, across, gap, input_drift;
    int  k;

    mode = drive_mode(vctrl);
    watch_drive = buffer_on || (pump_on && (up || dn));
    t_origin = t_state;
    origin_phase = phase;

    // pump, leak and buffer
    current = -leak_used;
    if (mode[0]) current += trim_code * icp_unit * (1.0 + icp_mismatch / 2.0);
    if (mode[1]) current -= trim_code * icp_unit * (1.0 - icp_mismatch / 2.0);
    if (mode[3:2] == 2'd1) current += buffer_current;
    if (mode[3:2] == 2'd2) current -= buffer_current;

    // filter, with the buffer as a conductance to its target
    if (mode[3:2] == 2'd3) begin
      settled = target_used + current * buffer_r;
      y1 = vctrl - settled;
      y2 = vzero - settled;
      terms = 2;
      rate[0] = rate_fast;
      rate[1] = rate_slow;
      amp[0] = ((a11 - rate_slow) * y1 + a12 * y2) / (rate_fast - rate_slow);
      amp[1] = -((a11 - rate_fast) * y1 + a12 * y2) / (rate_fast - rate_slow);
      zero_amp[0] = (a21 * y1 + (a22 - rate_slow) * y2) / (rate_fast - rate_slow);
      zero_amp[1] = -(a21 * y1 + (a22 - rate_fast) * y2) / (rate_fast - rate_slow);
      drift = settled;
      zero_drift = settled;
      ramp = 0.0;
    end else begin
      // the charge ramps, and the voltage across R1 settles on its share of the current
      across = current * r1 * c1 / (c1 + c2);
      gap = vctrl - vzero - across;
      terms = 1;
      rate[0] = rate_filter;
      amp[0] = c1 * gap / (c1 + c2);
      zero_amp[0] = amp[0] - gap;
      drift = vctrl - amp[0];
      zero_drift = drift - across;
      ramp = current / (c1 + c2);
    end

    // regulator, on vctrl or on a tap
    if (regulate_pre) begin
      reg_terms = 0;
      reg_ramp = 0.0;
      input_drift = tap_used + reg_offset;
    end else begin
      reg_terms = terms;
      reg_ramp = ramp;
      input_drift = drift + reg_offset;
    end
    reg_drift = input_drift - reg_ramp / pole;
    reg_tail = vreg - reg_drift;
    resonant = 1'b0;
    for (int i = 0; i < reg_terms; i++) begin
      if ($abs(pole + rate[i]) < 1e-9 * pole) begin
        reg_amp[i] = 0.0;
        reg_beat[i] = pole * amp[i];
        resonant = 1'b1;
      end else begin
        reg_amp[i] = amp[i] * pole / (pole + rate[i]);
        reg_beat[i] = 0.0;
        reg_tail -= reg_amp[i];
      end
    end

    // ring, in the segment that vreg starts in
    k = segment(vreg);
    segment_low = k == 0 ? -1e9 : ring_volts[k-1];
    segment_high = k == ring_points ? 1e9 : ring_volts[k];
    if (k == 0 || k == ring_points) begin
      f_base = scale_used * ring_freq[code][k == 0 ? 0 : ring_points-1];
      f_slope = 0.0;
    end else begin
      f_slope = scale_used * (ring_freq[code][k] - ring_freq[code][k-1]) / (segment_high - segment_low);
      f_base = scale_used * ring_freq[code][k-1] - f_slope * segment_low;
    end
    phase_rate = f_base + f_slope * reg_drift;
    phase_bend = f_slope * reg_ramp / 2.0;
    phase_tail = -f_slope * reg_tail / pole;
    for (int i = 0; i < reg_terms; i++) phase_amp[i] = f_slope * reg_amp[i] / rate[i];

    shaped = 1'b1;
    known_time = -1.0;
  endtask

  task evaluate(input real t);
    real e, e_pole;
    e_pole = $exp(-pole * t);
    at_vctrl = drift + ramp * t;
    at_vzero = zero_drift + ramp * t;
    at_vreg = reg_drift + reg_ramp * t + reg_tail * e_pole;
    at_slew = reg_ramp - pole * reg_tail * e_pole;
    at_phase = origin_phase + (phase_rate + phase_bend * t) * t + phase_tail * (e_pole - 1.0);
    for (int i = 0; i < terms; i++) begin
      e = $exp(rate[i] * t);
      at_vctrl += amp[i] * e;
      at_vzero += zero_amp[i] * e;
      if (reg_terms > i) begin
        at_vreg += reg_amp[i] * e;
        at_slew += reg_amp[i] * rate[i] * e;
        at_phase += phase_amp[i] * (e - 1.0);
      end
    end
    at_f = f_base + f_slope * at_vreg;
    at_valid = !resonant && at_vreg >= segment_low && at_vreg < segment_high;
    if (watch_drive && at_valid) at_valid = drive_mode(at_vctrl) == mode;
  endtask

  // segment crossings and resonance

  // (exp(r t) - 1) / r from exp(r t), also for r t near 0
  function real grown(input real r, input real t, input real e);
    real x;
    x = r * t;
    if (x > -1e-4 && x < 1e-4) return t * (1.0 + x / 2.0 + x * x / 6.0);
    return (e - 1.0) / r;
  endfunction

  // integral of t exp(-pole t) from 0 to t, from exp(-pole t)
  function real beat_area(input real t, input real e);
    real x;
    x = pole * t;
    if (x < 1e-3) return t * t * (0.5 - x / 3.0 + x * x / 8.0);
    return (1.0 - e * (1.0 + x)) / (pole * pole);
  endfunction

  function real vctrl_at(input real t);
    real v;
    v = drift + ramp * t;
    for (int i = 0; i < terms; i++) v += amp[i] * $exp(rate[i] * t);
    return v;
  endfunction

  function real vreg_at(input real t);
    real v, tail;
    v = reg_drift + reg_ramp * t;
    tail = reg_tail;
    for (int i = 0; i < reg_terms; i++) begin
      v += reg_amp[i] * $exp(rate[i] * t);
      tail += reg_beat[i] * t;
    end
    return v + tail * $exp(-pole * t);
  endfunction

  // integral of vreg from 0 to t
  function real vreg_area(input real t);
    real area, e;
    e = $exp(-pole * t);
    area = reg_drift * t + reg_ramp * t * t / 2.0 + reg_tail * grown(-pole, t, e);
    for (int i = 0; i < reg_terms; i++)
      area += reg_amp[i] * grown(rate[i], t, $exp(rate[i] * t)) + reg_beat[i] * beat_area(t, e);
    return area;
  endfunction

  // ring cycles from t_start to t_stop in segment k, from vreg's integral at both
  function real cycles_in(input int k, input real t_start, input real t_stop,
                          input real area_start, input real area_stop);
    real slope;
    if (k == 0) return scale_used * ring_freq[code][0] * (t_stop - t_start);
    if (k == ring_points) return scale_used * ring_freq[code][ring_points-1] * (t_stop - t_start);
    slope = (ring_freq[code][k] - ring_freq[code][k-1]) / (ring_volts[k] - ring_volts[k-1]);
    return scale_used * (ring_freq[code][k-1] * (t_stop - t_start)
                         + slope * (area_stop - area_start - ring_volts[k-1] * (t_stop - t_start)));
  endfunction

  // time in (low, high] at which vreg crosses level, by the Illinois method
  function real crossing(input real level, input real low, input real high);
    real f_low, f_high, t, f_t;
    f_low = vreg_at(low) - level;
    f_high = vreg_at(high) - level;
    t = high;
    if (f_low * f_high > 0.0) return high;
    for (int i = 0; i < 100 && $abs(high - low) > 1e-16 && f_high != 0.0; i++) begin
      t = high - f_high * (high - low) / (f_high - f_low);
      f_t = vreg_at(t) - level;
      if (f_t * f_high < 0.0) begin
        low = high;
        f_low = f_high;
      end else begin
        f_low /= 2.0;
      end
      high = t;
      f_high = f_t;
    end
    return t;
  endfunction

  // Moves the state by h from the start of a piece that began at t_state, one table segment at
  // a time. vreg is taken to pass each voltage once within h.
  task piece(input real h);
    real e [0:1], e_pole, v, z, g, tail, area, area_end, t_start, t_stop;
    int  k, k_end;

    e_pole = $exp(-pole * h);
    v = drift + ramp * h;
    z = zero_drift + ramp * h;
    for (int i = 0; i < terms; i++) begin
      e[i] = $exp(rate[i] * h);
      v += amp[i] * e[i];
      z += zero_amp[i] * e[i];
    end
    g = reg_drift + reg_ramp * h;
    tail = reg_tail;
    area_end = reg_drift * h + reg_ramp * h * h / 2.0 + reg_tail * grown(-pole, h, e_pole);
    for (int i = 0; i < reg_terms; i++) begin
      g += reg_amp[i] * e[i];
      tail += reg_beat[i] * h;
      area_end += reg_amp[i] * grown(rate[i], h, e[i]) + reg_beat[i] * beat_area(h, e_pole);
    end
    g += tail * e_pole;

    k = segment(vreg);
    k_end = segment(g);
    t_start = 0.0;
    area = 0.0;
    while (k != k_end) begin
      t_stop = crossing(ring_volts[k_end > k ? k : k-1], t_start, h);
      phase += cycles_in(k, t_start, t_stop, area, vreg_area(t_stop));
      area = vreg_area(t_stop);
      t_start = t_stop;
      k += k_end > k ? 1 : -1;
    end
    phase += cycles_in(k, t_start, h, area, area_end);

    vctrl = v;
    vzero = z;
    vreg = g;
  endtask

  // brings the state to t_end (seconds)
  task advance_to(input real t_end);
    real h, low, high;
    if (t_end <= t_state) return;
    if (!shaped) shape();
    evaluate(t_end - t_origin);
    if (at_valid) begin
      vctrl = at_vctrl;
      vzero = at_vzero;
      vreg = at_vreg;
      phase = at_phase;
      f_osc = at_f;
      t_state = t_end;
      if (t_end >= known_time) begin
        known_time = t_end;
        known_phase = at_phase;
        known_f = at_f;
        known_slope = f_slope * at_slew;
      end
      return;
    end

    // pieces ended where the drive changes
    while (t_end > t_state) begin
      shape();
      h = t_end - t_state;
      if (h > step_s && watch_drive && drive_mode(vctrl_at(h)) != mode) begin
        low = 0.0;
        high = h;
        while (high - low > 1e-15) begin
          if (drive_mode(vctrl_at((low + high) / 2.0)) != mode) high = (low + high) / 2.0;
          else low = (low + high) / 2.0;
        end
        h = high > step_s ? high : step_s;
      end
      piece(h);
      if (h == t_end - t_state) t_state = t_end;
      else t_state += h;
    end
    shaped = 1'b0;
    f_osc = scale_used * table_frequency(code, vreg);
  endtask

  task advance;
    if (loaded) advance_to($realtime * 1e-9);
  endtask

  // phase, frequency and slope at t_ahead, with the state left as it was
  task look_ahead(input real t_ahead);
    real keep_vctrl, keep_vzero, keep_vreg, keep_phase, keep_t, keep_f;
    if (!shaped) shape();
    evaluate(t_ahead - t_origin);
    if (at_valid) begin
      known_phase = at_phase;
      known_f = at_f;
      known_slope = f_slope * at_slew;
    end else begin
      keep_vctrl = vctrl;
      keep_vzero = vzero;
      keep_vreg = vreg;
      keep_phase = phase;
      keep_t = t_state;
      keep_f = f_osc;
      advance_to(t_ahead);
      known_phase = phase;
      known_f = f_osc;
      known_slope = 0.0;
      vctrl = keep_vctrl;
      vzero = keep_vzero;
      vreg = keep_vreg;
      phase = keep_phase;
      t_state = keep_t;
      f_osc = keep_f;
    end
    known_time = t_ahead;
  endtask

  task sample;
    pump_on = cp_en === 1'b1;
    trim_code = $isunknown(trim) ? 0 : int'(trim);
    buffer_on = pre_en === 1'b1;
    regulate_pre = reg_sel === 1'b1;
    if (!$isunknown(psel)) tap = psel;
    if (!$isunknown({row, col})) code = units(row, col);
    tap_used = tap_volts(tap);
    shaped = 1'b0;
  endtask

  // inputs take effect after the state has been brought up to the change
  always @(cp_en, trim, pre_en, reg_sel, psel, row, col) begin
    advance();
    sample();
    f_osc = scale_used * table_frequency(code, vreg);
    -> moved;
  end

  // A knob written by a testbench takes effect from the time of the write, so the state is
  // brought up to the write with the values in use before they are taken.
  always @(freq_scale, leak, buffer_offset, vsearch, vlo, vhi, vtop, vbottom) begin
    advance();
    take_knobs();
    shaped = 1'b0;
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

  // The later of UP and DN is set pfd_offset_s behind its edge, so that the model can lock at
  // the phase error where a transistor deck's phase detector and pump balance.
  always @(posedge ref_clk) begin
    if (pfd_offset_s > 0.0) #(pfd_offset_s * 1e9);
    advance();
    up = 1'b1;
    if (pump_on) begin
      shaped = 1'b0;
      -> moved;
    end
  end

  // keeps vctrl, vreg and f_osc fresh for a testbench that reads them between edges
  always @(negedge ref_clk) advance();

  always @(posedge fb) begin
    if (pfd_offset_s < 0.0) #(-pfd_offset_s * 1e9);
    advance();
    dn = 1'b1;
    if (pump_on) begin
      shaped = 1'b0;
      -> moved;
    end
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(pfd_reset_s * 1e9);
      advance();
      up = 1'b0;
      dn = 1'b0;
      if (pump_on) begin
        shaped = 1'b0;
        -> moved;
      end
    end

  always @(ref_clk) ref_late <= #(window_delay_s * 1e9) ref_clk;
  always @(fb) fb_late <= #(window_delay_s * 1e9) fb;

  // Edges are thresholds on the ring phase, in cycles, each placed where the closed form
  // reaches it.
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
    -> moved;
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
    -> moved;
  end

  function int ratio(input logic [1:0] select);
    if (select == 2'b00) return 4;
    return select[0] === 1'b1 ? 5 : 6;
  endfunction

  task divide;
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

  task gate;
    if (clkout) begin
      clkout = 1'b0;
    end else if (gating) begin
      clkout = 1'b1;
    end
    next_out += 0.5;
  endtask

  // An edge is due within a femtosecond of its threshold, the resolution of the delays.
  localparam real DUE_S = 1e-15;

  // Newton's method on the closed form from the latest known point. The first guess takes the
  // frequency's slope, so one look ahead usually comes within a picosecond and its correction
  // within far less than a femtosecond. An edge that has not settled in eight is checked when
  // its wait ends.
  task time_to(input real threshold, input real t_now, output real t_edge, output bit settled);
    real h, correction;
    if (!shaped || known_time < 0.0 || known_time > t_now + 1e-12) look_ahead(t_now);
    h = (threshold - known_phase) / known_f;
    if ($abs(known_slope * h) < 0.5 * known_f) h -= known_slope * h * h / (2.0 * known_f);
    t_edge = known_time + h;
    settled = 1'b0;
    for (int i = 0; i < 8 && !settled; i++) begin
      look_ahead(t_edge);
      correction = (threshold - known_phase) / known_f;
      t_edge += correction;
      settled = $abs(correction) < 1e-12;
    end
    if (t_edge < t_now + DUE_S) t_edge = t_now + DUE_S;
  endtask

  // A wait that runs to its end on a settled edge has reached the threshold, so the state is
  // not brought up to the edge and each edge costs one look ahead.
  initial begin
    real threshold, t_edge, t_now;
    bit  settled, reached;
    reached = 1'b0;
    wait (loaded);
    forever begin
      if (reached && known_time >= 0.0) begin
        t_now = $realtime * 1e-9;
        f_osc = known_f + known_slope * (t_now - known_time);
        if (dividing && next_div <= threshold) divide();
        if ((gating || clkout) && next_out <= threshold) gate();
      end else begin
        advance();
        t_now = t_state;
        if (dividing && next_div - phase <= f_osc * DUE_S) divide();
        if ((gating || clkout) && next_out - phase <= f_osc * DUE_S) gate();
      end
      reached = 1'b0;

      if (!dividing && !(gating || clkout)) begin
        @(moved);
      end else begin
        if (dividing && (gating || clkout)) threshold = next_div < next_out ? next_div : next_out;
        else threshold = dividing ? next_div : next_out;
        time_to(threshold, t_now, t_edge, settled);
        fork : edge_wait
          begin
            #((t_edge - t_now) * 1e9);
            reached = settled;
          end
          @(moved);
        join_any
        disable edge_wait;
      end
    end
  end

endmodule
