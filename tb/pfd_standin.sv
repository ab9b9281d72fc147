`timescale 1ns / 1ps

// behavioural phase detector and divider output for the logic benches
module pfd_standin #(
  parameter real PERIOD  = 4.0,
  parameter real OVERLAP = 0.04,
  parameter real LATE    = 0.4
) (
  input  logic ref_clk,
  input  logic div_rst,
  output logic fb,
  output logic up,
  output logic dn,
  output logic ref_late,
  output logic fb_late
);

  real offset = 0.0;
  int  slips  = 0;
  real delay;

  initial begin
    fb = 1'b0;
    up = 1'b0;
    dn = 1'b0;
  end

  // fb answers each reference edge one period later, offset by `offset`. A lead needs one
  // extra edge after the restart, as the loop would give while catching up, or the detector
  // settles with fb lagging by the period less the lead. A slip delays one edge by 1 ns.
  logic started = 1'b0;

  always @(posedge ref_clk)
    if (div_rst) started = 1'b0;
    else begin
      delay = PERIOD + offset;
      if (slips > 0) begin
        delay = delay + 1.0;
        slips = slips - 1;
      end
      fork
        begin
          #(delay) fb = 1'b1;
          #(PERIOD / 2.0) fb = 1'b0;
        end
      join_none
      if (!started && offset < 0.0)
        fork
          begin
            #(PERIOD / 4.0) fb = 1'b1;
            #(PERIOD / 8.0) fb = 1'b0;
          end
        join_none
      started = 1'b1;
    end

  always @(posedge ref_clk) up = 1'b1;
  always @(posedge fb) dn = 1'b1;

  always @(up, dn)
    if (up && dn) begin
      #(OVERLAP);
      up = 1'b0;
      dn = 1'b0;
    end

  assign #(LATE) ref_late = ref_clk;
  assign #(LATE) fb_late  = fb;

endmodule
