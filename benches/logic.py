#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus, then cocotb with the RTL and the C code around the model at tt."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hasvel import cocotb_bench  # noqa: E402

CORNER = "tt"


def reset_unknowns(folder):
    image = folder / "tb_hasvel_reset.vvp"
    sources = [*sorted(map(str, (ROOT / "rtl").glob("*.sv"))), str(ROOT / "tests/logic/pll_standin.sv"),
               str(ROOT / "tests/logic/tb_hasvel_reset.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_hasvel_reset", "-o", str(image), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise cocotb_bench.BenchError(done.stdout + done.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise cocotb_bench.BenchError(done.stdout + done.stderr)
    return int(found[1])


def model_failures(folder, saved=None):
    from hasvel import model

    if saved:
        parameters = cocotb_bench.saved_parameters(saved, CORNER)
    else:
        parameters = model.fit(CORNER, folder / "fit", jobs=1)
    results = cocotb_bench.simulate("logic_cases", folder / "cocotb", parameters)
    misses = [item for item in results["checks"] if not item["passed"]]
    for item in misses:
        print(f"miss: {item['name']}: {item['detail']}".replace("=", ":"))
    for crash in results["crashed"]:
        print(f"crashed: {crash}".replace("=", ":"))
    print(f"checks: {len(results['checks'])} run, {len(misses)} missed")
    return len(misses) + len(results["crashed"]), bool(results["crashed"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, help="saved model parameters to use instead of a fit, "
                        "for work on the logic and the model only")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code = 0

    try:
        print(f"reset_unknowns = {reset_unknowns(folder)}")
    except (cocotb_bench.BenchError, subprocess.TimeoutExpired) as error:
        code = cocotb_bench.report(error)

    try:
        failures, crashed = model_failures(folder, args.parameters)
        print(f"failures = {failures}")
        if crashed:
            code = 1
    except Exception as error:  # noqa: BLE001
        code = cocotb_bench.report(f"logic bench around the model did not run: {error!r}")
    return code


if __name__ == "__main__":
    sys.exit(main())
