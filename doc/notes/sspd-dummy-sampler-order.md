# Dummy sampler closing on the sampled edge

The first cut drove the dummy sampler from the main sampler's own gate lines in antiphase. trkb rose a few tens of picoseconds before trk fell, so the dummy switches closed while the main switches were still open and dumped the charge they had held since the start of tracking onto the ring nodes during the very edge being sampled. The held voltage picked up that kick, the detector's zero moved by about 20 ps, and the measured ring crossings bunched towards the sampling edge. The dummy gates are now driven one inverter after trk and trkb, so the main switches have opened before the dummy connects.

The dummy sampler has since been removed, because the ring now reaches the sampler only through its own buffers.
