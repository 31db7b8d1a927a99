#!/usr/bin/env python3
"""Calibration bench: the logic and the C code around the model with ring tables at -40, 27 and 105 degC."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hasvel import cocotb_bench  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 105.0)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = {'-inf' if value < 0 else 'inf'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--parameters", type=Path, help="saved model parameters to use instead of a fit, "
                        "for work on the logic and the model only")
    args = parser.parse_args(argv)
    given = os.environ.get("SIGNOFF_DIR")
    folder = (Path(given) if given else ROOT / "build" / "calibration" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        from hasvel import model

        if args.parameters:
            parameters = cocotb_bench.saved_parameters(args.parameters, args.corner)
            fitted = None
        else:
            parameters = model.fit(args.corner, folder / "fit", temperatures=TEMPERATURES, jobs=1)
            fitted = cpu_seconds()
        results = cocotb_bench.simulate("calibration_cases", folder / "cocotb", parameters)
    except Exception as error:  # noqa: BLE001
        return cocotb_bench.report(f"calibration bench did not run: {error!r}")

    cold = results["cold_lock"]
    ramp = results["ramp"]
    reach = results["trim_reach"]
    figure("cold_lock_us", max(entry["us"] for entry in cold))
    figure("ramp_error_ps", max(entry["error_ps"] for entry in ramp))
    figure("loss_of_lock", sum(entry["loss_of_lock"] for entry in ramp))
    figure("helper_pulses_after_lock", sum(entry["helper_pulses"] for entry in ramp))
    figure("trim_reach", min(entry["reach"] for entry in reach))

    # per N, worst over start temperatures
    for n in sorted({entry["n"] for entry in cold}):
        figure(f"cold_lock_us_n{n}", max(entry["us"] for entry in cold if entry["n"] == n))
    for entry in ramp:
        figure(f"ramp_error_ps_n{entry['n']}", entry["error_ps"])
        figure(f"loss_of_lock_n{entry['n']}", entry["loss_of_lock"])
        figure(f"helper_pulses_after_lock_n{entry['n']}", entry["helper_pulses"])
    for n in sorted({entry["n"] for entry in reach}):
        figure(f"trim_reach_n{n}", min(entry["reach"] for entry in reach if entry["n"] == n))
    if fitted is not None:
        figure("fit_cpu_s", fitted)
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
