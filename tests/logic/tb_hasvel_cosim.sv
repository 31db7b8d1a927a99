// Checks the bit positions and start-up writes of the d_cosim shell.
`timescale 1ns/1ps
module tb_hasvel_cosim;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  flags = 5'b00000;
  logic [21:0] spice_out;
  int          cycle = 0;
  int          errors = 0;
  int          fll_rise = -1;
  int          sspd_rise = -1;
  int          locked_rise = -1;
  int          band_arg = 8;
  int          nsel_arg = 2;

  always #10 clk = !clk;
  always @(posedge clk) cycle <= cycle + 1;

  hasvel_cosim #(
    .HELPER_CYCLES(4)
  ) shell (
    .spice_in({rst_n, clk, flags}),
    .spice_out
  );

  wire [3:0] band      = spice_out[21:18];
  wire [6:0] trim      = spice_out[17:11];
  wire [1:0] nsel      = spice_out[10:9];
  wire [1:0] wsel      = spice_out[8:7];
  wire       fll_en    = spice_out[6];
  wire       sspd_en   = spice_out[5];
  wire       dz_en     = spice_out[4];
  wire       preset    = spice_out[3];
  wire       trim_fast = spice_out[2];
  wire       locked    = spice_out[1];
  wire       lost      = spice_out[0];

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL: %s (cycle %0d)", message, cycle);
    end
  endtask

  always @(posedge clk) begin
    #1;
    if (fll_en && fll_rise < 0) fll_rise = cycle;
    if (sspd_en && sspd_rise < 0) sspd_rise = cycle;
    if (locked && locked_rise < 0) locked_rise = cycle;
    check(shell.ctrl.band == band && shell.ctrl.trim == trim && shell.ctrl.nsel == nsel &&
          shell.ctrl.wsel == wsel && shell.ctrl.fll_en == fll_en && shell.ctrl.sspd_en == sspd_en &&
          shell.ctrl.dz_en == dz_en && shell.ctrl.preset == preset && shell.ctrl.trim_fast == trim_fast &&
          shell.ctrl.locked == locked && shell.ctrl.loss_of_lock == lost, "output vector packing");
  end

  initial begin
    void'($value$plusargs("band=%d", band_arg));
    void'($value$plusargs("nsel=%d", nsel_arg));
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (120) @(posedge clk);
    #1;
    check(fll_rise > 0 && sspd_rise - fll_rise == 4, "helper time from the HELPER_CYCLES override");
    check(locked_rise - sspd_rise == 64, "lock count");
    check(band == 4'(band_arg) && nsel == 2'(nsel_arg), "start-up writes of BAND and CTRL");
    check(!fll_en && dz_en && !trim_fast && !preset && wsel == 2'b00 && trim == 7'd64 && !lost, "controls in lock");
    flags = 5'b10110;
    #1;
    check(shell.ctrl.win_hi && !shell.ctrl.win_lo && shell.ctrl.slip && shell.ctrl.phase_hi && !shell.ctrl.phase_lo,
          "input vector order");
    flags = 5'b01001;
    #1;
    check(!shell.ctrl.win_hi && shell.ctrl.win_lo && !shell.ctrl.slip && !shell.ctrl.phase_hi && shell.ctrl.phase_lo,
          "input vector order");
    if (errors == 0)
      $display("PASS: tb_hasvel_cosim");
    else
      $display("FAILED: tb_hasvel_cosim with %0d errors", errors);
    $finish;
  end

endmodule
