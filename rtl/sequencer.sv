`timescale 1ns / 1ps

module sequencer #(
  parameter logic [4:0] PRESET_CODE   = 5'd8,
  parameter logic [5:0] PRESET_TRIM   = 6'd32,
  parameter logic [1:0] PRESET_NSEL   = 2'b01,
  parameter int         PRESET_CYCLES = 25,
  parameter bit         PRECHARGE     = 1'b1,
  parameter int         SETTLE_CYCLES = 4,
  parameter int         RELOCK_CYCLES = 256
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  // registers and flags
  input  logic [1:0] nsel_request,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic [4:0] band_request,
  input  logic [5:0] trim_request,
  input  logic       restart,
  input  logic       lost,
  input  logic       lock_seen,

  // band search
  output logic       search_start,
  input  logic [4:0] search_code,
  input  logic       search_hold,
  input  logic       search_vpre,
  input  logic [1:0] search_tap,
  input  logic       search_done,
  input  logic       search_out_of_range,

  // gain calibration
  output logic       cal_start,
  input  logic [1:0] cal_tap,
  input  logic       cal_done,
  input  logic [5:0] cal_trim,
  input  logic       cal_error,

  output logic [4:0] code,
  output logic [5:0] trim,
  output logic [1:0] nsel,
  output logic [1:0] psel,
  output logic       pre_en,
  output logic       reg_sel,
  output logic       cp_en,
  output logic       cp_en_next,
  output logic       div_rst,
  output logic       clear_lost,
  output logic       err_range,
  output logic       err_cal,
  output logic       lost_seen,
  output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    PRESET    = 4'd0,
    SEARCH    = 4'd1,
    CALIBRATE = 4'd2,
    SETTLE    = 4'd3,
    RELEASE   = 4'd4,
    ACQUIRE   = 4'd5,
    LOCKED    = 4'd6,
    REACQUIRE = 4'd7,
    STOP      = 4'd8,
    LOST      = 4'd9,
    FAULT     = 4'd10
  } state_t;

  localparam int MOST_CYCLES = (PRESET_CYCLES > RELOCK_CYCLES) ? PRESET_CYCLES : RELOCK_CYCLES;
  localparam int COUNT_BITS  = $clog2(MOST_CYCLES + 1);

  state_t                state, next;
  logic [COUNT_BITS-1:0] count;
  logic [4:0]            held_code;
  logic [1:0]            lost_sync;

  assign state_code   = state;
  assign search_start = state == SEARCH;
  assign cal_start    = state == CALIBRATE;

  // the bank registers the code once more, so the search can drive it directly
  assign code = (state == SEARCH) ? search_code : held_code;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) lost_sync <= '0;
    else        lost_sync <= {lost_sync[0], lost};

  assign lost_seen = lost_sync[1];

  // next state
  always_comb begin
    next = state;
    case (state)
      PRESET:
        if (count == COUNT_BITS'(PRESET_CYCLES - 1)) begin
          if (!band_override)      next = SEARCH;
          else if (!trim_override) next = CALIBRATE;
          else                     next = RELEASE;
        end
      SEARCH:
        if (search_done) begin
          if (search_out_of_range) next = FAULT;
          else if (!trim_override) next = CALIBRATE;
          else                     next = SETTLE;
        end
      CALIBRATE:
        if (cal_done) next = SETTLE;
      SETTLE:
        if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) next = RELEASE;
      RELEASE:
        next = ACQUIRE;
      ACQUIRE, REACQUIRE:
        if (lock_seen) next = LOCKED;
        else if (count == COUNT_BITS'(RELOCK_CYCLES - 1)) next = STOP;
      LOCKED:
        if (!lock_seen) next = REACQUIRE;
      STOP:
        next = PRESET;
      LOST:
        if (clear_lost && !lost_seen) next = PRESET;
      FAULT: ;
      default:
        next = STOP;
    endcase
    if (restart && state != PRESET && state != STOP && state != LOST) next = STOP;
    if (lost_seen && state != LOST) next = LOST;
  end

  // The lock detector runs on this, so its verdict clears on the edge where the pump stops and
  // LOCK needs no gate with the pump's own flop.
  assign cp_en_next = next == ACQUIRE || next == LOCKED || next == REACQUIRE;

  // Every output is a flop, so the analog side sees single clean edges. A stop only turns the
  // pump off, which closes the clock gate one cycle before the code or vctrl can move.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state      <= PRESET;
      count      <= '0;
      held_code  <= PRESET_CODE;
      trim       <= PRESET_TRIM;
      nsel       <= PRESET_NSEL;
      psel       <= 2'b00;
      pre_en     <= PRECHARGE;
      reg_sel    <= 1'b0;
      cp_en      <= 1'b0;
      div_rst    <= 1'b1;
      clear_lost <= 1'b0;
      err_range  <= 1'b0;
      err_cal    <= 1'b0;
    end else begin
      state      <= next;
      count      <= (next == state) ? count + 1'b1 : '0;
      clear_lost <= state == LOST && next == LOST;
      cp_en      <= cp_en_next;

      // code, trim and N in use
      if (state == PRESET) begin
        nsel      <= nsel_request;
        err_range <= 1'b0;
        err_cal   <= 1'b0;
        if (band_override) held_code <= band_request;
        if (trim_override) trim      <= trim_request;
      end
      if (state == SEARCH) held_code <= search_code;
      if (state == SEARCH && search_done) err_range <= search_out_of_range;
      if (state == CALIBRATE && cal_done) begin
        trim    <= cal_trim;
        err_cal <= cal_error;
      end

      // analog controls
      case (next)
        PRESET, SETTLE: begin
          div_rst <= 1'b1;
          pre_en  <= PRECHARGE;
          reg_sel <= 1'b0;
          psel    <= 2'b00;
        end
        SEARCH: begin
          div_rst <= search_hold;
          pre_en  <= PRECHARGE;
          reg_sel <= search_vpre;
          psel    <= search_tap;
        end
        CALIBRATE: begin
          div_rst <= 1'b0;
          pre_en  <= PRECHARGE;
          reg_sel <= 1'b1;
          psel    <= cal_tap;
        end
        RELEASE: begin
          div_rst <= 1'b0;
          pre_en  <= 1'b0;
          reg_sel <= 1'b0;
          psel    <= 2'b00;
        end
        ACQUIRE, LOCKED, REACQUIRE: begin
          div_rst <= 1'b0;
          pre_en  <= 1'b0;
          reg_sel <= 1'b0;
          psel    <= 2'b00;
        end

        // parked on vlo: lost reference with the dividers held, range fault with them running
        LOST: begin
          div_rst <= 1'b1;
          pre_en  <= PRECHARGE;
          reg_sel <= 1'b1;
          psel    <= 2'b00;
        end
        FAULT: begin
          div_rst <= 1'b0;
          pre_en  <= PRECHARGE;
          reg_sel <= 1'b1;
          psel    <= 2'b00;
        end
        default: ;
      endcase
    end

endmodule
