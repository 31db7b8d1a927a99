"""Run a plain bench deck at one corner and print its figures."""

import argparse
import os
import resource
import sys
from pathlib import Path

from hasvel import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    spice.corner(args.corner)
    given = os.environ.get("SIGNOFF_DIR")
    folder = args.folder or (Path(given) if given else spice.ROOT / "build" / "bench" / args.deck.stem / args.corner)
    spice.prepare(folder, args.corner)
    try:
        output = spice.run(args.deck.read_text(), folder, args.deck.stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.figures(output).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
