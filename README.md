# Hasvel

Hasvel is a sub-sampling PLL for SKY130 that makes the 600, 650, 700 or 750 MHz platform clock of a system on
chip from a 50 MHz reference, at 1.8 V (5 % either way) from -40 to 105 °C. The reference samples the ring
oscillator directly, so the main loop has no divider in its path. A frequency-locked helper (divider, PFD with a
dead zone, charge pump) pulls the loop in and then goes quiet. A slow background loop of two window comparators
and a fine ring trim keeps the detector at its operating point while temperature drifts.

```
                    +-----------+   vsp/vsn   +-----------+
 ref -> refbuf -+-->|  sampler  |------------>| slip cmps |--> phase_hi, phase_lo
        s_track |   |  + pump   |--+          +-----------+
        s_hold  |   +-----------+  |                                        +--------+
                |        ^ outp/n  v vctrl                                  |        |
                |   +---------+  +--------+   +--------------+ win_hi/lo   | logic  |
                |   |  ring   |<-| filter |-->| window cmps  |------------>| (rtl/) |
                |   | 16 bands|  +--------+   +--------------+             |        |
                |   +---------+      ^                                      |        |
                |     |  |  ^vtrim   | up/dn                                |        |
                |     |  |  +--------------- trim DAC <------- trim[6:0] ---|        |
                |     |  +--> div /N --> PFD (dead zone) --> helper CP      |        |
                +-------------------------^      | slip ------------------->|        |
                      +--> outbuf --> clk_out                               +--------+
```

Each block is one hand-written subcircuit in `cells/`, joined by `cells/hasvel_analog.spice`. The logic is
SystemVerilog in `rtl/` with `hasvel_ctrl` as its top. The measurements are Python in `hasvel/`, and the benches
are in `benches/`. Design notes, one for each block and one for each failure met on the way, are in
`doc/notes/`, and the review of the plan with the test that covers each finding is `doc/design_review.rst`.

## Results

Every figure below comes from the schematic (transistors, junction areas and estimated wire loads) unless
marked as the model's. No layout exists yet, so nothing here comes from an extracted layout. Corners are the
specification's: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high passives) and ff (1.89 V, -40 °C, low passives).
The rows still open are listed with their reasons in `signoff/pending`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Ring range over 16 bands, vctrl 0.5 to 1.3 V, trim mid, -40 / 105 °C at tt | 386.9 to 1269.3 / 387.0 to 1231.0 MHz | 600 to 750 covered | `make check` (whole sign-off run of commit 96c68ff), vco bench | schematic |
| Ring range at ss / ff, both temperature ends | 269.3 to 970.3 / 527.5 to 1638.8 MHz | 600 to 750 covered | `make check` (whole sign-off run of commit 96c68ff), vco bench | schematic |
| Least overlap of adjacent bands, tt / ss / ff | 43.6 / 38.9 / 49.9 % | 20 % | same | schematic |
| Ring at band 6, vctrl 0.9 V, tt | 702.2 MHz | | `benches/ring.sp` | schematic |
| K_vco at 700 MHz, tt | 163 MHz/V (23.2 %/V) | | `benches/ring.sp` | schematic |
| Span over vctrl 0.5 to 1.3 V, bands 0 / 5 / 10 / 15, tt | 16.0 / 18.0 / 17.7 / 17.4 % | 15 % | `benches/ring.sp` | schematic |
| Trim step at mid code, trim range, tt | 0.5 %, -28.9 to +28.8 % | 0.5 %, +-32 % | `benches/ring.sp` | schematic |
| Sampler kick on the ring and share of the error it pulls in, tt / ss / ff | 0 / 0.14 / 0.004 mrad, 0 / 0 / 0.00001 | 20 mrad, 0.05 | `make check` (whole sign-off run of commit 96c68ff), kick bench | schematic |
| Slip trip, least over N = 12 and 15 and sign, tt / ss / ff | 206 / 184.1 / 229.1 ps, at most 0.86 of a quarter period | at least 90 ps, below a quarter | `make check` (whole sign-off run of commit 96c68ff), slip bench | schematic |
| Helper dead zone, tt / ss / ff | 1.71 / 1.63 / 1.25 ns | 1.2 to 1.8 ns | `make check` (whole sign-off run of commit 96c68ff), pfd bench | schematic |
| Detector static error at the worse end of the control range, tt / ss / ff | -6.9 / -12.6 / +3.3 ps | +-40 ps | `make check` (whole sign-off run of commit 96c68ff), detector bench | schematic |
| Detector charge gain at N = 14, tt / ss / ff | 0.0170 / 0.0096 / 0.0298 fC/ps | | same | schematic |
| Reference spur, tt / ss / ff | -73.5 / -79.6 / -73.1 dBc | -35 dBc | same | schematic |
| Detector static error, 30 mismatch samples at the worst control voltage, tt | mean -4.8 ps, sigma 12.8 ps, 3 sigma -43.1 ps (missed) | +-40 ps | same, 30 samples | schematic |
| Model's charge gain at N = 14, tt / ss / ff | 0.0186 / 0.0104 / 0.0370 fC/ps (ff 24 % above the detector bench; the pump deck reads 15 to 17 % high, `doc/notes/fit-pump-levels.md`) | | `make check` (whole sign-off run of commit 96c68ff), model bench | model |
| Closed-loop bandwidth, worst over N, bands and temperature ends, tt / ss / ff | 1.44 / 1.15 / 2.98 MHz | 1 to 3 MHz | same | model |
| Closed-loop peaking, same cases, tt / ss / ff | 0.44 / 0.43 / 0.44 dB | 2 dB | same | model |
| Settling from 200 ps and 25 ppm to a 20-cycle wander under 5 ps, worst case, tt / ss / ff | 31 / 36 / 26 cycles | 40 cycles | same | model |
| Settling run: wander over the last 20 cycles, tt / ss / ff | 4.6 / 16.8 (missed) / 7.9 ps | 10 ps | `make check` (whole sign-off run of commit 96c68ff), loop bench | fitted ring and divider, other blocks schematic |
| Settling run: static error, tt / ss / ff | -18.9 / -22.4 / -7.3 ps | +-40 ps | same | fitted ring and divider, other blocks schematic |
| Settling run: ring's frequency error with vctrl at the zero node over the first three sampling edges after the hand-over, tt / ss / ff | +1.8 / +0.7 / +1.2 ppm | +-25 ppm | same | fitted ring and divider, other blocks schematic |
| Model against the settling run, tt / ss / ff | 8.9 / 7.3 / 8.8 % | 20 % | same | model and settling run |
| Ten transistor cycles: count errors, wrong signs of judged cycles against the fitted detector's null, tt / ss / ff | 0, 0 of 10 / 0, 0 of 9 / 0, 0 of 5 | 0, 0 | same | schematic |
| Supply power in lock, tt / ss / ff | 5.66 / 4.66 / 7.12 mW | 14 mW at tt | same | schematic |
| Cold lock with band search, worst over N = 12 to 15, tt / ss / ff | 21.94 / 22.44 / 21.94 us | 25 us | `make check` (whole sign-off run of commit 96c68ff), calibration bench | model and RTL |
| Peak phase error over the ramp from -40 to 105 °C and back after a cold lock at -40 °C, worst over N, tt / ss / ff | 8.6 / 49.0 / 20.1 ps | 60 ps | same | model and RTL |
| Loss-of-lock assertions and slips, and helper pulses after lock, over the ramp, tt / ss / ff | 0 and 0 at every corner | 0 | same | model and RTL |
| Trim reach, least over N and start temperature, tt / ss / ff | 11.89 / 1.81 / 6.17 | 1 | same | model and RTL |
| Logic bench around the model with the C bring-up code | 0 misses | 0 | `make check` (whole sign-off run of commit 96c68ff), logic bench | model, RTL and C |
| Unknown logic outputs after reset | 0 | 0 | same | RTL in Icarus |

A cold lock at 105 °C at ss starts below the tracking window, and the peak phase error after the trim steps that
follow passes 60 ps.

The loop was designed again in the sampled model at all three corners before any cell changed
(`doc/notes/loop-settling-redesign.md`). The detector now samples through a compensated attenuator, which
lowers its held slope to 0.37 of what it was, and its mirrors divide by 30, so the charge gain is unchanged and
the charge saturates 2.5 times higher (`doc/notes/sspd-attenuator.md`). A slightly stronger sink stack moves the
detector's null late, most at ss, where the sampler's lag is largest (`doc/notes/sspd-null-offset.md`). The
filter's resistor is 35 kOhm for a dominant proportional path, and C1 is 80 pF, with a bypass across R closed
only while the helper acquires, so that the helper charges the zero node before the hand-over
(`doc/notes/filter-redesign.md`, `doc/notes/loop-settling-redesign.md`). The helper pump is off once the
detector has the loop, while the PFD and its slip flag stay on (`doc/notes/logic-helper-off-in-tracking.md`).
The model's fit reads the pump at the held common mode of the running ring (`doc/notes/model-fit-common-mode.md`),
and the settling run hands over within 25 ppm of the target frequency (`doc/notes/loop-handover-frequency.md`)
with the zero node where the lock needs it, since the sampler's standing sink holds vctrl below that node between
the pump's pulses (`doc/notes/loop-handover-standing-drop.md`).
Each sign-off run writes every row on the committed cells to `build/signoff/hasvel/report.json`.

![Ring tuning](doc/plots/ring_tuning_tt.png)

![Settling run](doc/plots/lock_transient_tt.png)

The transistor loop uses the two-run form that the specification allows for a loop longer than 30 minutes a
corner. The settling run starts from a 200 ps phase error and runs 50 reference cycles past the hand-over, or stops once
the last 20 cycles hold within 5 ps.
The lock transient plot above is the settling run at tt of the whole sign-off run of commit 96c68ff, drawn from
its `phase_error.txt` (ten cycles before the hand-over and fifty after).
Only the ring and the divider are behavioural there: the ring is fitted at the corner to the transistor
ring (frequency and tuning gain at the operating point, trim level, differential edge rate and the phases of
its slip taps), and the divider takes the transistor divider's delay and a start count that puts its edge
inside the dead zone. The detector, pump, loop filter, reference buffer, bias, trim DAC, window and slip
comparators, helper PFD and pump and the output buffer are transistors, and the logic runs in d_cosim. Ten
reference cycles with every block on transistors then start from the settling run's end state and show the
period count, the sign of each cycle's net charge into the filter against the phase error less the null of the
detector that the loop bench fits at the corner, and the supply power.

## Use

| Command | What it does |
|---|---|
| `make run` | The loop bench at the typical corner: start point, a ten-cycle open-loop run, the settling run and ten transistor cycles. Prints its figures. `make run CORNER=ss` picks another corner. |
| `make check` | Lints and synthesises the logic, runs the tests, then `signoff run` on every configuration in `signoff/`. CI runs this. |
| `make benches` | The short block benches at one corner. |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, g++ for the C
bring-up code in `firmware/`, the SKY130 kit in `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt` (cocotb among them, for the logic and calibration benches around the sampled model in
`hasvel/model.py`), and the `signoff` command. `signoff` is the
project's sign-off: it runs the benches at the specification's corners and holds each figure to its limit. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints in full before the run.

The plots in `doc/plots/` are drawn by `python3 -m hasvel.plots lock` and `python3 -m hasvel.plots tuning`
from the files that `make run` and `python3 benches/tuning.py` leave in `build/` (`--run FOLDER` names
another run folder). The lock transient in `doc/plots/lock_transient_tt.png` is the settling run at tt of the
whole sign-off run of commit 96c68ff.
