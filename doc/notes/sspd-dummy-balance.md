# Dummy sampler heavier than the main sampler

With the smaller pump pair the main hold node lost about 4 fF, and against the ring the period was 1434 ps while the dummy tracked and 1427 ps while the main sampler tracked. That square modulation of the ring's frequency at the reference rate is a spur of its own. The dummy's capacitors are now 20 fF (3.2 um square) and the two periods agree within 0.3 ps.

Once the ring drove the sampler through its own buffers the dummy no longer balanced anything the ring sees, and its stale charge moved the detector's zero by about 2 ps, so it is removed (see the static error note).
