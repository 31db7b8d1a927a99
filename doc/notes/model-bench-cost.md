# Block benches too long for the model

The model bench was first meant to run the block benches as they are and read their figures. At tt, one thread each, they took far longer than the 5 minutes a corner that the model is allowed:

| Bench | CPU time at tt |
|---|---|
| benches/sspd.sp (charge gain at each nsel) | 413 s |
| benches/kick.sp (kick and pull) | 393 s |
| benches/pfd.sp (dead zones) | 92 s |
| benches/div.sp (count up to 6 GHz) | stopped after 368 s |
| benches/ring.sp (one band table) | stopped after 200 s |

The cost comes from the ring running under every measurement and from bisections that each restart a transient.

## Fit

The fit (hasvel/fit.py) runs short plain decks of its own on the same cells, benches/model_*.sp, each with its parameters in params.spice (as .param and .csparam lines) and its generated sources and measures in small included files. fit.py only prepares, runs and measures:

- model_ring.sp runs the ring alone with its sampler, divider and output loads at one band and control voltage. The frequency is read over 4 whole periods after 8 ns of settling, about 2.5 s a point. The band search steps from a guessed band to the pair around each target at 0.9 V, so it runs only the bands it needs, and only those are swept over the control range.
- model_pump.sp has four detectors, one for each nsel and each behind its own hasvel_refbuf, sampling a staircase of held differential levels about the level that model_common.sp finds for the ring's held common mode. It gives the charge against the held difference and the share that arrives in later cycles. The slip flip-flops sample one tap edge at a different offset each cycle, which gives their capture instant.
- model_sample.sp runs the ring with the sampler at nsel 2, clocked through hasvel_refbuf with short reference pulses, which gives the held difference and common mode against the ring's phase (see the note on the charge gain of the detector and pump). The charge against phase error is the pump's charge at that held difference.
- model_helper.sp gives the dead zones from seven PFD cycles at fixed lags and the helper currents from two operating points. model_divider.sp gives the divider's count at one clock frequency with the four moduli side by side, from the lowest frequency up to the first that miscounts. model_filter.sp gives R, C1 and C2 from the filter's admittance at 1 kHz and 50 MHz, and model_trim.sp the DAC levels and its low-pass.
- model_kick_tune.sp finds the twin's band and frequency and the reference placement on the twin of the kick bench's circuit with the lag copy's reference buffer and sampler, and model_kick.sp runs the three copies of benches/kick.sp from 20 ns with the reference at the twin's own frequency over 14, for two kicks.

Every group runs on its own thread, and the runs are held to the jobs given. The model bench fits without the kick, because the kick moved bandwidth and peaking by under 0.1% on the parameters of the last sign-off fit at tt (2.9415 against 2.9410 MHz at -40 degC, N = 15, band 6, and 0.9992 against 1.0000 dB at 105 degC, N = 12, band 9). The calibration and logic benches keep it.

## Cost

CPU seconds of each group, read from the run folders (one run at a time on each thread, on a loaded machine), and the bench's own cpu_s. "Before" is the last whole sign-off run (schematic). "After" is `python3 benches/model.py --corner X --jobs 1` and, for the calibration, the fit as model.fit runs it (fit.measure_all with temperatures -40, 27 and 105 degC, every band and the kick, one job), all on the schematic.

| Group | Model tt before | Model tt after | Model ss before | Model ss after | Model ff before | Model ff after |
|---|---|---|---|---|---|---|
| kick | 388 | not run | 457 | not run | 642 | not run |
| divider | 212 | 141 | 185 | 125 | 247 | 214 |
| pump | 192 | 101 | 193 | 149 | 192 | 104 |
| ring | 190 | 117 | 112 | 57 | 247 | 151 |
| sampler on the ring | | 61 | | 26 | | 46 |
| helper, filter and trim | 32 | 23 | 40 | 34 | 30 | 31 |
| cpu_s | 736 | 422 | 757 | 388 | 1095 | 544 |

| Group | Calibration fit tt before | after | ss before | after | ff before | after |
|---|---|---|---|---|---|---|
| kick | 245 | 84 | stopped | 91 | 581 | 196 |
| divider | 182 | 101 | stopped | 99 | 214 | 171 |
| pump | 187 | 109 | stopped | 151 | 121 | 196 |
| ring | 298 | 253 | stopped | 200 | 380 | 329 |
| sampler on the ring | | 62 | | 49 | | 73 |
| helper, filter and trim | 29 | 32 | | 32 | 22 | 38 |
| CPU of the fit | 850 | 629 | stopped in the ring fit | 617 | 1314 | 971 |

The model bench still misses its 300 s a corner, and the calibration's fit misses its 600 s at ff (971 s) and only just meets it at tt and ss. The divider, at 20 to 40 s a frequency, is now the largest group. Its time goes into the four kit clkbuf_16 drivers and the dividers' edges, not the operating point (0.2 s). The pump's staircase takes 100 to 200 s, and a 100 ps time step instead of 35 to 40 ps would halve it but moved single cycles' charge by up to 0.03 fC at tt.

Attempts on the way, at tt on the same machine:

| Change | Run | Figure |
|---|---|---|
| Pump staircase at a 100 ps time step | pump deck alone, tt | 144 s, charges moved by up to 0.032 fC (0.011 fC rms) |
| Divider at a time step of a tenth of the clock period, two counted periods after one dropped | divider deck at 1.6 and 4.0 GHz, tt | counts unchanged, 42 s and 25 s a frequency |
| Kick from 25 ns with three kicks | model_kick.sp, tt | -0.0217 ps against -0.0386 ps of benches/kick.sp |
| Kick from 20 ns with two kicks | model_kick.sp, tt | -0.0376 ps, pull 9.7e-5 against 7.2e-5 |

The kick is resolved to some 0.01 ps by the measured crossing times, so its figures move by that much between decks, which bandwidth and peaking do not see.

## Model bench figures

| Corner | bandwidth_mhz | peaking_db | charge_gain_n14_fc_per_ps | Worst case |
|---|---|---|---|---|
| tt before | 2.94 | 1.00 | 0.0337 | |
| tt after | 1.056 | 1.404 | 0.0186 | -40 degC, N = 14, band 5 |
| ss before | 1.20 | 1.03 | 0.0243 | |
| ss after | 1.177 | 1.119 | 0.0168 | -40 degC, N = 12, band 4 |
| ff before | 2.12 | 1.19 | 0.0360 | |
| ff after | 1.109 | 1.652 | 0.0330 | 105 degC, N = 13, band 13 |

The rows (1 to 3 MHz, at most 2 dB) still pass, with little margin on bandwidth at every corner. The ring frequencies of the new fit lie within 0.2% of the old fit's at every corner, and the filter, helper, dead zones and divider top are unchanged. At ss the divider's count beyond its top now reads 0.5 where it read 0.67, because two divided periods are counted instead of three.

## Cost with the fit at the ring's held common mode

The fit now reads the pump at the ring's held common mode through the IP's reference buffer (see the note on the model fit at the ring's held common mode), which made the pump deck dearer, and three cuts pay for it:

- The divider is run up to the first frequency that miscounts, or to the first that counts right at or above the fastest ring the fit can give. That reach is the fastest band's frequency at 0.9 V, times the largest rise to the supply on a measured band's parabola, times the largest trim factor. No model cycle asks for more, so one or two frequencies are run instead of six. divider_top_ghz now prints the last frequency run (1.6 GHz at ss, where 3.2 GHz counted right), and divider_overrun is 1 when nothing miscounted.
- The pump deck's step is limited to 80 ps instead of 35 ps. Against a 35 ps run of the same deck at ss, single cycles' charge moved by up to 0.011 fC (0.0035 fC rms), the shares by 0.002, the slip capture by 8.5 ps (the sweep's step is 16 ps) and the charge gain at N = 14 by 1.4%. A 50 ps limit moved the charge gain by 3.4%, so this is the deck's numerical spread rather than a loss.
- The sampler on the ring no longer waits for the pump run's delay. The pump run now waits for the samplers at the temperatures around the corner's, so at tt, where the model bench fits -40 and 105 degC, it starts after both.

Seconds of each group, summed over its runs from the run folders (one thread a run, on a machine loaded to 5 to 11), and the bench's cpu_s. "Before" is the model bench on the previous fit, "after" the model bench with every change (schematic, with the committed hasvel_sspd in both).

| Group | ss before | ss after | tt after | ff after |
|---|---|---|---|---|
| pump | 270 | 202 | 201 | 269 |
| common-mode sweep | | 24 | 27 | 38 |
| divider | 249 (6 runs) | 100 (2 runs) | 111 (2 runs) | 228 (2 runs) |
| ring | 88 | 88 | 120 | 357 |
| sampler on the ring | 64 | 63 | 82 | 204 |
| helper | 60 | 58 | 62 | 104 |
| trim law, trim and filter | 21 | 20 | 25 | 55 |
| cpu_s | 701 | 549 | 625 | 994 |

The runs are /work/runs/h2-fit/model_ss_before, head_ss_3, head_tt_2 and head_ff_1. With the refbuf deck at 35 ps the pump took 385 s at ss (head_ss_2, cpu_s 735), 40% more than the kit-buffer deck. The ff run was made while the machine was loaded to 11 threads on 8 cores, and its ring runs took 8 s each against 3 s at ss, so its seconds are high throughout. On the detector with its input attenuator the bench took 597 s at ss (/work/runs/h2-fit/model_ss).

The calibration and loop benches were not rerun. Their fits carry the same three changes and the common-mode sweep, and they print their fit's CPU as fit_cpu_s and cpu_model_fit_s.

The model bench's rows (bandwidth, peaking and settling from a 200 ps step) do not use the dead zones, the helper currents, the divider's top count or the trim law. The helper deck, the trim law and the divider runs after the first cost some 120 s at ss. The bench still runs them, because its parameters.json is also read by the calibration bench, and a fit without them would have to carry made-up values.

## Hazards met on the way

- A divided-edge count over a window that is not a whole number of divided periods is off by one edge in three, which read as a miscount at every frequency. The window is exactly two divided periods after one dropped.
- The dividers first shared the PFD's deck and ran at 1 GHz through its 140 ns transient, which took over 10 minutes. They have their own deck.
- The pump's answer to a held step is spread over three cycles. A level read on its second cycle still carries the tail of the level before, so each level's steady charge and the three shares are solved from every cycle of the staircase together. Shares taken from the first step alone moved the levels by 25% between two otherwise equal runs, because that step comes right after the bias has started.
- At ss the bias cells take some 40 ns to start. The staircase holds zero for five cycles that are left out and holds it again at the end. The pump's slow tail at ss still leaves the zero level 0.1 fC off between two large levels, so zero takes the mean of the three smallest levels.
- The kit buffers move the sampling edge by some 250 ps between corners, so the slip flip-flops' tap sweep spans about 370 ps.
- A ring band below about 380 MHz did not fit the fixed window of 8 periods at 700 MHz (see the note on the ring fit stopping on a slow band).
- ngspice 45 does not take a differential v(a,b) in a .meas find, so the held difference is read as two voltages.
- At ss the pump staircase stopped on a time step too small at 70 ns with a 40 ps step limit. It runs at 35 ps.
- At ss the held difference on the ring strays 0.14 V from the ring's edge shape over +-1.5 V, because the sampler compresses earlier there. The law is fitted within 1 V, where it strays by under 0.1 V.
