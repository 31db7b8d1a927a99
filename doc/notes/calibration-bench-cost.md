# Cost of the cocotb benches around the model

The calibration bench's cocotb part spends nearly all its time in the four 500,000-cycle ramps, so its cost is the cost of one reference cycle. Under cProfile, before the change below, the model's cycle took about half of the Python time. The rest went to cocotb itself: the clock ran as a Python task with two wake-ups a cycle, and ClockCycles woke the waiting coroutine on every rising edge, so the ramps cost four coroutine wake-ups a cycle against the one the plant needs. The logic bench's cocotb part costs only about 15 s of one thread. The rest of that bench is the model fit.

## Changes

- The reference clock runs in the simulator (cocotb's GPI clock) instead of a Python task.
- The bench waits for a count of cycles with one timer to just before the last rising edge and then that edge (`clock_cycles` in tests/logic/harness.py), instead of ClockCycles. It returns on the same edge as ClockCycles from any point of the cycle, including a timer that lands on a rising edge's time before the edge, which a cocotb test in tests/test_logic.py checks against ClockCycles itself.
- The plant writes the flags only when they change.
- In the model, a divided crossing that falls after the cycle's end takes the integral of vctrl from the total that the filter run already gave, plus the end value held beyond it. This is the same arithmetic that area_until did again for each such crossing and pass. Each ring curve keeps its last point, because a cycle's end and the next cycle's start read the ring at the same vctrl, and the trim voltage of each code is kept once interpolated.
- The logic bench's bisection for the one-period slip stops counting once a trial step has slipped as many periods as it asks about. The final count of the chosen step still runs all 1,000 cycles. The logic bench takes `--parameters`, as the calibration bench does.

With the model at about 75 % of the time, the cocotb overhead left is mostly the read of the controls vector (about 7 %) and the helper probe (about 3 %).

## Before and after

Both columns use the same saved parameters (fitted at tt and ss with the current filter of R 35 kOhm, C1 40 pF), with no fit run, and the machine had 10 to 13 other runs going. Every figure that the benches print, the cocotb log (including simulation times) and the results file are identical before and after at both corners.

| Run | Before | After |
|---|---|---|
| `python3 benches/calibration.py --corner tt --parameters ...`, cocotb part | 640 s | 368 s |
| `python3 benches/calibration.py --corner ss --parameters ...`, cocotb part | 649 s | 379 s |
| logic bench around the model at tt, cocotb part | 14.8 s | 8.3 s (with the reset test) |

The model's cycle alone went from about 120 to about 95 µs in lock with the temperature moving, measured over 20,000 cycles. We compared the per-cycle observations and states of the old and new model over 25,600 cycles at tt and ss (helper on and off, preset, trim moving, N changed and ring offsets up to 40 %), and they are identical bit for bit.
