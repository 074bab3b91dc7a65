import dataclasses
import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import measure, spice

FOLDER = spice.ROOT / "build" / "gmid"
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
AXES = ("w", "l", "vsb", "temp", "vds", "vgs")
UNITS = {"w": "um", "l": "um", "vsb": "V", "temp": "C", "vds": "V", "vgs": "V"}
VGS = np.round(np.arange(131) * 0.01, 3)
VDS = np.round(np.arange(27) * 0.05, 3)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4)
TEMPS = (-40.0, 27.0, 85.0)
EDGE = 1e-9

# ngspice names of the saved operating-point vectors; cgs and cgd come out as dQg/dVs and dQg/dVd
SAVED = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "vth": "vth"}
NEGATED = ("cgs", "cgd")


@dataclasses.dataclass(frozen=True)
class Form:
    """Powers of W and L that are divided out of a quantity before the rest is interpolated over 1/W and 1/L,
    as a logarithm or linearly."""
    width_power: int
    length_power: int
    logarithmic: bool


# the binned models are linear in 1/W and 1/L, so what is left of the logarithm of a current per square,
# or of a capacitance per area, is close to linear in them
CURRENT, CAPACITANCE = Form(1, -1, True), Form(1, 1, True)
FORMS = {"id": CURRENT, "gm": CURRENT, "gmb": CURRENT, "gds": Form(1, -2, True),
         "cgg": CAPACITANCE, "cgs": CAPACITANCE, "cgd": CAPACITANCE, "vth": Form(0, 0, False)}


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    letter: str
    width_edges: tuple
    length_edges: tuple
    widths: tuple
    lengths: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# the models are binned in W and L, and at ff and ss a quantity jumps by up to 14 % at a bin edge, so every
# bin holds two or more table points of its own, clear of its edges, and a lookup interpolates inside one bin;
# the wider length bins hold a third point
DEVICES = {
    "nfet_01v8_lvt": Device(
        "nfet_01v8_lvt", "n", (0.42, 1.0, 3.0, 5.0, 7.0), (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0),
        (0.42, 0.9, 1.1, 2.8, 3.2, 4.8, 5.2, 6.8, 7.5, 20.0),
        (0.15, 0.175, 0.185, 0.24, 0.26, 0.48, 0.52, 0.7, 0.95, 1.05, 1.4, 1.9, 2.1, 2.8, 3.8, 4.2, 5.6, 7.6,
         8.4, 12.0, 20.0)),
    "pfet_01v8_lvt": Device(
        "pfet_01v8_lvt", "p", (0.42, 0.55, 1.0, 3.0, 5.0, 7.0), (0.35, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0),
        (0.42, 0.53, 0.6, 0.95, 1.1, 2.8, 3.2, 4.8, 5.2, 6.8, 7.5, 20.0),
        (0.35, 0.48, 0.52, 0.7, 0.95, 1.05, 1.45, 1.55, 1.95, 2.1, 2.8, 3.8, 4.2, 5.6, 7.6, 8.4, 12.0, 20.0)),
}


def bins(edges, values):
    """Index of the model bin that holds each value; the first bin starts at edges[0]."""
    return np.searchsorted(np.asarray(edges, dtype=float), values, side="right") - 1


def table_path(device, corner, folder=FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


def pack(values):
    """float32 values as four byte planes. Interleaved floats compress by a sixth and planes by nearly half,
    which takes the ten tables from 3.6 to 2.0 GB."""
    return np.ascontiguousarray(np.asarray(values, dtype=np.float32).reshape(-1).view(np.uint8).reshape(-1, 4).T)


def unpack(planes, shape):
    planes = np.asarray(planes)
    if planes.dtype != np.uint8 or planes.shape != (4, int(np.prod(shape))):
        raise TableError(f"byte planes of shape {planes.shape}, not (4, {int(np.prod(shape))})")
    return np.ascontiguousarray(planes.T).view(np.float32).reshape(shape)


def check_corner(corner):
    if corner not in spice.PROCESSES:
        raise TableError(f"there is no process corner {corner}; the tables have {', '.join(spice.PROCESSES)}")


def check_device(device):
    if device not in DEVICES:
        raise TableError(f"there is no device {device}; the tables hold {', '.join(DEVICES)}")


def instance(device, width_index, length_index):
    return f"x{device.letter}{width_index}_{length_index}"


def sweep_deck(corner, kit="sky130A"):
    """One deck that sweeps both devices over every width, length, body bias and temperature."""
    header = spice.model_lines(spice.Corner(corner, corner, 1.3, 27.0), kit=kit)
    lines = [f"gm/ID sweep of {', '.join(DEVICES)} at {corner}", *header, f".option {spice.options()}",
             "VGATE ngate 0 0", "VDRAIN ndrain 0 0", "VBODY 0 nbody 0",
             "EGATE pgate 0 0 ngate 1", "EDRAIN pdrain 0 0 ndrain 1", "EBODY pbody 0 0 nbody 1"]
    saves = []
    for device in DEVICES.values():
        nodes = "ndrain ngate 0 nbody" if device.letter == "n" else "pdrain pgate 0 pbody"
        for i, width in enumerate(device.widths):
            for j, length in enumerate(device.lengths):
                name = instance(device, i, j)
                lines.append(f"{name.upper()} {nodes} {device.model} w={width:g} l={length:g}")
                saves += [f"@m.{name}.m{device.model}[{SAVED[quantity]}]" for quantity in QUANTITIES]
    lines += [".control", *(f"save {' '.join(saves[k:k + 16])}" for k in range(0, len(saves), 16)),
              "set filetype=binary"]
    for t, temp in enumerate(TEMPS):
        lines.append(f"option temp={temp:g}")
        for b, vsb in enumerate(VSB):
            lines += [f"alter VBODY dc={vsb:g}",
                      f"dc VGATE 0 {VGS[-1]:g} {VGS[1]:g} VDRAIN 0 {VDS[-1]:g} {VDS[1]:g}",
                      f"write sweep_{t}_{b}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, tables, t, b):
    """Fill the tables' slices at temperature index t and body-bias index b from one raw file."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:
        raise TableError(f"{path.name} cannot be read: {error}") from None
    names = {}
    for trace in raw.get_trace_names():
        found = re.search(r"@m\.(x[np]\d+_\d+)\.m\w+\[(\w+)\]", trace)
        if found:
            names[found[1], found[2]] = trace
    if "v(v-sweep)" not in raw.get_trace_names():
        raise TableError(f"{path.name} has no sweep vector")
    sweep = np.asarray(raw.get_trace("v(v-sweep)").get_wave(), dtype=float)
    expected = np.tile(VGS, len(VDS))
    if sweep.shape != expected.shape or not np.allclose(sweep, expected, atol=1e-6):
        raise TableError(f"{path.name}: the sweep has {sweep.size} points, not {VDS.size} runs of {VGS.size} gate voltages")
    for device in DEVICES.values():
        for i in range(len(device.widths)):
            for j in range(len(device.lengths)):
                name = instance(device, i, j)
                for quantity in QUANTITIES:
                    trace = names.get((name, SAVED[quantity]))
                    if trace is None:
                        raise TableError(f"{path.name} has no {SAVED[quantity]} of {name}")
                    wave = np.asarray(raw.get_trace(trace).get_wave(), dtype=float)
                    if wave.size != sweep.size or not np.all(np.isfinite(wave)):
                        raise TableError(f"{path.name}: {SAVED[quantity]} of {name} is short or not finite")
                    sign = -1.0 if quantity in NEGATED else 1.0
                    tables[device.name][quantity][i, j, b, t] = sign * wave.reshape(VDS.size, VGS.size)


def build_corner(corner, folder=FOLDER, kit="sky130A", timeout=3600):
    """Sweep both devices at one process corner in one ngspice process and write their tables."""
    check_corner(corner)
    start = time.monotonic()
    work = spice.run_folder(Path(folder) / "runs" / corner)
    for stale in work.glob("*.raw"):
        stale.unlink()
    netlist = work / "sweep.sp"
    netlist.write_text(sweep_deck(corner, kit))
    spice.write_conditions(work, {"deck": spice.shown(netlist), "process": corner, "kit": kit,
                                  "temperatures": list(TEMPS), "body_biases": list(VSB), "options": spice.options()})
    code = NGspiceSimulator.run(netlist, timeout=timeout, cwd=work, exe_log=True)
    log = netlist.with_suffix(".log")
    if code != 0 or not log.is_file():
        raise spice.SimulationError(f"the {corner} sweep: ngspice exited with {code}; see {log}")
    measure.check_log(log.read_text(errors="replace"), str(log))
    tables = {}
    for device in DEVICES.values():
        shape = (len(device.widths), len(device.lengths), len(VSB), len(TEMPS), VDS.size, VGS.size)
        tables[device.name] = {quantity: np.zeros(shape, dtype=np.float32) for quantity in QUANTITIES}
    for t in range(len(TEMPS)):
        for b in range(len(VSB)):
            path = work / f"sweep_{t}_{b}.raw"
            read_sweep(path, tables, t, b)
            path.unlink()
    written = []
    for device in DEVICES.values():
        path = table_path(device.name, corner, folder)
        partial = path.with_suffix(".partial.npz")
        packed = {quantity: pack(values) for quantity, values in tables[device.name].items()}
        np.savez_compressed(partial, device=device.name, corner=corner, kit=kit, options=spice.options(),
                 w_edges=np.array(device.width_edges), l_edges=np.array(device.length_edges),
                 w=np.array(device.widths), l=np.array(device.lengths), vsb=np.array(VSB), temp=np.array(TEMPS),
                 vds=VDS, vgs=VGS, **packed)
        partial.replace(path)
        written.append(path)
    return written, time.monotonic() - start


def build(corners=spice.PROCESSES, folder=FOLDER, kit="sky130A", jobs=None):
    """Every corner's tables, one ngspice process and one run folder for each corner."""
    for corner in corners:
        check_corner(corner)
    spice.kit_library(kit)
    Path(folder).mkdir(parents=True, exist_ok=True)
    jobs = jobs or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(corners, pool.map(lambda corner: build_corner(corner, folder, kit), corners)))


def scale(form, width, length):
    return np.power(width, form.width_power) * np.power(length, form.length_power)




def falling_crossing(values, target):
    """Index k where values, past their peak, first fall to target or below; values[k - 1] is above it."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise TableError("the gm/ID curve is too short or not finite")
    peak = int(np.argmax(values))
    if target > values[peak]:
        raise TableError(f"gm/ID of {target:g} /V is above the largest, {values[peak]:.2f} /V, at this point")
    below = np.nonzero(values[peak:] <= target)[0]
    if below.size == 0:
        raise TableError(f"gm/ID of {target:g} /V is below the smallest, {values[-1]:.2f} /V, at this point")
    return max(peak + int(below[0]), 1)


class Table:
    """gm/ID table of one device at one process corner, values per finger of width w."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"there is no table {path}; make tables builds it")
        try:
            with np.load(path, allow_pickle=False) as data:
                self.device = str(data["device"])
                self.corner = str(data["corner"])
                self.edges = {axis: np.asarray(data[f"{axis}_edges"], dtype=float) for axis in ("w", "l")}
                self.axes = {axis: np.asarray(data[axis], dtype=float) for axis in AXES}
                shape = tuple(self.axes[axis].size for axis in AXES)
                self.values = {}
                for quantity in QUANTITIES:
                    values = np.asarray(data[quantity])
                    self.values[quantity] = unpack(values, shape) if values.dtype == np.uint8 else values
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable table: {error}") from None
        check_device(self.device)
        check_corner(self.corner)
        for axis, values in self.axes.items():
            if values.size < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"{path}: the {axis} axis is not increasing")
        self.bins = {}
        for axis in ("w", "l"):
            self.bins[axis] = bins(self.edges[axis], self.axes[axis])
            counts = np.bincount(self.bins[axis][self.bins[axis] >= 0])
            if np.any(self.bins[axis] < 0) or np.any((counts > 0) & (counts < 2)):
                raise TableError(f"{path}: a {axis} bin holds a single table point, or a point lies below the first bin")
        for quantity, values in self.values.items():
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {quantity} has shape {values.shape}, not {shape}, or values that are not finite")
        self.path = path
        self.interpolators = {}

    def check(self, axis, values):
        low, high = self.axes[axis][0], self.axes[axis][-1]
        outside = (values < low - EDGE) | (values > high + EDGE)
        if np.any(outside):
            value = np.asarray(values)[outside].flat[0]
            raise TableError(f"{self.device} {self.corner}: {axis} = {value:g} {UNITS[axis]} lies outside "
                             f"the table's {low:g} to {high:g} {UNITS[axis]}")
        return np.clip(values, low, high)

    def interpolator(self, quantity, t, logarithmic, width_bin, length_bin):
        key = quantity, t, logarithmic, width_bin, length_bin
        if key not in self.interpolators:
            form = FORMS[quantity]
            rows = np.nonzero(self.bins["w"] == width_bin)[0][::-1]
            columns = np.nonzero(self.bins["l"] == length_bin)[0][::-1]
            if rows.size < 2 or columns.size < 2:
                raise TableError(f"{self.device} {self.corner}: the table holds no points in the model bin "
                                 f"from w = {self.edges['w'][width_bin]:g} um, l = {self.edges['l'][length_bin]:g} um")
            width, length = np.meshgrid(self.axes["w"][rows], self.axes["l"][columns], indexing="ij")
            values = self.values[quantity][rows][:, columns][:, :, :, t].astype(float)
            values /= scale(form, width, length)[..., None, None, None]
            if logarithmic:
                with np.errstate(divide="ignore", invalid="ignore"):
                    values = np.where(values > 0, np.log(np.where(values > 0, values, 1.0)), np.nan)
            grid = (1 / self.axes["w"][rows], 1 / self.axes["l"][columns], self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
            # a point between a bin's outer table points and its edge is extrapolated inside the bin
            self.interpolators[key] = RegularGridInterpolator(grid, values, bounds_error=False, fill_value=None)
        return self.interpolators[key]

    def lookup(self, quantity, *, w, l, vgs, vds, vsb=0.0, temp=27.0):
        """A quantity per finger (A, S, F or V), or gm_id in 1/V. A quantity held as a logarithm is
        interpolated linearly instead where a neighbouring point is zero or negative."""
        if quantity == "gm_id":
            point = dict(w=w, l=l, vgs=vgs, vds=vds, vsb=vsb, temp=temp)
            return self.lookup("gm", **point) / self.lookup("id", **point)
        if quantity not in QUANTITIES:
            raise TableError(f"there is no quantity {quantity}; the tables hold {', '.join(QUANTITIES)} and gm_id")
        matches = np.nonzero(np.abs(self.axes["temp"] - temp) < 1e-6)[0]
        if matches.size != 1:
            raise TableError(f"{self.device} {self.corner}: temp = {temp:g} C is not one of the table's "
                             f"{', '.join(f'{value:g}' for value in self.axes['temp'])} C")
        t = int(matches[0])
        w, l, vsb, vds, vgs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (w, l, vsb, vds, vgs)))
        w, l, vsb, vds, vgs = (self.check(axis, value) for axis, value in zip(("w", "l", "vsb", "vds", "vgs"), (w, l, vsb, vds, vgs)))
        form = FORMS[quantity]
        points = np.stack([1 / w, 1 / l, vsb, vds, vgs], axis=-1).reshape(-1, 5)
        width_bins, length_bins = bins(self.edges["w"], w).ravel(), bins(self.edges["l"], l).ravel()
        result = np.empty(len(points))
        for width_bin, length_bin in set(zip(width_bins, length_bins)):
            inside = (width_bins == width_bin) & (length_bins == length_bin)
            linear = self.interpolator(quantity, t, False, width_bin, length_bin)(points[inside])
            if form.logarithmic:
                logarithmic = np.exp(self.interpolator(quantity, t, True, width_bin, length_bin)(points[inside]))
                linear = np.where(np.isfinite(logarithmic), logarithmic, linear)
            result[inside] = linear
        result = result.reshape(w.shape) * scale(form, w, l)
        return float(result) if w.ndim == 0 else result

    def invert(self, gm_id, *, w, l, vds, vsb=0.0, temp=27.0):
        """(vgs, id per finger) where the device has the given gm/ID, on the strong-inversion side of its peak."""
        point = dict(w=w, l=l, vds=vds, vsb=vsb, temp=temp)
        grid = self.axes["vgs"][1:]
        k = falling_crossing(self.lookup("gm_id", vgs=grid, **point), gm_id)
        vgs = brentq(lambda v: self.lookup("gm_id", vgs=v, **point) - gm_id, grid[k - 1], grid[k], xtol=1e-7)
        return vgs, self.lookup("id", vgs=vgs, **point)


_loaded = {}


def load(device, corner, folder=FOLDER):
    check_device(device)
    check_corner(corner)
    path = table_path(device, corner, folder)
    if path not in _loaded:
        _loaded[path] = Table(path)
    return _loaded[path]


def plot(folder=FOLDER, corner="tt", temp=27.0, vds=0.6, output=None):
    """gm/ID against current density for several lengths, both devices, at one corner and temperature."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, name in zip(axes, DEVICES):
        table = load(name, corner, folder)
        width = 4.8
        for length in (0.52, 1.05, 2.1, 4.2, 8.4, 20.0):
            current = table.lookup("id", w=width, l=length, vgs=VGS[5:], vds=vds, temp=temp)
            ratio = table.lookup("gm_id", w=width, l=length, vgs=VGS[5:], vds=vds, temp=temp)
            axis.semilogx(current / width, ratio, label=f"L = {length:g} um")
        axis.set_title(f"{name}, W = {width:g} um, {corner}, {temp:g} C, |VDS| = {vds:g} V", fontsize=9)
        axis.set_xlabel("ID / W (A/um)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("gm / ID (1/V)")
    figure.tight_layout()
    output = Path(output or Path(folder) / f"gmid_{corner}_{temp:g}C.png")
    figure.savefig(output, dpi=90)
    pyplot.close(figure)
    return output
