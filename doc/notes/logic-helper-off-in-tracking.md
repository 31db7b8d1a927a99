# Helper pump off while the detector holds the loop

The sequencer now drives fll_en in ACQUIRE only. At the hand-over the detector pump and the PFD's dead zone turn on and the helper's pump turns off on the same reference edge, since all three leave hasvel_ctrl from flops. The PFD keeps running with its dead zone, and its slip flag reaches the lock detector beside phase_hi and phase_lo, so a lost lock is still seen in tracking. With relock set, a loss of lock returns the sequencer to ACQUIRE, which turns the helper's pump on again for HELPER_CYCLES before the next hand-over. With relock clear the detector keeps the loop alone and the lock count starts again.

## Why

fll_en used to be high in ACQUIRE and TRACK, so the helper stayed armed behind the dead zone. A one-period slip moves the divided edge by a ring period, and at ss the dead zones are 1.52 ns (up) and 1.48 ns (down) against periods of 1.67, 1.54, 1.43 and 1.33 ns at N = 12 to 15. After a slip the divided edge therefore sits past the dead zone at N = 12 and 13, and 51 to 91 ps inside it at N = 14, where any pulse that survives the dead zone pumps 30 uA against the detector (design review, finding 21).

## Checks

| Check | Run | Result |
|---|---|---|
| controller testbench (tb_hasvel_ctrl, Icarus) | `python3 -m pytest -q tests/test_logic.py` | passes. With the old hasvel_seq.sv, 7 checks fail, among them the helper pump off at hand-over and in every tracking cycle |
| logic bench, model fitted at tt | `python3 benches/logic.py` | reset_unknowns = 0, failures = 0 of 33 checks |
| logic bench cases with the old hasvel_seq.sv, same tt fit | cocotb cases alone on the saved parameters | 3 misses: the helper pump was on in all 2,679 tracking cycles, and both slip cases saw it on after the slip |
| planted fault that clears loss_of_lock whenever the loop is locked | `python3 benches/logic.py` on a patched copy of the tree | failures = 2, loss_of_lock read clear after the relock with relock set and clear |

The logic bench checks that fll_en is low in every cycle with sspd_en high over the whole bench (2,853 such cycles), that a forced one-period slip sets loss_of_lock with relock set and clear, that with relock set fll_en rises after the loss and is low again once the loop has relocked, and that with relock clear fll_en never rises.

## Slip cases with the detector alone

The first logic bench run with the change missed two checks ("slip without relock relocks" and "loss_of_lock without relock clears on a write of 1"). The forced slip is a step of vctrl and the zero node, and its size was chosen from a 100-cycle run of the model alone. With the helper armed, that was long enough. The detector alone needs a few hundred cycles to absorb such a step, and the 4.17 mV step chosen in 100 cycles slipped four periods in the model alone, at cycles 49, 138, 238 and 358. The divided edge then sat four periods from the reference edge, the PFD flagged every cycle and, with relock clear, lock never came back.

The model run that picks the step is now 1,000 cycles long. At tt the step is 3.26 mV and slips exactly one period. The divided edge then sits 1.43 ns from the reference edge, inside the tt dead zones (1.65 and 1.62 ns), and the loop relocks without relock. Steps from 3.1 to 3.4 mV slip once, 3.5 mV twice and 8 mV 61 times (model at tt, band 6, N = 14).

Two hazards remain with the helper off:

- With relock clear, a loss of lock that slips more than one period, or one period at N = 12 and 13 at ss, leaves the divided edge past the dead zone. The PFD then flags every cycle and the loop never relocks by itself, so software must restart it.
- A slip during the lock count, before lock is declared, that parks the divided edge past the dead zone keeps the PFD flag high. lock_lost needs locked, so relock never acts and only the software's time-out ends it. The armed helper did not recover this case either (see the note on the cold lock at ss held off by the helper).

## Ramp at ss

The calibration bench was run at ss with its own fit (`benches/calibration.py --corner ss`, schematic block benches, ring tables at -40, 27 and 105 degC), and its cocotb cases were run again on the same fitted parameters with the old hasvel_seq.sv. The bench now also prints helper_pulses_after_lock, the helper pump's current segments over the ramp as the model integrates them. We also counted the PFD slip flags.

| N | ramp_error_ps | loss_of_lock | helper pulses | PFD slip flags | cold_lock_us |
|---|---|---|---|---|---|
| 12 | 34.8 | 0 | 0 | 0 | 21.94 |
| 13 | 39.8 | 0 | 0 | 0 | 21.94 |
| 14 | 86.8 | 0 | 0 | 0 | 21.94 |
| 15 | 34.2 | 0 | 0 | 0 | 21.94 |

The old sequencer gives the same figures, with no helper pulse and no PFD flag over any ramp either. trim_reach is 1.81 in both. The 86.8 ps at N = 14 therefore does not come from the helper, and drift_error stays open at ss. Its cause is a step in the model's ring curve (see the note on the ramp sawtooth at ss).
