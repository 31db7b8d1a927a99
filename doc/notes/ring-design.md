# Ring oscillator

hasvel_ring is two three-inverter chains (a: a1, a2, a3 and b: b1, b2, b3) held in antiphase by a latch inverter from each node to its partner. Every half-stage has two inverters in parallel on the same input and output:

- a fixed inverter (2.5/5 um, 2x minimum length for the NMOS, lvt PMOS at 0.35 um), which alone runs the ring at 59% of its mid-trim frequency;
- a starved inverter with wide switches (8/16 um at minimum length) and its own NMOS and PMOS starvers (37/74 um, 0.5 um long), whose current sets the rest.

vtrim and vctrl each drive a source-degenerated lvt follower (11.5 kOhm and 33.5 kOhm of res_high_po). Their currents add in one PMOS diode, which the starvers mirror at 9.25:1 directly and through an NMOS diode. The degeneration makes the starving current, and so the frequency, close to linear in either voltage, and the trim path is three times as strong as the control path. Both gate lines carry 0.5 pF of MIM against the kickback from the starvers.

Each stage output carries a 4-bit MIM bank switched to ground by NMOS switches (code 0 fastest), 10 fF of wire and 5 fF on each switch node. An open switch leaves its node floating, so an off bit still adds its MIM in series with the switch node's capacitance. The MIM sizes make the on-minus-off steps binary (15.7, 31.4, 62.8, 125.6 fF). Every half-stage also carries a fixed 29 fF MIM, which sets the band plan now that the sampler no longer loads stage 1. The sampler sees stage 1 only through the sampler buffers (two inverters, 1/2 um then 2/4 um), whose outputs are outp and outn, so its switches and hold capacitors no longer kick the ring (`ring-sampler-buffers.md`). The divider, output and slip taps are small two-inverter buffers on a2, a3, b2 and b3, so every stage node carries one buffer input of the same size.

## Results at tt

All figures come from the schematic (transistors) at tt, 1.8 V, 27 C, from
`python3 -m hasvel.bench benches/ring.sp --corner tt` with the sampler buffers in place. The ring bench
loads the ring with hasvel_sspd tracking, hasvel_div at N = 14, and hasvel_outbuf into a clkbuf_16 with
100 fF, and sets vtrim with hasvel_trim and hasvel_bias at mid code (64) unless stated.

| Band | vctrl 0.5 V | 0.9 V | 1.3 V | Span over f(0.9 V) |
|---|---|---|---|---|
| 0 | 1064 MHz | 1154 MHz | 1248 MHz | 16.0% |
| 5 | 691 MHz | 756 MHz | 827 MHz | 18.0% |
| 10 | 496 MHz | 541 MHz | 591 MHz | 17.7% |
| 15 | 386 MHz | 421 MHz | 459 MHz | 17.4% |

| Figure (band 6, vctrl 0.9 V) | Value |
|---|---|
| Frequency | 702.2 MHz |
| K_vco at 0.9 V | 23.2%/V, 163 MHz/V |
| Trim step, code 63 and 65 against 64 | -0.50% and +0.46% |
| Trim range, code 0 and 127 | -28.9% and +28.8% |
| Ring power, taps, sampler buffers and tuning bias included | 4.40 mW |
| Slope of outp - outn at its rising zero crossing | 11.3 mV/ps |
| tap_early and tap_late against the rising crossing of outp - outn | 93 degrees before, 27 degrees after |

The taps sit on the stage nodes while outp and outn come through the slower sampler buffers, so the taps
lead outp by about 130 ps more than the 60 degrees of their stages. `signoff sim signoff/hasvel.toml vco
--corner tt` gives fmin 386.9 MHz, fmax 1267.9 MHz and a least overlap of 44.3 % at -40 C, and 385.2 MHz,
1219.6 MHz and 53.1 % at 105 C. The tables below are from the ring before the sampler buffers and the
fixed MIMs were added, and have not been run again.

K_vco at vctrl = 0.9 V, from short runs of the ring bench's circuit with inverter loads in place of the divider and the clock tree:

| Band | 0 | 5 | 6 | 7 | 8 | 15 |
|---|---|---|---|---|---|---|
| MHz/V | 247 | 180 | 166 | 156 | 139 | 95 |
| %/V | 20.9 | 23.7 | 23.6 | 23.8 | 22.9 | 22.7 |

Frequency at fixed codes (vctrl 0.9 V, trim code 64), tt process and 1.8 V, from the same short runs:

| Band | -40 C | 27 C | 105 C | Drift |
|---|---|---|---|---|
| 0 | 1205 MHz | 1180 MHz | 1162 MHz | 3.7% |
| 6 | 702 MHz | 702 MHz | 710 MHz | 1.2% |
| 15 | 419 MHz | 417 MHz | 418 MHz | 0.1% |

The followers' current rises with temperature (their Vgs falls) while the fixed inverters slow down, and the two nearly cancel. The trim DAC is ratioed to vdd, so its code gives the same vtrim at every temperature.

The vco bench takes 67 s of one thread at tt, and the ring bench about 10 minutes with all its neighbouring blocks in transistors.

## Start-up and band changes

The ring starts from its operating point within a nanosecond. The starvers' gate lines carry about 2.4 pF (vbp) and 1.5 pF (vbn) against diodes of about 0.3 mS, so a hard start (for example an initial condition with the outputs at the rails) knocks them by several millivolts and the frequency then creeps by about 1% over 30 ns. The benches start the ring with a small kick for that reason. An open bank bit's node starts from ground at the operating point and pumps itself up through its switch and junction, which conduct a little at its negative peaks. Its lowest point is 0.75 V below ground at first and still 0.47 V below after 80 ns (band 0), while the frequency has settled to 0.01% after 40 periods.

## Not done yet

- The slow and fast corners and the supply ends have not been run. The vco rows at -40 and 105 C at every corner are left to signoff.
- The trim range falls short of the ±32% target (see ring-trim-range.md).
- Phase noise has not been estimated.
