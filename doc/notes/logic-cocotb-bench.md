# Logic and calibration benches around the model

Both benches run the RTL in Icarus under cocotb, with the sampled model of hasvel/model.py as the analog loop and the C bring-up code driving the APB bus. tests/logic/tb_hasvel_model.sv packs the controller's analog-facing outputs into one 23-bit vector and takes the five flags as one 5-bit vector, so the bench makes one read and one write a reference cycle.

The model is stepped once a cycle on the falling reference edge (tests/logic/harness.py). It reads the controls that the rising edge set and writes win_hi, win_lo, slip, phase_hi and phase_lo, which then stay steady across the next rising edge as the analog flags do. A cycle counts as a slip when the model reports other than N ring periods between the crossings nearest its two sampling edges. The C code runs in a worker thread, and each of its register accesses and delays is handed to a cocotb coroutine (cocotb's bridge and resume), so the simulation never runs while the C code does.

Each bench fits the model itself (hasvel/fit.py) at its corner, pickles the parameters into its run folder and reads them back in the simulator. The logic bench fits at tt with the corner's own temperature. The calibration bench fits the ring at -40, 27 and 105 degC.

## Logic bench cases

| Case | Passes when |
|---|---|
| every N | the C code returns OK for N = 12 to 15 from reset, and the next 200 cycles stay locked with N periods each, at N times 50 MHz |
| uncovered target | with the ring moved off its tables until the target lies 20% beyond band 0 at the top of the range (N = 15) or band 15 at the bottom (N = 12), the C code returns the band error, STATUS shows band_fail in state 5, and sspd_en never rises |
| target between windows | with the ring moved off its tables until the target sits at the centre of a gap between the tracking windows of two adjacent bands (at least half the widest gap, with the least offset), the loop locks in one of them |
| nsel change | after lock at N = 12, the C code writes N = 15 without reset and the loop relocks at 750 MHz |
| forced slip | in lock at N = 14, vctrl and the filter's zero node are moved by the step that makes the tracking loop slip exactly one period (found by bisection on the model alone), loss_of_lock is set, the loop locks again, loss_of_lock stays set until written, and the helper runs again only with relock set |

The bench prints every missed check by name and `failures` as their count. A case that crashes counts as a failure and the bench exits non-zero.

## Calibration figures

cold_lock_us is taken for every N from reset at -40, 27 and 105 degC, with 250 cycles traced after the C code reports lock so that a late exit from ±50 ps is seen. A ramp follows the cold start at -40 degC for every N and runs exactly 500,000 reference cycles. trim_reach uses the band that each cold start at -40 and 105 degC chose and the ring at the other end, at 0.9 V, with the trim at codes 0, 64 and 127. A need below one trim step (0.5%) is taken as one step. The arithmetic is in hasvel/calibration.py.
