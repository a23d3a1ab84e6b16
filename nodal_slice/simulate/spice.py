# ngspice runs

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .. import kit, netlist
from ..corners import ROOT, Corner, CornerError, corners  # noqa: F401

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
TROUBLE = re.compile(r"(failed|error|no such vector|aborted|timestep too small)", re.IGNORECASE)
# A gmin stepping that fails and hands over to the next method is not fatal.
# If the operating point is never found, ngspice reports an error as well.
RECOVERED = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run could not be set up, or it did not give clean figures."""


# Kit corner libraries and the device models each defines
LIBRARIES = {
    "cornerMOSlv.lib": ("sg13_lv_nmos", "sg13_lv_pmos"),
    "cornerMOShv.lib": ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap"),
    "cornerRES.lib": ("rsil", "rppd", "rhigh", "ntap1", "ptap1", "rparasitic"),
    "cornerCAP.lib": ("cap_cmim", "cap_rfcmim", "cparasitic"),
    "cornerHBT.lib": ("npn13g2", "npn13g2l", "npn13g2v", "pnpmpa"),
    "cornerDIO.lib": (),
}


def libraries_for(text):
    """Kit libraries that the subcircuit calls of a netlist need; all of them for a model none defines."""
    lines = [line for _, line in netlist.logical_lines(text)]
    defined = {line.split()[1].lower() for line in lines
               if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}
    wanted = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if model in defined:
            continue
        found = [name for name, models in LIBRARIES.items() if model in models]
        if not found:
            return list(LIBRARIES)
        wanted.update(found)
    return [name for name in LIBRARIES if name in wanted]


def header(corner, text=None):
    """Model, temperature and supply lines of one corner, as the kit names its libraries.

    With netlist text, only the libraries that its devices need; otherwise all."""
    sections = {"cornerMOSlv.lib": f"mos_{corner.process}", "cornerMOShv.lib": f"mos_{corner.process}",
                "cornerRES.lib": f"res_{corner.res}", "cornerCAP.lib": f"cap_{corner.cap}",
                "cornerHBT.lib": f"hbt_{corner.hbt}", "cornerDIO.lib": f"dio_{corner.process}"}
    names = list(LIBRARIES) if text is None else libraries_for(text)
    lines = [f".lib {kit.ngspice_model(name)} {sections[name]}" for name in names] + [
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """The kit's own .spiceinit, limited to one thread."""
    path = kit.ngspice_init()
    if not path.is_file():
        raise SpiceError(f"kit .spiceinit missing: {path}")
    return path.read_text() + "\nset num_threads=1\n"


def figures(log):
    """Figures printed as name = number; any failed measure or error is fatal."""
    trouble = [line for line in log.splitlines()
               if TROUBLE.search(line) and not RECOVERED.match(line)]
    if trouble:
        raise SpiceError("ngspice reported: " + " | ".join(trouble[:3]))
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1).split(".")[-1].lower()
            found[name] = float(match.group(2))
    if not found:
        raise SpiceError("no figure printed")
    return found


def run(deck_text, folder, name="deck.sp"):
    """Run one deck in its own folder on one thread, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck_text)
    env = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with {proc.returncode}, see {folder / 'run.log'}")
    return log


def subckt_ports(text, cell):
    """Port names of one .subckt in netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise SpiceError(f"no .subckt {cell} in the netlist")


def read_wrdata(path, wanted):
    """Columns of a wrdata file by vector name: one time scale, names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"waveforms missing: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise SpiceError(f"{path}: no header line starting with time")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path}: garbled sample ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: rows do not match the {len(names)} header names")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    columns = dict(zip(names, data.T))
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise SpiceError(f"{path}: vectors missing: {missing[:3]}")
    return columns
