# Loop: helper PFD and pump on transistors in the settling run

The settling run used to take the helper's PFD and charge pump as behavioural models, beyond the
oscillator and divider that the two-run form allows. The behavioural PFD then held dn high for both
helper cycles before the hand-over, vctrl fell to about 0.4 V and the ring slipped some 16 periods
(the note on the behavioural PFD holding dn). We did not find that model's fault. Both models and the
deck that used them (the all-behavioural loop) are removed, and the settling run now keeps the PFD,
the helper pump and the output buffer on transistors next to every other block. Only the ring and the
divider are behavioural.

The run must also start with the helper quiet. The behavioural divider came out of its operating point
in a fixed state, so the divided edge landed anywhere in the reference period and the helper fired
wide pulses of 30 uA through 25 kOhm as soon as it was enabled. The divider now takes its start count
(the d_fdiv i_count) and its delay as parameters:

- The delay is fitted to the transistor divider in the start-point run, measured from the ring's
  rising differential crossing to the divided edge (about 0.89 ns at tt). It includes the phase of
  the divider tap against the sampled outputs, which the fitted ring does not model.
- The bench reads the divided and reference edges of the open-loop run, scales the fitted ring's
  crossings to the corrected frequency, and picks the count that puts the divided edge nearest the
  reference edge of the hand-over cycle.

The logic enters tracking after one helper cycle (HELPER_CYCLES = 1 in the cosimulation shell, the
least that hasvel_seq allows). The run prints the helper pulses before and after the hand-over.
