"""Corner headers, cell netlists and ngspice runs for the project's benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "hasvel.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def corners():
    """Every corner by name: the specification's, then the project's crossings."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        if path.exists():
            for entry in tomllib.loads(path.read_text()).get("corner", []):
                found[entry["name"]] = entry
    return found


def corner(name):
    known = corners()
    if name not in known:
        raise SystemExit(f"unknown corner '{name}': choose one of {', '.join(known)}")
    return known[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A")
    return Path(root)


def model_lines(entry):
    """Device models of a corner, as the kit's combined library lays them out."""
    base = pdk_root() / "sky130A/libs.tech/combined"
    process = entry.get("process", "tt")
    res = {"typ": "nom"}.get(entry.get("res", "typ"), entry.get("res", "typ"))
    cap = {"typ": "nom"}.get(entry.get("cap", "typ"), entry.get("cap", "typ"))
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return [f".param {p}" for p in params] + [f".include {base / f}" for f in files]


def header_text(name):
    """The corner's models, temperature and supply, for runs outside signoff."""
    entry = corner(name)
    lines = [f"* {name}", *model_lines(entry), ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def cells_text():
    """Every project cell not already in signoff's netlist, then the kit's standard cells."""
    lines = []
    given = os.environ.get("SIGNOFF_NETLIST")
    have = set()
    if given:
        # signoff's netlist sits where the run folder's cells.spice goes, so it is copied in, not included.
        text = Path(given).read_text()
        lines.append(text)
        have = subcircuits(text)
    for path in sorted(CELLS.glob("*.spice")):
        if not subcircuits(path.read_text()) & have:
            lines.append(f".include {path}")
    lines.append(f".include {pdk_root() / KIT_CELLS}")
    return "\n".join(lines) + "\n"


def prepare(folder, corner_name=None):
    """Write header.spice, cells.spice and .spiceinit into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner_name in (None, os.environ.get("SIGNOFF_CORNER")):
        header = Path(given).read_text()
    else:
        header = header_text(corner_name or "tt")
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    return folder


def run(deck, folder, name="run", timeout=None):
    """Run one deck in batch mode and return its output; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice timed out after {timeout} s") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"^\s*(error|fatal)\b|\berror:|failed!|singular matrix|timestep too small", line, re.I)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}: " + "; ".join(problems[:5]))
    return output


def figures(output):
    """The 'name = number' lines of a run, last value wins."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found
