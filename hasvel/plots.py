"""The datasheet's plots, drawn from the files that the benches leave in build/."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


def lock_transient(run, corner):
    """Phase error per reference cycle of the loop bench's settling run."""
    table = np.loadtxt(run / "phase_error.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, marker=".", linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ps), slips unwrapped")
    axis.set_title(f"Settling run at {corner}, N = 14: fitted ring and divider, other blocks schematic "
                   "(benches/loop.py)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    path = PLOTS / f"lock_transient_{corner}.png"
    figure.savefig(path)
    return path


def tuning_curves(run, corner):
    """Ring frequency against vctrl for the bands that the tuning bench swept."""
    table = np.loadtxt(run / "tuning.txt")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        axis.plot(rows[:, 1], rows[:, 2] / 1e6, marker=".", linewidth=0.8, label=f"band {band}")
    axis.axhspan(600, 750, color="green", alpha=0.08)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Ring tuning at {corner}, trim at mid code (schematic, benches/tuning.py)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=4)
    figure.tight_layout()
    path = PLOTS / f"ring_tuning_{corner}.png"
    figure.savefig(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["lock", "tuning"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, help="the bench's run folder, if not the default under build/")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if args.plot == "lock":
        path = lock_transient(args.run or ROOT / "build" / "loop" / args.corner, args.corner)
    else:
        path = tuning_curves(args.run or ROOT / "build" / "tuning" / args.corner, args.corner)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
