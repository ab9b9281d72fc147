`timescale 1ns / 1ps

module regs #(
  parameter logic [4:0] RESET_BAND     = 5'd8,
  parameter logic [5:0] RESET_TRIM     = 6'd32,
  parameter logic [1:0] RESET_NSEL     = 2'b01,
  parameter logic [1:0] RESET_OVERRIDE = 2'b00
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  input  logic [7:0] status,
  input  logic [4:0] code,
  input  logic [5:0] trim_used,
  input  logic [7:0] difference,
  output logic [1:0] nsel,
  output logic       band_override,
  output logic       trim_override,
  output logic [4:0] band,
  output logic [5:0] trim,
  output logic       restart,
  output logic [7:0] reg_rdata
);

  localparam logic [2:0] CONTROL    = 3'd0;
  localparam logic [2:0] OVERRIDE   = 3'd1;
  localparam logic [2:0] BAND       = 3'd2;
  localparam logic [2:0] TRIM       = 3'd3;
  localparam logic [2:0] STATUS     = 3'd4;
  localparam logic [2:0] CODE       = 3'd5;
  localparam logic [2:0] TRIM_USED  = 3'd6;
  localparam logic [2:0] DIFFERENCE = 3'd7;

  logic [4:0] band_written;
  logic       nsel_change, override_change, band_change, trim_change;

  assign band_written = (reg_wdata[4:0] > 5'd16) ? 5'd16 : reg_wdata[4:0];

  // writes that move N, the band or the trim in use
  assign nsel_change     = reg_addr == CONTROL && reg_wdata[1:0] != 2'b11 &&
                           reg_wdata[1:0] != nsel;
  assign override_change = reg_addr == OVERRIDE &&
                           reg_wdata[1:0] != {trim_override, band_override};
  assign band_change     = reg_addr == BAND && band_override && band_written != band;
  assign trim_change     = reg_addr == TRIM && trim_override && reg_wdata[5:0] != trim;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      nsel          <= RESET_NSEL;
      band_override <= RESET_OVERRIDE[0];
      trim_override <= RESET_OVERRIDE[1];
      band          <= RESET_BAND;
      trim          <= RESET_TRIM;
      restart       <= 1'b0;
    end else begin
      restart <= reg_we && (nsel_change || override_change || band_change || trim_change);
      if (reg_we)
        case (reg_addr)
          CONTROL:  if (reg_wdata[1:0] != 2'b11) nsel <= reg_wdata[1:0];
          OVERRIDE: {trim_override, band_override} <= reg_wdata[1:0];
          BAND:     band <= band_written;
          TRIM:     trim <= reg_wdata[5:0];
          default:  ;
        endcase
    end

  // read
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        CONTROL:    reg_rdata <= {6'd0, nsel};
        OVERRIDE:   reg_rdata <= {6'd0, trim_override, band_override};
        BAND:       reg_rdata <= {3'd0, band};
        TRIM:       reg_rdata <= {2'd0, trim};
        STATUS:     reg_rdata <= status;
        CODE:       reg_rdata <= {3'd0, code};
        TRIM_USED:  reg_rdata <= {2'd0, trim_used};
        DIFFERENCE: reg_rdata <= difference;
        default:    reg_rdata <= '0;
      endcase

endmodule
