`timescale 1ns / 1fs

module model_loop_tb;

  localparam int MAX_EDGES = 4096;

  // the logic's outputs reach the pump through the co-simulation bridge and a kit inverter
  localparam real LOGIC_DELAY = 0.015;
  localparam real REF_HIGH = 1.0;

  logic       ref_clk = 1'b0;
  logic [4:0] row = '0;
  logic [3:0] col = '0;
  logic [5:0] trim = '0;
  logic       cp_en = 1'b0;
  logic [1:0] psel = 2'b00;
  logic       pre_en = 1'b0;
  logic       reg_sel = 1'b0;
  logic [1:0] nsel = 2'b01;
  logic       div_rst = 1'b1;
  logic       out_en = 1'b0;
  logic       up, dn, ref_late, fb_late, fb, clk4, clkout;
  real        vctrl, vreg, f_osc;

  pll_model model (.*);

  real ref_edges [0:MAX_EDGES-1];
  int  edge_count;

  always @(posedge fb) $display("fb_edge_ns = %.6f", $realtime);

  initial begin
    string path;
    int    code, trim_code, nsel_code, release_edge, enable_edge, fd, k;
    real   start_volts, stop_ns, step_ps, t;

    if (!$value$plusargs("edges=%s", path)) $fatal(1, "no +edges=PATH");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 16) $fatal(1, "+code=0..16 needed");
    if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 63) $fatal(1, "+trim=0..63 needed");
    if (!$value$plusargs("nsel=%d", nsel_code) || nsel_code < 0 || nsel_code > 2) $fatal(1, "+nsel=0..2 needed");
    if (!$value$plusargs("vstart=%f", start_volts)) $fatal(1, "no +vstart=VOLTS");
    if (!$value$plusargs("release_edge=%d", release_edge)) release_edge = -1;
    if (!$value$plusargs("enable_edge=%d", enable_edge)) enable_edge = -1;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns=TIME");

    // reference edges, one time in ns a line
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    edge_count = 0;
    while ($fscanf(fd, "%f", t) == 1) begin
      if (edge_count == MAX_EDGES) $fatal(1, "%s holds more than %0d edges", path, MAX_EDGES);
      if (edge_count > 0 && t <= ref_edges[edge_count-1] + REF_HIGH) $fatal(1, "%s: edges closer than %g ns", path, REF_HIGH);
      ref_edges[edge_count] = t;
      edge_count++;
    end
    $fclose(fd);
    if (edge_count <= release_edge || edge_count <= enable_edge)
      $fatal(1, "%s holds %0d edges, too few", path, edge_count);

    // start in lock: the filter and the regulator at the lock voltage, pump off
    wait (model.loaded);
    if ($value$plusargs("step_ps=%f", step_ps)) model.step_s = step_ps * 1e-12;
    model.vctrl = start_volts;
    model.vzero = start_volts;
    model.vreg = start_volts + model.reg_offset;
    for (k = 0; k < 5; k++) row[k] = code >= 4 * k;
    for (k = 0; k < 4; k++) col[k] = code % 4 > k;
    trim = trim_code[5:0];
    nsel = nsel_code[1:0];

    for (k = 0; k < edge_count; k++) begin
      #(ref_edges[k] - $realtime);
      ref_clk = 1'b1;
      ref_clk <= #(REF_HIGH) 1'b0;
      if (k == release_edge) div_rst <= #(LOGIC_DELAY) 1'b0;
      if (k == enable_edge) cp_en <= #(LOGIC_DELAY) 1'b1;
    end
    if (stop_ns > $realtime) #(stop_ns - $realtime);
    model.advance();
    $display("vctrl_end = %.9f", vctrl);
    $display("vzero_end = %.9f", model.vzero);
    $display("f_osc_end = %.6f", f_osc * 1e-9);
    $finish;
  end

endmodule
