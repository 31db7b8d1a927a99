# Slip trips after the detector's attenuator

The detector now samples outp and outn through a compensated attenuator (see the note on the attenuator at the sampler inputs). Its load moved the sampled crossing of outp - outn 20 to 40 ps later against the ring's taps, so both slip trips slid towards the lag. The slip bench at tt failed because the walk at N = 15 ended at +240 ps without a lag trip, while the lead trip fell to 182 ps. At N = 12 the trips were 331 ps (lag) and 247 ps (lead), about 42 ps off centre.

We now load each tap inside hasvel_slip with a cap_mim_m3_1 of 3.4 x 3.4 um (25 fF) and 2 fF of wire, the same on both. Against the tap buffer's drive this delays the D input's mid-rail crossing by the amounts below, read from a tap buffer driven by a 150 ps ramp with the bench's 5 fF wire and a dfxtp_1 D input on its output (hand deck, schematic, each corner's supply and temperature).

| Corner | Without the MIM, rise / fall | With the MIM, rise / fall | Added on the rising edge |
|---|---|---|---|
| tt | 79.8 / 89.9 ps | 117.6 / 121.0 ps | 37.8 ps |
| ss | 98.0 / 103.5 ps | 149.6 / 149.9 ps | 51.6 ps |
| ff | 63.3 / 78.5 ps | 90.8 / 100.4 ps | 27.5 ps |

A series res_high_po with a smaller MIM gave the same spread over corners (about 1.37 times the tt delay at ss and 0.7 times at ff), because the small MIM's edge term and the resistor's high corner move with the slow corner as well. The plain MIM was kept. The slow corner takes the largest delay, which lowers its lag trip, and ss still keeps 184 ps.

## Results

Schematic, `signoff sim signoff/hasvel.toml slip --corner C -j 1` (runs slip_tt_1, slip_ss_1 and slip_ff_1). A trip is the first cycle with its flag.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lag trip, N = 15 / N = 12 | 206.0 / 267.2 ps | 184.1 / 250.7 ps | 229.1 / 292.2 ps |
| Lead trip, N = 15 / N = 12 | 236.4 / 290.0 ps | 288.6 / 337.8 ps | 229.5 / 283.5 ps |
| trip_min_ps | 206 | 184.1 | 229.1 |
| trip_quarter_ratio | 0.713 | 0.863 | 0.700 |
| flags_at_60ps | 0 | 0 | 0 |
| missed_flags | 0 | 0 | 0 |
| CPU of one thread | 964 s | 898 s | 1,955 s |

At tt, N = 15, tap_early now rises 309 ps before the sampled crossing and tap_late 134 ps after it (bench figures at the tap nodes), against 348 and 95 ps in the failing run, so the taps moved 39 ps later as the hand deck predicts. Both trips moved by 43 to 64 ps at N = 12, and the centre now sits 11 to 15 ps towards the lead at tt. The ss lead trip at N = 15 is the closest to its bound, 46 ps under T/4.

The runs shared the machine with six to eight other simulations, so the CPU times are only a guide. The load must be set again whenever the sampler's load or the ring's sampler buffers change.
