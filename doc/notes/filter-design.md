# Loop filter

hasvel_filter holds the loop filter: 35 kOhm of res_high_po from vctrl to the node `zero`, eight 10 pF MIM plates from `zero` to vss (C1) and 1.2 pF of MIM from vctrl to vss (C2). The loop bench sets the initial condition of `zero` by that name.

The preset is a follower that is enabled only while preset is high. It takes vpreset through 100 kOhm and 1 pF, so the ladder tap sees a gate and a small kick at turn-on only. Its output reaches vctrl and `zero` through two transmission gates, so both capacitors are charged and the preset still holds when it is released. A switch from the tap alone can't do this in time, because the tap's 25 kOhm and the 81 pF give a 2 us time constant by themselves. With preset low the follower draws no current, its output is parked at vpreset and its PMOS is held off, so none of its leakage reaches the filter through the open switches.

## Results

The filter bench at tt (schematic) measures the admittance of a copy with the preset held off, then presets two copies from 0.5 V and 1.3 V. Each copy has its own 0.9 V tap of two 50 kOhm res_high_po (25 kOhm source), an NMOS gate and 25 fF of wire on vctrl. Preset rises at 0.2 us and falls at 5.2 us.

| Figure | Value |
|---|---|
| R, from the admittance at 50 MHz | 35.00 kOhm |
| C1, from the admittance at 100 Hz less C2 | 80.13 pF |
| C2, from the admittance at 50 MHz | 1.21 pF |
| Within 5 mV of the tap, from 0.5 V and from 1.3 V | 0.69 and 0.59 us |
| vctrl less tap 1.5 us after the edge, from below and above | -0.03 and -0.02 mV |
| vctrl less tap 0.5 us after the edge, from below and above | -16.1 and +8.5 mV |
| Preset offset after settling | -0.005 mV |
| vctrl step at release, settled and peak | -0.006 and 0.73 mV |
| Largest tap disturbance during the preset | 24.5 mV |
| Leakage into vctrl with the preset off, 0.5 to 1.3 V | 1.6 pA |
| Power while presetting, idle | 303 uW, under 0.01 uW |

Single runs of the bench outside CI gave 1.02 and 0.94 us of settling, -39.9 and +25.0 mV 0.5 us after the edge and 8.8 pA of leakage at ss (105 °C, high passives), and 0.44 and 0.29 us at ff.
