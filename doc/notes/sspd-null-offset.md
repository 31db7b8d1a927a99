# Detector null moved late by a standing sink current

With the attenuator in place the detector bench put the pump's null at -18.5 ps at tt, -34.8 ps at ss and
-2.8 ps at ff (`signoff sim signoff/hasvel.toml detector --corner C --samples 0`, schematic). The cause is the
sampler's tracking lag, which is largest at ss. The ss figure sat at the edge of the static error's 40 ps before any
mismatch, and the drift budget allows 10 ps.

A charge Q that leaves vctrl every cycle moves the null late by Q over the charge gain. That is largest where the gain
is lowest, and the gain is lowest at ss, where the lag is largest. We shortened the lower unit of the NMOS output
stack (XM81C), so the sink carries a few percent more standing current than the source.

| XM81C length | tt | ss | ff | Run |
|---|---|---|---|---|
| 4 um (balanced) | -18.5 ps, 0.0176 fC/ps | -34.8 ps, 0.0092 fC/ps | -2.8 ps, 0.0326 fC/ps | detector bench, attenuator as committed |
| 3.4 um | -11.6 ps, 0.0185 fC/ps | -22.3 ps, 0.0094 fC/ps | -0.7 ps, 0.0296 fC/ps | detector bench on a copy with this length |
| 3 um (chosen) | -6.9 ps, 0.0170 fC/ps | -12.6 ps, 0.0096 fC/ps | +3.3 ps, 0.0314 fC/ps | detector bench on a copy with this length |

The figures are the static error and the charge gain at N = 14, at the worse end of the control range, from
`signoff sim signoff/hasvel.toml detector --corner C -j 1 --samples 0` (schematic). The spur stays near -74 dBc at
tt and ff and -80 dBc at ss. The offset is a ratio of two mirror stacks fed by the same bias, so it follows the
pump's own current over corners. The mismatch samples of this cell were not run outside the sign-off run.
