import copy
import dataclasses
import json
import math
import re
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import branches, generators, gmid, measure, netlist, spice

FOLDER = spice.ROOT / "build" / "sizer"
COMMAND = "wurx size (make size)"
CELLS = ("wurx_reference", "wurx_detector", "wurx_comparator")
SMALLEST = {"nfet_01v8_lvt": {"W": 0.42, "L": 0.15}, "pfet_01v8_lvt": {"W": 0.42, "L": 0.35}}
GRID_UM = 0.05
LONGEST_UM = 20.0
BIN_CLEARANCE = 0.02
REGIONS = ((0.1, "weak"), (10.0, "moderate"), (math.inf, "strong"))


class SizingError(ValueError):
    pass


# sizing plan

# Pelgrom coefficients of models_global, per device (mV um), and the offset budget of each matched pair
# as the standard deviation of its difference referred to the input (mV)
AVT_MV_UM = {"nfet_01v8_lvt": 5.46, "pfet_01v8_lvt": 10.9}
SIGMA_MV = {"comparator pair": 1.22, "comparator loads": 1.0, "detector MD against MR": 1.22, "detector sinks": 1.22}
COMPARATOR_SOURCES = ("comparator pair", "comparator loads")
# the offset row holds the mean plus and minus 3 sigma of 40 samples, whose sigma is uncertain by about 11 %,
# so the comparator is sized for a 3 sigma of 0.75 of the limit
OFFSET_SHARE = 0.75

# plan currents at tt (nA)
CURRENTS = {"core": 25.0, "comparator bias": 25.0, "VB feed": 25.0, "detector sink": 25.0, "tail": 100.0,
            "second stage": 6.25, "hysteresis": 3.125}
K = 4
R_RATIO = (3, 4)
VB_LIFT_V = 0.2
DET_V = 0.225
HOLD_PF = 2.0
COUPLING_PF = 2.0

# one 47 um segment of res_xhigh_po_0p35 at tt, from tests/cases/resistor_segment.sp; the layout draws every
# resistor from this segment, so a resistor is sized as a count of segments
SEGMENT = {"L": 47, "kohm": 346.45}

# weak-inversion nfets level out near 0.25 /V of gds/ID however long they are, so a mirror is made as long
# as the knee, where gds/ID is within 20 % of its value at 20 um
MIRROR_KNEE = 0.2
LINE_STEP_L_UM = 4.0
MIRROR_IC = 1.0
OFF_PFET_L_UM = 1.0
OFF_BOUND_NA = branches.BOUNDS_NA["off"]
# the reference current at ff_hot against tt, with the resistor's temperature coefficient
HOT_SPREAD = 1.6
# below about 0.5 um the nfet's current at a fixed VGS rises with L (reverse short-channel effect), so the
# second stage is kept longer than that
GAIN_L_MIN = 0.5
HOT = ("ff", 85.0)
LEAKAGE_CORNERS = (("ff", 85.0, 1.3), ("fs", 85.0, 1.3))

# families of identical unit fingers; every group of a family is a count of its unit
FAMILIES = {
    "nbias": dict(device="nfet_01v8_lvt", mode="area", ic=0.03, sigma="detector sinks", sized_by="XSD", fingers=(2, 12),
                  vds=DET_V, mirror=True, why="deep weak inversion for the detector sinks (IC near 0.03), area from the sinks' share of the offset budget"),
    "follower": dict(device="nfet_01v8_lvt", mode="area", ic=0.05, sigma="detector MD against MR", sized_by="XMD", fingers=(3, 3),
                     vds=1.2 - DET_V, why="weak inversion, so the shift follows n Ut ln I0(A / n Ut); MD against MR from the offset budget, MD 3 units and MR 4 (r = 4/3)"),
    "reference pfet": dict(device="pfet_01v8_lvt", mode="current", ic=MIRROR_IC, sized_by="XPD", l_min=LINE_STEP_L_UM, mirror=True,
                           why="one unit for each 25 nA branch in moderate inversion for matching, long enough that a supply step leaves VB in place"),
    "sense pfet": dict(device="pfet_01v8_lvt", mode="current", ic=MIRROR_IC, sized_by="XUD", mirror=True,
                       why="one unit for each pull-up, in moderate inversion for matching"),
    "comparator pfet": dict(device="pfet_01v8_lvt", mode="current", ic=MIRROR_IC, sized_by="XBIAS", mirror=True,
                            why="the unit current is the smallest branch, the hysteresis source, in moderate inversion for matching"),
    "pair": dict(device="pfet_01v8_lvt", mode="area", ic=0.05, sigma="comparator pair", sized_by="XINN", fingers=(4, 4),
                 vds=0.3, vsb=0.4, why="weak inversion for the largest gm at the tail current, four fingers a side for the ABBA array"),
    "load": dict(device="nfet_01v8_lvt", mode="area", ic=0.05, sigma="comparator loads", sized_by="XLOADA", fingers=(2, 24),
                 vds="diode", mirror=True, why="weak inversion, area from the loads' share of the offset budget, at least as long as a mirror"),
    "gain": dict(device="nfet_01v8_lvt", mode="gate", sized_by="XGAIN",
                 why="the smallest gate that carries the second-stage current at the first stage's balanced level"),
    "hysteresis nfet": dict(device="nfet_01v8_lvt", mode="current", ic=MIRROR_IC, sized_by="XHDIO", mirror=True,
                            why="a third of the hysteresis source in each output finger, in moderate inversion for matching"),
    "switch": dict(device="nfet_01v8_lvt", mode="off", sized_by="XSWX", vgs=0.0, vds=0.6, share=0.1,
                   why="the smallest switch that holds its side's sink off"),
    "inverter nfet": dict(device="nfet_01v8_lvt", mode="off", sized_by="XINV1N", vgs=0.0, vds=1.2, share=0.1,
                          why="the smallest device whose leakage stays under a tenth of the off bound"),
    "inverter pfet": dict(device="pfet_01v8_lvt", mode="off", sized_by="XINV2P", vgs=0.0, vds=1.2, share=0.1, l_min=OFF_PFET_L_UM,
                          why="off at rest, so at least 1 um long"),
    "drop": dict(device="nfet_01v8_lvt", mode="off", sized_by="drop XPD", vgs=DET_V + 0.005, vds=DET_V, share=0.5,
                 why="held off with its gate a few millivolts above DET, under half the off bound"),
}

# (cell, devices, family, count, key); the key names a group whose devices share a name with another cell's;
# a count is ("current", plan current), ("units", n), ("times", group, factor),
# ("kept", reason) or ("dummy", flanked group)
GROUPS = (
    ("wurx_reference", "XND#", "nbias", ("current", "core")),
    ("wurx_reference", "XNK#", "nbias", ("times", "XND", K)),
    ("wurx_reference", "XIB#", "nbias", ("current", "comparator bias")),
    ("wurx_reference", "XKDUM#", "nbias", ("dummy", "XNK")),
    ("wurx_reference", "XNDUM#", "nbias", ("dummy", "XND")),
    ("wurx_reference", "XPD#", "reference pfet", ("units", 1)),
    ("wurx_reference", "XPM#", "reference pfet", ("units", 1)),
    ("wurx_reference", "XVBP#", "reference pfet", ("units", 1)),
    ("wurx_reference", "XPDUM#", "reference pfet", ("dummy", "XPD")),
    ("wurx_reference", "XVBD#", "follower", ("current", "VB feed")),
    ("wurx_reference", "XIBC#", "follower", ("current", "comparator bias")),
    ("wurx_reference", "XSUP#", None, ("kept", "start-up, sized by the start-up bench; the plan gives it no gm/ID budget")),
    ("wurx_reference", "XSUN#", None, ("kept", "start-up, sized by the start-up bench; the plan gives it no gm/ID budget")),
    ("wurx_reference", "XSUI", None, ("kept", "start-up, sized by the start-up bench; the plan gives it no gm/ID budget")),
    ("wurx_detector", "XMD#", "follower", ("units", R_RATIO[0])),
    ("wurx_detector", "XMR#", "follower", ("units", R_RATIO[1])),
    ("wurx_detector", "XCD#", "follower", ("kept count", "the copies' count sets the sense threshold, a choice of the designer")),
    ("wurx_detector", "XCR#", "follower", ("kept count", "the copies' count sets the sense threshold, a choice of the designer")),
    ("wurx_detector", "XSD#", "nbias", ("current", "detector sink")),
    ("wurx_detector", "XSR#", "nbias", ("current", "detector sink")),
    ("wurx_detector", "XSB#", "nbias", ("design", "sense bias sink")),
    ("wurx_detector", "XPB#", "sense pfet", ("design", "sense bias diode")),
    ("wurx_detector", "XUD", "sense pfet", ("units", 1)),
    ("wurx_detector", "XUR", "sense pfet", ("units", 1)),
    ("wurx_detector", "XPD", "drop", ("units", 1), "drop XPD"),
    ("wurx_detector", "XPR", "drop", ("units", 1)),
    ("wurx_comparator", "XBIAS#", "comparator pfet", ("current", "comparator bias")),
    ("wurx_comparator", "XTAIL#", "comparator pfet", ("current", "tail")),
    ("wurx_comparator", "XSRC#", "comparator pfet", ("current", "second stage")),
    ("wurx_comparator", "XHSRC", "comparator pfet", ("current", "hysteresis")),
    ("wurx_comparator", "XINN#", "pair", ("units", 4)),
    ("wurx_comparator", "XINP#", "pair", ("units", 4)),
    ("wurx_comparator", "XPDUM#", "pair", ("dummy", "XINN")),
    ("wurx_comparator", "XLOADA#", "load", ("free",)),
    ("wurx_comparator", "XLOADX#", "load", ("times", "XLOADA", 1)),
    ("wurx_comparator", "XNDUM#", "load", ("dummy", "XLOADA")),
    ("wurx_comparator", "XGAIN", "gain", ("units", 1)),
    ("wurx_comparator", "XHDIO#", "hysteresis nfet", ("units", 3)),
    ("wurx_comparator", "XHOUTA", "hysteresis nfet", ("units", 1)),
    ("wurx_comparator", "XHOUTX", "hysteresis nfet", ("units", 1)),
    ("wurx_comparator", "XSWA", "switch", ("units", 1)),
    ("wurx_comparator", "XSWX", "switch", ("units", 1)),
    ("wurx_comparator", "XINV1P", "inverter pfet", ("units", 1)),
    ("wurx_comparator", "XINV2P", "inverter pfet", ("units", 1)),
    ("wurx_comparator", "XINV1N", "inverter nfet", ("units", 1)),
    ("wurx_comparator", "XINV2N", "inverter nfet", ("units", 1)),
)

# resistor ladders: (cell, devices, first net, last net, net prefix, rule)
LADDERS = (
    ("wurx_reference", "XRCORE#", "DEG", "VSS", "CORE", "core"),
    ("wurx_reference", "XRVB#", "VB", "VBD", "VBR", "VB lift"),
    ("wurx_detector", "XRGD#", "VB", "GD", "GDR", "kept"),
    ("wurx_detector", "XRGR#", "VB", "GR", "GRR", "kept"),
)
CAPACITORS = (
    ("wurx_detector", "XCC", COUPLING_PF, "coupling capacitor of the plan"),
    ("wurx_detector", "XCR", COUPLING_PF, "matches the coupling capacitor on MR's gate"),
    ("wurx_detector", "XCHD", HOLD_PF, "hold capacitor of the plan"),
    ("wurx_detector", "XCHR", HOLD_PF, "hold capacitor of the plan, equal to DET's"),
    ("wurx_reference", "XCSU", None, "start-up coupling, sized by the start-up bench"),
)
GATE_LADDER_REASON = "several megohms with the 2 pF coupling, no budget in the plan; kept at the designer's count"


# table helpers

def pattern(name):
    return re.compile(re.escape(name[:-1]) + r"\d+" if name.endswith("#") else re.escape(name))


def members(cell, name):
    found = [device for device in cell.devices if pattern(name).fullmatch(device.name)]
    if not found:
        raise SizingError(f"{cell.name} has no device {name.rstrip('#')}")
    return found


def grid(value, up=False):
    steps = value / GRID_UM
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * GRID_UM, 4)


def clear_of_edges(length, edges):
    for edge in edges:
        if abs(length / edge - 1) < BIN_CLEARANCE:
            return False
    return True


def lengths(device, low):
    edges = gmid.DEVICES[device].length_edges
    candidates = np.geomspace(max(low, SMALLEST[device]["L"]), 20.0, 160)
    found = sorted({grid(value) for value in candidates})
    return [value for value in found if low - 1e-9 <= value <= 20.0 and clear_of_edges(value, edges)]


class Probe:
    """Table lookups of one device at one point, written to the record as they are made."""

    def __init__(self, table, temp, log):
        self.table, self.temp, self.log = table, temp, log

    def value(self, quantity, w, l, vgs, vds, vsb=0.0, keep=True):
        found = self.table.lookup(quantity, w=w, l=l, vgs=vgs, vds=vds, vsb=vsb, temp=self.temp)
        if keep and np.ndim(found) == 0:
            self.log.append({"table": f"{self.table.device} {self.table.corner}", "quantity": quantity, "w": w, "l": l,
                             "vgs": round(float(vgs), 5), "vds": round(float(vds), 5), "vsb": vsb, "temp": self.temp,
                             "value": float(found)})
        return found

    def vgs(self, current, w, l, vds=None, vsb=0.0):
        """VGS at which one finger carries current; vds None makes the finger a diode."""
        volts = gmid.VGS[1:]
        ids = self.table.lookup("id", w=w, l=l, vgs=volts, vds=volts if vds is None else vds, vsb=vsb, temp=self.temp)
        above = np.nonzero(ids >= current)[0]
        if above.size == 0 or above[0] == 0:
            raise SizingError(f"{self.table.device}: {current * 1e9:.3g} nA per finger at w = {w:g} um, l = {l:g} um "
                              f"lies outside the table's VGS range")
        k = above[0]
        drain = lambda v: v if vds is None else vds
        return brentq(lambda v: math.log(self.table.lookup("id", w=w, l=l, vgs=v, vds=drain(v), vsb=vsb, temp=self.temp)
                                         / current), volts[k - 1], volts[k], xtol=1e-7)

    def vds(self, current, w, l, vgs, vsb=0.0):
        """VDS at which one finger with the given VGS carries current, for a device held in triode."""
        volts = gmid.VDS
        ids = self.table.lookup("id", w=w, l=l, vgs=vgs, vds=volts, vsb=vsb, temp=self.temp)
        above = np.nonzero(ids >= current)[0]
        if above.size == 0:
            raise SizingError(f"{self.table.device}: {current * 1e9:.3g} nA per finger at VGS = {vgs:.3f} V needs more "
                              f"than the table's {volts[-1]:g} V of VDS")
        k = max(int(above[0]), 1)
        return brentq(lambda v: self.table.lookup("id", w=w, l=l, vgs=vgs, vds=v, vsb=vsb, temp=self.temp) - current,
                      volts[k - 1], volts[k], xtol=1e-7)

    def inversion(self, w, l, vgs, vds, vsb=0.0):
        """(IC, gm/ID, peak gm/ID): the inversion coefficient is the current over the specific current, taken
        where gm/ID has fallen to 0.618 of its weak-inversion peak (IC = 1 in the EKV model) at the same W, L,
        VDS and VSB."""
        point = dict(w=w, l=l, vds=vds, vsb=vsb, temp=self.temp)
        ratio = float(self.table.lookup("gm_id", vgs=vgs, **point))
        peak = float(np.max(self.table.lookup("gm_id", vgs=gmid.VGS[5:], **point)))
        _, specific = self.table.invert(peak * 2 / (1 + math.sqrt(5)), **point)
        return float(self.table.lookup("id", vgs=vgs, **point)) / specific, ratio, peak

    def ic_at(self, current, w, l, vds, vsb=0.0):
        vgs = self.vgs(current, w, l, None if vds == "diode" else vds, vsb)
        return self.inversion(w, l, vgs, vgs if vds == "diode" else vds, vsb)[0]


def clamps(device, width, length, off_pfet=False):
    """What a size sits on: the kit's smallest model, or the length rule of a pfet that is off at rest."""
    found = [f"{key} at the smallest model, {SMALLEST[device][key]:g} um"
             for key, value in (("W", width), ("L", length)) if value <= SMALLEST[device][key] + 1e-9]
    if off_pfet and length <= OFF_PFET_L_UM + 1e-9:
        found.append(f"L at the off-pfet rule, {OFF_PFET_L_UM:g} um")
    if length >= LONGEST_UM - 1e-9:
        found.append(f"L at the tables' longest, {LONGEST_UM:g} um")
    return found


def comparator_offset(sigmas, limit_mv):
    """3 sigma of the comparator's offset from its sources (mV), which must not exceed the offset row."""
    value = 3 * math.sqrt(sum(sigmas[name] ** 2 for name in COMPARATOR_SOURCES))
    if not math.isfinite(limit_mv) or limit_mv <= 0:
        raise SizingError(f"comparator_offset gives no usable limit ({limit_mv})")
    if value > limit_mv:
        raise SizingError(f"the comparator's 3 sigma offset of {value:.3f} mV exceeds the {limit_mv:g} mV of comparator_offset")
    return value


def worst_leakage(entries):
    """The largest off-pfet leakage (nA) over the hot corners."""
    if not entries:
        raise SizingError("no off-pfet leakage was looked up")
    return max(entry["na"] for entry in entries.values())


def region(ic):
    return next(name for limit, name in REGIONS if ic < limit)


# unit sizing

def off_edges(length, device):
    """The length, or the grid point just above the bin edge it lies on."""
    for edge in gmid.DEVICES[device].length_edges:
        if abs(length / edge - 1) < BIN_CLEARANCE:
            return grid(edge * (1 + BIN_CLEARANCE), up=True)
    return length


def size_area(probe, family, current, area, l_min=0.0):
    """(W, L, count) of a matched group: area from the offset budget, W a table width, the count from the
    current, and the pair that lands nearest the inversion target."""
    device = family["device"]
    low, high = family["fingers"]
    best = None
    for width in gmid.DEVICES[device].widths:
        for count in range(low, high + 1):
            length = off_edges(max(grid(area / (count * width), up=True), l_min), device)
            if length > 20.0 or length < SMALLEST[device]["L"]:
                continue
            try:
                ic = probe.ic_at(current / count, width, length, family["vds"], family.get("vsb", 0.0))
            except (SizingError, gmid.TableError):
                continue
            error = abs(math.log(ic / family["ic"]))
            if best is None or error < best[0] - 1e-9:
                best = (error, width, length, count, ic)
    if best is None:
        raise SizingError(f"{family['sized_by']}: {area:.1f} um2 for {current * 1e9:.3g} nA fits no table width with "
                          f"{low} to {high} fingers of at most 20 um length")
    return dict(W=best[1], L=best[2], count=best[3], ic=best[4])


def size_current(probe, family, current, l_min):
    """(W, L) of one finger carrying current at the inversion target: the smallest table width whose length
    for the target is at least l_min. A width too narrow reaches the target below l_min. The inversion
    coefficient grows with L at a fixed current, so the length is found by bisection."""
    device = family["device"]
    widths = gmid.DEVICES[device].widths
    candidates = lengths(device, l_min)
    ic = lambda width, index: probe.ic_at(current, width, candidates[index], "diode")
    for width in widths:
        try:
            first, last = ic(width, 0), ic(width, len(candidates) - 1)
        except (SizingError, gmid.TableError):
            continue
        if first >= family["ic"]:
            if width == widths[-1]:
                return dict(W=width, L=candidates[0], count=1, ic=first)
            continue
        if last < family["ic"]:
            return dict(W=width, L=candidates[-1], count=1, ic=last)
        low, high = 0, len(candidates) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if ic(width, middle) >= family["ic"]:
                high = middle
            else:
                low = middle
        return dict(W=width, L=candidates[high], count=1, ic=ic(width, high))
    raise SizingError(f"{family['sized_by']}: {current * 1e9:.3g} nA per finger fits no table width with L of "
                      f"{l_min:g} to 20 um")


def mirror_length(probe, device, current, width, vds_low):
    """The shortest length whose gds/ID at the current is within MIRROR_KNEE of its value at 20 um, past
    which more length buys the mirror little output resistance."""
    found = []
    for length in lengths(device, SMALLEST[device]["L"]):
        try:
            vgs = probe.vgs(current, width, length, vds=vds_low)
        except (SizingError, gmid.TableError):
            continue
        found.append((length, float(probe.value("gds", width, length, vgs, vds_low, keep=False)
                                    / probe.value("id", width, length, vgs, vds_low, keep=False))))
    if not found or found[-1][0] < 20.0 - 1e-9:
        raise SizingError(f"{device}: {current * 1e9:.3g} nA per finger at W = {width:g} um lies outside the table up to L = 20 um")
    longest = found[-1][1]
    return next(length for length, ratio in found if ratio <= (1 + MIRROR_KNEE) * longest)


def size_off(probes, family, bound_na):
    """Smallest W and the shortest length whose leakage at the rest bias stays under its share of the off
    bound at the sizing corner and under the whole bound at ff and 85 C."""
    device = family["device"]
    width = SMALLEST[device]["W"]
    limits = [family["share"] * bound_na * 1e-9, bound_na * 1e-9]
    for length in lengths(device, family.get("l_min", SMALLEST[device]["L"])):
        leaks = [float(probe.value("id", width, length, family["vgs"], family["vds"], keep=False)) for probe in probes]
        if all(leak <= limit for leak, limit in zip(leaks, limits)):
            for probe in probes:
                probe.value("id", width, length, family["vgs"], family["vds"])
            return dict(W=width, L=length, count=1, leak_na=leaks[0] * 1e9, hot_leak_na=leaks[1] * 1e9)
    raise SizingError(f"{family['sized_by']}: no length up to 20 um at W = {width:g} um keeps the leakage at VGS = "
                      f"{family['vgs']:g} V, VDS = {family['vds']:g} V under {limits[0] * 1e9:.3g} nA, and under "
                      f"{limits[1] * 1e9:.3g} nA at ff and 85 C")


def pelgrom_area(device, sigma_mv):
    return 2 * (AVT_MV_UM[device] / sigma_mv) ** 2


def capacitor_side(picofarad, corner_cap="nom"):
    """Side of a square cap_mim_m3_1 of the given capacitance, from the kit's area density and edge bias."""
    path = Path(spice.kit_library()).parent / "continuous" / f"parameters_cap_{corner_cap}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"the kit's capacitor parameters cannot be read: {error.strerror}") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"\.param\s+{name}\s*=\s*\{{(\d[\d.]*(?:e[-+]?\d+)?)", text)
        if not found:
            raise SizingError(f"the kit's parameters_cap_{corner_cap}.spice gives no {name}")
        values[name] = float(found[1])
    side = math.sqrt(picofarad * 1e-12 / values["sw_cap_mim_ca"]) - values["sw_cap_mim_dw"] * 1e6
    return grid(side, up=True), values


# first cut

@dataclasses.dataclass
class Unit:
    family: str
    device: str
    W: float
    L: float
    rule: dict
    clamped: list = dataclasses.field(default_factory=list)


class Cut:
    def __init__(self, design, corner, tables):
        self.design, self.corner, self.temp, self.vdd = design, corner, corner.temp, corner.vdd
        self.log = {}
        self.probes = {device: tables(device, corner.process) for device in AVT_MV_UM}
        self.units, self.counts, self.nodes, self.points, self.notes = {}, {}, {}, {}, {}

    def probe(self, device, key):
        return Probe(self.probes[device], self.temp, self.log.setdefault(key, []))

    def unit(self, family, sized, rule):
        spec = FAMILIES[family]
        off_pfet = spec["device"].startswith("pfet") and spec.get("l_min") == OFF_PFET_L_UM
        self.units[family] = Unit(family, spec["device"], sized["W"], sized["L"], rule,
                                  clamps(spec["device"], sized["W"], sized["L"], off_pfet))
        return self.units[family]

    def point(self, group, family, current, vgs, vds, vsb=0.0, count=None):
        """Predicted ID and gm of one finger of a group at the rest point."""
        unit = self.units[family]
        probe = self.probe(unit.device, group)
        identity = probe.value("id", unit.W, unit.L, vgs, vds, vsb)
        gm = probe.value("gm", unit.W, unit.L, vgs, vds, vsb)
        ic, ratio, peak = probe.inversion(unit.W, unit.L, vgs, vds, vsb)
        self.points[group] = dict(id_na=float(current) * 1e9, table_id_na=float(identity) * 1e9,
                                  gm_us=float(current * ratio) * 1e6, gm_id=ratio, peak_gm_id=peak, ic=ic,
                                  region=region(ic), vgs=float(vgs), vds=float(vds), vsb=vsb)
        return self.points[group]


def matched(probe, family, current, area, vds_low):
    """A matched group that is also a mirror: sized for its area, then again no shorter than the mirror's knee."""
    sized = size_area(probe, family, current, area)
    shortest = SMALLEST[family["device"]]["L"]
    for _ in range(3):
        shortest = mirror_length(probe, family["device"], current / sized["count"], sized["W"], vds_low)
        if sized["L"] >= shortest:
            break
        sized = size_area(probe, family, current, area, shortest)
    return sized, shortest


def size_mirror(probe, family, device, current, low):
    """A unit sized for its current, lengthened until it is past the output-resistance knee; (sized, low, knee)."""
    for _ in range(3):
        sized = size_current(probe, family, current, low)
        shortest = mirror_length(probe, device, current, sized["W"], 0.3)
        if shortest <= sized["L"]:
            break
        low = shortest
    return sized, low, shortest


def design_current(design, branch):
    for cell in design.cells.values():
        for device in cell.devices:
            if (device.predicted or {}).get("branch") == branch and "branch_na" in device.predicted:
                return float(device.predicted["branch_na"])
    raise SizingError(f"the design file gives no intended current of the branch {branch}")


def table_loader(folder=gmid.FOLDER):
    return lambda device, process: gmid.load(device, process, folder)


def specification(limits=spice.LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    for name in ("comparator_offset", "supply_current"):
        if name not in rows:
            raise SizingError(f"{limits} holds no spec row {name}")
    return rows


def run(design_path=generators.DESIGN, corner_name="tt", limits=spice.LIMITS, tables=None, sigmas=None):
    """The first cut as a record: every unit, count and resistor with how it was reached, and the predicted
    rest point of every conducting device."""
    start = time.monotonic()
    design = netlist.load(design_path)
    for name in CELLS:
        if name not in design.cells:
            raise SizingError(f"{design_path} holds no cell {name}")
    corner = spice.corner(corner_name, limits)
    rows = specification(limits)
    cut = Cut(design, corner, tables or table_loader())
    sigmas = dict(SIGMA_MV, **(sigmas or {}))
    ut, vdd = measure.thermal_voltage(corner.temp), corner.vdd
    nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"
    area = lambda device, source: pelgrom_area(device, sigmas[source])

    # sink unit
    family = FAMILIES["nbias"]
    probe = cut.probe(nfet, "XSD")
    sink_na = CURRENTS["detector sink"]
    needed = area(nfet, family["sigma"])
    sized, shortest = matched(probe, family, sink_na * 1e-9, needed, DET_V)
    rule = {"L": "offset budget" if sized["L"] > shortest else "output resistance", "area_um2": needed,
            "sigma_mv": sigmas[family["sigma"]], "ic_target": family["ic"], "ic_reached": sized["ic"],
            "fingers": sized["count"], "mirror_l_um": shortest}
    cut.unit("nbias", sized, rule)
    sink_unit_na = sink_na / sized["count"]
    cut.counts["XSD"] = cut.counts["XSR"] = sized["count"]
    cut.counts["XND"] = round(CURRENTS["core"] / sink_unit_na)
    cut.counts["XNK"] = K * cut.counts["XND"]
    cut.counts["XIB"] = round(CURRENTS["comparator bias"] / sink_unit_na)
    cut.counts["XSB"] = max(1, round(design_current(design, "sense bias sink") / sink_unit_na))
    sink = cut.units["nbias"]

    # reference pfet unit
    family = FAMILIES["reference pfet"]
    probe = cut.probe(pfet, "XPD")
    sized, low, shortest = size_mirror(probe, family, pfet, CURRENTS["core"] * 1e-9, family["l_min"])
    cut.unit("reference pfet", sized, {"L": "line step" if low == family["l_min"] else "output resistance",
                                       "l_min_um": low, "ic_target": family["ic"], "ic_reached": sized["ic"],
                                       "mirror_l_um": shortest})
    for name in ("XPD", "XPM", "XVBP"):
        cut.counts[name] = 1
    mirror = cut.units["reference pfet"]

    # core and its resistor
    n_probe, p_probe = cut.probe(nfet, "XNK"), cut.probe(pfet, "XPD")

    def gap(core):
        nbias = n_probe.vgs(core / cut.counts["XND"], sink.W, sink.L)
        pg = vdd - p_probe.vgs(core / cut.counts["XPD"], mirror.W, mirror.L)
        degenerated = 0.0
        for _ in range(4):
            vgs = n_probe.vgs(core / cut.counts["XNK"], sink.W, sink.L, vds=pg - degenerated)
            degenerated = nbias - vgs
        return nbias, pg, degenerated

    core = CURRENTS["core"] * 1e-9
    nbias, pg, drop = gap(core)
    n_weak = 1 / (ut * n_probe.inversion(sink.W, sink.L, nbias - drop, pg - drop)[2])
    resistance = drop / core
    segments = max(1, round(resistance / (SEGMENT["kohm"] * 1e3)))
    actual = segments * SEGMENT["kohm"] * 1e3
    core = brentq(lambda current: gap(current)[2] - current * actual, 0.2 * core, 5 * core, xtol=1e-13)
    nbias, pg, drop = gap(core)
    cut.counts["XRCORE"] = segments
    cut.notes["core"] = {"rule": "I = n Ut ln K / R", "K": K, "ut_mv": ut * 1e3, "n_weak": n_weak,
                         "n_effective": drop / (ut * math.log(K)), "delta_vgs_mv": drop * 1e3,
                         "r_needed_mohm": resistance / 1e6, "segments": segments, "r_mohm": actual / 1e6,
                         "core_na": core * 1e9, "nbias_v": nbias, "pg_v": pg}
    cut.nodes.update(NBIAS=nbias, PG=pg, DEG=drop)

    # sense pull-ups and the detector follower
    family = FAMILIES["sense pfet"]
    probe = cut.probe(pfet, "XPB")
    pull_na = design_current(design, "DET sense pull-up")
    sized, low, shortest = size_mirror(probe, family, pfet, pull_na * 1e-9, SMALLEST[pfet]["L"])
    cut.unit("sense pfet", sized, {"L": "inversion target" if low == SMALLEST[pfet]["L"] else "output resistance",
                                   "ic_target": family["ic"], "ic_reached": sized["ic"], "mirror_l_um": shortest})
    cut.counts.update(XUD=1, XUR=1, XPB=max(1, round(design_current(design, "sense bias diode") / pull_na)))
    sense = cut.units["sense pfet"]

    def sense_branch(det):
        for _ in range(4):
            bias = cut.counts["XSB"] * float(n_probe.value("id", sink.W, sink.L, nbias, cut.nodes.get("PB", vdd - 0.4), keep=False))
            vsg = p_probe.vgs(bias / cut.counts["XPB"], sense.W, sense.L)
            cut.nodes["PB"] = vdd - vsg
        pull = float(p_probe.value("id", sense.W, sense.L, vsg, vdd - det - 0.005, keep=False))
        return bias, vsg, pull

    _, _, pull = sense_branch(DET_V)
    family = FAMILIES["follower"]
    probe = cut.probe(nfet, "XMD")
    sink_at_det = cut.counts["XSD"] * float(n_probe.value("id", sink.W, sink.L, nbias, DET_V, keep=False))
    follower_na = (sink_at_det - pull) * 1e9
    needed = area(nfet, family["sigma"])
    sized = size_area(probe, family, follower_na * 1e-9, needed)
    cut.unit("follower", sized, {"L": "offset budget", "area_um2": needed, "sigma_mv": sigmas[family["sigma"]],
                                 "ic_target": family["ic"], "ic_reached": sized["ic"], "fingers": sized["count"],
                                 "current_na": follower_na})
    follower = cut.units["follower"]
    follower_unit_na = follower_na / sized["count"]
    cut.counts.update(XMD=R_RATIO[0], XMR=R_RATIO[1])
    cut.counts["XVBD"] = max(1, round(CURRENTS["VB feed"] / follower_unit_na))
    cut.counts["XIBC"] = max(1, round(CURRENTS["comparator bias"] / follower_unit_na))
    cut.counts["XCD"] = len(members(design.cells["wurx_detector"], "XCD#"))
    cut.counts["XCR"] = len(members(design.cells["wurx_detector"], "XCR#"))

    # VB and the rest point of the detector
    feed = float(p_probe.value("id", mirror.W, mirror.L, vdd - pg, vdd - 0.6, keep=False))
    vbd = n_probe.vgs(feed / cut.counts["XVBD"], follower.W, follower.L)
    resistance = VB_LIFT_V / feed
    segments = max(1, round(resistance / (SEGMENT["kohm"] * 1e3)))
    for _ in range(3):
        vb = vbd + feed * segments * SEGMENT["kohm"] * 1e3
        feed = float(p_probe.value("id", mirror.W, mirror.L, vdd - pg, vdd - vb, keep=False))
        vbd = n_probe.vgs(feed / cut.counts["XVBD"], follower.W, follower.L)
    vb = vbd + feed * segments * SEGMENT["kohm"] * 1e3
    cut.counts["XRVB"] = segments
    cut.notes["VB"] = {"rule": "VB = Vgs of the VB diode + I R, with I R near the plan's 0.2 V", "lift_v": VB_LIFT_V,
                       "r_needed_mohm": resistance / 1e6, "segments": segments, "vb_v": vb, "vbd_v": vbd, "feed_na": feed * 1e9}
    cut.nodes.update(VB=vb, VBD=vbd)

    def follower_level(count, det):
        for _ in range(6):
            sink_current = cut.counts["XSD"] * float(n_probe.value("id", sink.W, sink.L, nbias, det, keep=False))
            _, _, pull = sense_branch(det)
            through = sink_current - pull
            det = vb - n_probe.vgs(through / count, follower.W, follower.L, vds=vdd - det)
        return det, sink_current, pull, through

    det, sink_det, pull_det, md = follower_level(cut.counts["XMD"], DET_V)
    ref, sink_ref, pull_ref, mr = follower_level(cut.counts["XMR"], det)
    cut.nodes.update(DET=det, REF=ref)
    copy_vds_det = n_probe.vds(pull_det / cut.counts["XCD"], follower.W, follower.L, vb - det)
    copy_vds_ref = n_probe.vds(pull_ref / cut.counts["XCR"], follower.W, follower.L, vb - ref)
    cut.nodes.update(PZD=det + copy_vds_det, PZR=ref + copy_vds_ref)
    bias, vsg_pb, _ = sense_branch(det)

    # comparator bias unit
    family = FAMILIES["comparator pfet"]
    probe = cut.probe(pfet, "XBIAS")
    unit_na = CURRENTS["hysteresis"]
    for name, key in (("XBIAS", "comparator bias"), ("XTAIL", "tail"), ("XSRC", "second stage"), ("XHSRC", "hysteresis")):
        count = CURRENTS[key] / unit_na
        if abs(count - round(count)) > 1e-9:
            raise SizingError(f"{name}: {CURRENTS[key]:g} nA is not a whole number of {unit_na:g} nA units")
        cut.counts[name] = round(count)
    sized, low, shortest = size_mirror(probe, family, pfet, unit_na * 1e-9, SMALLEST[pfet]["L"])
    cut.unit("comparator pfet", sized, {"L": "inversion target" if low == SMALLEST[pfet]["L"] else "output resistance",
                                        "ic_target": family["ic"], "ic_reached": sized["ic"], "unit_na": unit_na,
                                        "mirror_l_um": shortest})
    bias_unit = cut.units["comparator pfet"]
    c_probe = cut.probe(pfet, "XTAIL")

    # cascode of the comparator's bias and the bias diode
    ibias = 0.0
    ibc, vsg_bias = DET_V, 0.0
    for _ in range(5):
        ibias = cut.counts["XIB"] * float(n_probe.value("id", sink.W, sink.L, nbias, ibc, keep=False))
        vsg_bias = c_probe.vgs(ibias / cut.counts["XBIAS"], bias_unit.W, bias_unit.L)
        ibc = vb - n_probe.vgs(ibias / cut.counts["XIBC"], follower.W, follower.L, vds=vdd - vsg_bias - ibc)
    cut.nodes.update(IBC=ibc, IBIAS=vdd - vsg_bias)

    # input pair and loads
    family = FAMILIES["pair"]
    pair_probe = cut.probe(pfet, "XINN")
    needed = area(pfet, family["sigma"])
    sized = size_area(pair_probe, family, CURRENTS["tail"] / 2 * 1e-9, needed)
    cut.unit("pair", sized, {"L": "offset budget", "area_um2": needed, "sigma_mv": sigmas[family["sigma"]],
                             "ic_target": family["ic"], "ic_reached": sized["ic"], "fingers": sized["count"],
                             "vsb_v": family["vsb"], "note": "the pair's body sits about 0.5 V above its source at tt, "
                             "beyond the tables' 0.4 V, so it is evaluated at 0.4 V"})
    cut.counts["XINN"] = cut.counts["XINP"] = sized["count"]
    pair = cut.units["pair"]
    family = FAMILIES["load"]
    l_probe = cut.probe(nfet, "XLOADA")
    needed = area(nfet, family["sigma"])
    sized, shortest = matched(l_probe, family, CURRENTS["tail"] / 2 * 1e-9, needed, 0.3)
    cut.unit("load", sized, {"L": "offset budget" if sized["L"] > shortest else "output resistance", "area_um2": needed,
                             "sigma_mv": sigmas[family["sigma"]], "ic_target": family["ic"], "ic_reached": sized["ic"],
                             "fingers": sized["count"], "mirror_l_um": shortest})
    cut.counts["XLOADA"] = cut.counts["XLOADX"] = sized["count"]
    load = cut.units["load"]

    # hysteresis sinks
    family = FAMILIES["hysteresis nfet"]
    probe = cut.probe(nfet, "XHDIO")
    cut.counts.update(XHDIO=3, XHOUTA=1, XHOUTX=1)
    sized, low, shortest = size_mirror(probe, family, nfet, unit_na / 3 * 1e-9, SMALLEST[nfet]["L"])
    cut.unit("hysteresis nfet", sized, {"L": "inversion target" if low == SMALLEST[nfet]["L"] else "output resistance",
                                        "ic_target": family["ic"], "ic_reached": sized["ic"], "mirror_l_um": shortest})
    hysteresis = cut.units["hysteresis nfet"]

    # off devices
    for name in ("switch", "inverter nfet", "inverter pfet", "drop"):
        family = FAMILIES[name]
        probes = [cut.probe(family["device"], family["sized_by"]),
                  Probe((tables or table_loader())(family["device"], HOT[0]), HOT[1], cut.log.setdefault(family["sized_by"], []))]
        sized = size_off(probes, family, OFF_BOUND_NA)
        rule = {"L": "leakage", "bound_na": OFF_BOUND_NA, "share": family["share"], "leak_na": sized["leak_na"],
                "hot_leak_na": sized["hot_leak_na"], "hot": list(HOT), "vgs_v": family["vgs"], "vds_v": family["vds"]}
        if family.get("l_min"):
            rule["l_min_um"] = family["l_min"]
        cut.unit(name, sized, rule)
    cut.counts.update(XSWA=1, XSWX=1, XINV1P=1, XINV2P=1, XINV1N=1, XINV2N=1, XPR=1)
    cut.counts["drop XPD"] = 1

    # second stage
    family = FAMILIES["gain"]
    probe = cut.probe(nfet, "XGAIN")
    balanced = l_probe.vgs(CURRENTS["tail"] / 2 * 1e-9 / cut.counts["XLOADA"], load.W, load.L)
    target = CURRENTS["second stage"] * 1e-9
    sized = None
    for width in gmid.DEVICES[nfet].widths:
        found = [(length, float(probe.value("id", width, length, balanced, vdd / 2, keep=False)))
                 for length in lengths(nfet, GAIN_L_MIN)]
        for (length, current), (_, longer) in zip(found, found[1:]):
            if current >= target > longer and (sized is None or width * length < sized["W"] * sized["L"]):
                sized = dict(W=width, L=length, count=1)
    if sized is None:
        raise SizingError(f"XGAIN: no table width carries {target * 1e9:g} nA at VGS = {balanced:.3f} V with L up to 20 um")
    cut.counts["XGAIN"] = 1
    cut.unit("gain", sized, {"L": "balance", "vgs_v": balanced, "vds_v": vdd / 2, "current_na": target * 1e9})
    gain = cut.units["gain"]

    # comparator at rest, OUT low with INP at DET below INN at REF
    tail = cut.counts["XTAIL"] * float(c_probe.value("id", bias_unit.W, bias_unit.L, vsg_bias, 0.5, keep=False))
    h_source = float(c_probe.value("id", bias_unit.W, bias_unit.L, vsg_bias, vdd - 0.3, keep=False))
    hb = n_probe.vgs(h_source / cut.counts["XHDIO"], hysteresis.W, hysteresis.L)
    a_node, x_node, tail_node = 0.3, 0.6, vdd - 0.5
    for _ in range(6):
        h_sink = float(n_probe.value("id", hysteresis.W, hysteresis.L, hb, a_node, keep=False))
        tail = cut.counts["XTAIL"] * float(c_probe.value("id", bias_unit.W, bias_unit.L, vsg_bias, vdd - tail_node, keep=False))
        h_source = float(c_probe.value("id", bias_unit.W, bias_unit.L, vsg_bias, vdd - hb, keep=False))
        hb = n_probe.vgs(h_source / cut.counts["XHDIO"], hysteresis.W, hysteresis.L)
        ratio = (float(l_probe.value("id", load.W, load.L, a_node, x_node, keep=False))
                 / float(l_probe.value("id", load.W, load.L, a_node, a_node, keep=False)))
        diode = (tail - h_sink) / (1 + ratio)
        a_node = l_probe.vgs(diode / cut.counts["XLOADA"], load.W, load.L)
        inn, inp = diode + h_sink, diode * ratio
        tail_node = ref + pair_probe.vgs(inn / cut.counts["XINN"], pair.W, pair.L, vds=0.3, vsb=FAMILIES["pair"]["vsb"])
        x_node = tail_node - pair_probe.vds(inp / cut.counts["XINP"], pair.W, pair.L, tail_node - det, vsb=FAMILIES["pair"]["vsb"])
    source = cut.counts["XSRC"] * float(c_probe.value("id", bias_unit.W, bias_unit.L, vsg_bias, vdd - 0.05, keep=False))
    y_node = n_probe.vds(source, gain.W, gain.L, x_node)
    switch = cut.units["switch"]
    ha_node = a_node - n_probe.vds(h_sink, switch.W, switch.L, vdd - a_node)
    cut.nodes.update(TAIL=tail_node, A=a_node, X=x_node, Y=y_node, HB=hb, HA=ha_node, Z=vdd, OUT=0.0)

    # predictions
    vbs = FAMILIES["pair"]["vsb"]
    currents = {
        "XND": (core, nbias, nbias, 0.0), "XNK": (core, nbias - drop, pg - drop, 0.0),
        "XIB": (ibias, nbias, ibc, 0.0), "XPD": (core, vdd - pg, vdd - pg, 0.0), "XPM": (core, vdd - pg, vdd - nbias, 0.0),
        "XVBP": (feed, vdd - pg, vdd - vb, 0.0), "XVBD": (feed, vbd, vbd, 0.0),
        "XIBC": (ibias, vb - ibc, vdd - vsg_bias - ibc, 0.0),
        "XMD": (md, vb - det, vdd - det, 0.0), "XMR": (mr, vb - ref, vdd - ref, 0.0),
        "XCD": (pull_det, vb - det, copy_vds_det, 0.0), "XCR": (pull_ref, vb - ref, copy_vds_ref, 0.0),
        "XSD": (sink_det, nbias, det, 0.0), "XSR": (sink_ref, nbias, ref, 0.0),
        "XSB": (bias, nbias, cut.nodes["PB"], 0.0), "XPB": (bias, vsg_pb, vsg_pb, 0.0),
        "XUD": (pull_det, vsg_pb, vdd - cut.nodes["PZD"], 0.0), "XUR": (pull_ref, vsg_pb, vdd - cut.nodes["PZR"], 0.0),
        "XBIAS": (ibias, vsg_bias, vsg_bias, 0.0), "XTAIL": (tail, vsg_bias, vdd - tail_node, 0.0),
        "XSRC": (source, vsg_bias, vdd - y_node, 0.0), "XHSRC": (h_source, vsg_bias, vdd - hb, 0.0),
        "XINN": (inn, tail_node - ref, tail_node - a_node, vbs), "XINP": (inp, tail_node - det, tail_node - x_node, vbs),
        "XLOADA": (diode, a_node, a_node, 0.0), "XLOADX": (inp, a_node, x_node, 0.0),
        "XGAIN": (source, x_node, y_node, 0.0), "XHDIO": (h_source, hb, hb, 0.0), "XHOUTA": (h_sink, hb, ha_node, 0.0),
        "XSWA": (h_sink, vdd - ha_node, a_node - ha_node, 0.0),
    }
    group_family = {group_key(entry): entry[2] for entry in GROUPS if entry[2]}
    for group, (current, vgs, vds, vsb) in currents.items():
        cut.point(group, group_family[group], current / cut.counts[group], vgs, vds, vsb)

    # budgets
    sigma = lambda unit, count: math.sqrt(2) * AVT_MV_UM[unit.device] / math.sqrt(unit.W * unit.L * count)
    offset = {"comparator pair": sigma(pair, cut.counts["XINN"]), "comparator loads": sigma(load, cut.counts["XLOADA"]),
              "detector MD against MR": sigma(follower, cut.counts["XMD"]), "detector sinks": sigma(sink, cut.counts["XSD"])}
    limit = min(abs(rows["comparator_offset"].get("min", -math.inf)), abs(rows["comparator_offset"].get("max", math.inf)))
    comparator = comparator_offset(offset, limit)
    supply = {"reference": 2 * core + feed, "detector": md + mr + bias + pull_det + pull_ref,
              "comparator": ibias + tail + source + h_source}
    leakage = {}
    for name, family in (("inverter pfet", FAMILIES["inverter pfet"]),):
        unit = cut.units[name]
        for process, hot, volts in LEAKAGE_CORNERS:
            table = tables(pfet, process) if tables else gmid.load(pfet, process)
            per_um = float(table.lookup("id", w=unit.W, l=unit.L, vgs=0.0, vds=volts, temp=hot)) / unit.W
            leakage[f"{name} {process} {hot:g} C {volts:g} V"] = {"na_per_um": per_um * 1e9, "na": 2 * per_um * unit.W * 1e9}
    idle_na = sum(supply.values()) * 1e9
    worst_na = HOT_SPREAD * idle_na + worst_leakage(leakage)
    if worst_na > rows["supply_current"]["max"] * 1e3:
        raise SizingError(f"the supply estimate of {worst_na:.0f} nA at 85 C exceeds the {rows['supply_current']['max']:g} uA of supply_current")

    record = {"written_by": COMMAND, "design": spice.shown(design_path), "corner": dataclasses.asdict(corner),
              "limits": spice.shown(limits), "units": {name: dataclasses.asdict(unit) for name, unit in cut.units.items()},
              "counts": cut.counts, "nodes_v": cut.nodes, "points": cut.points, "resistors": cut.notes,
              "budgets": {"offset_sigma_mv": offset, "comparator_3sigma_mv": comparator, "comparator_offset_limit_mv": limit,
                          "comparator_3sigma_target_mv": OFFSET_SHARE * limit, "supply_tt_na": {key: value * 1e9 for key, value in supply.items()},
                          "supply_85c_estimate_na": worst_na, "off_pfet_leakage": leakage},
              "lookups": cut.log}
    record["groups"] = groups(design, cut)
    record["seconds"] = round(time.monotonic() - start, 2)
    return record


def group_key(entry):
    return entry[4] if len(entry) > 4 else entry[1].rstrip("#")


def count_reason(rule):
    kind = rule[0]
    if kind == "current":
        return f"the {rule[1]} current of {CURRENTS[rule[1]]:g} nA over the unit current"
    if kind == "times":
        return f"{rule[2]} times {rule[1]}"
    if kind == "dummy":
        return f"follows {rule[1]}, at the count of the layout's rows"
    if kind == "units":
        return f"{rule[1]} units, a ratio of the plan or of the design file"
    if kind == "design":
        return f"the design file's {rule[1]} current over the unit current"
    if kind == "free":
        return "from the area and the inversion target"
    return rule[1]


def groups(design, cut):
    """One entry for each device group, resistor ladder and capacitor: the sizes reached, how, and the
    committed sizes beside them."""
    entries = []
    for entry in GROUPS:
        cell_name, name, family, count_rule = entry[:4]
        cell = design.cells[cell_name]
        old = members(cell, name)
        key = group_key(entry)
        rests = {device.rest for device in old}
        if len(rests) != 1:
            raise SizingError(f"{cell_name} {key}: its devices have the rest states {', '.join(sorted(map(str, rests)))}")
        rest = rests.pop()
        committed = {"W": old[0].params["W"], "L": old[0].params["L"], "count": len(old)}
        entry = {"cell": cell_name, "group": key, "pattern": name, "type": old[0].type, "model": old[0].model,
                 "rest": rest, "committed": committed}
        if count_rule[0] == "kept":
            entry.update(W=committed["W"], L=committed["L"], count=committed["count"], rule={"kept": count_rule[1]}, clamped=[])
        else:
            unit = cut.units[family]
            count = committed["count"] if count_rule[0] == "dummy" else cut.counts[key]
            entry.update(family=family, W=unit.W, L=unit.L, count=count, rule=dict(unit.rule, why=FAMILIES[family]["why"]),
                         clamped=list(unit.clamped))
            entry["rule"]["count"] = count_reason(count_rule)
        if not name.endswith("#") and entry["count"] != 1:
            raise SizingError(f"{cell_name} {key}: a single device cannot take {entry['count']} fingers")
        base = name.rstrip("#")
        names = [f"{base}{index}" for index in range(1, entry["count"] + 1)] if name.endswith("#") else [base]
        predicted = None
        if rest == "conducting":
            point = cut.points.get(key)
            if point is None:
                raise SizingError(f"{cell_name} {key} conducts at rest but has no predicted point")
            predicted = {"gm_us": round(point["gm_us"], 5), "id_na": round(point["id_na"], 4), "gm_id": round(point["gm_id"], 3),
                         "region": point["region"], "branch": old[0].predicted["branch"],
                         "branch_na": round(point["id_na"] * entry["count"], 3)}
            entry["point"] = point
        entry["devices"] = names
        entry["predicted"] = predicted
        if family:
            entry["lookups"] = {"sizing": FAMILIES[family]["sized_by"], "rest point": key}
        entry["differences"] = [f"{field} {committed[field]:g} -> {entry[field]:g}" for field in ("W", "L", "count")
                                if abs(committed[field] - entry[field]) > 1e-9]
        entries.append(entry)

    for cell_name, name, first, last, prefix, rule in LADDERS:
        old = members(design.cells[cell_name], name)
        key = name.rstrip("#")
        count = cut.counts[key] if rule != "kept" else len(old)
        entry = {"cell": cell_name, "group": key, "pattern": name, "type": "res", "model": old[0].model, "rest": None,
                 "committed": {"L": old[0].params["L"], "count": len(old)}, "L": SEGMENT["L"], "count": count,
                 "chain": [first, last, prefix], "devices": [f"{key}{index}" for index in range(1, count + 1)],
                 "rule": cut.notes.get("core" if rule == "core" else "VB") if rule != "kept" else {"kept": GATE_LADDER_REASON},
                 "clamped": []}
        entry["differences"] = [f"count {len(old)} -> {count}"] if count != len(old) else []
        entries.append(entry)

    for cell_name, name, picofarad, why in CAPACITORS:
        old = members(design.cells[cell_name], name)[0]
        committed = {"W": old.params["W"], "L": old.params["L"], "count": 1}
        if picofarad is None:
            side, rule = committed["W"], {"kept": why}
        else:
            side, values = capacitor_side(picofarad)
            rule = {"capacitance_pf": picofarad, "why": why, "kit": values}
        entry = {"cell": cell_name, "group": name, "pattern": name, "type": "cap", "model": old.model, "rest": None,
                 "committed": committed,
                 "W": side, "L": side if picofarad is not None else committed["L"], "count": 1, "devices": [name],
                 "rule": rule, "clamped": []}
        entry["differences"] = [f"{field} {committed[field]:g} -> {entry[field]:g}" for field in ("W", "L")
                                if abs(committed[field] - entry[field]) > 1e-9]
        entries.append(entry)
    return entries


def write_design(record, path):
    """A design file in the schema of design/wurx_slice.json with the first cut's sizes and predictions."""
    design = netlist.load(spice.ROOT / record["design"])
    by_cell = {}
    for entry in record["groups"]:
        by_cell.setdefault(entry["cell"], []).append(entry)
    for cell_name, entries in by_cell.items():
        cell = design.cells[cell_name]
        owner = {}
        for entry in entries:
            for device in members(cell, entry["pattern"]):
                owner[device.name] = entry
        devices, done, dropped = [], set(), set()
        for device in cell.devices:
            entry = owner.get(device.name)
            if entry is None:
                devices.append(device)
                continue
            if entry["pattern"] in done:
                continue
            done.add(entry["pattern"])
            devices += expand(device, entry, dropped)
        cell.devices = devices
        for entry in entries:
            if entry.get("predicted"):
                branch = entry["predicted"]["branch"]
                if branch not in cell.branches:
                    raise SizingError(f"{cell_name} {entry['group']}: its branch {branch!r} is not declared in {record['design']}")
                cell.branches[branch] = entry["predicted"]["branch_na"]
        chains = [entry for entry in entries if entry.get("chain")]
        nets = [net for net in cell.nets if net.name not in dropped]
        for entry in chains:
            prefix = entry["chain"][2]
            nets += [netlist.Net(f"{prefix}{index}") for index in range(1, entry["count"])
                     if f"{prefix}{index}" not in {net.name for net in nets}]
        cell.nets = nets
    return netlist.dump_written(design, path, record["written_by"] + " from " + record["design"])


def expand(template, entry, dropped):
    """The devices of one group, written from its first committed device."""
    devices = []
    if entry.get("chain"):
        first, last, prefix = entry["chain"]
        dropped.update(f"{prefix}{index}" for index in range(1, entry["committed"]["count"]))
        for index, name in enumerate(entry["devices"], start=1):
            high = first if index == 1 else f"{prefix}{index - 1}"
            low = last if index == entry["count"] else f"{prefix}{index}"
            pins = [netlist.Pin("P", high), netlist.Pin("N", low)] + [pin for pin in template.pins if pin.role == "B"]
            devices.append(dataclasses.replace(template, name=name, pins=pins, params=dict(template.params, L=entry["L"])))
        return devices
    for name in entry["devices"]:
        params = dict(template.params, W=entry["W"], L=entry["L"])
        devices.append(dataclasses.replace(template, name=name, params=params,
                                           predicted=copy.deepcopy(entry.get("predicted")) if entry.get("predicted") else template.predicted))
    return devices


def first_cut(design_path=generators.DESIGN, folder=FOLDER, corner_name="tt", limits=spice.LIMITS, tables=None, sigmas=None):
    """Size every device of the three cells at the corner and write first_cut.json and first_cut_design.json."""
    record = run(design_path, corner_name, limits, tables, sigmas)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "first_cut.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    write_design(record, folder / "first_cut_design.json")
    return record


# rest point in ngspice

def rest_deck(written, top=branches.TOP):
    """An operating-point deck of the top cell at rest that prints the drain current (nA) and gm (uS) of
    every MOSFET, and the bias nodes."""
    lines = branches.deck(written, top, gm=True).splitlines()
    end = lines.index(".endc")
    extra = ["let det_v = v(xtop.det)", "let ref_v = v(xtop.ref)", "let vb_v = v(xtop.vb)", "let nbias_v = v(xtop.nbias)",
             "print det_v ref_v vb_v nbias_v"]
    lines[0] = f"{top} at rest, drain current and gm of every device"
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def simulate(design_path, folder, corner_name="tt"):
    """Netlists of the design written into folder/netlist, and the figures of its rest point at the corner."""
    folder = spice.run_folder(folder)
    _, written_files = generators.build(design_path, folder / "netlist", report=None)
    top = folder / "netlist" / f"{branches.TOP}.spice"
    if top not in written_files or not top.is_file():
        raise SizingError(f"the generators wrote no {top}")
    written = netlist.read_spice_file(top)
    deck = folder / "rest.sp"
    deck.write_text(rest_deck(written))
    return written, spice.run_deck(deck, spice.corner(corner_name), folder / "op", [top])


def summary(record):
    """One line for each group: its sizes, how they were reached and how they differ from the committed design."""
    lines = []
    for entry in record["groups"]:
        size = f"W {entry['W']:g} L {entry['L']:g}" if "W" in entry else f"L {entry['L']:g}"
        rule = entry["rule"]
        how = rule.get("kept") or rule.get("L") or rule.get("rule") or rule.get("why", "")
        if "ic_reached" in rule:
            how += f", IC {rule['ic_reached']:.3g} for {rule['ic_target']:g}"
        clamped = f", clamped: {'; '.join(entry['clamped'])}" if entry["clamped"] else ""
        changed = f" ({'; '.join(entry['differences'])})" if entry["differences"] else ""
        lines.append(f"{entry['cell']:<16} {entry['group']:<9} {size:<18} x {entry['count']:<3} {how}{clamped}{changed}")
    lines.append(f"comparator 3 sigma {record['budgets']['comparator_3sigma_mv']:.2f} mV, supply at 85 C about "
                 f"{record['budgets']['supply_85c_estimate_na']:.0f} nA, in {record['seconds']:.1f} s")
    return lines
