import dataclasses
import json
import subprocess
from pathlib import Path

import jinja2

from . import netlist
from .spice import ROOT, shown

DESIGN = ROOT / "design" / "wurx_slice.json"
FOLDER = ROOT / "build" / "netlist"
REPORT = ROOT / "build" / "report.json"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
GENERATOR = ROOT / "generators" / "wurx_cells.py"
PATHS = ("auto", "hdl21", "jinja2")

# junction areas and perimeters of a single-row device, as the kit's schematic symbols and sky130-hdl21
# write them, so both paths simulate alike
JUNCTIONS = ("ad", "as", "pd", "ps", "nrd", "nrs")


def hdl21_missing(python=HDL21_PYTHON):
    """Why the hdl21 path cannot run, or None when it can."""
    if not Path(python).is_file():
        return f"{shown(python)} is not installed"
    found = subprocess.run([str(python), "-c", "import hdl21, sky130_hdl21"], capture_output=True, text=True)
    if found.returncode:
        return f"hdl21 does not import in {shown(python)}: {found.stderr.strip().splitlines()[-1]}"
    return None


def write_hdl21(design_path, folder, names, python=HDL21_PYTHON):
    done = subprocess.run([str(python), str(GENERATOR), str(design_path), str(folder), *names],
                          capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise netlist.NetlistError(f"the hdl21 generator failed: {(done.stderr or done.stdout).strip()}")
    return [Path(line) for line in done.stdout.split()]


def with_junctions(device):
    if device.type not in ("nmos", "pmos"):
        return device
    params = dict(device.params)
    params.setdefault("nf", 1)
    for key in JUNCTIONS:
        params.setdefault(key, netlist.HDL21_GEOMETRY[key])
    return dataclasses.replace(device, params=params)


def write_jinja2(design_path, folder, names):
    design = netlist.load(design_path)
    environment = jinja2.Environment(loader=jinja2.PackageLoader("wurx"), trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("cells.spice.j2")
    roles = lambda cell: " ".join(f"{net.name}={net.role}" for net in cell.nets if net.external or net.role != "internal")
    line = lambda device: netlist.device_line(with_junctions(device), design)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        cells = [design.cells[inner] for inner in netlist.in_order(design, [name])]
        path = folder / f"{name}.spice"
        path.write_text(template.render(name=name, source=shown(design_path), cells=cells, roles=roles, line=line))
        written.append(path)
    return written


def build(design_path=DESIGN, folder=FOLDER, path="auto", names=None, report=REPORT, python=HDL21_PYTHON):
    """Write FOLDER/CELL.spice for each cell of the design through hdl21 or the templates, and record in the
    build report which path ran and why."""
    if path not in PATHS:
        raise netlist.NetlistError(f"path {path} is not one of {', '.join(PATHS)}")
    design_path, folder = Path(design_path), Path(folder)
    names = names or list(netlist.load(design_path).cells)
    missing = hdl21_missing(python) if path != "jinja2" else "the templates were asked for"
    if path == "hdl21" and missing:
        raise netlist.NetlistError(f"the hdl21 path cannot run: {missing}")
    chosen = "jinja2" if missing else "hdl21"
    written = write_jinja2(design_path, folder, names) if missing else write_hdl21(design_path, folder, names, python)
    if report:
        record = json.loads(Path(report).read_text()) if Path(report).is_file() else {}
        record["netlists"] = {"path": chosen, "why": missing or "hdl21 imports in .venv-hdl21",
                              "design": shown(design_path), "files": [shown(file) for file in written]}
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(json.dumps(record, indent=1) + "\n")
    return chosen, written
