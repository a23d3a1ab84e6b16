# New cell by the README

import json
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from nodal_slice import kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "cinv_readme"

# A pure CMOS hv inverter, written as the README asks
NETLIST = f"""* {CELL}: Y = !A, a pure CMOS hv inverter
.subckt {CELL} A Y IOVDD IOVSS
XMN Y A IOVSS IOVSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
XMP Y A IOVDD IOVDD sg13_hv_pmos w=8u l=0.45u ng=2 m=1
.ends {CELL}
"""
ENTRY = f'\n[{CELL}]\ninputs = ["A"]\noutputs = ["Y"]\nfunction = {{ Y = "!A" }}\n'

pytestmark = pytest.mark.readme


def section(text, title):
    """The text of one second-level section of the README."""
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    assert match, f"README has no section {title}"
    return match.group(1)


def commands(text):
    """The indented command lines of a section, in order."""
    return [line.strip() for line in text.splitlines() if re.match(r"^ {4,}\S", line)]


def run(command, cwd, env, log):
    """Run one README command in the clone, print its time and keep its output."""
    print(f"running {command}", flush=True)
    start = time.monotonic()
    proc = subprocess.run(command, shell=True, cwd=cwd, env=env, capture_output=True, text=True)
    took = time.monotonic() - start
    log.write_text(proc.stdout + proc.stderr)
    print(f"{command}: exit {proc.returncode} after {took:.0f} s on {len(os.sched_getaffinity(0))} cores",
          flush=True)
    assert proc.returncode == 0, f"{command} failed, see {log}:\n{(proc.stdout + proc.stderr)[-3000:]}"
    return proc.stdout


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """A clone of HEAD with the README's steps for one new cell done, and the output of each command."""
    base = tmp_path_factory.mktemp("readme")
    work = base / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(work)], check=True)
    home = base / "home"
    home.mkdir()

    # Keep the caller's PDK_ROOT, without which the first command stops
    env = dict(os.environ, HOME=str(home), PDK=kit.NAME)

    # Share the project's Python environment, because a fresh one needs the package index
    # The clone's own package is imported all the same, since python -m puts the
    # clone first on the path. The clone's pyproject.toml is dated back, so that
    # make takes the environment as ready.
    venv = ROOT / "build" / "venv"
    assert (venv / "ready").is_file(), f"no Python environment at {venv}; run make build/venv/ready"
    (work / "build").mkdir()
    (work / "build" / "venv").symlink_to(venv)
    os.utime(work / "pyproject.toml", (0, 0))
    found = subprocess.run(["build/venv/bin/python", "-c", "import nodal_slice; print(nodal_slice.__file__)"],
                           cwd=work, env=env, capture_output=True, text=True, check=True).stdout.strip()
    print(f"package imported from {found}", flush=True)
    assert Path(found).resolve().is_relative_to(work.resolve()), found

    # Write what the README asks for by hand
    print(f"writing cells/{CELL}.spice, its entry and its place in [library] cells", flush=True)
    (work / "cells" / f"{CELL}.spice").write_text(NETLIST)
    with open(work / "cells" / "cells.toml", "a") as entries:
        entries.write(ENTRY)
    config = work / "signoff" / "nodal-slice.toml"
    text = config.read_text()
    listed = tomllib.loads(text)["library"]["cells"]
    text, count = re.subn(r"^cells = \[.*\]$", f"cells = {json.dumps(sorted(listed + [CELL]))}", text,
                          count=1, flags=re.MULTILINE)
    assert count == 1, "no [library] cells line"
    config.write_text(text)

    # Run the README's commands, the currents file first
    steps = commands(section((work / "README.md").read_text(), "Adding a cell"))
    print("README commands:", steps, flush=True)
    currents = [step for step in steps if "nodal_slice.simulate.wire_current" in step]
    makes = [step for step in steps if step.startswith("make ") and "build/venv/ready" not in step]
    assert len(currents) == 1 and len(makes) == 1, f"README's Adding a cell gives {steps}"
    outputs = {}
    outputs["currents"] = run(currents[0].replace("CELL", CELL), work, env, base / "currents.log")
    outputs["views"] = run(makes[0], work, env, base / "views.log")
    return work, outputs


def test_committed_views_hold_the_cell(clone):
    work, _ = clone
    print("checking lib/, lef/ and verilog/ of the clone")
    libraries = sorted((work / "lib").glob("*.lib"))
    assert len(libraries) == 3
    for path in libraries:
        assert re.search(rf"^\s*cell \({CELL}\) {{", path.read_text(), re.MULTILINE), path.name
    assert re.search(rf"^MACRO {CELL}$", (work / "lef" / f"{CELL}.lef").read_text(), re.MULTILINE)
    model = (work / "verilog" / f"{CELL}.v").read_text()
    print(model)
    assert re.search(r"^\s*specify\n.*\(A => Y\) = \([\d.]+, [\d.]+\);\n\s*endspecify", model,
                     re.MULTILINE | re.DOTALL)


def test_currents_file_comes_from_the_command(clone):
    work, _ = clone
    text = (work / "cells" / f"{CELL}.currents.toml").read_text()
    assert "XMN.D" in text and "port.IOVDD" in text


def test_cell_without_an_npn_has_no_stress_record(clone):
    work, outputs = clone
    print("checking the stress records of the characterisation")
    for corner in ("tt", "ss", "ff"):
        assert f"{corner}: {CELL} has no stress record (no npn13G2)" in outputs["views"]
        summary = json.loads((work / "build" / "characterise" / corner / "stress.json").read_text())
        assert summary and all(entry["run"].startswith("fsinv_x4/") for entry in summary.values())
        assert not list((work / "build" / "characterise" / corner / CELL).rglob("*stress.json"))
        assert list((work / "build" / "characterise" / corner / "fsinv_x4").rglob("*.stress.json"))


def test_only_views_and_hand_written_files_change(clone):
    work, _ = clone
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=work, capture_output=True, text=True,
                             check=True).stdout.split("\n")
    paths = sorted(line[3:] for line in changed if line)
    print("changed:", paths)
    assert paths == sorted(["cells/cells.toml", f"cells/{CELL}.currents.toml", f"cells/{CELL}.spice",
                            f"lef/{CELL}.lef", "lib/nodal_slice_ff_3p6V_m40C.lib",
                            "lib/nodal_slice_ss_3p0V_125C.lib", "lib/nodal_slice_tt_3p3V_25C.lib",
                            "signoff/nodal-slice.toml", f"verilog/{CELL}.v"])
