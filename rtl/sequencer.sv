`timescale 1ns / 1ps

module sequencer #(
  parameter logic [4:0] PRESET_CODE   = 5'd8,
  parameter logic [5:0] PRESET_TRIM   = 6'd32,
  parameter logic [1:0] PRESET_NSEL   = 2'b01,
  parameter int         PRESET_CYCLES = 25,
  parameter bit         PRECHARGE     = 1'b1
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [4:0] code,
  output logic [5:0] trim,
  output logic [1:0] nsel,
  output logic [1:0] psel,
  output logic       pre_en,
  output logic       reg_sel,
  output logic       cp_en,
  output logic       div_rst
);

  // search and calibration states go between PRESET and RELEASE
  typedef enum logic [2:0] {
    PRESET  = 3'd0,
    RELEASE = 3'd1,
    ACQUIRE = 3'd2
  } state_t;

  localparam int COUNT_BITS = $clog2(PRESET_CYCLES + 1);

  state_t                state;
  logic [COUNT_BITS-1:0] count;

  // Every output is a flop, so the analog side sees single clean edges. The pump is enabled one
  // cycle after the dividers restart: until the first FB edge the phase detector still holds UP
  // from the reference edges it saw while the dividers were held.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state   <= PRESET;
      count   <= '0;
      code    <= PRESET_CODE;
      trim    <= PRESET_TRIM;
      nsel    <= PRESET_NSEL;
      psel    <= 2'b00;
      pre_en  <= PRECHARGE;
      reg_sel <= 1'b0;
      cp_en   <= 1'b0;
      div_rst <= 1'b1;
    end else begin
      case (state)
        PRESET: begin
          code    <= PRESET_CODE;
          trim    <= PRESET_TRIM;
          nsel    <= PRESET_NSEL;
          psel    <= 2'b00;
          reg_sel <= 1'b0;
          if (count == COUNT_BITS'(PRESET_CYCLES - 1)) begin
            state   <= RELEASE;
            count   <= '0;
            pre_en  <= 1'b0;
            div_rst <= 1'b0;
          end else begin
            count <= count + 1'b1;
          end
        end
        RELEASE: begin
          state <= ACQUIRE;
          cp_en <= 1'b1;
        end
        ACQUIRE: ;
        default: state <= PRESET;
      endcase
    end

endmodule
