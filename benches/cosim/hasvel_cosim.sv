// Controller shell for ngspice d_cosim, with a start-up register driver.
`timescale 1ns/1ps
module hasvel_cosim #(
  parameter int HELPER_CYCLES = 400,
  parameter int BAND_RESET = 8          // preset band, shown from reset on
) (
  // d_cosim lists nodes MSB first:
  //   spice_in  [6] rst_n  [5] clk  [4] win_hi  [3] win_lo  [2] slip  [1] phase_hi  [0] phase_lo
  //   spice_out [21:18] band  [17:11] trim  [10:9] nsel  [8:7] wsel  [6] fll_en  [5] sspd_en
  //             [4] dz_en  [3] preset  [2] trim_fast  [1] locked  [0] loss_of_lock
  // Separate ports would be reordered by vlnggen, so everything travels in these two vectors.
  input  logic [6:0]  spice_in,
  output logic [21:0] spice_out
);

  logic       rst_n;
  logic       clk;
  logic       psel;
  logic       penable;
  logic       pwrite;
  logic [1:0] paddr;
  logic [7:0] pwdata;
  logic [7:0] prdata;
  logic       pready;
  logic [3:0] band;
  logic [6:0] trim;
  logic [1:0] nsel;
  logic [1:0] wsel;
  logic       fll_en;
  logic       sspd_en;
  logic       dz_en;
  logic       preset;
  logic       trim_fast;
  logic       locked;
  logic       loss_of_lock;

  assign rst_n = spice_in[6];
  assign clk   = spice_in[5];

  hasvel_ctrl #(
    .HELPER_CYCLES(HELPER_CYCLES),
    .BAND_RESET(4'(BAND_RESET))
  ) ctrl (
    .clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .win_hi(spice_in[4]), .win_lo(spice_in[3]), .slip(spice_in[2]),
    .phase_hi(spice_in[1]), .phase_lo(spice_in[0]),
    .band, .trim, .nsel, .wsel, .fll_en, .sspd_en, .dz_en, .preset, .trim_fast,
    .locked, .loss_of_lock
  );

  assign spice_out = {band, trim, nsel, wsel, fll_en, sspd_en, dz_en, preset, trim_fast, locked, loss_of_lock};

  // START-UP WRITES
  // +band=N writes BAND as an override (a value outside 0 to 15 leaves the
  // search in charge), then CTRL gets +enable and +nsel.
  integer band_arg   = 8;
  integer enable_arg = 1;
  integer nsel_arg   = 2;
  logic [2:0] step;

  initial begin
    if (!$value$plusargs("band=%d", band_arg)) band_arg = 8;
    if (!$value$plusargs("enable=%d", enable_arg)) enable_arg = 1;
    if (!$value$plusargs("nsel=%d", nsel_arg)) nsel_arg = 2;
  end

  // steps 2 and 3 write BAND, 4 and 5 write CTRL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      step <= 3'd0;
    else if (step != 3'd6)
      step <= step + 1'b1;
  end

  always_comb begin
    psel    = (step == 3'd2 || step == 3'd3) ? band_arg >= 0 && band_arg <= 15 : step == 3'd4 || step == 3'd5;
    penable = psel && (step == 3'd3 || step == 3'd5);
    pwrite  = psel;
    paddr   = step < 3'd4 ? 2'd2 : 2'd0;
    pwdata  = step < 3'd4 ? 8'(band_arg & 15) : {4'd0, 1'b0, 2'(nsel_arg & 3), enable_arg != 0};
  end

  /* verilator lint_off UNUSEDSIGNAL */
  wire [8:0] unused_bus = {prdata, pready};
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
