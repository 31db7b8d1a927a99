// Top of the cocotb benches, with the analog-facing ports packed into two vectors.
`timescale 1ns/1ps
module tb_hasvel_model;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;

  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [1:0]  paddr = 2'd0;
  logic [7:0]  pwdata = 8'd0;
  logic [7:0]  prdata;
  logic        pready;

  logic [4:0]  flags = 5'd0;              // win_hi, win_lo, slip, phase_hi, phase_lo
  logic [22:0] controls;

  logic [3:0]  band;
  logic [6:0]  trim;
  logic [1:0]  nsel;
  logic [1:0]  wsel;
  logic        fll_en;
  logic        sspd_en;
  logic        dz_en;
  logic        preset;
  logic        trim_fast;
  logic        locked;
  logic        loss_of_lock;
  logic        lost_event = 1'b0;

  hasvel_ctrl ctrl (
    .clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .win_hi(flags[4]), .win_lo(flags[3]), .slip(flags[2]), .phase_hi(flags[1]), .phase_lo(flags[0]),
    .band, .trim, .nsel, .wsel, .fll_en, .sspd_en, .dz_en, .preset, .trim_fast,
    .locked, .loss_of_lock
  );

  // lock_lost is taken from inside the controller so that every assertion is counted, not only the sticky
  // bit. It is registered because it falls with locked on the edge it acts on, before the falling edge on
  // which the bench reads this vector.
  always_ff @(posedge clk) lost_event <= ctrl.lock_lost;

  assign controls = {band, trim, nsel, wsel, fll_en, sspd_en, dz_en, preset, trim_fast, locked, loss_of_lock,
                     lost_event};

endmodule
