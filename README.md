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
marked otherwise. No layout exists yet, and the sampled loop model is not built yet, so nothing here comes
from an extracted layout or from the model. Corners are the specification's: tt (1.8 V, 27 °C), ss (1.71 V,
105 °C, high passives) and ff (1.89 V, -40 °C, low passives).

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
| Sampler kick on the ring, tt / ss / ff | 0.03 / 0.14 / below 0.06 mrad a cycle | 20 mrad | `benches/kick.sp` | schematic |
| Share of the phase error pulled in by the sampler alone, tt / ss / ff | 8e-5 / 9e-5 / below 2e-4 | 0.05 | `benches/kick.sp` | schematic |
| Detector charge gain at N = 12 / 13 / 14 / 15, tt | 0.0267 / 0.0253 / 0.0238 / 0.0227 fC/ps | | `benches/sspd.sp` | schematic |
| Detector static error, tt | -21.4 ps | | `benches/sspd.sp` | schematic |
| Dead zone of the helper PFD, up / dn, tt / ss / ff | 1.75 / 1.71, 1.67 / 1.63, 1.28 / 1.25 ns | 1.2 to 1.8 ns | `benches/pfd.sp` | schematic |
| Slip trip points, tt, N = 15 / N = 12 (lag, lead) | 126 / 258, 201 / 311 ps | 90 ps to T/4 | `benches/slip.sp` | schematic |
| Unknown logic outputs after reset | 0 | 0 | `benches/logic.py` | RTL in Icarus |

| Detector bench on the ring, tt: static error at the worse end of the control range, spur, kick | -25.4 ps, -70.1 dBc, 1.26 mrad | +-40 ps, -35 dBc | `signoff sim signoff/hasvel.toml detector --corner tt` | schematic |
| Detector static error, 3 sigma of 30 mismatch samples, tt | -41.4 ps (mean -25.1, sigma 5.4) | +-40 ps | same, 30 samples | schematic |
| Detector static error, sampler and pump alone, tt / ss / ff | -24.6 / -42.2 / -8.6 ps | +-40 ps | `signoff run signoff/hasvel_sspd.toml` | schematic |
| Slip trip points, ss and ff, least / largest over T/4 | 117.5 ps, 0.69 / 200.3 ps, 0.84 | 90 ps, 1 | `benches/slip.sp` | schematic |
| Settling run, 60 cycles past the hand-over, tt: start phase, wander over the last 20 cycles, static error, slips | +187 ps, 14.4 ps, -52.2 ps, 0 | 10 ps, +-40 ps | `python3 benches/loop.py --corner tt` | fitted ring and divider, other blocks schematic |
| Ten transistor cycles after that run, tt: cycles with other than 14 periods, wrong signs, supply power | 0 of 10, 0 of 9 judged, 5.62 mW | 0, 0, 14 mW | same | schematic |

The 60-cycle settling run above was made while the ring's sampler buffers were being sized, so its
start point and its ten transistor cycles saw different versions of the ring (the transistor ring ran at
708 MHz against 700 MHz fitted, and its phase walked from -52 to -506 ps). A settling run of 100 cycles
past the hand-over, on the blocks as committed, was made by the loop bench under `signoff run` in a CI run
(its `phase_error.txt`, read after the bench's 75-minute limit of that configuration stopped its ten
transistor cycles). Over its last 20 cycles the phase error stayed between -30.8 and -28.1 ps (wander 2.7
ps, mean -29.6 ps, no slip), and over cycles 61 to 80 past the hand-over between -33.1 and -29.9 ps. The
bench now ends the settling run 80 cycles past the hand-over (`doc/notes/loop-settling-slow-tail.md`) and
has a 110-minute limit.

![Ring tuning](doc/plots/ring_tuning_tt.png)

![Settling run](doc/plots/lock_transient_tt.png)

The transistor loop uses the two-run form that the specification allows for a loop longer than 30 minutes a
corner. The settling run starts from a 200 ps phase error and runs 80 reference cycles past the hand-over.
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

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, the SKY130 kit in
`$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the
project's sign-off: it runs the benches at the specification's corners and holds each figure to its limit. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints in full before the run.

The plots in `doc/plots/` are drawn by `python3 -m hasvel.plots lock` and `python3 -m hasvel.plots tuning`
from the files that `make run` and `python3 benches/tuning.py` leave in `build/` (`--run FOLDER` names
another run folder). The lock transient in `doc/plots/lock_transient_tt.png` is the 60-cycle settling run of
the table above.
