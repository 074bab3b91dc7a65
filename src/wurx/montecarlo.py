import dataclasses
import json
import math
import statistics
import time
from pathlib import Path

import numpy

from . import generators, runs, spice

DECK = spice.ROOT / "benches" / "margin.sp"
FOLDER = spice.ROOT / "build" / "yield"
PENDING = spice.ROOT / "signoff" / "pending"
CELLS = ("wurx_reference", "wurx_detector", "wurx_comparator")
CORNER = "ss_1v0"
BASE = 1000
SAMPLES = 40
BAR = 0.95
TIMEOUT = 1800

# two-sided 95 % point of the normal distribution
Z = 1.959964

MEASURED = ("gap_mv", "diff_shift_mv", "trip_up_mv", "trip_down_mv")
PRINTED = ("margin_one_mv", "margin_zero_mv", "decided")
TOLERANCE_MV = 1e-3
WORST = 5
DISAGREES = "margin_disagrees"
GARBLED = "no_output_port"

# the proxy that the refinement holds at every trial: a few fixed seeds and the smaller margin's mean less
# three sigma, normalised by a scale of the order of the rest gap so that it weighs like the other constraints
PROXY_SAMPLES = 8
PROXY_SIGMAS = 3
PROXY_SCALE_MV = 10.0


class YieldError(ValueError):
    pass


class MarginError(ValueError):
    def __init__(self, tag, message):
        super().__init__(message)
        self.tag = tag


# margins

def margins(figures):
    """(margin_one_mv, margin_zero_mv, decided) from a sample's printed figures, held to the deck's own printed
    margins and decision. A missing or garbled figure or a disagreement raises MarginError with its tag."""
    figures = figures if isinstance(figures, dict) else {}
    values = {}
    for name in MEASURED + PRINTED:
        if name not in figures:
            raise MarginError(GARBLED, f"no figure {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(GARBLED, f"{name} = {value!r} is not a number")
        values[name] = float(value)
    if values["decided"] not in (0.0, 1.0):
        raise MarginError(GARBLED, f"decided = {values['decided']:g} is neither 0 nor 1")

    one = values["diff_shift_mv"] - values["gap_mv"] - values["trip_up_mv"]
    zero = values["gap_mv"] + values["trip_down_mv"]
    decided = int(one > 0 and zero > 0)

    for name, value in (("margin_one_mv", one), ("margin_zero_mv", zero)):
        if abs(value - values[name]) > TOLERANCE_MV:
            raise MarginError(DISAGREES, f"{name} printed {values[name]:.6g}, computed {value:.6g}")
    if int(values["decided"]) != decided:
        raise MarginError(DISAGREES, f"decided printed {int(values['decided'])}, computed {decided} "
                                     f"from margins {one:.6g} and {zero:.6g} mV")
    return one, zero, decided


@dataclasses.dataclass
class Sample:
    index: int
    seed: int
    folder: Path
    figures: dict | None
    margin_one_mv: float | None
    margin_zero_mv: float | None
    decided: int
    tag: str | None
    line: str = ""
    code: int | None = None

    @property
    def judged(self):
        return self.tag is None

    @property
    def passed(self):
        return self.tag is None and self.decided == 1

    @property
    def least_mv(self):
        return min(self.margin_one_mv, self.margin_zero_mv) if self.judged else None

    def entry(self):
        return {"index": self.index, "seed": self.seed, "figures": self.figures, "margin_one_mv": self.margin_one_mv,
                "margin_zero_mv": self.margin_zero_mv, "decided": self.decided, "tag": self.tag, "line": self.line,
                "folder": spice.shown(self.folder)}


def judge(index, outcome):
    """One sample from its run. A run that ngspice failed keeps the tag that runs.classify gave it, and a
    failed sample is never decided."""
    job = outcome.job
    if not outcome.passed:
        return Sample(index, job.seed, job.folder, outcome.figures, None, None, 0, outcome.tag or GARBLED,
                      outcome.line, outcome.code)
    try:
        one, zero, decided = margins(outcome.figures)
    except MarginError as error:
        return Sample(index, job.seed, job.folder, outcome.figures, None, None, 0, error.tag, str(error), outcome.code)
    return Sample(index, job.seed, job.folder, outcome.figures, one, zero, decided, None, "", outcome.code)


# statistics

def wilson(passes, total, z=Z):
    """(low, high) of the Wilson score interval of passes out of total."""
    if not isinstance(total, int) or not isinstance(passes, int) or total < 1 or not 0 <= passes <= total:
        raise YieldError(f"an interval takes 0 to {total} passes of 1 or more samples, not {passes} of {total}")
    share = passes / total
    scale = 1 + z * z / total
    centre = (share + z * z / (2 * total)) / scale
    half = z * math.sqrt(share * (1 - share) / total + z * z / (4 * total * total)) / scale
    return max(0.0, centre - half), min(1.0, centre + half)


def spread(values):
    """{mean, sigma, count}, sigma being the sample sigma and None below two values."""
    values = list(values)
    return {"mean": statistics.fmean(values) if values else None,
            "sigma": statistics.stdev(values) if len(values) > 1 else None, "count": len(values)}


def worst(samples, count=WORST):
    """The judged samples with the least smaller margin, the lower seed first on a tie."""
    judged = [sample for sample in samples if sample.judged]
    return sorted(judged, key=lambda sample: (sample.least_mv, sample.seed))[:count]


def summary(samples):
    if not samples:
        raise YieldError("no sample to summarise")
    passes = sum(sample.passed for sample in samples)
    failed = {}
    for sample in samples:
        if not sample.judged:
            failed.setdefault(sample.tag, []).append(sample.index)
    judged = [sample for sample in samples if sample.judged]
    return {"samples": len(samples), "passes": passes, "yield": passes / len(samples),
            "interval": list(wilson(passes, len(samples))), "z": Z,
            "margin_one_mv": spread(sample.margin_one_mv for sample in judged),
            "margin_zero_mv": spread(sample.margin_zero_mv for sample in judged),
            "worst": [{"index": sample.index, "seed": sample.seed, "margin_one_mv": sample.margin_one_mv,
                       "margin_zero_mv": sample.margin_zero_mv, "folder": spice.shown(sample.folder)}
                      for sample in worst(samples)],
            "failed": failed}


def proxy(samples, sigmas=PROXY_SIGMAS):
    """{mean_mv, sigma_mv, statistic_mv, passes} of the smaller margin, the statistic being the mean less sigmas
    times the sample sigma. Every sample must be judged and there must be two or more."""
    if len(samples) < 2:
        raise YieldError(f"the proxy takes two or more samples, not {len(samples)}")
    if lost := [sample for sample in samples if not sample.judged]:
        raise YieldError("the proxy has failed samples: " + ", ".join(f"seed {sample.seed} ({sample.tag})" for sample in lost))
    least = spread(sample.least_mv for sample in samples)
    return {"mean_mv": least["mean"], "sigma_mv": least["sigma"], "statistic_mv": least["mean"] - sigmas * least["sigma"],
            "passes": sum(sample.passed for sample in samples)}


def proxy_constraint(statistic_mv):
    """The proxy as a constraint, above 0 when the statistic is at or below 0 mV."""
    return -statistic_mv / PROXY_SCALE_MV


# runs

def seeds(samples, base=BASE):
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1:
        raise YieldError(f"the yield takes a whole number of samples, 1 or more, not {samples!r}")
    # write_deck reads a seed of 0 as 1, so the base starts at 1 to keep every draw its own
    if not isinstance(base, int) or isinstance(base, bool) or base < 1:
        raise YieldError(f"the base seed is a whole number, 1 or more, not {base!r}")
    return [base + index for index in range(samples)]


def default_cells():
    return [generators.FOLDER / f"{name}.spice" for name in CELLS]


def jobs(samples, corner, folder, cells, deck=DECK, params=None, base=BASE, name="yield", timeout=TIMEOUT):
    """One job for each sample, each in its own run folder under folder."""
    if not Path(deck).is_file():
        raise YieldError(f"there is no margin bench {spice.shown(deck)}")
    if missing := [spice.shown(cell) for cell in cells if not Path(cell).is_file()]:
        raise YieldError(f"there is no netlist {', '.join(missing)}; make netlists writes the schematic ones")
    chosen = seeds(samples, base)
    width = len(str(samples - 1))
    return [runs.Job(f"{name}.margin_{seed}.{corner.name}", Path(deck), corner,
                     Path(folder) / f"{index:0{width}d}_{seed}", cells=tuple(cells), params=dict(params or {}),
                     wanted=MEASURED + PRINTED, seed=seed, timeout=timeout)
            for index, seed in enumerate(chosen)]


def record_failed(path, sample, name, point):
    """Append one line for a failed sample to a failed list, in the form of runs.record_failed."""
    if sample.judged:
        raise ValueError(f"{name} was judged and does not belong in {path}")
    entry = {"point": point, "job": name, "folder": spice.shown(sample.folder), "tag": sample.tag, "line": sample.line,
             "code": sample.code}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as file:
        file.write(json.dumps(entry, allow_nan=False) + "\n")
    return path


def run(samples=SAMPLES, corner=CORNER, base=BASE, cells=None, deck=DECK, params=None, folder=FOLDER, workers=None,
        timeout=TIMEOUT, progress=print):
    """Every sample through runs.run_all, judged, with the outputs written into folder."""
    start = time.monotonic()
    corner = spice.corner(corner) if isinstance(corner, str) else corner
    cells = [Path(cell) for cell in (cells or default_cells())]
    folder = Path(folder).resolve()
    queue = jobs(samples, corner, folder / "runs", cells, deck, params, base, timeout=timeout)
    folder.mkdir(parents=True, exist_ok=True)
    failed_path = folder / "failed.jsonl"
    failed_path.unlink(missing_ok=True)

    outcomes = runs.run_all(queue, workers=workers, progress=progress or (lambda line: None))
    judged = [judge(index, outcome) for index, outcome in enumerate(outcomes)]
    for sample, job in zip(judged, queue):
        if not sample.judged:
            record_failed(failed_path, sample, job.name, {"yield": sample.index, "seed": sample.seed})

    record = {"deck": spice.shown(deck), "corner": dataclasses.asdict(corner), "base": base,
              "seeds": [base, base + samples - 1], "params": dict(params or {}),
              "netlists": [spice.netlist_source(cell) for cell in cells], "workers": workers,
              "tolerance_mv": TOLERANCE_MV} | summary(judged)
    record["seconds"] = time.monotonic() - start

    with (folder / "samples.jsonl").open("w") as file:
        for sample in judged:
            file.write(json.dumps(sample.entry(), allow_nan=False) + "\n")
    (folder / "summary.json").write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
    plot(judged, folder / "margins.png", record)
    return record, judged


# exit status

def pending_rows(path=None):
    path = Path(path or PENDING)
    if not path.is_file():
        raise YieldError(f"there is no pending list {spice.shown(path)}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def row(corner_name):
    return f"project:yield:{corner_name}"


def check_bar(bar):
    if not 0 <= bar <= 1:
        raise YieldError(f"the bar is a share from 0 to 1, not {bar}")


def verdict(record, bar=BAR, pending=None):
    """(status, line): 0 when the yield meets the bar and no row lists a miss, or when it misses and the row
    lists it; 1 when it misses unlisted, or when a row lists a miss that is not there."""
    check_bar(bar)
    pending = Path(pending or PENDING)
    name = row(record["corner"]["name"])
    listed = name in pending_rows(pending)
    met = record["yield"] >= bar
    if met and listed:
        return 1, f"the yield meets the bar {bar:g}, but {name} is still listed in {spice.shown(pending)}; remove the row"
    if met:
        return 0, f"the yield meets the bar {bar:g}"
    if listed:
        return 0, f"the yield is below the bar {bar:g}, a miss listed as {name} in {spice.shown(pending)}"
    return 1, f"the yield is below the bar {bar:g}, and {spice.shown(pending)} does not list {name}"


# report

def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def report(record, samples):
    corner = record["corner"]
    low, high = record["interval"]
    lines = [f"yield {record['yield']:.3f} ({record['passes']} of {record['samples']}), 95 % interval "
             f"{low:.3f} to {high:.3f} (Wilson, z = {record['z']})"]
    for name in ("margin_one_mv", "margin_zero_mv"):
        found = record[name]
        lines.append(f"{name:<15} mean {number(found['mean'])} mV, sigma {number(found['sigma'])} mV, "
                     f"{found['count']} samples")
    lines.append(f"worst samples by the smaller margin at {corner['name']}:")
    for entry in record["worst"]:
        lines.append(f"  sample {entry['index']:<4} seed {entry['seed']:<6} margin_one {entry['margin_one_mv']:8.3f} mV  "
                     f"margin_zero {entry['margin_zero_mv']:8.3f} mV  {entry['folder']}")
    if not record["worst"]:
        lines.append("  none, no sample was judged")
    lost = [sample for sample in samples if not sample.judged]
    lines.append("failed runs: " + (", ".join(f"{tag} {len(indices)}" for tag, indices in sorted(record["failed"].items()))
                                     or "none"))
    for sample in lost:
        lines.append(f"  {sample.tag}: sample {sample.index} seed {sample.seed}, {spice.shown(sample.folder)}: {sample.line}")
    return "\n".join(lines)


def plot(samples, path, record):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    judged = [sample for sample in samples if sample.judged]
    figure, axes = plt.subplots(figsize=(7, 4))
    if judged:
        values = [value for sample in judged for value in (sample.margin_one_mv, sample.margin_zero_mv)]
        edges = numpy.histogram_bin_edges(values + [0.0], bins=max(20, min(80, len(judged) // 2)))
        for name, color in (("margin_one_mv", "tab:blue"), ("margin_zero_mv", "tab:orange")):
            axes.hist([getattr(sample, name) for sample in judged], bins=edges, alpha=0.6, color=color, label=name)
    axes.axvline(0, color="black", linewidth=1)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("margin (mV)")
    axes.set_ylabel("samples")
    if judged:
        axes.legend()
    low, high = record["interval"]
    figure.suptitle(f"{record['corner']['name']}, seeds {record['seeds'][0]} to {record['seeds'][1]}: yield "
                    f"{record['yield']:.3f} ({low:.3f} to {high:.3f}), {record['samples'] - len(judged)} failed",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
