# Sweep direction moves the detector's zero

Against the ring, one sweep walking 16.7 ps a cycle put the zero of the pump's charge at -17.7 ps, and one walking 37.3 ps a cycle at -45.4 ps. Part of a cycle's charge arrives in the next cycles, so a sweep's zero is displaced by its walk times that lag, here about 0.8 cycles. A slower walk would need several times more cycles.

The plain sspd_alone deck sweeps the phase once downwards and once upwards. The two zeros sit on opposite sides, and the zero at no walk and the lag follow from both (unlagged_zero in hasvel/detector.py). The detector bench no longer sweeps. It holds the phase at two levels and reads each level once it has settled (see the note on its phase levels).
