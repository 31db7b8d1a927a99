# Controller logic

The controller is synchronous to the rising edge of clk_ref with an active-low asynchronous reset (rst_n). It reads the window, slip and phase flags directly, without synchronisers, because every flag is a level that is steady across that edge. Every control that goes to the analog blocks comes straight from a flop, so no enable can glitch when the band search hands the helper over to the sequencer. The controls therefore follow the internal state by one cycle. nsel and trim come from their own registers.

| Module | Contents |
|---|---|
| hasvel_ctrl | top, the register stage for the analog controls |
| hasvel_regs | APB registers, the BAND override and the sticky loss_of_lock |
| hasvel_seq | sequencer, helper time, hand-over, relock, band_fail |
| hasvel_bandsearch | five band trials and their preset, helper and window select |
| hasvel_lockdet | 64-cycle lock count and loss of lock |
| hasvel_drift | tracking window counts, trim steps and hold-off |

hasvel_ctrl takes its counts as parameters, with defaults HELPER_CYCLES 200, PRESET_CYCLES 25, TRIAL_CYCLES 100, LOCK_CYCLES 64, DRIFT_CYCLES 16 and HOLDOFF_CYCLES 5000.

## Start-up

While disabled every pump and switch is off (fll_en, sspd_en, dz_en and preset low), trim_fast is high and trim sits at 64. Enabling starts the band search, unless BAND was written while disabled, in which case that band is used and the search is skipped.

Each search trial sets the band, holds preset for 25 cycles and runs the helper alone for 100 cycles. The comparators are read on the 99th edge of the helper run, one edge before fll_en falls at the pin, so their decision must be ready by then. The first four trials run with wsel = 01 (centre) and decide one band bit each, MSB first, starting from band 8. win_hi (vctrl above the centre) means the band is too slow, so the bit is cleared. The fifth trial runs the chosen band with wsel = 10 (range ends) and moves to the next slower band if win_lo is set. A band moved to in this way is preset again for 25 cycles before acquisition, because the fifth trial's helper leaves the filter far below that band's operating point. band_fail is raised if that trial finds band 15 below the low end or band 0 above the high end. No lock is then attempted, and band_fail stays readable until the next start.

Acquisition runs the helper alone (fll_en) for HELPER_CYCLES cycles. At hand-over sspd_en and dz_en rise and fll_en and trim_fast fall on the same edge. The search and acquisition take 5 x 125 + 400 cycles, so sspd_en rises 1,027 cycles (20.5 us) after the enabling write, or 25 cycles later when the fifth trial moved the band.

## Lock, loss of lock and drift

The lock count starts on the first edge after sspd_en is high at the pin. locked is set on the 64th consecutive cycle in which slip, phase_hi and phase_lo are all low, so it rises 64 cycles after sspd_en. Before lock a flag only restarts the count.

A flag after lock clears locked and sets the sticky loss_of_lock bit on the same edge. With relock set the sequencer returns to the helper alone and hands over again after HELPER_CYCLES, keeping band and trim (trim_fast stays low). With relock clear the loop keeps running and the count starts again.

An nsel change while enabled clears locked on the edge that writes CTRL and restarts from the band search whatever relock says. The trim returns to 64 with trim_fast high. A BAND override that is in force is kept, because it was chosen by software.

Once locked, the drift logic steps trim up one code after 16 consecutive cycles of win_hi alone (vctrl above the window, ring too slow) and down one code after 16 of win_lo alone. Each step is followed by a hold-off of 5000 cycles (100 us) in which nothing is counted, so the fastest rate is one code per 5016 cycles. The trim saturates at 0 and 127, and trim_limit is set while a step leaves it at either end.

## Flag timing

The flags are sampled on the rising edge of clk_ref with no synchroniser, so each one must change well away from that edge. A comparator clocked by the rising edge of the reference changes its output just after the edge, which leaves only its own clock-to-output time against the hold time of the controller's flops after clock-tree insertion. We recommend clocking the window comparators, like the slip comparators, from clk_cmp, so that their outputs settle in the second half of the cycle.

## Registers

The bus is an 8-bit APB subset with no wait states (pready is tied high). A write lands on the edge that ends the access phase (psel, penable and pwrite high).

| Address | Register | Bits |
|---|---|---|
| 0x0 | CTRL | 0 enable, 2:1 nsel, 3 relock |
| 0x1 | STATUS | 0 locked, 1 loss_of_lock (write 1 to clear), 2 band_fail, 3 trim_limit, 7:4 state |
| 0x2 | BAND | 3:0 present band; a write while disabled is an override until the next disable |
| 0x3 | TRIM | 6:0 present trim code, read-only |

| state | Meaning |
|---|---|
| 0 | disabled |
| 1 | band search |
| 2 | helper alone |
| 3 | handed over, counting for lock |
| 4 | locked |
| 5 | band failure |

## Co-simulation shell

benches/cosim/hasvel_cosim.sv wraps hasvel_ctrl for d_cosim with one input vector and one output vector. d_cosim takes the node lists MSB first.

| Vector | Bits, MSB first |
|---|---|
| spice_in[6:0] | rst_n, clk, win_hi, win_lo, slip, phase_hi, phase_lo |
| spice_out[21:0] | band[3:0], trim[6:0], nsel[1:0], wsel[1:0], fll_en, sspd_en, dz_en, preset, trim_fast, locked, loss_of_lock |

After reset release it writes BAND from +band (default 8, a value outside 0 to 15 leaves the search in charge) and then CTRL with +enable (default 1) and +nsel (default 2). HELPER_CYCLES is set when the shell is compiled (`benches/cosim/build.sh N` builds build/cosim/hasvel_cosim.vvp).

benches/cosim/smoke.sp runs the shell at 50 MHz from a kit clkbuf_4 with the flags held low, and drives every output through a dac_bridge into a kit buf_2. The bridges use 10 ps (adc_bridge) and 100 ps (d_cosim output delay, dac_bridge edges) instead of the 1 ns defaults. The deck names the vvp file relative to its run folder (build/bench/smoke/tt), so it must be run by the bench runner's default folder after `benches/cosim/build.sh 4`.
