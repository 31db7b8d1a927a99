#!/usr/bin/env python3
"""Sampled loop model at one corner: block benches, then bandwidth and peaking over N, bands and temperature."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hasvel import fit, model, spice  # noqa: E402

TEMPERATURES = (-40.0, 105.0)
CONTROL_RANGE = (0.55, 1.25)  # ends of the window ladder, where the band search stops
START_ERROR = 200e-12
START_FREQUENCY_ERRORS = (25e-6, -25e-6)  # the hand-over's limit, either side


def cases(parameters, picked):
    """Every (temperature, nsel, band) the band search can leave the loop in, with its operating vctrl."""
    found = []
    for temperature, bands in picked.items():
        for nsel in range(4):
            target = (model.N_BASE + nsel) * model.F_REF
            usable = []
            for band in bands[target]:
                try:
                    vctrl, _ = model.operating_point(parameters, band, nsel, temperature)
                except model.ModelError:
                    continue
                if CONTROL_RANGE[0] <= vctrl <= CONTROL_RANGE[1]:
                    usable.append((temperature, nsel, band, vctrl))
            if not usable:
                raise model.ModelError(f"no band reaches N = {model.N_BASE + nsel} at {temperature:g} C within "
                                       f"{CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V")
            found += usable
    return found


def settling_cases(parameters, results):
    """Settling cycles of every case from the hand-over's phase step and frequency error, either side; the worst
    comes first."""
    found = []
    for case in results:
        for offset in START_FREQUENCY_ERRORS:
            try:
                cycles, _ = model.settling(parameters, case["band"], case["n"] - model.N_BASE, case["temperature"],
                                           step=START_ERROR, frequency_error=offset)
            except model.ModelError as error:
                print(f"model: {case['temperature']:g} C, N = {case['n']}, band {case['band']}, "
                      f"{offset * 1e6:+.0f} ppm: {error}", file=sys.stderr)
                cycles = math.inf
            found.append(dict(case, settling=cycles, offset=offset))
    return sorted(found, key=lambda case: -case["settling"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    spice.corner(args.corner)
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else spice.ROOT / "build" / "model" / f"bench_{args.corner}"

    try:
        # The sampler's kick moves bandwidth and peaking by under 0.1%, so this bench fits without it.
        fitted = {}
        parameters, picked = fit.measure_all(args.corner, folder, TEMPERATURES, args.jobs, every_band=False,
                                             with_kick=False, report=fitted)
        (folder / "parameters.json").write_text(parameters.to_json())
        results = []
        for temperature, nsel, band, vctrl in cases(parameters, picked):
            bandwidth, peaking, matrix = model.response(parameters, band, nsel, temperature)
            _, gain = model.ring(parameters, band, model.trim_voltage(parameters, 64), vctrl, temperature)
            results.append({"temperature": temperature, "n": model.N_BASE + nsel, "band": band, "vctrl": vctrl,
                            "bandwidth": bandwidth, "peaking": peaking, "kvco": gain,
                            "pole": model.slow_pole(matrix), "stable": model.stable(matrix)})
        settled = settling_cases(parameters, results)
    except (spice.SimulationError, fit.FitError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"{result['temperature']:6.0f} C  N = {result['n']}  band {result['band']:2d}"
              f"  vctrl {result['vctrl']:.3f} V  K_vco {result['kvco'] / 1e6:6.1f} MHz/V"
              f"  bandwidth {result['bandwidth'] / 1e6:5.2f} MHz  peaking {result['peaking']:5.2f} dB  slow pole {result['pole'] * 1e6:5.2f} us", file=sys.stderr)
    worst, peaked = model.worst(results)
    print(f"worst bandwidth: {worst['temperature']:g} C, N = {worst['n']}, band {worst['band']}; "
          f"worst peaking: {peaked['temperature']:g} C, N = {peaked['n']}, band {peaked['band']}", file=sys.stderr)
    seconds = sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), name) for name in ("ru_utime", "ru_stime"))

    print(f"bandwidth_mhz = {worst['bandwidth'] / 1e6:.4f}")
    print(f"peaking_db = {peaked['peaking']:.4f}")
    print(f"bandwidth_low_mhz = {min(r['bandwidth'] for r in results) / 1e6:.4f}")
    print(f"bandwidth_high_mhz = {max(r['bandwidth'] for r in results) / 1e6:.4f}")
    for nsel in range(4):
        print(f"charge_gain_n{model.N_BASE + nsel}_fc_per_ps = "
              f"{model.charge_gain(parameters, nsel, spice.corner(args.corner)['temp']) * 1e3:.5f}")
    print(f"held_common_v = {fitted['held_common']:.4f}")
    print(f"pump_common_v = {fitted['pump_common']:.4f}")
    print(f"kvco_low_mhz_per_v = {min(r['kvco'] for r in results) / 1e6:.2f}")
    print(f"kvco_high_mhz_per_v = {max(r['kvco'] for r in results) / 1e6:.2f}")
    print(f"r_kohm = {parameters.resistance / 1e3:.3f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2 * 1e12:.4f}")
    print(f"pump_lag_share = {parameters.pump_shares[1] + parameters.pump_shares[2]:.4f}")
    print(f"divider_top_ghz = {parameters.divider_top / 1e9:.2f}")
    print(f"dead_zone_up_ns = {parameters.dead_zone_up * 1e9:.4f}")
    print(f"dead_zone_dn_ns = {parameters.dead_zone_dn * 1e9:.4f}")
    print(f"helper_up_ua = {parameters.helper_up * 1e6:.3f}")
    print(f"unstable_cases = {sum(not r['stable'] for r in results)}")
    if all(r["stable"] for r in results):
        print(f"slow_pole_us = {max(r['pole'] for r in results) * 1e6:.4f}")
    slowest = settled[0]
    print(f"slowest settling: {slowest['temperature']:g} C, N = {slowest['n']}, band {slowest['band']}, "
          f"{slowest['offset'] * 1e6:+.0f} ppm", file=sys.stderr)
    print(f"settling_cycles = {slowest['settling']:.0f}" if math.isfinite(slowest["settling"])
          else "settling_cycles = inf")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
