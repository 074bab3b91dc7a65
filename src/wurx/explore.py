import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from . import generators, netlist, spice

FOLDER = spice.ROOT / "build" / "sizer"
FIRST_CUT = FOLDER / "first_cut_design.json"
BENCHES = spice.ROOT / "benches"
CELLS = ("wurx_reference", "wurx_detector", "wurx_comparator")
REFERENCE = "wurx_reference"
COMPARATOR = "wurx_comparator"
COUNT = 20
SEED = 433
CORNER = "tt"

RANGES = {"w_scale": (0.3, 3.0), "l_scale": (0.7, 1.5), "bias_scale": (0.3, 3.0), "load_f": (10e-15, 100e-12)}
LOGARITHMIC = ("load_f",)

# smallest and largest sizes the kit's lvt models cover, in um, and the least L of a pfet that is off at rest
SMALLEST_W = 0.42
SMALLEST_L = {"nmos": 0.15, "pmos": 0.35}
LARGEST_L = 20.0
OFF_PFET_L = 1.0
DIGITS = 4

ROWS = ("supply_current", "detector_shift", "comparator_offset", "comparator_delay")

# threshold mismatch of the statistical models, per device, in mV um
MISMATCH_MV_UM = {"nmos": 5.46, "pmos": 10.9}
SIGMAS = 3

# the step window of the comparator bench is widened, because at the large loads the delay runs past
# the bench's own 100 us and the point would only read as failed
BENCH_PARAMS = {"current": {"probe": 1}, "detector": {"amp": 0.05}, "comparator": {"t_edge": "400u"}}
WANTED = {"current": ("idd_ua", "pair_gm_id", "load_gm_id"), "detector": ("shift_mv",),
          "comparator": ("offset_mv", "hysteresis_mv", "delay_rise_us", "delay_fall_us", "delay_us")}
TIMEOUTS = {"current": 120, "detector": 1800, "comparator": 600}

# both bursts of the detector bench on the 43.3 MHz carrier, which carrier_scaling holds within 3 % of
# 433 MHz; it cuts the bench from about 200 s to about 40 s at tt
SCALED_CARRIER = {"f_rf": "43.3e6", "max_step": "2.5n"}


class ExploreError(ValueError):
    pass


# points

def points(count=COUNT, seed=SEED):
    """count points of a Latin hypercube over the four scales, the same for the same seed."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ExploreError(f"the exploration takes a whole number of points, 1 or more, not {count!r}")
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise ExploreError(f"the exploration takes a whole seed, 0 or more, not {seed!r}")
    unit = qmc.LatinHypercube(d=len(RANGES), rng=np.random.default_rng(seed)).random(count)
    found = []
    for row in unit:
        point = {}
        for (name, (low, high)), fraction in zip(RANGES.items(), row):
            if name in LOGARITHMIC:
                point[name] = float(10 ** (math.log10(low) + fraction * (math.log10(high) - math.log10(low))))
            else:
                point[name] = float(low + fraction * (high - low))
        found.append(point)
    return found


def check_point(point):
    if not isinstance(point, dict) or sorted(point) != sorted(RANGES):
        raise ExploreError(f"a point holds exactly {', '.join(RANGES)}, not {point!r}")
    for name, (low, high) in RANGES.items():
        value = point[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ExploreError(f"{name} = {value!r} is not a number")
        # the ends are drawn through a logarithm, so they are allowed a rounding error
        if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
            raise ExploreError(f"{name} = {value:g} lies outside the exploration's {low:g} to {high:g}")
    return point


# scaled design

def core_resistors(cell):
    """The resistors in series from the source of the reference's degenerated devices to VSS, which set
    its current."""
    supplies = {net.name for net in cell.nets if net.role in ("supply_pos", "supply_neg")}
    ground = next((net.name for net in cell.nets if net.role == "supply_neg"), None)
    resistors = [device for device in cell.devices if device.type == "res"]
    starts = {device.net("S") for device in cell.devices
              if device.type == "nmos" and device.rest == "conducting" and device.net("S") not in supplies}
    for start in sorted(starts):
        chain, node, used = [], start, set()
        while node != ground:
            step = next((device for device in resistors if device.name not in used and node in (device.net("P"), device.net("N"))), None)
            if step is None:
                break
            used.add(step.name)
            chain.append(step)
            node = step.net("N") if step.net("P") == node else step.net("P")
        if chain and node == ground:
            return chain
    raise ExploreError(f"{cell.name} has no resistor chain from a degenerated source to VSS")


def clamp_mosfet(cell, device, point):
    """New params of a MOSFET and its clamps."""
    params, clamps = dict(device.params), []
    wanted = {"W": device.params["W"] * point["w_scale"], "L": device.params["L"] * point["l_scale"]}
    bounds = {"W": [(SMALLEST_W, "smallest model")],
              "L": [(SMALLEST_L[device.type], "smallest model")]}
    if device.type == "pmos" and device.rest == "off":
        bounds["L"].append((OFF_PFET_L, "off pfet"))
    for key, value in wanted.items():
        value = round(value, DIGITS)
        used, rule = value, None
        for least, name in bounds[key]:
            if used < least:
                used, rule = least, name
        if key == "L" and used > LARGEST_L:
            used, rule = LARGEST_L, "largest model"
        params[key] = used
        if rule:
            clamps.append({"cell": cell.name, "device": device.name, "param": key, "scaled": value, "used": used, "rule": rule})
    return params, clamps


def scale_design(design, point):
    """(design, clamps, resistor) for the point: every MOSFET's W and L scaled and clamped, and the length of
    the reference's core resistor divided by the bias scale."""
    check_point(point)
    if REFERENCE not in design.cells:
        raise ExploreError(f"the design has no {REFERENCE}")
    core = {device.name for device in core_resistors(design.cells[REFERENCE])}
    cells, clamps, resistor = {}, [], {}
    for name, cell in design.cells.items():
        devices = []
        for device in cell.devices:
            if device.type in ("nmos", "pmos"):
                params, found = clamp_mosfet(cell, device, point)
                clamps += found
                device = dataclasses.replace(device, params=params)
            elif name == REFERENCE and device.name in core:
                length = round(device.params["L"] / point["bias_scale"], DIGITS)
                resistor[device.name] = {"base": device.params["L"], "used": length}
                device = dataclasses.replace(device, params=dict(device.params, L=length))
            devices.append(device)
        cells[name] = dataclasses.replace(cell, devices=devices)
    return netlist.check(netlist.Design(cells), "the scaled design"), clamps, resistor


# margins

def limits(path=spice.LIMITS, names=ROWS):
    """{row: {figure, min, max}} of the binding rows that the exploration bears on."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExploreError(f"the limits file {path} cannot be read: {error}") from None
    rows = {entry.get("name"): entry for entry in table.get("spec", [])}
    found = {}
    for name in names:
        if name not in rows:
            raise ExploreError(f"{path} has no row {name}")
        row = rows[name]
        bounds = {key: row[key] for key in ("min", "max") if key in row}
        if "figure" not in row or not bounds:
            raise ExploreError(f"row {name} of {path} gives no figure or no limit")
        for key, value in bounds.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value:
                raise ExploreError(f"row {name}: {key} = {value!r} cannot normalise a margin")
        found[name] = {"figure": row["figure"], **bounds}
    return found


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def margin(row, value):
    """Normalised margin of a value against a row, positive when it passes. A (low, high) pair, such as a
    mean less and plus 3 sigma, meets the min with low and the max with high."""
    low, high = value if isinstance(value, tuple) else (value, value)
    if not finite(low) or not finite(high):
        raise ExploreError(f"{value!r} is not a figure")
    found = []
    if "max" in row:
        found.append((row["max"] - high) / abs(row["max"]))
    if "min" in row:
        found.append((low - row["min"]) / abs(row["min"]))
    if not found:
        raise ExploreError(f"the row {row} has neither min nor max")
    return min(found)


def smallest(margins, rows=ROWS):
    """(row, margin) of the least margin, or (None, None) when any row has no margin, because a missing
    figure must never read as a pass."""
    if any(name not in margins or not finite(margins[name]) for name in rows):
        return None, None
    name = min(rows, key=lambda name: margins[name])
    return name, margins[name]


def pair_and_load(cell):
    """(pair sides, load sides) of the comparator, each side a list of devices: the input pair's devices by
    the net of their gate, and the mirror devices of the other type on the pair's drains."""
    inputs = [net.name for net in cell.nets if net.role == "input"]
    ground = {net.name for net in cell.nets if net.role == "supply_neg"}
    pair = [[device for device in cell.devices if device.type in ("nmos", "pmos") and device.net("G") == name]
            for name in inputs]
    if len(pair) != 2 or not all(pair) or len({device.type for side in pair for device in side}) != 1:
        raise ExploreError(f"{cell.name} has no input pair of one device type on two input nets")
    other = "nmos" if pair[0][0].type == "pmos" else "pmos"
    drains = [{device.net("D") for device in side} for side in pair]
    diodes = {device.net("D") for device in cell.devices if device.net("D") == device.net("G")}
    loads = [[device for device in cell.devices if device.type == other and device.net("D") in side
              and device.net("S") in ground and device.net("G") in diodes] for side in drains]
    if not all(loads):
        raise ExploreError(f"{cell.name} has no mirror load on both drains of its pair")
    return pair, loads


def pelgrom_sigma(side):
    """Threshold sigma of the difference between two sides alike to this one, in mV."""
    area = sum(device.params["W"] * device.params["L"] for device in side)
    return math.sqrt(2) * MISMATCH_MV_UM[side[0].type] / math.sqrt(area)


def offset(design, figures):
    """The comparator_offset row's value: the bench's systematic offset less and plus 3 sigma of a Pelgrom
    estimate, with the load referred to the input by its gm/ID over the pair's at the rest point."""
    needed = ("comparator.offset_mv", "current.pair_gm_id", "current.load_gm_id")
    if missing := [name for name in needed if not finite(figures.get(name))]:
        raise ExploreError(f"the offset estimate lacks {', '.join(missing)}")
    if COMPARATOR not in design.cells:
        raise ExploreError(f"the design has no {COMPARATOR}")
    pair, loads = pair_and_load(design.cells[COMPARATOR])
    ratio = figures["current.load_gm_id"] / figures["current.pair_gm_id"]
    pair_sigma = max(pelgrom_sigma(side) for side in pair)
    load_sigma = max(pelgrom_sigma(side) for side in loads)
    sigma = math.hypot(pair_sigma, ratio * load_sigma)
    systematic = figures["comparator.offset_mv"]
    return {"how": f"systematic offset of the bench less and plus {SIGMAS} sigma of a Pelgrom estimate "
                   f"of the input pair and the mirror load",
            "systematic_mv": systematic, "pair_sigma_mv": pair_sigma, "load_sigma_mv": load_sigma,
            "gm_ratio": ratio, "sigma_mv": sigma,
            "low_mv": systematic - SIGMAS * sigma, "high_mv": systematic + SIGMAS * sigma}


def judge(design, figures, rows):
    """(margins, offset record, rows without a margin and why)."""
    margins, missing, estimate = {}, {}, None
    for name, row in rows.items():
        try:
            if name == "comparator_offset":
                estimate = offset(design, figures)
                value = (estimate["low_mv"], estimate["high_mv"])
            elif row["figure"] not in figures:
                raise ExploreError(f"no figure {row['figure']}")
            else:
                value = figures[row["figure"]]
            margins[name] = margin(row, value)
        except ExploreError as error:
            missing[name] = str(error)
    return margins, estimate, missing


# runs

def base_path(base=None):
    if base:
        return Path(base)
    return FIRST_CUT if FIRST_CUT.is_file() else generators.DESIGN


def prepare(index, point, design, folder):
    """Write the point's design file and netlists into its folder; (design, cells, clamps, resistor)."""
    scaled, clamps, resistor = scale_design(design, point)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.json"
    netlist.dump(scaled, path)
    _, written = generators.build(path, folder / "netlist", names=list(CELLS), report=None)
    by_name = {Path(file).stem: Path(file) for file in written}
    return scaled, [by_name[name] for name in CELLS], clamps, resistor


def jobs(runs, index, point, cells, folder, scaled_carrier=False):
    corner = spice.corner(CORNER)
    found = []
    for bench, params in BENCH_PARAMS.items():
        params = dict(params)
        if bench in ("current", "comparator"):
            params["cload"] = f"{point['load_f']:.4g}"
        if bench == "detector" and scaled_carrier:
            params |= SCALED_CARRIER
        found.append(runs.Job(f"point{index:02d}.{bench}", BENCHES / f"{bench}.sp", corner, Path(folder) / bench,
                              cells=tuple(cells), params=params, wanted=WANTED[bench], timeout=TIMEOUTS[bench]))
    return found


def where(scaled_carrier=False):
    corner = spice.corner(CORNER)
    return (f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C), schematic, "
            f"detector at {'43.3' if scaled_carrier else '433'} MHz")


def record(index, point, clamps, resistor, figures, failed, design, rows, base, scaled_carrier=False):
    margins, estimate, missing = judge(design, figures, rows)
    binding, least = smallest(margins, tuple(rows))
    return {"index": index, "scales": point, "clamped": bool(clamps), "clamps": clamps, "resistor": resistor,
            "base": spice.shown(base), "where": where(scaled_carrier), "figures": figures, "failed": failed,
            "offset": estimate, "margins": margins, "missing": missing, "binding": binding, "smallest_margin": least}


def explore(count=COUNT, seed=SEED, base=None, workers=None, folder=FOLDER, progress=print, scaled_carrier=False):
    """Run the cheap benches at tt on every point and write exploration.jsonl, failed.jsonl and the plot."""
    from . import runs

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "failed.jsonl").unlink(missing_ok=True)
    progress = progress or (lambda line: None)
    base = base_path(base)
    design = netlist.load(base)
    rows = limits()
    chosen = points(count, seed)

    prepared, queue = [], []
    for index, point in enumerate(chosen):
        point_folder = folder / "points" / f"{index:02d}"
        scaled, cells, clamps, resistor = prepare(index, point, design, point_folder)
        prepared.append((index, point, scaled, clamps, resistor))
        queue += jobs(runs, index, point, cells, point_folder, scaled_carrier)

    outcomes = dict(zip((job.name for job in queue), runs.run_all(queue, workers=workers, progress=progress)))

    records = []
    for index, point, scaled, clamps, resistor in prepared:
        figures, failed = {}, []
        for bench in BENCH_PARAMS:
            name = f"point{index:02d}.{bench}"
            outcome = outcomes[name]
            if outcome.passed:
                figures.update({f"{bench}.{key}": value for key, value in outcome.figures.items()})
            else:
                failed.append(bench)
                runs.record_failed(folder / "failed.jsonl", outcome, {"index": index, "scales": point, "clamps": clamps})
        records.append(record(index, point, clamps, resistor, figures, failed, scaled, rows, base, scaled_carrier))

    path = folder / "exploration.jsonl"
    path.write_text("".join(json.dumps(entry, allow_nan=False) + "\n" for entry in records))
    plot(records, folder / "exploration.png")
    return records


def table(records):
    """One line a point, for the command line and for documents."""
    def number(value, form):
        return "-" if value is None else format(value, form)

    lines = [f"{'point':>5} {'W':>5} {'L':>5} {'bias':>5} {'load pF':>8} {'idd nA':>7} {'shift mV':>8} "
             f"{'offset band mV':>15} {'delay us':>8} {'least':>7}  binding row"]
    for entry in records:
        scales, figures, band = entry["scales"], entry["figures"], entry["offset"]
        current = figures.get("current.idd_ua")
        offsets = f"{band['low_mv']:.2f} to {band['high_mv']:.2f}" if band else "-"
        binding = entry["binding"] or "none, missing " + ", ".join(sorted(entry["missing"]))
        lines.append(f"{entry['index']:>5} {scales['w_scale']:5.2f} {scales['l_scale']:5.2f} {scales['bias_scale']:5.2f} "
                     f"{1e12 * scales['load_f']:8.3g} {number(None if current is None else 1000 * current, '7.1f'):>7} "
                     f"{number(figures.get('detector.shift_mv'), '8.2f'):>8} {offsets:>15} "
                     f"{number(figures.get('comparator.delay_us'), '8.2f'):>8} {number(entry['smallest_margin'], '7.3f'):>7}  "
                     f"{binding}{'  clamped' if entry['clamped'] else ''}")
    return "\n".join(lines)


# plot

def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for entry in records:
        figures = entry["figures"]
        marker = "s" if entry["clamped"] else "o"
        if "current.idd_ua" in figures and entry["smallest_margin"] is not None:
            left.plot(1000 * figures["current.idd_ua"], entry["smallest_margin"], marker, color="tab:blue")
            left.annotate(str(entry["index"]), (1000 * figures["current.idd_ua"], entry["smallest_margin"]), fontsize=7)
        if "comparator.delay_us" in figures:
            right.plot(1e12 * entry["scales"]["load_f"], figures["comparator.delay_us"], marker, color="tab:red")
            right.annotate(str(entry["index"]), (1e12 * entry["scales"]["load_f"], figures["comparator.delay_us"]), fontsize=7)
    left.axhline(0, color="grey", linewidth=0.8)
    left.set_xlabel("supply current at tt (nA)")
    left.set_ylabel("smallest normalised margin")
    right.set_xscale("log")
    right.set_xlabel("OUT load (pF)")
    right.set_ylabel("comparator delay at tt (us)")
    figure.suptitle(f"{len(records)} points, squares clamped")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
