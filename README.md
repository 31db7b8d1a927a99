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
| Ring range over 16 bands, vctrl 0.5 to 1.3 V, trim mid, -40 / 105 °C at tt | 386.9 to 1267.9 / 385.2 to 1219.6 MHz | 600 to 750 covered | `signoff sim signoff/hasvel.toml vco --corner tt` | schematic |
| Ring range at ss / ff, both temperature ends | 269.3 to 970.3 / 527.5 to 1638.8 MHz | 600 to 750 covered | same, `--corner ss` and `--corner ff` | schematic |
| Least overlap of adjacent bands, tt / ss / ff | 44.3 / 38.9 / 49.9 % | 20 % | same | schematic |
| Ring at band 6, vctrl 0.9 V, tt | 702.2 MHz | | `benches/ring.sp` | schematic |
| K_vco at 700 MHz, tt | 163 MHz/V (23.2 %/V) | | `benches/ring.sp` | schematic |
| Span over vctrl 0.5 to 1.3 V, bands 0 / 5 / 10 / 15, tt | 16.0 / 18.0 / 17.7 / 17.4 % | 15 % | `benches/ring.sp` | schematic |
| Trim step at mid code, trim range, tt | 0.5 %, -28.9 to +28.8 % | 0.5 %, +-32 % | `benches/ring.sp` | schematic |
| Ring power with taps, sampler buffers and tuning bias, tt | 4.40 mW | | `benches/ring.sp` | schematic |
| Sampler kick on the ring and share of the error it pulls in, worst of tt / ss / ff | 0.185 mrad, 1.1e-4 | 20 mrad, 0.05 | `make check` (whole sign-off run of commit d6735d0), kick bench | schematic |
| Detector static error at the worse end of the control range, tt / ss / ff | -13.4 / -31.4 / -0.6 ps | +-40 ps | `make check` (whole sign-off run of commit d6735d0), detector bench | schematic |
| Detector charge gain at N = 14, tt / ss / ff | 0.0177 / 0.0106 / 0.0317 fC/ps | | same | schematic |
| Reference spur, worst over corners | -75.2 dBc (tt) | -35 dBc | same | schematic |
| Detector static error, 30 mismatch samples, tt | 3 sigma -36.95 ps | +-40 ps | same, 30 samples | schematic |
| Dead zone of the helper PFD, up / dn, tt / ss / ff | 1.75 / 1.71, 1.67 / 1.63, 1.28 / 1.25 ns | 1.2 to 1.8 ns | `make check` (whole sign-off run of commit d6735d0), pfd bench | schematic |
| Slip trip points, least / largest over T/4, worst over corners | 149 ps (ss), 0.74 (ss) | 90 ps, 1 | `make check` (whole sign-off run of commit d6735d0), slip bench | schematic |
| Closed-loop bandwidth, worst over N, bands and temperature ends, tt / ss / ff | 1.06 / 1.18 / 1.11 MHz | 1 to 3 MHz | `make check` (whole sign-off run of commit d6735d0), model bench | model |
| Closed-loop peaking, same cases, tt / ss / ff | 1.40 / 1.12 / 1.65 dB | 2 dB | same | model |
| Model's charge gain at N = 14, tt / ss / ff | 0.0186 / 0.0168 / 0.0330 fC/ps | | same | model |
| Settling run, 80 cycles past the hand-over, tt / ss / ff: wander over the last 20 cycles | 7.5 / 40.9 / 35.5 ps | 10 ps | tt and ff: `make check` (whole sign-off run of commit d6735d0), loop bench; ss: `signoff sim signoff/hasvel.toml loop --corner ss` on commit bcc1ce1 | fitted ring and divider, other blocks schematic |
| Same runs: static error | -34.5 / -26.9 / -76.9 ps | +-40 ps | same | same |
| Ten transistor cycles after those runs: count errors, wrong signs (of 10 judged) | 0, 0 / 0, 0 / 0, 0 | 0, 0 | same | schematic |
| Supply power in the ten transistor cycles, tt | 5.33 mW | 14 mW | same | schematic |
| Model against the settling run: largest difference in percent of the start error, tt / ss / ff | 65.6 / 14.6 / 59.9 % | 20 % | same, model fitted beside the settling run | model against fitted ring and divider with schematic blocks |
| Cold lock with band search, worst over N = 12 to 15, tt / ss / ff | 21.94 / 21.94 / 21.94 us | 25 us | `make check` (whole sign-off run of commit d6735d0), calibration bench | model and RTL |
| Peak phase error over the temperature ramp, worst over N, tt / ss / ff | 18.7 / 86.8 / 10.6 ps | 60 ps | same | model and RTL |
| Loss-of-lock assertions and slips over the ramp, tt / ss / ff | 0 / 0 / 0 | 0 | same | model and RTL |
| Trim reach, least over N and start temperature, tt / ss / ff | 11.89 / 1.81 / 6.17 | 1 | same | model and RTL |
| Logic bench around the model with the C bring-up code | 0 misses | 0 | `make check` (whole sign-off run of commit d6735d0), logic bench | model, RTL and C |
| Unknown logic outputs after reset | 0 | 0 | `benches/logic.py` | RTL in Icarus |

The model's fit now samples the running ring with the real sampler and reads the pump against the held
difference, and its charge gain agrees with the detector bench within 5 % at tt and ff
(`doc/notes/detector-charge-gain.md`). The loop's bandwidth is therefore about 1.1 MHz at every corner rather
than the 1.7 MHz planned. The detector's charge saturates well below its gain near the null, so the transistor
loop slews from its 200 ps start at ss and ff and has not settled after 80 cycles. The ten transistor
cycles now start from the detector's, pump's, PFD's and filter's state at the end of the settling run and
correct with the right sign in every judged cycle at every corner. The helper now runs for 400
reference cycles before the hand-over, because at ss 200 cycles left the divided edge far enough out that the
detector slipped a period (`doc/notes/calibration-ss-dead-zone.md`). Each sign-off run writes every row on the
committed cells to `build/signoff/hasvel/report.json`.

![Ring tuning](doc/plots/ring_tuning_tt.png)

![Settling run](doc/plots/lock_transient_tt.png)

The transistor loop uses the two-run form that the specification allows for a loop longer than 30 minutes a
corner. The settling run starts from a 200 ps phase error and runs 80 reference cycles past the hand-over.
The lock transient plot above is the 60-cycle settling run at tt on the cells before the detector's rework.
Only the ring and the divider are behavioural there: the ring is fitted at the corner to the transistor
ring (frequency and tuning gain at the operating point, trim level, differential edge rate and the phases of
its slip taps), and the divider takes the transistor divider's delay and a start count that puts its edge
inside the dead zone. The detector, pump, loop filter, reference buffer, bias, trim DAC, window and slip
comparators, helper PFD and pump and the output buffer are transistors, and the logic runs in d_cosim. Ten
reference cycles with every block on transistors then start from the settling run's end state and show the
period count, the sign of each cycle's net charge into the filter against the phase error less the static
error, and the supply power.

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
another run folder). The lock transient in `doc/plots/lock_transient_tt.png` is the 60-cycle settling run of
the table above.
