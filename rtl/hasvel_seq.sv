// Start-up sequencer from band search through helper acquisition to hand-over.
`timescale 1ns/1ps
module hasvel_seq #(
  parameter int HELPER_CYCLES = 400
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       relock,
  input  logic       restart,
  input  logic       override_valid,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       locked,
  input  logic       lock_lost,

  output logic       search_start,
  output logic       search_run,
  output logic       fll_en,
  output logic       sspd_en,
  output logic       dz_en,
  output logic       trim_fast,
  output logic       band_fail,
  output logic [3:0] state_code
);

  localparam int COUNT_BITS = $clog2(HELPER_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    SEARCH  = 3'd1,
    ACQUIRE = 3'd2,
    TRACK   = 3'd3,
    FAIL    = 3'd4
  } state_t;

  state_t                state;
  state_t                next_state;
  logic                  cold_start;
  logic                  handed_over;       // trim filter in use since the last hand-over
  logic [COUNT_BITS-1:0] helper_count;

  // NEXT STATE
  always_comb begin
    next_state = state;
    cold_start = 1'b0;
    if (!enable) begin
      next_state = IDLE;
    end else if (restart) begin
      cold_start = 1'b1;
    end else begin
      case (state)
        IDLE:    cold_start = 1'b1;
        SEARCH:
          if (search_done && search_fail) next_state = FAIL;
          else if (search_done) next_state = ACQUIRE;
        ACQUIRE: if (helper_count == COUNT_BITS'(HELPER_CYCLES - 1)) next_state = TRACK;
        TRACK:   if (lock_lost && relock) next_state = ACQUIRE;
        FAIL:    next_state = FAIL;
        default: next_state = IDLE;
      endcase
    end
    if (cold_start && override_valid) next_state = ACQUIRE;
    else if (cold_start) next_state = SEARCH;
  end

  assign search_start = cold_start && !override_valid;
  assign search_run   = next_state == SEARCH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      helper_count <= '0;
      handed_over  <= 1'b0;
      band_fail    <= 1'b0;
    end else begin
      state <= next_state;

      if (cold_start || next_state != state)
        helper_count <= '0;
      else if (state == ACQUIRE)
        helper_count <= helper_count + 1'b1;

      if (cold_start || next_state == IDLE)
        handed_over <= 1'b0;
      else if (next_state == TRACK)
        handed_over <= 1'b1;

      // kept after a disable so it can still be read
      if (cold_start)
        band_fail <= 1'b0;
      else if (next_state == FAIL && state == SEARCH)
        band_fail <= 1'b1;
    end
  end

  // CONTROLS
  // The helper's pump is off while the detector holds the loop, because a slip can park the divided edge
  // near or past the end of the dead zone, where the pump fights the detector. The PFD and its slip flag
  // stay on.
  assign fll_en    = state == ACQUIRE;
  assign sspd_en   = state == TRACK;
  assign dz_en     = state == TRACK;
  assign trim_fast = !handed_over;

  always_comb begin
    case (state)
      IDLE:    state_code = 4'd0;
      SEARCH:  state_code = 4'd1;
      ACQUIRE: state_code = 4'd2;
      TRACK:   state_code = locked ? 4'd4 : 4'd3;
      FAIL:    state_code = 4'd5;
      default: state_code = 4'd15;
    endcase
  end

endmodule
