# Divided edge lost at the reference edge

The calibration bench at tt (model fitted at tt with ring tables at -40, 27 and 105 degC) took 23.66 us to cold lock at N = 15 from 27 degC, against 17.94 us everywhere else. In the cycle after the hand-over, vctrl jumped from 0.871 to 1.196 V, the loop slipped for some 120 cycles, and lock came 350 cycles after the hand-over.

The helper locks the divided edge onto the reference edge, so in acquisition the divided edge sits within a few fs of the boundary between two model cycles. Each cycle placed its divided edges from its own start, and kept those that left between its reference edge and the next. The two cycles' estimates of the same crossing differ by a few fs (the kick, the pull and the linear phase of each cycle), so an edge could fall just after the end of one cycle and just before the start of the next. It was then dropped, and the PFD saw the reference edge alone and pumped up for a whole cycle.

## Fix

The state now records whether the divided crossing before the sampling edge has still to send its edge. A cycle sends that edge only if it is still pending, and never before its reference edge. It sends every later crossing's edge that leaves before the cycle's end, and marks the last crossing of the cycle pending if its edge leaves after that end. Each divided edge therefore leaves in exactly one cycle. A loop that starts at a sampling edge marks its last crossing pending when the divider delay has not yet passed.

With the fix, the same start gave 17.94 us, and the hand-over moved the phase error by 2 ps a cycle as the detector took over.
