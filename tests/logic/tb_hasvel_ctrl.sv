// Self-checking testbench of the controller around a behavioural loop.
`timescale 1ns/1ps
module tb_hasvel_ctrl;

  localparam int HELPER_CYCLES  = 200;
  localparam int PRESET_CYCLES  = 25;
  localparam int TRIAL_CYCLES   = 100;
  localparam int LOCK_CYCLES    = 64;
  localparam int DRIFT_CYCLES   = 16;
  localparam int HOLDOFF_CYCLES = 5000;
  localparam int SEARCH_CYCLES  = 5 * (PRESET_CYCLES + TRIAL_CYCLES);

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] STATUS = 2'd1;
  localparam logic [1:0] BAND   = 2'd2;
  localparam logic [1:0] TRIM   = 2'd3;

  localparam logic [3:0] ST_IDLE    = 4'd0;
  localparam logic [3:0] ST_SEARCH  = 4'd1;
  localparam logic [3:0] ST_ACQUIRE = 4'd2;
  localparam logic [3:0] ST_COUNT   = 4'd3;
  localparam logic [3:0] ST_LOCKED  = 4'd4;
  localparam logic [3:0] ST_FAIL    = 4'd5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [1:0] paddr = 2'd0;
  logic [7:0] pwdata = 8'd0;
  logic [7:0] prdata;
  logic       pready;
  wire        win_hi;
  wire        win_lo;
  logic       slip = 1'b0;
  logic       phase_hi = 1'b0;
  logic       phase_lo = 1'b0;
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

  int cycle = 0;
  int errors = 0;

  always #10 clk = !clk;
  always @(posedge clk) cycle <= cycle + 1;

  hasvel_ctrl #(
    .HELPER_CYCLES(HELPER_CYCLES)
  ) dut (
    .clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .win_hi, .win_lo, .slip, .phase_hi, .phase_lo,
    .band, .trim, .nsel, .wsel, .fll_en, .sspd_en, .dz_en, .preset, .trim_fast,
    .locked, .loss_of_lock
  );

  pll_standin loop (
    .clk, .band, .trim, .nsel, .wsel, .fll_en, .sspd_en, .preset, .win_hi, .win_lo
  );

  // EDGE LOG
  // Cycle numbers of the last change of each control. The log samples 0.5 ns
  // after the edge, ahead of the checks at 1 ns.
  int   fll_rise, fll_fall, sspd_rise, sspd_fall, dz_rise, trim_fast_fall, locked_rise, locked_fall;
  int   helper_in_track = 0;                  // cycles with both pumps enabled
  int   preset_rise;
  int   preset_cycles[$];
  int   helper_cycles[$];
  logic [3:0] trial_band[$];
  logic [1:0] trial_wsel[$];
  logic prev_fll, prev_sspd, prev_dz, prev_trim_fast, prev_locked, prev_preset;

  always @(posedge clk) begin
    #0.5;
    if (fll_en && !prev_fll) fll_rise = cycle;
    if (!fll_en && prev_fll) fll_fall = cycle;
    if (fll_en && sspd_en) helper_in_track++;
    if (sspd_en && !prev_sspd) sspd_rise = cycle;
    if (!sspd_en && prev_sspd) sspd_fall = cycle;
    if (dz_en && !prev_dz) dz_rise = cycle;
    if (!trim_fast && prev_trim_fast) trim_fast_fall = cycle;
    if (locked && !prev_locked) locked_rise = cycle;
    if (!locked && prev_locked) locked_fall = cycle;
    if (preset && !prev_preset) begin
      preset_rise = cycle;
      trial_band.push_back(band);
      trial_wsel.push_back(wsel);
    end
    if (!preset && prev_preset)
      preset_cycles.push_back(cycle - preset_rise);
    // a trial's helper run ends where the next preset starts or the search ends
    if (preset && !prev_preset && prev_fll && dut.state_code == ST_SEARCH)
      helper_cycles.push_back(cycle - fll_rise);
    prev_fll       = fll_en;
    prev_sspd      = sspd_en;
    prev_dz        = dz_en;
    prev_trim_fast = trim_fast;
    prev_locked    = locked;
    prev_preset    = preset;
  end

  // HELPERS
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL: %s (cycle %0d)", message, cycle);
    end
  endtask

  task automatic tick(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // APB transfers are driven on the falling edge, and the write lands on the
  // rising edge at the end of the access phase.
  task automatic apb_write(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    psel    = 1'b1;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [1:0] address, output logic [7:0] data);
    @(negedge clk);
    psel    = 1'b1;
    pwrite  = 1'b0;
    paddr   = address;
    penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    data = prdata;
    check(pready === 1'b1, "pready high in the access phase");
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    slip = 1'b0;
    phase_hi = 1'b0;
    phase_lo = 1'b0;
    loop.target_mhz = 0.0;
    loop.vctrl = 0.9;
    tick(3);
    rst_n = 1'b1;
    tick(2);
  endtask

  task automatic wait_state(input logic [3:0] code, input int limit, input string message);
    int waited;
    waited = 0;
    while (dut.state_code != code && waited < limit) begin
      tick(1);
      waited++;
    end
    check(dut.state_code == code, message);
  endtask

  task automatic wait_locked(input int limit, input string message);
    int waited;
    waited = 0;
    while (!locked && waited < limit) begin
      tick(1);
      waited++;
    end
    check(locked === 1'b1, message);
  endtask

  task automatic pulse_slip(input int which);
    @(negedge clk);
    case (which)
      0: slip = 1'b1;
      1: phase_hi = 1'b1;
      default: phase_lo = 1'b1;
    endcase
    @(negedge clk);
    slip = 1'b0;
    phase_hi = 1'b0;
    phase_lo = 1'b0;
  endtask

  // Band written as an override, then enabled, and run until lock.
  task automatic start_with_band(input logic [3:0] code, input logic [1:0] divide, input bit relock);
    apb_write(BAND, {4'd0, code});
    apb_write(CTRL, {4'd0, relock, divide, 1'b1});
    wait_locked(HELPER_CYCLES + LOCK_CYCLES + 10, "lock with a band override");
  endtask

  // TESTS
  task automatic test_handover();
    logic [7:0] data;
    int enabled_at;
    $display("test: hand-over");
    reset_dut();
    check(trim_fast && trim == 7'd64 && !fll_en && !sspd_en && !dz_en && !preset, "disabled outputs");
    apb_write(BAND, 8'd6);
    apb_write(CTRL, 8'b0000_0101);
    enabled_at = cycle;
    tick(HELPER_CYCLES + 10);
    check(fll_rise == enabled_at + 2, "helper starts two cycles after the enable write");
    check(sspd_rise - fll_rise == HELPER_CYCLES, "helper runs alone for HELPER_CYCLES");
    check(dz_rise == sspd_rise, "dead zone and detector pump start together");
    check(fll_fall == sspd_rise, "helper pump off at hand-over");
    check(trim_fast_fall == sspd_rise, "trim filter engaged at hand-over");
    check(!fll_en && sspd_en && dz_en && !trim_fast && !preset, "controls after hand-over");
    check(band == 4'd6 && wsel == 2'b00, "override band used without a search");
    check(preset_cycles.size() == 0, "no preset without a search");
    apb_read(BAND, data);
    check(data == 8'd6, "BAND reads the override");
    apb_write(BAND, 8'd3);
    tick(2);
    check(band == 4'd6, "BAND write ignored while enabled");
  endtask

  task automatic test_lock_count();
    logic [7:0] data;
    $display("test: lock detection");
    reset_dut();
    apb_write(BAND, 8'd6);
    apb_write(CTRL, 8'b0000_0101);
    wait_locked(HELPER_CYCLES + LOCK_CYCLES + 10, "locks");
    check(locked_rise - sspd_rise == LOCK_CYCLES,
          $sformatf("locked after 64 clean cycles (%0d)", locked_rise - sspd_rise));
    apb_read(STATUS, data);
    check(data[0] && !data[1] && data[7:4] == ST_LOCKED, "STATUS locked");

    // A slip during the count restarts it.
    reset_dut();
    apb_write(BAND, 8'd6);
    apb_write(CTRL, 8'b0000_0101);
    wait (sspd_en);
    tick(40);
    pulse_slip(0);
    wait_locked(LOCK_CYCLES + 10, "locks after a slip in the count");
    check(locked_rise - sspd_rise > LOCK_CYCLES + 40, "slip in the count restarts it");
    apb_read(STATUS, data);
    check(!data[1], "slip before lock is no loss of lock");

    // Each detector alone stops the count.
    reset_dut();
    apb_write(BAND, 8'd6);
    apb_write(CTRL, 8'b0000_0101);
    wait (sspd_en);
    tick(30);
    pulse_slip(1);
    tick(40);
    check(!locked, "phase_hi restarts the count");
    pulse_slip(2);
    tick(62);
    check(!locked, "phase_lo restarts the count");
    wait_locked(10, "locks after the phase flags clear");
  endtask

  task automatic test_loss_of_lock();
    logic [7:0] data;
    logic [6:0] trim_before;
    int lost_at;
    $display("test: loss of lock");

    // PFD slip, relock off: stays handed over and counts again.
    reset_dut();
    start_with_band(4'd6, 2'd2, 1'b0);
    tick(20);
    pulse_slip(0);
    lost_at = cycle;
    tick(1);
    check(locked_fall == lost_at && !locked, "slip after lock clears locked");
    check(loss_of_lock, "slip after lock sets loss_of_lock");
    check(sspd_en && dz_en && !fll_en && dut.state_code == ST_COUNT, "relock off keeps the detector alone");
    wait_locked(LOCK_CYCLES + 5, "locks again without relock");
    check(locked_rise - lost_at == LOCK_CYCLES, "lock count restarts after the slip");
    check(fll_fall < lost_at && !fll_en, "relock off leaves the helper pump off");
    apb_read(STATUS, data);
    check(data[1] && data[0], "loss_of_lock is sticky");
    apb_write(STATUS, 8'h02);
    apb_read(STATUS, data);
    check(!data[1] && data[0], "loss_of_lock cleared by writing 1");

    // phase_hi, relock on: back to the helper with band and trim kept.
    reset_dut();
    start_with_band(4'd6, 2'd2, 1'b1);
    tick(20);
    trim_before = trim;
    pulse_slip(1);
    lost_at = cycle;
    tick(1);
    check(loss_of_lock && !locked, "phase_hi after lock sets loss_of_lock");
    check(dut.state_code == ST_ACQUIRE, "relock restarts acquisition");
    tick(1);
    check(sspd_fall == lost_at + 1 && fll_rise == lost_at + 1 && !dz_en && fll_en,
          "relock returns to the helper alone");
    check(!trim_fast && trim == trim_before && band == 4'd6, "relock keeps band and trim");
    wait_locked(HELPER_CYCLES + LOCK_CYCLES + 10, "locks again after relock");
    check(sspd_rise - sspd_fall == HELPER_CYCLES, "relock helper time");
    check(fll_fall == sspd_rise, "helper pump off at the second hand-over");
    check(locked_rise - sspd_rise == LOCK_CYCLES, $sformatf("relock lock count (%0d)", locked_rise - sspd_rise));

    // phase_lo also counts as a slip.
    tick(5);
    pulse_slip(2);
    tick(1);
    check(!locked && dut.state_code == ST_ACQUIRE, "phase_lo after lock restarts acquisition");
  endtask

  task automatic test_drift();
    int step_at;
    logic [7:0] data;
    $display("test: drift tracking");
    reset_dut();
    start_with_band(4'd6, 2'd2, 1'b0);
    check(trim == 7'd64, "trim at mid code after lock");

    // 15 cycles above the window are not enough.
    @(negedge clk);
    force win_hi = 1'b1;
    force win_lo = 1'b0;
    repeat (DRIFT_CYCLES - 1) @(negedge clk);
    release win_hi;
    force win_hi = 1'b0;
    tick(3);
    check(trim == 7'd64, "no step after 15 cycles");

    // 16 cycles step once, then hold off.
    @(negedge clk);
    force win_hi = 1'b1;
    step_at = cycle + DRIFT_CYCLES;
    while (trim == 7'd64 && cycle < step_at + 5) tick(1);
    check(trim == 7'd65 && cycle == step_at, "trim up one code on the 16th cycle above the window");
    tick(HOLDOFF_CYCLES + DRIFT_CYCLES - 1);
    check(trim == 7'd65, "no step during the hold-off");
    tick(1);
    check(trim == 7'd66, "next step after hold-off and 16 cycles");
    apb_read(TRIM, data);
    check(data == 8'd66, "TRIM reads the present code");

    // Below the window steps down.
    @(negedge clk);
    force win_hi = 1'b0;
    force win_lo = 1'b1;
    tick(HOLDOFF_CYCLES + DRIFT_CYCLES + 2);
    check(trim == 7'd65, "trim down one code below the window");

    // Saturation at the top code.
    force win_hi = 1'b1;
    force win_lo = 1'b0;
    tick(63 * (HOLDOFF_CYCLES + DRIFT_CYCLES + 1));
    check(trim == 7'd127, "trim saturates at 127");
    apb_read(STATUS, data);
    check(data[3], "trim_limit set at the top code");
    tick(2 * (HOLDOFF_CYCLES + DRIFT_CYCLES + 1));
    check(trim == 7'd127, "trim stays at 127");
    force win_hi = 1'b0;
    force win_lo = 1'b1;
    tick(HOLDOFF_CYCLES + DRIFT_CYCLES + 2);
    check(trim == 7'd126 && !dut.trim_limit, "trim_limit clears off the end");
    release win_hi;
    release win_lo;

    // A disable returns the trim to mid code with the filter bypassed.
    apb_write(CTRL, 8'd0);
    tick(3);
    check(trim == 7'd64 && trim_fast && !fll_en && !sspd_en && !dz_en && !locked, "disable returns to idle");
  endtask

  task automatic test_nsel_change();
    int write_at;
    logic [7:0] data;
    $display("test: nsel change while locked");
    reset_dut();
    apb_write(CTRL, 8'b0000_0001);              // N = 12, searched
    wait_locked(SEARCH_CYCLES + HELPER_CYCLES + LOCK_CYCLES + 20, "locks at nsel 0");
    check(nsel == 2'd0, "nsel 0");
    tick(10);

    @(negedge clk);
    psel    = 1'b1;
    pwrite  = 1'b1;
    paddr   = CTRL;
    pwdata  = 8'b0000_0111;                       // enable, nsel 3, relock off
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    check(locked && nsel == 2'd0, "locked at nsel 0 before the write edge");
    write_at = cycle + 1;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    check(nsel == 2'd3, "nsel 3 after the write edge");
    check(!locked && locked_fall == write_at, "locked clears on the same edge as nsel");
    check(dut.state_code == ST_SEARCH, "search restarts whatever relock says");
    tick(1);
    check(preset && band == 4'd8 && wsel == 2'b01 && !sspd_en && !dz_en && !fll_en && trim_fast,
          "first trial starts after the nsel change");
    check(trim == 7'd64, "trim back at mid code");
    apb_read(STATUS, data);
    check(!data[1], "nsel change is not a loss of lock");
    wait_locked(SEARCH_CYCLES + HELPER_CYCLES + LOCK_CYCLES + 20, "locks at nsel 3");
  endtask

  task automatic search_case(input real target, input logic [3:0] expect_band, input bit expect_fail,
                             input bit expect_moved, input string name);
    logic [7:0] data;
    int started;
    int trials;
    int search_cycles;
    $display("test: band search, %s", name);
    reset_dut();
    loop.target_mhz = target;
    preset_cycles.delete();
    helper_cycles.delete();
    trial_band.delete();
    trial_wsel.delete();
    // a band moved by the fifth trial gets a preset of its own before acquisition
    trials = expect_moved ? 6 : 5;
    search_cycles = SEARCH_CYCLES + (expect_moved ? PRESET_CYCLES : 0);
    apb_write(CTRL, 8'b0000_0101);
    started = cycle;
    tick(2);
    check(dut.state_code == ST_SEARCH && preset, "search starts");
    tick(search_cycles + 5);
    check(preset_cycles.size() == trials, $sformatf("%0d presets", trials));
    foreach (preset_cycles[i]) check(preset_cycles[i] == PRESET_CYCLES, "preset lasts 25 cycles");
    foreach (helper_cycles[i]) check(helper_cycles[i] == TRIAL_CYCLES, "trial helper lasts 100 cycles");
    check(helper_cycles.size() == trials - 1, "a helper run between presets");
    check(trial_band.size() == trials && trial_band[0] == 4'd8, "first trial at band 8");
    if (expect_moved)
      check(trial_band[5] == trial_band[4] + 4'd1, "last preset on the next slower band");
    foreach (trial_wsel[i]) check(trial_wsel[i] == (i < 4 ? 2'b01 : 2'b10), "trial window select");
    if (expect_fail) begin
      check(dut.state_code == ST_FAIL, "band failure state");
      check(!fll_en && !sspd_en && !dz_en && !preset && trim_fast, "no lock attempted after a band failure");
      apb_read(STATUS, data);
      check(data[2] && !data[0] && data[7:4] == ST_FAIL, "STATUS band_fail");
      tick(HELPER_CYCLES + LOCK_CYCLES);
      check(!locked && !sspd_en, "still no lock");
    end else begin
      check(band == expect_band, $sformatf("band %0d chosen (got %0d)", expect_band, band));
      wait_locked(HELPER_CYCLES + LOCK_CYCLES + 10, "locks on the chosen band");
      check(sspd_rise - started == search_cycles + HELPER_CYCLES + 2, "search, helper and hand-over timing");
      apb_read(STATUS, data);
      check(!data[2] && data[0], "STATUS locked without band_fail");
      apb_read(BAND, data);
      check(data[3:0] == expect_band, "BAND reads the chosen band");
    end
  endtask

  task automatic test_band_search();
    logic [7:0] data;
    real top;
    top = 1150.0 * (0.92 ** 7);
    // Band 7 ends at 0.70 V and band 8 at 1.07 V, both outside the window.
    search_case(0.955 * top, 4'd7, 1'b0, 1'b0, "target between two bands' windows");
    check(loop.vctrl < 0.75, "vctrl below the window on the chosen band");
    tick(3 * (HOLDOFF_CYCLES + DRIFT_CYCLES + 1));
    check(trim < 7'd64 && loop.vctrl > 0.75 && loop.vctrl < 1.05, "trim brings vctrl into the window");
    // Band 7 ends below 0.55 V, so the fifth trial moves to band 8.
    search_case(0.9215 * top, 4'd8, 1'b0, 1'b1, "fifth trial moves one band slower");
    search_case(1400.0, 4'd0, 1'b1, 1'b0, "target above band 0");
    search_case(250.0, 4'd15, 1'b1, 1'b0, "target below band 15");
    // band_fail stays readable after a disable, and the next start clears it.
    loop.target_mhz = 0.0;
    apb_write(CTRL, 8'b0000_0000);
    tick(2);
    apb_read(STATUS, data);
    check(data[2] && data[7:4] == ST_IDLE, "band_fail kept after a disable");
    apb_write(BAND, 8'd6);
    apb_write(CTRL, 8'b0000_0101);
    tick(2);
    apb_read(STATUS, data);
    check(!data[2], "band_fail cleared by an override start");
    apb_write(CTRL, 8'b0000_0000);
    apb_write(CTRL, 8'b0000_0101);
    wait_locked(SEARCH_CYCLES + HELPER_CYCLES + LOCK_CYCLES + 20, "locks at N = 14 after a failure");
  endtask

  task automatic test_registers();
    logic [7:0] data;
    $display("test: registers");
    reset_dut();
    apb_write(CTRL, 8'b0000_1110);
    apb_read(CTRL, data);
    check(data == 8'b0000_1110, "CTRL reads back");
    check(nsel == 2'd3 && dut.state_code == ST_IDLE && !fll_en, "nsel written while disabled");
    apb_write(TRIM, 8'd5);
    apb_read(TRIM, data);
    check(data == 8'd64, "TRIM is read-only");
    apb_write(BAND, 8'd11);
    apb_write(CTRL, 8'b0000_0000);
    tick(2);
    check(band == 4'd11, "override applies while disabled");
    apb_write(CTRL, 8'b0000_0001);
    tick(1);
    check(dut.state_code == ST_ACQUIRE, "override start skips the search");
    apb_write(CTRL, 8'b0000_0011);
    check(dut.state_code == ST_ACQUIRE && dut.seq.helper_count == 0 && nsel == 2'd1, "nsel restart keeps the override");
    tick(1);
    check(band == 4'd11 && !preset && fll_en, "override band kept after an nsel restart");
    apb_write(CTRL, 8'b0000_0000);
    apb_write(CTRL, 8'b0000_0001);
    tick(3);
    check(dut.state_code == ST_SEARCH, "a disable ends the override");
  endtask

  initial begin
    prev_fll = 1'b0;
    prev_sspd = 1'b0;
    prev_dz = 1'b0;
    prev_trim_fast = 1'b1;
    prev_locked = 1'b0;
    prev_preset = 1'b0;
    test_handover();
    test_lock_count();
    test_loss_of_lock();
    test_nsel_change();
    test_band_search();
    test_registers();
    test_drift();
    check(helper_in_track == 0, $sformatf("helper pump off throughout tracking (%0d cycles on)", helper_in_track));
    if (errors == 0)
      $display("PASS: tb_hasvel_ctrl");
    else
      $display("FAILED: tb_hasvel_ctrl with %0d errors", errors);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL: testbench timed out");
    $finish;
  end

endmodule
