# Loop: CPU time of the settling run with the helper on transistors

With the helper's PFD and pump and the output buffer back on transistors, the settling deck costs
about as much per nanosecond as the whole transistor deck: 45 s of one thread for the first 30 ns
and about 1.8 s/ns over the 227 ns open-loop run at tt, against about 1.8 s/ns for the ten-cycle
deck with every block on transistors. The fitted ring and the behavioural divider no longer save
much, because the PFD's kit delay lines and flip-flops, the output buffer with its clkbuf_16 load,
the slip flip-flops and the 22 kit buffers on the logic outputs are evaluated at every time step,
and the output buffer's edges set a step of about 16 ps at every ring edge.

The settling run is therefore cut to a count of reference cycles: the logic leaves the helper after
one cycle (HELPER_CYCLES = 1), and the run ends 60 reference cycles after the hand-over, which holds
about 1.2 us for a loop designed for 1.7 MHz and the 20 settled cycles at its end. At about 1.8 s/ns
the closed run of about 1.4 us still costs some 2,500 s, so the loop bench at one corner comes to
about 50 minutes of one thread, over the 40 minutes aimed at. The time before the hand-over (reset,
four register writes, one helper cycle, about 200 ns) and the 10-cycle open-loop run are the parts
left to shorten.
