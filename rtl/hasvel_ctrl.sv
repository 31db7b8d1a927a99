// Controller of the sub-sampling PLL, clocked by the reference.
`timescale 1ns/1ps
module hasvel_ctrl #(
  parameter int HELPER_CYCLES  = 400,
  parameter int PRESET_CYCLES  = 25,
  parameter int TRIAL_CYCLES   = 100,
  parameter int LOCK_CYCLES    = 64,
  parameter int DRIFT_CYCLES   = 16,
  parameter int HOLDOFF_CYCLES = 5000,
  parameter logic [3:0] BAND_RESET = 4'b1000
) (
  input  logic       clk,
  input  logic       rst_n,

  // APB
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [1:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // from the comparators and the PFD
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic       slip,
  input  logic       phase_hi,
  input  logic       phase_lo,

  // to the analog blocks
  output logic [3:0] band,
  output logic [6:0] trim,
  output logic [1:0] nsel,
  output logic [1:0] wsel,
  output logic       fll_en,
  output logic       sspd_en,
  output logic       dz_en,
  output logic       preset,
  output logic       trim_fast,

  output logic       locked,
  output logic       loss_of_lock
);

  logic       enable;
  logic       relock;
  logic       nsel_change;
  logic       override_valid;
  logic [3:0] override_band;
  logic       lock_lost;
  logic [3:0] state_code;

  logic       search_start;
  logic       search_run;
  logic       search_done;
  logic       search_fail;
  logic       band_fail;
  logic [3:0] search_band;
  logic       search_preset;
  logic       search_helper;
  logic [1:0] search_wsel;

  logic       seq_fll_en;
  logic       seq_sspd_en;
  logic       seq_dz_en;
  logic       seq_trim_fast;
  logic       trim_limit;

  hasvel_regs regs (
    .clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .enable, .nsel, .relock, .nsel_change, .override_valid, .override_band, .loss_of_lock,
    .locked, .lock_lost, .band_fail, .trim_limit,
    .state(state_code), .band, .trim
  );

  hasvel_seq #(
    .HELPER_CYCLES(HELPER_CYCLES)
  ) seq (
    .clk, .rst_n,
    .enable, .relock, .restart(nsel_change), .override_valid,
    .search_done, .search_fail, .locked, .lock_lost,
    .search_start, .search_run,
    .fll_en(seq_fll_en), .sspd_en(seq_sspd_en), .dz_en(seq_dz_en), .trim_fast(seq_trim_fast),
    .band_fail, .state_code
  );

  hasvel_bandsearch #(
    .PRESET_CYCLES(PRESET_CYCLES),
    .TRIAL_CYCLES(TRIAL_CYCLES),
    .BAND_RESET(BAND_RESET)
  ) bandsearch (
    .clk, .rst_n,
    .start(search_start), .run(search_run), .win_hi, .win_lo,
    .band(search_band), .preset(search_preset), .helper(search_helper), .wsel(search_wsel),
    .done(search_done), .fail(search_fail)
  );

  // The lock count runs from the first cycle the detector pump is on at the pin.
  hasvel_lockdet #(
    .LOCK_CYCLES(LOCK_CYCLES)
  ) lockdet (
    .clk, .rst_n,
    .run(sspd_en), .clear(nsel_change || !enable),
    .slip, .phase_hi, .phase_lo,
    .locked, .lock_lost
  );

  // The trim returns to mid code on the same edge as trim_fast rises at the pin.
  hasvel_drift #(
    .DRIFT_CYCLES(DRIFT_CYCLES),
    .HOLDOFF_CYCLES(HOLDOFF_CYCLES)
  ) drift (
    .clk, .rst_n,
    .hold_mid(seq_trim_fast), .run(locked), .win_hi, .win_lo,
    .trim, .trim_limit
  );

  // ANALOG CONTROL REGISTERS
  // Every control that leaves for the analog comes straight from a flop, so
  // the pump and switch enables never glitch when two sources hand over.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= BAND_RESET;
      wsel      <= 2'b00;
      fll_en    <= 1'b0;
      sspd_en   <= 1'b0;
      dz_en     <= 1'b0;
      preset    <= 1'b0;
      trim_fast <= 1'b1;
    end else begin
      band      <= override_valid ? override_band : search_band;
      wsel      <= search_wsel;
      fll_en    <= seq_fll_en || search_helper;
      sspd_en   <= seq_sspd_en;
      dz_en     <= seq_dz_en;
      preset    <= search_preset;
      trim_fast <= seq_trim_fast;
    end
  end

endmodule
