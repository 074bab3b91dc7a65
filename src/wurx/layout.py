import math
import os
import re
import subprocess
from pathlib import Path

from . import netlist
from .spice import ROOT, shown

FOLDER = ROOT / "build" / "layout"
SCRIPTS = ROOT / "layout"
KIT = "sky130_fd_pr__"

# the models that layout/lib.tcl draws, with the sizes its generators take
DRAWN = {
    "nfet_01v8_lvt": ("W", "L"),
    "pfet_01v8_lvt": ("W", "L"),
    "res_xhigh_po_0p35": ("L",),
    "cap_mim_m3_1": ("W", "L"),
}

EXTRACT = """crashbackups stop
drc off
gds read {{{gds}}}
load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o {{{spice}}}
quit -noprompt
"""


class LayoutError(ValueError):
    pass


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def drawn_cells():
    return sorted(path.stem for path in SCRIPTS.glob("wurx_*.tcl"))


# sizes files

def size_entry(cell, device):
    model = (device.model or "").removeprefix(KIT)
    if not (device.model or "").startswith(KIT) or model not in DRAWN:
        raise LayoutError(f"cell {cell}, device {device.name}: the layout draws no {device.model or device.type}")
    values = []
    for key in DRAWN[model]:
        value = device.params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"cell {cell}, device {device.name}: {key} must be a positive number of micrometres, not {value!r}")
        values.append(netlist.value_text(value))
    return f"{model} {' '.join(values)}"


def sizes_text(design, cell, source):
    if cell not in design.cells:
        raise LayoutError(f"{source} holds no cell {cell}")
    lines = [f"# {cell}, written by wurx layout-sizes from {source}", f"set cell {cell}", "set sizes {"]
    lines += [f"    {device.name} {{{size_entry(cell, device)}}}" for device in design.cells[cell].devices]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_sizes(design_path, folder=FOLDER, cells=None):
    design = netlist.load(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells or drawn_cells():
        path = folder / f"{cell}_sizes.tcl"
        text = sizes_text(design, cell, shown(design_path))
        # written aside and renamed, so that magic never reads half a file
        partial = path.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(path)
        written.append(path)
    return written


# builds under another root

def build_cell(cell, root, timeout=300):
    """Run CELL's script with root as the project's root, where it reads build/layout/CELL_sizes.tcl and
    writes build/gds/CELL.gds, and return the GDS and magic's log."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    rcfile = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPTS / f"{cell}.tcl")],
                              cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LayoutError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic did not finish {cell} within {timeout} s") from None
    log = done.stdout + done.stderr
    if done.returncode or not gds.is_file() or not gds.stat().st_size:
        raise LayoutError(f"magic failed on {cell} (exit {done.returncode}):\n{log[-3000:]}")
    return gds, log


# lvs

def lvs_verdict(path):
    """True when netgen's report says the circuits match uniquely with no property errors, False when it
    says they differ; a report that is missing or says neither fails."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: netgen wrote no report")
    text = path.read_text(errors="replace")
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.MULTILINE)
    if not finals:
        raise LayoutError(f"{path}: no final result in netgen's report")
    final = finals[-1].strip()
    if final.startswith("Circuits match uniquely."):
        return "Property errors were found" not in text and "with property errors" not in text
    if final.startswith(("Netlists do not match", "Circuits do not match", "Top level cell failed pin matching")):
        return False
    raise LayoutError(f"{path}: unread final result {final!r}")


def lvs(gds, cell, schematic, folder, timeout=600):
    """Extract CELL from the GDS with magic and match it against the schematic netlist with netgen and the
    kit's setup file, in folder, and return the verdict of lvs_verdict and the report's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root()
    extracted = folder / f"{cell}_extracted.spice"
    report = folder / f"{cell}_lvs.out"
    for stale in (extracted, report):
        stale.unlink(missing_ok=True)
    script = folder / f"{cell}_extract.tcl"
    script.write_text(EXTRACT.format(gds=Path(gds).resolve(), cell=cell, spice=extracted.resolve()))
    steps = [
        ("magic", ["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech" / "magic" / "sky130A.magicrc"),
                   str(script.resolve())]),
        ("netgen", ["netgen", "-batch", "lvs", f"{extracted.resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
                    str(kit / "libs.tech" / "netgen" / "sky130A_setup.tcl"), str(report.resolve())]),
    ]
    for tool, command in steps:
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  timeout=timeout)
        except FileNotFoundError:
            raise LayoutError(f"{tool} is not installed") from None
        except subprocess.TimeoutExpired:
            raise LayoutError(f"{tool} did not finish {cell} within {timeout} s") from None
        (folder / f"{cell}_{tool}.log").write_text(done.stdout + done.stderr)
        if tool == "magic" and not (extracted.is_file() and extracted.stat().st_size):
            raise LayoutError(f"magic extracted no netlist from {gds}:\n{(done.stdout + done.stderr)[-3000:]}")
    return lvs_verdict(report), report


# geometry

def gds_differences(first, second, cell, timeout=300):
    """Layers, by layer and datatype, on which the flattened cells of two GDS files differ in shapes or
    labels, with the count of differing items of each."""
    for path in (first, second):
        if not Path(path).is_file():
            raise LayoutError(f"{path} does not exist")
    try:
        done = subprocess.run(["klayout", "-b", "-r", str(SCRIPTS / "gds_xor.py"), "-rd", f"first={first}",
                               "-rd", f"second={second}", "-rd", f"cell={cell}"],
                              capture_output=True, text=True, timeout=timeout, env={**os.environ, "HOME": ""})
    except FileNotFoundError:
        raise LayoutError("klayout is not installed") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"klayout did not compare {first} and {second} within {timeout} s") from None
    output = done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    total = re.fullmatch(r"layers differing (\d+) of (\d+)", lines[-1]) if lines else None
    if done.returncode or not total:
        raise LayoutError(f"klayout could not compare {first} and {second}:\n{output[-3000:]}")
    found = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"(\d+/\d+) (shapes|labels) (\d+)", line)
        if not match:
            raise LayoutError(f"unread line from the comparison: {line!r}")
        found[f"{match[1]} {match[2]}"] = int(match[3])
    if len({key.split()[0] for key in found}) != int(total[1]):
        raise LayoutError(f"the comparison listed {len(found)} differences but counted {total[1]} layers")
    return found
