import re
import subprocess
import sys
from pathlib import Path

import pytest

from hasvel import model
from test_model import free_ring, parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC = ROOT / "tests" / "logic"
sys.path.insert(0, str(LOGIC))
import harness  # noqa: E402
STANDIN = LOGIC / "pll_standin.sv"
WRAPPER = ROOT / "benches" / "cosim" / "hasvel_cosim.sv"


def run(command, cwd=None, timeout=600):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def simulate(top, tmp_path, sources=(STANDIN,), plusargs=()):
    image = tmp_path / f"{top}.vvp"
    code, output = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, RTL),
                        *map(str, sources), str(LOGIC / f"{top}.sv")])
    assert code == 0, output
    assert "warning" not in output.lower(), output
    code, output = run(["vvp", "-n", str(image), *plusargs], cwd=tmp_path)
    assert code == 0, output
    return output


def test_rtl_files_present():
    names = {path.stem for path in RTL}
    assert {"hasvel_ctrl", "hasvel_regs", "hasvel_seq", "hasvel_bandsearch", "hasvel_lockdet",
            "hasvel_drift"} <= names


# SELF-CHECKING TESTBENCHES

def test_controller_bench(tmp_path):
    output = simulate("tb_hasvel_ctrl", tmp_path)
    assert "PASS: tb_hasvel_ctrl" in output, output
    assert "FAIL" not in output, output
    for name in ("hand-over", "lock detection", "loss of lock", "drift tracking", "nsel change",
                 "target between two bands' windows", "fifth trial", "target above band 0", "target below band 15",
                 "registers"):
        assert name in output, f"{name} did not run"


def test_reset_has_no_unknown_output(tmp_path):
    output = simulate("tb_hasvel_reset", tmp_path)
    assert re.search(r"^reset_unknowns = 0$", output, re.M), output
    assert "PASS: tb_hasvel_reset" in output, output
    assert "FAIL" not in output, output


@pytest.mark.parametrize("plusargs", [(), ("+band=5", "+nsel=1"), ("+band=15", "+nsel=3")])
def test_cosim_shell_bits(tmp_path, plusargs):
    output = simulate("tb_hasvel_cosim", tmp_path, sources=(WRAPPER,), plusargs=plusargs)
    assert "PASS: tb_hasvel_cosim" in output, output
    assert "FAIL" not in output, output


# TOOLS

def test_verilator_lint_clean():
    code, output = run(["verilator", "--lint-only", "-Wall", "--top-module", "hasvel_ctrl", *map(str, RTL)])
    assert code == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_cosim_shell_lint_clean():
    code, output = run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "hasvel_cosim",
                        *map(str, RTL), str(WRAPPER)])
    assert code == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_reads_with_slang(tmp_path):
    files = " ".join(str(path) for path in RTL)
    code, output = run(["yosys", "-q", "-p", f"read_slang {files}; synth -top hasvel_ctrl; check -assert"],
                       cwd=tmp_path)
    assert code == 0, output


@pytest.mark.parametrize("helper_cycles", [4, 400])
def test_cosim_wrapper_builds(tmp_path, helper_cycles):
    image = tmp_path / "hasvel_cosim.vvp"
    code, output = run(["iverilog", "-g2012", "-Wall", "-s", "hasvel_cosim", "-P",
                        f"hasvel_cosim.HELPER_CYCLES={helper_cycles}", "-o", str(image), *map(str, RTL),
                        str(WRAPPER)])
    assert code == 0, output
    assert "warning" not in output.lower(), output
    assert image.stat().st_size > 0


# BENCH CLOCK

def test_clock_cycles_returns_where_clock_cycles_does(tmp_path):
    from hasvel import cocotb_bench

    found = cocotb_bench.simulate("clock_cases", tmp_path, None)
    assert len(found["seen"]) == 20
    assert {count for _, count, *_ in found["seen"]} == {0, 1, 2, 7}


# HELPER PROBE

@pytest.mark.parametrize("helper, expected", [(True, 10), (False, 0)])
def test_helper_probe_counts_one_up_segment_a_cycle_on_a_lag(monkeypatch, helper, expected):
    monkeypatch.setattr(model, "helper_current", model.helper_current)
    probe = harness.HelperProbe()
    # A lag of 0.3 of a period puts the divided edge 0.73 ns after the reference edge, so without the dead
    # zone every cycle holds one up pulse.
    loop, controls = free_ring(parameters(), 0.3, 14.0)
    controls.fll_en = helper
    controls.dz_en = False
    seen = []
    for _ in range(10):
        loop.cycle(controls)
        seen.append(probe.take())
    assert sum(len(segments) for segments in seen) == expected
    assert all(amps > 0 for segments in seen for _, _, amps in segments)
    with pytest.raises(RuntimeError):
        probe.take()


def test_helper_probe_sees_nothing_inside_the_dead_zone(monkeypatch):
    monkeypatch.setattr(model, "helper_current", model.helper_current)
    probe = harness.HelperProbe()
    loop, controls = free_ring(parameters(), 0.3, 14.0)
    controls.fll_en = True
    controls.dz_en = True
    loop.cycle(controls)
    assert probe.take() == ()
