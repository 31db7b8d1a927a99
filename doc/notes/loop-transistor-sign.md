# Loop: sign of the correction in the transistor cycles

The first ten-cycle runs judged the pump's correction from the step of vctrl between sampling edges.
The ripple capacitor relaxes into C1 through the 25 kOhm resistor with a 30 ns time constant, so vctrl
at the next sampling edge mostly shows the previous cycles' charge, and a correct detector pulling in
from 150 ps scored wrong in 5 of 7 cycles. The phase was also taken against zero, not against the
detector's static point.

Each cycle's net charge into the filter is now C1 times the step of the zero node plus C2 times the
step of vctrl between consecutive sampling edges (C1 = 40 pF, C2 = 1.2 pF), in which the relaxation
cancels. Its sign is judged against the phase error at the first edge less the settling run's static
error, and a ring that lags must gain charge. Cycles within 3 ps of the static point are not judged.
At 0.024 fC/ps that leaves about 0.07 fC of pump charge, above the spread of the parasitic charge from
cycle to cycle, and the bench prints how many cycles it judged.
