#!/usr/bin/env python3
"""Ring tuning curves for the datasheet: a few bands across the control range, trim at mid code."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
from hasvel import spice  # noqa: E402

BANDS = (0, 3, 6, 9, 12, 15)
CONTROLS = (0.5, 0.7, 0.9, 1.1, 1.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    vdd = float(spice.corner(args.corner)["vdd"])
    folder = spice.ROOT / "build" / "tuning" / args.corner
    spice.prepare(folder, args.corner)
    points = [(band, vctrl) for band in BANDS for vctrl in CONTROLS]
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(lambda point: loop.ring_point(folder, *point, vdd, divider=False)["f0"], points))
        rows = [(band, vctrl, frequency) for (band, vctrl), frequency in zip(points, found)]
    except (spice.SimulationError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "tuning.txt", rows, header="band vctrl_v frequency_hz")
    for band, vctrl, frequency in rows:
        print(f"band {band:2d}  vctrl {vctrl:.1f} V  {frequency / 1e6:8.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
