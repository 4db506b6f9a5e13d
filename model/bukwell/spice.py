"""ngspice runs of the project's decks, under signoff or on their own."""

import os
import re
import subprocess

from bukwell import kit
from bukwell.measure import read_wrdata

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LEAF_CELLS = ["rect_core", "rect_base", "cstore", "bias", "vref", "divider", "pg_comp", "limiter"]
TOPS = os.path.join(ROOT, "cells", "bukwell.spice")
EXTRACTED_CORE = os.path.join(ROOT, "build", "extracted", "rect_core.spice")
CORE_LOADS = os.path.join(ROOT, "benches", "rect_core_loads.spice")


class SimulationError(Exception):
    """ngspice failed, or left out a result that the bench needs."""


class Setting:
    """Where a command bench runs: the corner header, the cells and the work folder."""

    def __init__(self, header, netlist, workdir, corner, seed=None):
        self.header = header
        self.netlist = netlist
        self.workdir = workdir
        self.corner = corner
        self.seed = seed

    @classmethod
    def from_environment(cls, default_corner="tt"):
        """signoff's header and netlist when it runs the bench, otherwise our own at a corner.

        Our own runs take rect_core from its extraction (make extract) and fail without it.
        """
        if os.environ.get("SIGNOFF_HEADER"):
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ.get("SIGNOFF_CORNER", "tt"), os.environ.get("SIGNOFF_SEED") or None)
        corner = os.environ.get("BUKWELL_CORNER", default_corner)
        workdir = os.path.join(ROOT, "build", "run", corner)
        os.makedirs(workdir, exist_ok=True)
        header = os.path.join(workdir, "header.spice")
        with open(header, "w") as handle:
            handle.write(kit.corner_header(corner) + "\n")
        if not os.path.exists(EXTRACTED_CORE):
            raise SimulationError(f"no extracted core at {EXTRACTED_CORE}: run make extract first")
        netlist = os.path.join(workdir, "cells.spice")
        with open(netlist, "w") as handle:
            for cell in LEAF_CELLS:
                path = EXTRACTED_CORE if cell == "rect_core" else os.path.join(ROOT, "cells", cell + ".spice")
                with open(path) as source:
                    handle.write(source.read() + "\n")
        return cls(header, netlist, workdir, corner)

    def with_schematic_core(self):
        """The same run with rect_core as its schematic plus the estimated wire loads."""
        with open(self.netlist) as handle:
            text = handle.read()
        with open(os.path.join(ROOT, "cells", "rect_core.spice")) as handle:
            schematic = handle.read()
        with open(CORE_LOADS) as handle:
            loads = handle.read()
        ends = re.search(r"^\.ends\b.*$", schematic, re.M | re.I)
        if not ends:
            raise SimulationError("cells/rect_core.spice has no .ends")
        schematic = schematic[:ends.start()] + loads + schematic[ends.start():]
        block = re.compile(r"^\.subckt\s+rect_core\s.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
        if len(block.findall(text)) != 1:
            raise SimulationError(f"{self.netlist}: expected one rect_core subcircuit")
        netlist = os.path.join(self.workdir, "schematic_core.spice")
        with open(netlist, "w") as handle:
            handle.write(block.sub(lambda match: schematic.strip(), text))
        return Setting(self.header, netlist, self.workdir, self.corner, self.seed)

    @property
    def vdd(self):
        return float(os.environ.get("SIGNOFF_VDD", kit.CORNERS[self.corner][4]))


def deck_body(name):
    """A bench deck without its title, model library and cell includes, which the run supplies."""
    path = os.path.join(ROOT, "benches", name + ".spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".lib ") or (low.startswith(".include ") and "cells/" in low):
            continue
        if low == ".end":
            break
        if low.startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            line = ".include " + os.path.normpath(os.path.join(ROOT, "benches", target))
        body.append(line)
    return body


def run(setting, deck, tag, params=None, temp=None, outputs=(), swaps=None):
    """Run a bench deck with parameter overrides; returns the waveform files it wrote, read."""
    workdir = os.path.join(setting.workdir, tag)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(kit.spiceinit())
    for output in outputs:
        path = os.path.join(workdir, output)
        if os.path.exists(path):
            os.remove(path)
    lines = [f"{deck} {tag}", f".include {setting.header}", f".include {setting.netlist}", f".include {TOPS}"]
    body = deck_body(deck)
    for old, new in (swaps or {}).items():
        if old not in body:
            raise SimulationError(f"{deck}: no line {old!r} to swap")
        body[body.index(old)] = new
    lines += body
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(".end")
    path = os.path.join(workdir, "run.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.spice"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|singular matrix|timestep too small|no such vector", line, re.I)
                and "error = 7" not in line]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{deck} {tag}: ngspice exit {result.returncode}: {problems[:3]} (see {workdir}/run.log)")
    data = {}
    for output in outputs:
        data[output] = read_wrdata(os.path.join(workdir, output))
    return data, log


def printed(log, name):
    """A value that a deck echoed as 'name = number'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise SimulationError(f"{name} = {match.group(1)} is not a number") from error


def core_devices(text):
    """Transistors of the rect_core subcircuit in a netlist, each with the stage whose channel it is.

    Returns [(instance, model, drain, gate, source, bulk, stage)]. Stage k conducts between node k-1 and
    node k (gnd is node 0, vout node 12), in either order, so split fingers of an extraction count too.
    """
    block = re.search(r"^\.subckt\s+rect_core\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise SimulationError("no rect_core subcircuit in the netlist")
    nodes = {"gnd": 0, "vout": 12, **{f"n{k}": k for k in range(1, 12)}}
    devices = []
    for line in block.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        ends = sorted((nodes.get(drain), nodes.get(source)), key=lambda k: -1 if k is None else k)
        if None in ends or ends[1] - ends[0] != 1:
            raise SimulationError(f"{name}: channel {drain}-{source} is not one stage of the chain")
        devices.append((name.lower(), model.split("__")[-1], drain, gate, source, bulk, ends[1]))
    if sorted({device[6] for device in devices}) != list(range(1, 13)):
        raise SimulationError(f"rect_core transistors cover stages {sorted({d[6] for d in devices})}, not 1 to 12")
    return devices

