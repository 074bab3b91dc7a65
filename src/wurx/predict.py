import dataclasses
import math
import re
from pathlib import Path

from . import branches, generators, gmid, netlist, sizer, spice

FIELDS = ("gm_us", "id_na", "gm_id", "region")
TOP = branches.TOP

# rest levels of the slice at tt; a net inside a cell is named instance.NET
# a number is a level of the plan in volts, a name takes another net's level, and a rule takes the level
# from the tables at the named device's share of its branch:
#   diode   its gate and drain, from VDD or VSS by its VGS
#   source  its source, below its gate by its VGS (above for a pfet)
#   triode  the net of its drain or source that is not given, from the VDS that carries its share at the VGS
#           of the other levels, for a device held deep in triode by its gate
LEVELS = {
    "VSS": 0.0,
    "RFIN": 0.0,
    "OUT": 0.0,
    "VB": float(branches.NODESET["vb"]),
    "DET": float(branches.NODESET["det"]),
    "REF": float(branches.NODESET["ref"]),
    "NBIAS": ("diode", "xreference.XND1"),
    "IBIAS": ("diode", "xcomparator.XBIAS1"),
    "xreference.PG": ("diode", "xreference.XPD1"),
    "xreference.VBD": ("diode", "xreference.XVBD1"),
    "xreference.IBC": ("source", "xreference.XIBC1"),
    # n Ut ln K across the core resistor
    "xreference.DEG": 0.05,
    "xdetector.GD": "VB",
    "xdetector.GR": "VB",
    "xdetector.PB": ("diode", "xdetector.XPB1"),
    "xdetector.PZD": ("triode", "xdetector.XCD1"),
    "xdetector.PZR": ("triode", "xdetector.XCR1"),
    "xcomparator.A": ("diode", "xcomparator.XLOADA1"),
    "xcomparator.HB": ("diode", "xcomparator.XHDIO1"),
    "xcomparator.TAIL": ("source", "xcomparator.XINN1"),
    "xcomparator.X": ("triode", "xcomparator.XINP1"),
    "xcomparator.Y": ("triode", "xcomparator.XGAIN"),
    "xcomparator.HA": ("triode", "xcomparator.XSWA"),
    # OUT is low at rest, so Z is high
    "xcomparator.Z": "VDD",
}
ITERATIONS = 8


class PredictionError(ValueError):
    pass


@dataclasses.dataclass
class Member:
    """One MOSFET of the slice with its nets named at the top level."""
    path: tuple
    cell: str
    device: netlist.Device
    nets: dict

    @property
    def where(self):
        return ".".join(self.path + (self.device.name.lower(),))

    @property
    def key(self):
        return ".".join(self.path + (self.device.name,))

    @property
    def table_device(self):
        found = re.search(r"(nfet|pfet)_01v8_lvt", self.device.model or "")
        if not found:
            raise PredictionError(f"{self.where}: model {self.device.model} has no gm/ID table")
        return found[0]


def members(design, top=TOP):
    """Every MOSFET below the top cell, with its D, G, S and B nets named as in LEVELS."""
    found = []

    def visit(cell_name, path, ports):
        cell = design.cells[cell_name]
        for device in cell.devices:
            if device.type == "other":
                inner = {pin.role: ports.get(pin.net, local(path, pin.net)) for pin in device.pins}
                visit(device.model, path + (device.name.lower(),), inner)
            elif device.type in ("nmos", "pmos"):
                nets = {pin.role: ports.get(pin.net, local(path, pin.net)) for pin in device.pins}
                found.append(Member(path, cell_name, device, nets))

    if top not in design.cells:
        raise PredictionError(f"the design holds no {top}")
    visit(top, (), {net.name: net.name for net in design.cells[top].nets})
    return found


def local(path, net):
    return ".".join(path + (net,)) if path else net


def shares(found):
    """{member key: nA}: a branch's current split evenly over the fingers of each group of devices with the
    same terminals; a group in series with another carries the whole branch."""
    groups = {}
    for member in found:
        if member.device.rest != "conducting":
            continue
        predicted = member.device.predicted or {}
        if "branch" not in predicted or "branch_na" not in predicted:
            raise PredictionError(f"{member.cell} {member.where} conducts at rest but names no branch and current")
        terminals = tuple(member.nets[role] for role in ("D", "G", "S", "B"))
        groups.setdefault((member.path, predicted["branch"], terminals), []).append(member)
    result = {}
    for group in groups.values():
        currents = {float(member.device.predicted["branch_na"]) for member in group}
        if len(currents) != 1:
            raise PredictionError(f"{group[0].cell} {group[0].where}: its group gives {len(currents)} branch currents")
        branch_na = currents.pop()
        fingers = sum(member.device.params.get("nf", 1) for member in group)
        for member in group:
            result[member.key] = branch_na * member.device.params.get("nf", 1) / fingers
    return result


class Levels:
    """Node levels at rest, resolved on demand from the rules."""

    def __init__(self, found, currents, probes, vdd, rules=None):
        self.by_key = {member.key: member for member in found}
        self.currents, self.probes = currents, probes
        self.rules = dict(LEVELS if rules is None else rules, VDD=vdd)
        self.values, self.busy, self.notes = {}, set(), []

    def __getitem__(self, net):
        if net in self.values:
            return self.values[net]
        if net not in self.rules:
            raise PredictionError(f"no rest level is given for the net {net}")
        if net in self.busy:
            raise PredictionError(f"the rest level of {net} depends on itself")
        self.busy.add(net)
        rule = self.rules[net]
        if isinstance(rule, (int, float)):
            value = float(rule)
        elif isinstance(rule, str):
            value = self[rule]
        else:
            value = self.solve(net, *rule)
        self.busy.discard(net)
        self.values[net] = value
        return value

    def member(self, key):
        if key not in self.by_key:
            raise PredictionError(f"a rest level names the device {key}, which the slice does not hold")
        if key not in self.currents:
            raise PredictionError(f"a rest level names the device {key}, which does not conduct at rest")
        return self.by_key[key]

    def solve(self, net, kind, key):
        member = self.member(key)
        probe = self.probes(member)
        width, length, current = finger(member, self.currents[member.key])
        sign = 1.0 if member.device.type == "nmos" else -1.0
        nets = member.nets
        if kind == "diode":
            if not nets["D"] == nets["G"] == net:
                raise PredictionError(f"{key} is not a diode on {net}")
            source = self[nets["S"]]
            vsb = self.body(member, source)
            return source + sign * probe.vgs(current, width, length, None, vsb)
        if kind == "source":
            if nets["S"] != net:
                raise PredictionError(f"{net} is not the source of {key}")
            gate, drain = self[nets["G"]], self[nets["D"]]
            source = gate - sign * 0.3
            for _ in range(ITERATIONS):
                vsb = self.body(member, source)
                source = gate - sign * probe.vgs(current, width, length, sign * (drain - source), vsb)
            return source
        if kind == "triode":
            if nets["D"] == net:
                gate, source = self[nets["G"]], self[nets["S"]]
                vds = probe.vds(current, width, length, sign * (gate - source), self.body(member, source))
                return source + sign * vds
            if nets["S"] == net:
                gate, drain = self[nets["G"]], self[nets["D"]]
                source = drain
                for _ in range(ITERATIONS):
                    vds = probe.vds(current, width, length, sign * (gate - source), self.body(member, source))
                    source = drain - sign * vds
                return source
            raise PredictionError(f"{net} is neither the drain nor the source of {key}")
        raise PredictionError(f"unknown rule {kind} for the net {net}")

    def body(self, member, source):
        """VSB for the table, held inside the tables' 0 to 0.4 V with a note where it is not."""
        sign = 1.0 if member.device.type == "nmos" else -1.0
        vsb = sign * (source - self[member.nets["B"]])
        low, high = gmid.VSB[0], gmid.VSB[-1]
        if vsb < low - 1e-9 or vsb > high + 1e-9:
            note = f"{member.where}: VSB of {vsb:.3f} V is taken at {min(max(vsb, low), high):g} V, the tables' edge"
            if note not in self.notes:
                self.notes.append(note)
        return min(max(vsb, low), high) + 0.0


def finger(member, current_na):
    """(W, L, current in A) of one finger of a device."""
    count = member.device.params.get("nf", 1)
    return member.device.params["W"] / count, member.device.params["L"], current_na * 1e-9 / count


def triode_ratio(probe, width, length, vgs, vds, vsb):
    """gm/ID below the tables' first VDS step, where they interpolate ID and gm linearly from zero and so hold
    gm/ID at its value at that step. ID/gm is close to linear in VDS in triode (Vov - VDS/2 in strong
    inversion, flat in weak inversion), so it is extrapolated from the first two steps."""
    first, second = gmid.VDS[1], gmid.VDS[2]
    inverse = [1 / float(probe.value("gm_id", width, length, vgs, step, vsb, keep=False)) for step in (first, second)]
    extrapolated = inverse[0] - (first - vds) / (second - first) * (inverse[1] - inverse[0])
    if not math.isfinite(extrapolated) or extrapolated <= 0:
        raise PredictionError(f"gm/ID of {1 / inverse[0]:.3g} and {1 / inverse[1]:.3g} /V at VDS of {first:g} and "
                              f"{second:g} V give none at {vds:.3g} V")
    return 1 / extrapolated


def table_probes(corner_name="tt", folder=gmid.FOLDER):
    corner = spice.corner(corner_name)
    cache = {}

    def probe(member):
        name = member.table_device
        if name not in cache:
            cache[name] = sizer.Probe(gmid.load(name, corner.process, folder), corner.temp, [])
        return cache[name]
    return probe


def predict(design, corner_name="tt", probes=None, rules=None, top=TOP):
    """({member key: prediction}, levels) of every conducting MOSFET at the corner, from the gm/ID tables, the
    devices' sizes and their branches' intended currents."""
    corner = spice.corner(corner_name)
    found = members(design, top)
    currents = shares(found)
    probes = probes or table_probes(corner_name)
    levels = Levels(found, currents, probes, corner.vdd, rules)
    result = {}
    for member in found:
        if member.key not in currents:
            continue
        probe = probes(member)
        width, length, current = finger(member, currents[member.key])
        sign = 1.0 if member.device.type == "nmos" else -1.0
        nets = member.nets
        source = levels[nets["S"]]
        vsb = levels.body(member, source)
        try:
            if nets["D"] == nets["G"]:
                vgs = probe.vgs(current, width, length, None, vsb)
                vds = vgs
            else:
                vds = sign * (levels[nets["D"]] - source)
                if vds <= 0:
                    raise PredictionError(f"{member.cell} {member.where}: VDS of {vds:.3f} V from the rest levels")
                vgs = probe.vgs(current, width, length, min(vds, gmid.VDS[-1]), vsb)
            ic, ratio, _ = probe.inversion(width, length, vgs, min(vds, gmid.VDS[-1]), vsb)
            if vds < gmid.VDS[1]:
                ratio = triode_ratio(probe, width, length, vgs, vds, vsb)
        except (sizer.SizingError, gmid.TableError) as error:
            raise PredictionError(f"{member.cell} {member.where}: {error}") from None
        result[member.key] = {"gm_us": float(f"{currents[member.key] * ratio * 1e-3:.5g}"),
                              "id_na": float(f"{currents[member.key]:.5g}"), "gm_id": round(float(ratio), 3),
                              "region": sizer.region(ic), "vgs": vgs, "vds": vds, "vsb": vsb, "ic": ic}
    return result, levels


def apply(design, predictions, top=TOP):
    """Write the predictions into the design's conducting devices, keeping each branch and its current. Off
    devices and dummies keep no prediction."""
    written = {}
    for member in members(design, top):
        if member.key not in predictions:
            continue
        entry = {field: predictions[member.key][field] for field in FIELDS}
        entry.update(branch=member.device.predicted["branch"], branch_na=member.device.predicted["branch_na"])
        previous = written.get(id(member.device))
        if previous is not None and previous != entry:
            raise PredictionError(f"{member.cell} {member.device.name}: its instances are predicted differently")
        written[id(member.device)] = entry
        member.device.predicted = entry
    return len(written)


def table(design, predictions, levels, top=TOP):
    lines = [f"{'device':<34} {'branch':<28} {'ID nA':>9} {'gm uS':>10} {'gm/ID':>7} {'VGS':>7} {'VDS':>7} {'VSB':>6}  region"]
    for member in members(design, top):
        value = predictions.get(member.key)
        if value is None:
            continue
        lines.append(f"{member.cell + ' ' + member.where:<34} {member.device.predicted['branch']:<28} "
                     f"{value['id_na']:9.4f} {value['gm_us']:10.5f} {value['gm_id']:7.2f} {value['vgs']:7.4f} "
                     f"{value['vds']:7.4f} {value['vsb']:6.3f}  {value['region']}")
    lines.append("rest levels (V): " + ", ".join(f"{net} {value:.4f}" for net, value in sorted(levels.values.items())))
    lines += levels.notes
    return lines


def run(design_path=generators.DESIGN, write=False):
    design = netlist.load(design_path)
    predictions, levels = predict(design)
    lines = table(design, predictions, levels)
    if write:
        count = apply(design, predictions)
        text = netlist.dumps(design)
        Path(design_path).write_text(text)
        netlist.load(design_path)
        lines.append(f"* {count} predicted entries written into {spice.shown(design_path)}")
    return lines
