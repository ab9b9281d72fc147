`timescale 1ns / 1ps

module fast_count (
  input  logic       clk4,
  input  logic       rst_n,
  input  logic       window,
  output logic [9:0] count
);

  // window synchroniser and start edge
  logic [1:0] window_sync;
  logic       window_last;

  always_ff @(posedge clk4 or negedge rst_n)
    if (!rst_n) begin
      window_sync <= '0;
      window_last <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
    end

  // saturating count, cleared as the window opens
  always_ff @(posedge clk4 or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (window_sync[1] && !window_last)
      count <= 10'd1;
    else if (window_sync[1] && count != '1)
      count <= count + 1'b1;

endmodule
