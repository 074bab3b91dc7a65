import dataclasses
import math
from pathlib import Path

from . import generators, measure, netlist, spice

TOP = "wurx_slice"
TOLERANCE = 0.10
BOUNDS_NA = {"off": 0.2, "dummy": 0.01}

# the sign-off gmin of 1e-10 S puts about 0.1 nA per volt on every junction, which is a tenth of the
# smaller branches here, so the operating point of this check is taken at 1e-12 S
GMIN = "1e-12"

# the reference also has a zero-current state, so the solver starts near the running one
NODESET = {"xreference.pg": "{vdd - 0.45}", "nbias": "0.3", "vb": "0.55", "xreference.vbd": "0.33", "det": "0.22", "ref": "0.23"}


class BranchError(ValueError):
    pass


@dataclasses.dataclass
class Finding:
    where: str
    intended: float | None
    measured: float | None
    passed: bool
    note: str = ""

    def line(self):
        intended = "" if self.intended is None else f"{self.intended:9.3f}"
        measured = "" if self.measured is None else f"{self.measured:9.3f}"
        deviation = f"{100 * (self.measured / self.intended - 1):+7.1f} %" if self.intended and self.measured is not None else ""
        return f"{'pass' if self.passed else 'FAIL'}  {self.where:<58} {intended:>9} {measured:>9} {deviation:>9}  {self.note}".rstrip()


def walk(design, cell_name, path=()):
    """(instance path, cell, device) of every MOSFET below a cell."""
    for device in design.cells[cell_name].devices:
        if device.type == "other":
            yield from walk(design, device.model, path + (device.name.lower(),))
        elif device.type in ("nmos", "pmos"):
            yield path, design.cells[cell_name], device


def instances(design, cell_name, path=()):
    """(instance path, cell) of a cell and of every cell instance below it."""
    yield path, design.cells[cell_name]
    for device in design.cells[cell_name].devices:
        if device.type == "other":
            yield from instances(design, device.model, path + (device.name.lower(),))


def vector(path, device):
    return "i_" + "_".join(path + (device.name.lower(),))


def gm_vector(path, device):
    return "g_" + "_".join(path + (device.name.lower(),))


def deck(written, top=TOP, gm=False):
    """An operating-point deck of the top cell at rest that prints the drain current of every MOSFET, in nA,
    and with gm its gm, in uS."""
    lines = [f"{top} at rest, drain current of every device", ".param vdd=1.2", "VDD vdd 0 {vdd}", "VRF rfin 0 0",
             f"XTOP vdd 0 rfin out {top}", "CLOAD out 0 1p"]
    lines.append(".nodeset " + " ".join(f"v(xtop.{node})={value}" for node, value in NODESET.items()))
    lines += [f".option gmin={GMIN}", ".control", "op"]
    for path, _, device in walk(written, top):
        kind = "nfet" if device.type == "nmos" else "pfet"
        probe = ".".join(("xtop",) + path + (device.name.lower(), f"msky130_fd_pr__{kind}_01v8_lvt"))
        lines += [f"let {vector(path, device)} = 1e9*abs(@m.{probe}[id])", f"print {vector(path, device)}"]
        if gm:
            lines += [f"let {gm_vector(path, device)} = 1e6*abs(@m.{probe}[gm])", f"print {gm_vector(path, device)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_currents(design_path=generators.DESIGN, folder=None, corner_name="tt", netlist_path=None, gm=False):
    """{vector: nA} of every device of the built netlist at the operating point of the corner, and with gm
    {gm vector: uS} as well."""
    netlist_path = Path(netlist_path or generators.FOLDER / f"{TOP}.spice")
    written = netlist.read_spice_file(netlist_path)
    if TOP not in written.cells:
        raise BranchError(f"{netlist_path} holds no {TOP}")
    folder = spice.run_folder(folder or spice.ROOT / "build" / "branches")
    path = folder / "branches.sp"
    path.write_text(deck(written, gm=gm))
    return written, spice.run_deck(path, spice.corner(corner_name), folder, [netlist_path])


def judge(design, written, currents, top=TOP):
    """Findings for every declared branch and every off device or dummy of the design against the measured
    currents."""
    findings = []
    intended = {path + (device.name.lower(),): (cell, device) for path, cell, device in walk(design, top)}
    measured = {path + (device.name.lower(),): vector(path, device) for path, _, device in walk(written, top)}
    declared = {(path, cell.name, name): current for path, cell in instances(design, top) for name, current in cell.branches.items()}
    if not declared:
        raise BranchError(f"{top} declares no branch to check")

    for key in sorted(measured.keys() - intended.keys()):
        findings.append(Finding(f"{'.'.join(key)}", None, currents.get(measured[key]), False, "not in the design file"))
    branches = {}
    for key, (cell, device) in intended.items():
        where = f"{cell.name} {'.'.join(key)}"
        name = measured.get(key)
        if name is None or name not in currents:
            findings.append(Finding(where, None, None, False, "missing from the operating point"))
            continue
        current = currents[name]
        if device.rest in BOUNDS_NA:
            findings.append(Finding(where, None, current, current <= BOUNDS_NA[device.rest],
                                    f"{device.rest}, bound {BOUNDS_NA[device.rest]} nA"))
        elif device.rest == "conducting":
            predicted = device.predicted or {}
            if "branch" not in predicted or "branch_na" not in predicted:
                findings.append(Finding(where, None, current, False, "conducting, but no intended branch current"))
                continue
            branch = (key[:-1], cell.name, predicted["branch"])
            if branch not in declared:
                findings.append(Finding(where, None, current, False, f"its branch {predicted['branch']!r} is not declared in {cell.name}"))
                continue
            entry = branches.setdefault(branch, {"intended": [], "measured": 0.0})
            entry["intended"].append(predicted["branch_na"])
            entry["measured"] += current
        else:
            findings.append(Finding(where, None, current, False, "no rest state in the design file"))

    for branch, goal in sorted(declared.items()):
        path, cell, name = branch
        where = f"{cell} {'.'.join(path) + ': ' if path else ''}{name}"
        entry = branches.get(branch)
        if entry is None:
            findings.append(Finding(where, goal, None, False, "no conducting device in the operating point"))
            continue
        others = sorted({value for value in entry["intended"] if not math.isclose(value, goal, rel_tol=1e-9)})
        if others:
            findings.append(Finding(where, goal, entry["measured"], False,
                                    f"its devices intend {', '.join(f'{value:g}' for value in others)} nA"))
            continue
        findings.append(Finding(where, goal, entry["measured"], abs(entry["measured"] / goal - 1) <= TOLERANCE))
    return findings


@dataclasses.dataclass
class DeviceFinding:
    where: str
    predicted: tuple | None
    measured: tuple | None
    passed: bool
    note: str = ""

    def line(self):
        figures = []
        for index, (name, form) in enumerate((("ID", "9.4f"), ("gm", "9.5f"))):
            predicted = "" if self.predicted is None else format(self.predicted[index], form)
            measured = "" if self.measured is None else format(self.measured[index], form)
            deviation = (f"{100 * (self.measured[index] / self.predicted[index] - 1):+7.1f} %"
                         if self.predicted and self.measured and self.predicted[index] else "")
            figures.append(f"{name} {predicted:>9} {measured:>9} {deviation:>9}")
        return f"{'pass' if self.passed else 'FAIL'}  {self.where:<58} {'  '.join(figures)}  {self.note}".rstrip()


def predicted_point(device):
    """(ID in nA, gm in uS) that the design file predicts for a device, or None."""
    predicted = device.predicted or {}
    values = tuple(predicted.get(key) for key in ("id_na", "gm_us"))
    if all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
        return tuple(float(value) for value in values)
    return None


def judge_devices(design, figures, top=TOP):
    """Findings for every conducting device: its ID and gm against its prediction."""
    findings = []
    for path, cell, device in walk(design, top):
        if device.rest != "conducting":
            continue
        where = f"{cell.name} {'.'.join(path + (device.name.lower(),))}"
        predicted = predicted_point(device)
        names = vector(path, device), gm_vector(path, device)
        measured = tuple(figures[name] for name in names) if all(name in figures for name in names) else None
        if predicted is None:
            findings.append(DeviceFinding(where, None, measured, False, "conducting, but no predicted ID and gm"))
        elif measured is None:
            findings.append(DeviceFinding(where, predicted, None, False, "missing from the operating point"))
        else:
            passed = all(measure.agree_fraction(value, goal, TOLERANCE) for value, goal in zip(measured, predicted))
            findings.append(DeviceFinding(where, predicted, measured, passed))
    if not findings:
        raise BranchError(f"{top} has no conducting device to check")
    return findings


def check(design_path=generators.DESIGN, folder=None, corner_name="tt", netlist_path=None):
    """Findings for every branch and every off device or dummy, followed by one for every conducting device."""
    design = netlist.load(design_path)
    written, figures = measure_currents(design_path, folder, corner_name, netlist_path, gm=True)
    return judge(design, written, figures) + judge_devices(design, figures)


def report(findings):
    rows = [finding for finding in findings if not isinstance(finding, DeviceFinding)]
    devices = [finding for finding in findings if isinstance(finding, DeviceFinding)]
    lines = [f"      {'branch or device':<58} {'intended':>9} {'measured':>9} {'off by':>9}  (nA)"]
    lines += [finding.line() for finding in rows]
    if devices:
        columns = f"{'predicted':>9} {'measured':>9} {'off by':>9}"
        lines.append(f"      {'conducting device':<58} ID {columns}  gm {columns}  (nA, uS)")
        lines += [finding.line() for finding in devices]
    failed = sum(not finding.passed for finding in rows)
    lines.append(f"check-branches: {len(rows) - failed} of {len(rows)} passed, {failed} failed "
                 f"(conducting branches within {TOLERANCE:.0%}, off devices and dummies under their bounds)")
    if devices:
        failed = sum(not finding.passed for finding in devices)
        lines.append(f"check-branches: {len(devices) - failed} of {len(devices)} devices passed, {failed} failed "
                     f"(ID and gm of every conducting device within {TOLERANCE:.0%} of its prediction)")
    return "\n".join(lines)

