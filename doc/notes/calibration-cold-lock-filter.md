# Cold lock with the 35 kOhm, 80 pF loop filter

The helper acquires through the same filter as the detector. While it runs, the ring's frequency is held by the helper's fast proportional path, and the voltage the band needs builds up on C1 only as fast as R times C1 allows. Whatever C1 still lacks at the hand-over stands across R as the helper's pulses, and it vanishes with them, so the detector takes over a ring that is off frequency by that much. The redesigned filter (35 kOhm, 80 pF, 1.2 pF) made R times C1 2.8 times longer, and at ss most cold starts in the calibration bench timed out.

## Cause

We traced N = 13 from -40 degC at ss cycle by cycle (calibration bench cases on the model with the RTL, ss parameters of the model fit with R = 40.2 kOhm and C1 = 89.6 pF).

- The fifth band trial ran band 2, found vctrl below the low end and moved to band 3. Acquisition then started from the filter that band 2's helper had left, with the zero node at 0.686 V and vctrl at 0.467 V. Band 3 needs 0.905 V at -40 degC.
- The helper brought the ring near 650 MHz within some 30 cycles, but the zero node rose only as (0.905 V less zero) / (R C1), with R C1 = 3.6 us or 180 cycles. At the hand-over, 400 cycles later, it stood at 0.881 V, 23.7 mV short.
- With the helper off, vctrl fell to the zero node and the ring ran at 646.3 MHz, 0.57 % slow. The phase moved some 110 ps a cycle, the detector's charge (saturated at -0.63 and +0.73 fC) alternated in sign, and the zero node rose only 1.5 mV in the next 2,500 cycles, with 178 slips.
- After the first slip the divided edge sat a ring period (1.54 ns) from the reference edge, past both dead zones (1.52 and 1.48 ns). The PFD then flagged every cycle, the lock count never finished, and, since lock_lost needs locked, relock never acted. Only the C code's time-out ended the start. This is the hazard listed in the note "Helper pump off while the detector holds the loop".

The same happens without a moved band. The operating points at ss lie between 0.566 and 0.905 V, against a preset of 0.855 V, and the helper has 500 cycles after the last preset (the fifth trial's 100 and acquisition's 400). The residual at the hand-over is close to the start error times exp(-500 / 180), so a start 290 mV away leaves 16 mV. The old filter (28.7 kOhm and 44.8 pF at ss, 64 cycles) left 0.1 mV from the same start.

| N | From | Band | Fifth trial moved the band | Zero node at acquisition (V) | Operating point (V) | Short at hand-over (mV) | Slips after | Result |
|---|---|---|---|---|---|---|---|---|
| 12 | -40 | 3 | no | 0.724 | 0.566 | -16.5 | 120 | time-out |
| 13 | -40 | 3 | yes | 0.686 | 0.905 | 23.7 | 178 | time-out |
| 14 | -40 | 2 | no | 0.823 | 0.797 | -2.7 | 1 | lock |
| 15 | -40 | 1 | no | 0.745 | 0.635 | -11.4 | 99 | time-out |
| 12 | 27 | 4 | no | 0.857 | 0.858 | 0.1 | 0 | lock |
| 13 | 27 | 3 | no | 0.823 | 0.792 | -3.3 | 3 | time-out |
| 14 | 27 | 2 | no | 0.794 | 0.709 | -8.9 | 73 | time-out |
| 15 | 27 | 1 | no | 0.729 | 0.574 | -16.1 | 149 | time-out |
| 12 | 105 | 4 | no | 0.799 | 0.716 | -8.6 | 61 | time-out |
| 13 | 105 | 3 | no | 0.742 | 0.631 | -11.7 | 101 | time-out |
| 14 | 105 | 2 | no | 0.722 | 0.571 | -15.8 | 134 | time-out |
| 15 | 105 | 2 | no | 0.854 | 0.853 | -0.05 | 0 | lock |

The zero node at acquisition is read 400 cycles before the hand-over. The detector alone, started from lock with both filter nodes moved together (band 3, N = 13, -40 degC), locks from 1 mV at three of four start phases and slips from 3 mV at every one. In the sequence, where the helper leaves the phase near the null, up to 2.4 mV locked without a slip and 3.2 mV slipped.

## Candidates

Each candidate was run on the model alone from the last trial's preset through the hand-over, on the six cases below (ss, same parameters). A case counts as locked when the lock count finishes within 1,500 cycles of the hand-over.

| Change | N = 12, -40 | N = 13, -40, band moved | N = 13, -40 | N = 14, 27 | N = 15, 27 | N = 14, 105 | Cases locked |
|---|---|---|---|---|---|---|---|
| none (400 helper cycles) | -16.4 mV | 23.2 mV | 2.4 mV | -7.5 mV | -16.1 mV | -16.0 mV | 1 of 6 |
| 550 helper cycles | -7.0 | 9.9 | 1.0 | -3.2 | -6.9 | -6.9 | 1 of 6 |
| 800 helper cycles | -1.7 | 2.4 | 0.3 | -0.8 | -1.7 | -1.7 | 6 of 6 |
| helper current x0.25 | -14.6 | 21.4 | 2.2 | -8.1 | -14.3 | -15.6 | 1 of 6 |
| helper current x2 | -16.6 | 23.4 | 2.5 | -7.3 | -16.3 | -16.1 | 1 of 6 |
| detector charge x3 | -16.4 | 23.2 | 2.4 | -7.5 | -16.1 | -16.0 | 1 of 6 |
| detector charge x3, 550 helper cycles | -7.0 | 9.9 | 1.0 | -3.2 | -6.9 | -6.9 | 2 of 6 |
| C1 x0.625 (50 pF) | -2.8 | 5.8 | 0.4 | -1.1 | -2.7 | -2.7 | 5 of 6 |
| C1 x0.5 (40 pF) | -0.8 | 2.2 | 0.1 | -0.3 | -0.8 | -0.8 | 6 of 6 |

- The helper's current hardly matters. Its loop gain is far above 1 / (R C1), so its slow mode is set by R C1 alone, and more current only shortens the fast mode.
- 800 helper cycles lock every case but put the cold lock near 29.9 us, against the specification's 25 us. The cold lock is 21.94 us with 400 cycles, so about 550 fit under 25 us, and they leave up to 10 mV.
- The hand-over cannot be timed on the residual. A 1 mV residual is a mean helper pulse of about 16 ps, far below the 1.5 ns dead zone and the ±250 ps slip comparators that the logic can see.
- Three times the detector's charge (its whole table scaled) locks one more case at 550 helper cycles and none more at 400. The residual is a frequency error, and the detector too must integrate it on C1.
- C1 of 40 pF with 35 kOhm gives R C1 = 1.8 us at ss (90 cycles) and leaves at most 2.2 mV.

With 80 pF no change to the logic or the helper pump keeps the cold lock within 25 us at ss.

## Fix

Two changes together.

- The filter's C1 goes to 40 pF (four of the eight 10 pF plates), with R = 35 kOhm and C2 = 1.2 pF kept. This is not made here, since the filter cell belongs to the loop's design.
- The band search presets the filter again for 25 cycles when the fifth trial moves the band (hasvel_bandsearch), so acquisition starts from the preset instead of from the previous band's end state. It costs 0.5 us in those starts only. With 40 pF alone the moved start at N = 13 from -40 degC took 26.30 us, and N = 12 from 27 degC took 31.26 us. The 9.3 us over 21.94 us is one more acquisition and lock count (466 cycles). In that start the fifth trial moves band 3 to band 4, and with the new search the trace locks 64 cycles after the hand-over, 0.1 mV short.

On the detector loop, the model's one-cycle map at ss gives the following for C1 halved (same parameters otherwise).

| Case at ss | C1 | Bandwidth | Peaking | Slow pole | Settled from 200 ps |
|---|---|---|---|---|---|
| band 2, N = 14, 27 degC | 80 pF | 2.080 MHz | 0.54 dB | 173.7 cycles | cycle 44 |
| band 2, N = 14, 27 degC | 40 pF | 2.074 MHz | 0.83 dB | 83.4 cycles | cycle 45 |
| band 3, N = 12, -40 degC | 80 pF | 1.792 MHz | 0.37 dB | 172.7 cycles | cycle 42 |
| band 3, N = 12, -40 degC | 40 pF | 1.792 MHz | 0.74 dB | 82.2 cycles | cycle 47 |
| band 1, N = 15, 27 degC | 80 pF | 2.122 MHz | 0.58 dB | 173.8 cycles | cycle 45 |
| band 1, N = 15, 27 degC | 40 pF | 2.115 MHz | 0.86 dB | 83.5 cycles | cycle 46 |

The bandwidth stays, the peaking rises by about 0.3 dB and the settling from 200 ps takes up to 5 cycles more. The filter zero moves up to about 110 kHz, and the preset follower, sized for 80 pF, gets half the load. Jitter, the spur and the model bench's settling rows were not rerun with 40 pF.

## Results

Calibration bench (`benches/calibration.py --parameters`, model with the RTL). The ss runs use the parameters of the ss model fit with R and C1 replaced. The tt runs use a tt fit with every band at -40, 27 and 105 degC, made from the committed tree (filter 35.0 kOhm, 80.1 pF, 1.21 pF), and the 40 pF set halves its C1.

| Run | cold_lock_us | N = 12 | N = 13 | N = 14 | N = 15 | ramp_error_ps | loss_of_lock | trim_reach |
|---|---|---|---|---|---|---|---|---|
| ss, 80 pF, logic before | inf | inf | inf | inf | inf | inf | inf | -inf |
| ss, 80 pF, preset on a moved band | inf | inf | inf | inf | inf | inf | inf | -inf |
| ss, 40 pF, logic before | 31.26 | 31.26 | 26.30 | 21.94 | 21.94 | 39.4 | 0 | 1.81 |
| ss, 40 pF, preset on a moved band | 22.44 | 22.44 | 22.44 | 21.94 | 21.94 | 39.4 | 0 | 1.81 |
| tt, 80 pF, preset on a moved band | 25.16 | 24.04 | 25.16 | 22.30 | 24.26 | 19.6 | 0 | 11.9 |
| tt, 40 pF, preset on a moved band | 21.94 | 21.94 | 21.94 | 21.94 | 21.94 | 18.7 | 0 | 11.9 |

In the 40 pF runs at ss the ramp errors are 34.8, 39.4, 34.3 and 34.2 ps at N = 12 to 15, with no loss of lock, no helper pulse and no PFD slip flag over any ramp. With 80 pF and the new search the ramp at N = 13 starts from a loop that had not settled (cold lock inf), and shows 119.3 ps, one loss of lock and 149 helper pulses. At tt the 80 pF filter locks every start, but the starts from 105 degC take 22.30 to 25.16 us, and N = 13 misses 25 us.

The logic bench's cocotb cases were run on the same tt fit. With 80 pF they miss 2 of 33 checks with the new search and the same 2 with the old one. The target placed between two bands' windows (N = 15, ring 12 % off its tables, band 3) stays in tracking without lock until the C code's time-out. The check that it then holds lock misses too, although the loop runs at 749.999 MHz with no slip. With 40 pF and the new search all 33 checks pass. The controller testbench checks the extra preset on a moved band, and with the old hasvel_bandsearch.sv it misses 5 checks, among them the preset count and the hand-over timing.

## Open

- A slip during the lock count at N = 12 and 13 still leaves the PFD flagging, and the start ends only at the C code's time-out. Leaving tracking for acquisition when no lock comes within some hundred cycles would turn the hang into a late lock. It does not help the 25 us row.
- The band search in the architecture (section Loop) should say that a band moved by the fifth trial is preset again.

## Later: the bypass across R

C1 went back to 80 pF with a bypass across R closed while fll_en is high (`filter-redesign.md`). On the model alone,
the six ss cases above lock with the bypass at 8 to 20 kOhm (0.00 to 0.18 mV left at the hand-over), with an opening
charge of up to 30 fC and 3.5 pA of leakage as well. The calibration bench at ss on the new cells
(`signoff sim signoff/hasvel.toml calibration --corner ss`, model fitted to the schematic) locks every cold start in
22.44 us, with a ramp error of 49.0 ps against 32.3 ps with 40 pF, since 80 pF halves the integral gain against the
trim's ramp.
