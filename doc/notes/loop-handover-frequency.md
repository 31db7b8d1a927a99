# Loop: ring frequency at the hand-over

The settling run hands the loop to the detector with a 200 ps phase error and the ring within 25 ppm of
700 MHz (N = 14). The bench reads the ring's frequency from the phase errors at the first three sampling edges
after the hand-over. Those two cycles already hold the detector's first corrections, so the sampled model is
started from the same phase error, vctrl and zero node, and the correction that it predicts for the same edges
is taken off. The offset of the model's ring from its table that makes both agree over those edges is the one
the model comparison then runs with. The result is printed as start_freq_error_ppm, next to the uncorrected
reading (start_read_freq_error_ppm) and the open-loop reading over the same edges (open_loop_freq_error_ppm).

## How the start is set

- The start point reads the transistor ring at the band and vctrl for 700 MHz, and the settling run's ring is
  fitted to it.
- The window alone runs for 60 reference cycles with vctrl held, and its filter nodes start the settling decks
  where they stand once the comparators' kickback has settled.
- The trim filter's resistor chain starts at the trim level, like vtrim itself.
- The open-loop run takes the logic through the same hand-over as the closed run, with both pumps held off
  between the logic and their kit buffers. It reads the frequency over the same three edges, and vctrl is
  corrected by the error over the fitted ring's gain.
- The closed run enables the helper's pump only with the dead zone, so the run enters tracking directly and
  the helper does not pump in the one acquisition cycle that the logic spends before the hand-over.

## Causes

We followed the ring's frequency through short runs at ss (`--handover-cycles 8`, fitted ring and divider,
other blocks schematic). The fitted ring's frequency is a known function of vctrl and vtrim, so every
contribution could be read off those two nodes.

- Trim filter. The logic's outputs read low at the operating point, so the trim DAC sat at code 0 with its
  bypass off, and only vtrim started at the mid-code level. The nine nodes of the 4.6 MOhm chain started at
  their code-0 levels. vtrim first fell by 1.5 mV (-1,100 ppm at 0.1 us) as the chain charged through the
  bypass, and once trim_fast fell at the hand-over the chain pulled vtrim down by another 0.17 mV over the next
  eight cycles, -0.75 ppm a nanosecond and still going. This is the ring that ran some 200 ppm slow after the
  hand-over.
- Correction. vctrl was corrected from the mean frequency of ten cycles with the logic disabled, while the
  ring drifted by some 100 ppm over them and the hand-over was still 30 ns away. The open run never turned
  trim_fast off, whose switch lifts vtrim by 0.09 mV (+66 ppm) at the hand-over.
- Helper. In the one acquisition cycle the helper pumps on whatever offset the divided edge has from the
  reference (100 ps at ss), about 5 fC, and its enable leaves 3.7 mV on the ripple capacitor at the hand-over.
  With fll_en still high in tracking, the armed helper then moved the phase by 15 ps a cycle and turned it
  back after five cycles.
- Window. From the operating point every comparator's kickback lifts the mean of its filter node by about
  9 mV, which then drains through 300 kOhm over about 1.5 us. At the hand-over some 25 nA still flowed into
  vctrl and held it 0.66 mV above the zero node. The model, which has no such current, relaxes that step and
  so read 80 ppm more than the ring ran.

The preset follower and its release play no part here, because the settling run enters acquisition with the
band written as an override, preset stays low and both filter nodes start from initial conditions. The fitted
ring's frequency is linear in vctrl with exactly the measured gain, so the correction by that gain is exact
for it.

## Figures

Short runs at ss, band 3, three read edges unless noted:

| Run | Cells and logic | Change | open_loop_freq_error_ppm | start_read_freq_error_ppm | start_freq_error_ppm | Fitted ring at the first read edge |
|---|---|---|---|---|---|---|
| ss_dev | commit 520b492 | none (ten open cycles, logic disabled) | -818 | | | -110 ppm with vctrl at the zero node, falling 0.75 ppm a ns |
| ss_l1 | 520b492 | trim chain, open run through the hand-over, helper as the logic drives it | +45 | +615 (4 edges) | +975 (4 edges) | +752 ppm, 3.7 mV on the ripple capacitor |
| ss_q1 | 520b492 | as ss_l1, helper with its dead zone only, fll_en high in tracking | +42 | +750 (4 edges) | +744 (4 edges) | -26 ppm, armed helper then pumps |
| ss_q2 | 520b492, fll_en in acquisition only | as ss_q1 | +42 | +74 (4 edges) | +55 | -26 ppm, +12 to +17 ppm over the first cycle |
| ss_h1 | commit 7302714 (35 kOhm, 80 pF) | as ss_q2, window filters started settled | -195 | +216 (4 edges) | +62 | -26 ppm, +15 ppm with vctrl at the zero node |

The start_freq_error_ppm of the short runs comes from a model fitted at ss on the same cells (`fit.measure_all`
of the same commit, schematic block benches).
