# Loop: operating point under KLU

The loop decks use KLU, which cuts the cost of the settling deck by about 31 % (see the note on the settling
run's CPU time). KLU had two problems at the operating point, which Sparse 1.3 reached by dynamic gmin
stepping:

- At tt, Newton and both forms of gmin stepping failed and ngspice fell back on source stepping, which
  warned of a singular matrix at the fitted ring's phase node. Source stepping scales the behavioural
  sources, and that node is held only by its B source and a capacitor, so it had no DC path at the low end
  of the ramp. The run went on to the same solution, but the runner rejects any singular-matrix warning.
- At ff, with the detector's hold nodes carrying no capacitor of their own, source stepping failed as well
  and ngspice fell back on its transient operating point. The open-loop run had not finished after 26
  minutes of one thread, against 422 s with the earlier detector.

The start-point and settling decks now set rshunt = 1e12, which ties each node to ground through 1 TOhm. KLU then converges by
dynamic gmin stepping at ff, and the first 30 ns of the ff open-loop run took 48 s against 56 s under Sparse
1.3. Against Sparse 1.3 the ring's crossings moved by 0.01 ps, the sampling edges by 0.06 ps and vctrl by
0.3 uV. On the fitted ring's phase node the shunt slows the ring by 1 Hz for every cycle of phase held, about
2 ppm after 2 us, which the loop takes up.

The transistor deck does not take the shunt. With it, the transistor divider came out of the operating point
in another state and gave its first edge at 2.9 ns instead of 14.1 ns at ss, before the ring was steady, so
the probe could not place the reference. That deck keeps Sparse 1.3, which costs it about a minute of one
thread.
