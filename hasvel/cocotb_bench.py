"""Icarus build and run of a cocotb test module around the logic, for the command benches."""

import json
import sys
from pathlib import Path

from hasvel import firmware

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"
TOP = "tb_hasvel_model"
SEED = 1


class BenchError(RuntimeError):
    pass


def saved_parameters(path, corner):
    """Model parameters saved at corner, read in place of a fit while working on the logic and the model."""
    from hasvel import model

    parameters = model.load(path)
    if parameters.corner != corner:
        raise model.ModelError(f"{path} holds corner {parameters.corner}, not {corner}")
    print(f"parameters read from {path}, no fit run")
    return parameters


def simulate(test_module, folder, parameters, extra_env=None):
    """Run test_module (a module in tests/logic) with the parameters pickled and the C library built into
    folder, and return the results that the module wrote."""
    import pickle

    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    firmware.build(folder)
    with open(folder / "parameters.pickle", "wb") as handle:
        pickle.dump(parameters, handle)
    results = folder / "results.json"
    results.unlink(missing_ok=True)

    sources = [*sorted((ROOT / "rtl").glob("*.sv")), LOGIC / f"{TOP}.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(LOGIC), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"HASVEL_RUN_DIR": str(folder), **(extra_env or {})}
    xml = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                      seed=SEED, extra_env=environment, results_xml=str(folder / "results.xml"),
                      log_file=folder / "sim.log")
    total, failed = get_results(Path(xml))
    if total == 0 or failed:
        raise BenchError(f"{test_module}: {failed} of {total} cocotb tests failed, see {folder / 'sim.log'}")
    try:
        found = json.loads(results.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{test_module}: no readable results in {results}: {error}") from error
    if not found.get("complete"):
        raise BenchError(f"{test_module}: results in {results} are incomplete")
    return found


def report(error):
    print(error, file=sys.stderr)
    return 1
