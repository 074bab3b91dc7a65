import dataclasses
import json
import logging
import math
import re
from pathlib import Path

import optuna

from . import explore, generators, measure, montecarlo, netlist, runs, sizer, spice

FOLDER = sizer.FOLDER
STORAGE = "refine.db"
SEED = 433
TRIALS = 12
BATCH = 4
STARTUP_TRIALS = 4

# budgets of make resize, which CI can afford
CI_POINTS = 4
CI_TRIALS = 2

# families whose unit finger is refined, in this order; the others are off at rest, the second stage or the
# sense path, whose sizes come from leakage and from the designer
REFINED = ("follower", "pair", "load", "comparator pfet", "nbias", "reference pfet")
DISTRIBUTIONS = {"w_factor": optuna.distributions.FloatDistribution(0.5, 2.0, log=True),
                 "l_factor": optuna.distributions.FloatDistribution(0.7, 1.4, log=True)}
START = {"w_factor": 1.0, "l_factor": 1.0}

OBJECTIVE_CORNERS = ("tt", "ss_cold")
HOT = spice.Corner("fs_hot", "fs", 1.3, 85.0)
CURRENT_CORNERS = ("ff_hot", HOT.name)
TAIL_UT = 5
SINK_UT = 4

# the yield proxy: the margin bench at ss_1v0 on fixed seeds, the same for every trial
PROXY = "margin"
PROXY_CORNER = montecarlo.CORNER
PROXY_SAMPLES = montecarlo.PROXY_SAMPLES

# the rated OUT load, which the delay row is stated at
LOAD = "1p"
COST = ("detector", PROXY, "comparator", "current")
WANTED = {"current": ("idd_ua", "det_v", "ref_v", "tail_v"), "probe": ("pair_gm_id", "load_gm_id")}


class RefineError(ValueError):
    pass


# inputs

def tt_headroom(entry):
    """Whether DET and REF of a point sit at least 4 Ut above VSS at tt, from the exploration's current bench."""
    figures = entry.get("figures") or {}
    levels = [figures.get("current.det_v"), figures.get("current.ref_v")]
    if not all(explore.finite(level) for level in levels):
        return False
    return min(levels) >= 4 * measure.thermal_voltage(spice.corner(explore.CORNER).temp)


def best_point(path):
    """The exploration's point with the greatest smallest margin, among those that keep the sinks' headroom at tt
    where there are any. W and L cannot lift DET back over 4 Ut once the bias scale has pulled it down."""
    path = Path(path)
    if not path.is_file():
        raise RefineError(f"there is no exploration file {spice.shown(path)}; run the exploration (wurx size) first")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except ValueError as error:
            raise RefineError(f"{spice.shown(path)} line {number} is not JSON: {error}") from None
        if not isinstance(entry, dict) or not isinstance(entry.get("index"), int) or "smallest_margin" not in entry:
            raise RefineError(f"{spice.shown(path)} line {number} is not a point of the exploration")
        entries.append(entry)
    judged = [entry for entry in entries if explore.finite(entry["smallest_margin"])]
    if not judged:
        raise RefineError(f"{spice.shown(path)} holds no point with a smallest margin ({len(entries)} points)")
    return max(judged, key=lambda entry: (tt_headroom(entry), entry["smallest_margin"], -entry["index"]))


def point_design(folder, point):
    path = Path(folder) / "points" / f"{point['index']:02d}" / "design.json"
    if not path.is_file():
        raise RefineError(f"point {point['index']} of the exploration has no design file {spice.shown(path)}")
    return path


def families(first_cut, design, names=REFINED):
    """{family: [(cell, device names)]} from the groups of first_cut.json, each family's devices checked to share
    one W and L in the design."""
    path = Path(first_cut)
    try:
        groups = json.loads(path.read_text())["groups"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RefineError(f"the first cut's groups cannot be read from {spice.shown(path)}: {error}") from None
    found = {}
    for name in names:
        members = []
        for entry in groups:
            if not isinstance(entry, dict) or entry.get("family") != name:
                continue
            if entry.get("cell") not in design.cells:
                raise RefineError(f"group {entry.get('group')} of family {name} names no cell of the design")
            try:
                devices = sizer.members(design.cells[entry["cell"]], entry["pattern"])
            except (sizer.SizingError, KeyError) as error:
                raise RefineError(f"group {entry.get('group')} of family {name}: {error}") from None
            members.append((entry["cell"], [device.name for device in devices]))
        if not members:
            raise RefineError(f"{spice.shown(path)} has no group of family {name}")
        sizes = {(device.params["W"], device.params["L"]) for cell, chosen in members
                 for device in design.cells[cell].devices if device.name in chosen}
        if len(sizes) != 1:
            raise RefineError(f"the devices of family {name} do not share one W and L: {sorted(sizes)}")
        found[name] = members
    return found


# candidates

def resize_family(design, members, params):
    """(design, clamps) with every device of one family at the factors, clamped as the exploration clamps."""
    scales = {"w_scale": params["w_factor"], "l_scale": params["l_factor"]}
    chosen = {}
    for cell, names in members:
        chosen.setdefault(cell, set()).update(names)
    cells, clamps = {}, []
    for name, cell in design.cells.items():
        devices = []
        for device in cell.devices:
            if device.name in chosen.get(name, ()):
                new, found = explore.clamp_mosfet(cell, device, scales)
                clamps += found
                device = dataclasses.replace(device, params=new)
            devices.append(device)
        cells[name] = dataclasses.replace(cell, devices=devices)
    return netlist.check(netlist.Design(cells), "the refined design"), clamps


def unit(design, members):
    cell, names = members[0]
    device = next(device for device in design.cells[cell].devices if device.name == names[0])
    return {"W": device.params["W"], "L": device.params["L"]}


# scoring

def worst(margins, rows=explore.ROWS):
    """(corner, row, margin) of the least margin over every corner, or Nones when any corner lacks a margin."""
    least = (None, None, None)
    if not margins:
        return least
    for corner, found in margins.items():
        row, value = explore.smallest(found, rows)
        if row is None:
            return None, None, None
        if least[2] is None or value < least[2]:
            least = (corner, row, value)
    return least


def constraints(figures, limit, corners, yield_samples=PROXY_SAMPLES):
    """[(name, value)], each at most 0 when met: the supply current at the hot corners under the limit, the
    tail and the sinks clear of the rails by their counts of Ut at every corner, and with yield samples the
    proxy's statistic above 0 mV."""
    found = []
    for name in CURRENT_CORNERS:
        found.append((f"supply_current {name}", figures[name]["current.idd_ua"] / limit - 1))
    for corner in corners:
        values, ut = figures[corner.name], measure.thermal_voltage(corner.temp)
        found.append((f"tail headroom {corner.name}", 1 - (corner.vdd - values["current.tail_v"]) / (TAIL_UT * ut)))
        for node in ("det", "ref"):
            found.append((f"{node.upper()} headroom {corner.name}", 1 - values[f"current.{node}_v"] / (SINK_UT * ut)))
    if yield_samples:
        statistic = figures[PROXY_CORNER]["yield.statistic_mv"]
        found.append((f"yield proxy {PROXY_CORNER}", montecarlo.proxy_constraint(statistic)))
    return found


def feasible(values):
    return bool(values) and all(value <= 0 for value in values)


@dataclasses.dataclass
class Score:
    value: float | None
    binding: tuple | None
    margins: dict
    offsets: dict
    constraints: list
    reason: str = ""

    @property
    def feasible(self):
        return self.value is not None and feasible([value for _, value in self.constraints])


def score(design, figures, failed, rows, limit, corners, yield_samples=PROXY_SAMPLES):
    """The trial's objective, its binding row and its constraints; a failed run or a row without a margin
    leaves it without a value."""
    if failed:
        return Score(None, None, {}, {}, [], "failed runs: " + ", ".join(f"{entry['job']} ({entry['tag']})" for entry in failed))
    margins, offsets, missing = {}, {}, []
    for name in OBJECTIVE_CORNERS:
        found, estimate, lacking = explore.judge(design, figures[name], rows)
        margins[name], offsets[name] = found, estimate
        missing += [f"{name} {row}: {why}" for row, why in lacking.items()]
    try:
        limits = constraints(figures, limit, corners, yield_samples)
    except KeyError as error:
        missing.append(f"no figure {error} for a constraint")
        limits = []
    if missing:
        return Score(None, None, margins, offsets, limits, "; ".join(missing))
    corner, row, value = worst(margins, tuple(rows))
    return Score(value, (corner, row), margins, offsets, limits)


def rank(trial):
    """Feasible trials by their value, then the rest by their total violation, the earlier first on a tie."""
    values = list(trial.constraints.values())
    if feasible(values):
        return (1, trial.value, -trial.number)
    return (0, -sum(max(value, 0) for value in values or (math.inf,)), -trial.number)


# runs

def corners():
    return {**spice.corners(), HOT.name: HOT}


def bench_of(job_name):
    """The bench of a job named TRIAL.BENCH.CORNER, a proxy sample's bench being margin_SEED."""
    return job_name.rsplit(".", 2)[1].split("_")[0]


def check_samples(yield_samples):
    if not isinstance(yield_samples, int) or isinstance(yield_samples, bool) or yield_samples < 0 or yield_samples == 1:
        raise RefineError(f"the yield proxy takes 0 samples, which turns it off, or 2 or more, not {yield_samples!r}")


def check_proxy(yield_samples, margin_deck=montecarlo.DECK):
    check_samples(yield_samples)
    if yield_samples and not Path(margin_deck).is_file():
        raise RefineError(f"there is no margin bench {spice.shown(margin_deck)} for the yield proxy")


def jobs(name, cells, folder, scaled_carrier=True, yield_samples=PROXY_SAMPLES, margin_deck=montecarlo.DECK):
    found = []
    for corner in corners().values():
        params = {"cload": LOAD, "tail": 1}
        wanted = WANTED["current"]
        if corner.name in OBJECTIVE_CORNERS:
            params["probe"] = 1
            wanted += WANTED["probe"]
        found.append(runs.Job(f"{name}.current.{corner.name}", explore.BENCHES / "current.sp", corner,
                              Path(folder) / f"current_{corner.name}", cells=tuple(cells), params=params, wanted=wanted,
                              timeout=explore.TIMEOUTS["current"]))
    for corner_name in OBJECTIVE_CORNERS:
        corner = spice.corner(corner_name)
        for bench in ("detector", "comparator"):
            # the bench's own step window is enough at the rated load, so the exploration's longer one is left out
            params = dict(explore.BENCH_PARAMS[bench]) if bench == "detector" else {"cload": LOAD}
            if bench == "detector" and scaled_carrier:
                params |= explore.SCALED_CARRIER
            found.append(runs.Job(f"{name}.{bench}.{corner.name}", explore.BENCHES / f"{bench}.sp", corner,
                                  Path(folder) / f"{bench}_{corner.name}", cells=tuple(cells), params=params,
                                  wanted=explore.WANTED[bench], timeout=explore.TIMEOUTS[bench]))
    if yield_samples:
        try:
            found += montecarlo.jobs(yield_samples, spice.corner(PROXY_CORNER), Path(folder) / PROXY, cells, margin_deck,
                                     name=name)
        except montecarlo.YieldError as error:
            raise RefineError(f"{name}: {error}") from None
    return found


def proxy_text(yield_samples=PROXY_SAMPLES):
    if not yield_samples:
        return "no yield proxy"
    seeds = montecarlo.seeds(yield_samples)
    return (f"yield proxy at {PROXY_CORNER} over {yield_samples} samples (seeds {seeds[0]} to {seeds[-1]}), "
            f"mean less {montecarlo.PROXY_SIGMAS} sigma of the smaller margin above 0 mV")


def where(scaled_carrier=True, yield_samples=PROXY_SAMPLES):
    return (f"rows at {' and '.join(OBJECTIVE_CORNERS)}, current at {', '.join(CURRENT_CORNERS)} ({HOT.name}: fs, "
            f"{HOT.vdd:g} V, {HOT.temp:g} C), headroom at every corner of the specification, {proxy_text(yield_samples)}, "
            f"schematic, OUT load {LOAD}F, detector at {'43.3' if scaled_carrier else '433'} MHz")


class Benches:
    """The real evaluation: every candidate's netlists and runs, through runs.run_all in one pool."""

    def __init__(self, failed, workers=None, scaled_carrier=True, progress=print, yield_samples=PROXY_SAMPLES,
                 margin_deck=montecarlo.DECK):
        check_proxy(yield_samples, margin_deck)
        self.failed, self.workers, self.scaled_carrier, self.progress = Path(failed), workers, scaled_carrier, progress
        self.yield_samples, self.margin_deck = yield_samples, Path(margin_deck)

    def __call__(self, candidates):
        queue, owners = [], []
        for name, design, folder in candidates:
            folder = Path(folder).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "design.json"
            netlist.dump(design, path)
            _, written = generators.build(path, folder / "netlist", names=list(explore.CELLS), report=None)
            by_name = {Path(file).stem: Path(file) for file in written}
            found = jobs(name, [by_name[cell] for cell in explore.CELLS], folder, self.scaled_carrier, self.yield_samples,
                         self.margin_deck)
            owners.append((name, folder, [job.name for job in found]))
            queue += found

        # the long runs go first, so the short ones fill the pool behind them
        queue.sort(key=lambda job: COST.index(bench_of(job.name)))
        outcomes = dict(zip((job.name for job in queue), runs.run_all(queue, workers=self.workers, progress=self.progress)))

        return [collect(name, folder, [outcomes[job] for job in names], self.failed) for name, folder, names in owners]


def collect(name, folder, outcomes, failed_path):
    """(figures by corner, failed runs) of one candidate; every failed run joins the failed list. The proxy's
    samples are judged by their margins, and a sample that fails them joins the list with its tag."""
    figures, failed, samples = {}, [], []
    point = {"trial": name, "design": spice.shown(Path(folder) / "design.json")}
    for outcome in outcomes:
        _, bench, corner = outcome.job.name.rsplit(".", 2)
        if bench_of(outcome.job.name) == PROXY:
            sample = montecarlo.judge(outcome.job.seed - montecarlo.BASE, outcome)
            samples.append(sample)
            if not sample.judged:
                montecarlo.record_failed(failed_path, sample, outcome.job.name, point)
                failed.append({"job": outcome.job.name, "tag": sample.tag, "line": sample.line})
        elif outcome.passed:
            figures.setdefault(corner, {}).update({f"{bench}.{key}": value for key, value in outcome.figures.items()})
        else:
            runs.record_failed(failed_path, outcome, point)
            failed.append({"job": outcome.job.name, "tag": outcome.tag, "line": outcome.line})
    if samples and all(sample.judged for sample in samples):
        found = montecarlo.proxy(samples)
        found["samples"] = len(samples)
        figures.setdefault(PROXY_CORNER, {}).update({f"yield.{key}": value for key, value in found.items()})
    return figures, failed


# refinement

def slug(name):
    return re.sub(r"\W+", "_", name)


def attributes(design_path, score, figures, failed, clamps, where_text):
    return {"design": spice.shown(design_path), "where": where_text, "value": score.value,
            "binding": list(score.binding) if score.binding else None, "margins": score.margins, "offsets": score.offsets,
            "constraints": [value for _, value in score.constraints],
            "constraint_names": [name for name, _ in score.constraints],
            "figures": figures, "failed": failed, "clamps": clamps, "reason": score.reason}


def refine(folder=FOLDER, trials=TRIALS, seed=SEED, names=REFINED, workers=None, scaled_carrier=True, evaluate=None,
           progress=print, written_by="wurx resize (make resize)", yield_samples=PROXY_SAMPLES,
           margin_deck=montecarlo.DECK):
    """Refine W and L family by family around the exploration's best point and write refined_design.json,
    refinement.json and the trials in refine.db."""
    if not isinstance(trials, int) or isinstance(trials, bool) or trials < 1:
        raise RefineError(f"the refinement takes a whole number of trials, 1 or more, not {trials!r}")
    check_samples(yield_samples)
    folder = Path(folder).resolve()
    progress = progress or (lambda line: None)
    point = best_point(folder / "exploration.jsonl")
    start_path = point_design(folder, point)
    design = netlist.load(start_path)
    members = families(folder / "first_cut.json", design, names)
    rows = explore.limits()
    limit = rows["supply_current"]["max"]
    judged = [corner for name, corner in corners().items() if name != HOT.name]
    evaluate = evaluate or Benches(folder / "failed.jsonl", workers, scaled_carrier, progress, yield_samples, margin_deck)
    where_text = where(scaled_carrier, yield_samples)
    work = folder / "refine"

    storage_path = folder / STORAGE
    storage_path.unlink(missing_ok=True)
    storage = optuna.storages.RDBStorage(f"sqlite:///{storage_path}")
    optuna.logging.set_verbosity(logging.WARNING)

    # start point
    (figures, failed), = evaluate([("start", design, work / "start")])
    current = score(design, figures, failed, rows, limit, judged, yield_samples)
    if current.value is None:
        raise RefineError(f"the start point {point['index']} cannot be judged: {current.reason}")
    current_attrs = attributes(work / "start" / "design.json", current, figures, failed, [], where_text)
    progress(f"refine: start point {point['index']}, least margin {current.value:.4f} ({' '.join(current.binding)}), "
             f"{'feasible' if current.feasible else 'infeasible'}")

    history = []
    for index, name in enumerate(names):
        sampler = optuna.samplers.TPESampler(seed=seed + index, n_startup_trials=STARTUP_TRIALS)
        study = optuna.create_study(study_name=f"{index:02d}_{slug(name)}", storage=storage, sampler=sampler,
                                    direction="maximize")
        study.add_trial(optuna.trial.create_trial(params=dict(START), distributions=DISTRIBUTIONS, value=current.value,
                                                  user_attrs=dict(current_attrs, start=True),
                                                  constraints=dict(current.constraints)))
        designs = {0: (design, current, current_attrs)}
        left = trials
        while left:
            asked = [study.ask(DISTRIBUTIONS) for _ in range(min(BATCH, left))]
            left -= len(asked)
            candidates = [(trial, *resize_family(design, members[name], trial.params)) for trial in asked]
            outcomes = evaluate([(f"{slug(name)}.{trial.number:02d}", candidate, work / slug(name) / f"{trial.number:02d}")
                                 for trial, candidate, _ in candidates])
            for (trial, candidate, clamps), (figures, failed) in zip(candidates, outcomes):
                found = score(candidate, figures, failed, rows, limit, judged, yield_samples)
                attrs = attributes(work / slug(name) / f"{trial.number:02d}" / "design.json", found, figures, failed,
                                   clamps, where_text)
                for key, value in attrs.items():
                    trial.set_user_attr(key, value)
                # the sampler reads these, and a trial with any of them above 0 is infeasible
                for key, value in found.constraints:
                    trial.set_constraint(key, value)
                if found.value is None:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                    progress(f"refine: {name} trial {trial.number} failed: {found.reason}")
                    continue
                study.tell(trial, found.value)
                designs[trial.number] = (candidate, found, attrs)

        complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
        chosen = max(complete, key=rank)
        design, current, current_attrs = designs[chosen.number]
        size = unit(design, members[name])
        history.append({"family": name, "study": study.study_name, "trials": trials,
                        "failed": sum(trial.state == optuna.trial.TrialState.FAIL for trial in study.trials),
                        "infeasible": sum(not feasible(list(trial.constraints.values())) for trial in complete),
                        "chosen": chosen.number, "params": chosen.params, "W": size["W"], "L": size["L"],
                        "value": current.value, "binding": list(current.binding), "feasible": current.feasible})
        progress(f"refine: {name} W {size['W']:g} L {size['L']:g} from trial {chosen.number}, least margin "
                 f"{current.value:.4f} ({' '.join(current.binding)})")

    refined = netlist.dump_written(design, folder / "refined_design.json",
                                     f"{written_by}, refinement of {spice.shown(start_path)}")
    record = {"written_by": written_by, "start": {"point": point["index"], "design": spice.shown(start_path),
                                                  "scales": point.get("scales"), "exploration_margin": point["smallest_margin"]},
              "seed": seed, "trials_per_family": trials, "batch": BATCH, "families": list(names),
              "yield_samples": yield_samples, "yield_seeds": montecarlo.seeds(yield_samples) if yield_samples else [],
              "storage": spice.shown(storage_path), "where": where_text, "refined": spice.shown(refined),
              "history": history, "final": current_attrs, "misses": misses(current_attrs)}
    (folder / "refinement.json").write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
    return record


# report

def misses(attrs):
    found = [f"{corner} {row}: margin {value:.4f}" for corner, margins in attrs["margins"].items()
             for row, value in margins.items() if value < 0]
    found += [f"{name}: {value:+.4f} past its limit" for name, value in zip(attrs["constraint_names"], attrs["constraints"])
              if value > 0]
    return found


FIGURES = {"supply_current": ("current.idd_ua", "uA"), "detector_shift": ("detector.shift_mv", "mV"),
           "comparator_delay": ("comparator.delay_us", "us")}


def table(record, rows=None):
    """Every binding row at tt with its margin, then every miss."""
    rows = rows or explore.limits()
    final = record["final"]
    figures, margins, band = final["figures"]["tt"], final["margins"]["tt"], final["offsets"]["tt"]
    lines = [f"{'row':<18} {'value at tt':>18} {'limit':>14} {'margin':>8}"]
    for name, row in rows.items():
        if name == "comparator_offset":
            value = f"{band['low_mv']:.2f} to {band['high_mv']:.2f} mV"
        else:
            key, unit_name = FIGURES[name]
            value = f"{figures[key]:.4g} {unit_name}"
        limit = (f"{row['min']:g} to {row['max']:g}" if "min" in row and "max" in row
                 else f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}")
        lines.append(f"{name:<18} {value:>18} {limit:>14} {margins[name]:8.4f}")
    proxy = final["figures"].get(PROXY_CORNER, {})
    if "yield.statistic_mv" in proxy:
        lines.append(f"yield proxy at {PROXY_CORNER}: smaller margin mean {proxy['yield.mean_mv']:.3f} mV, sigma "
                     f"{proxy['yield.sigma_mv']:.3f} mV, mean less {montecarlo.PROXY_SIGMAS} sigma "
                     f"{proxy['yield.statistic_mv']:.3f} mV over {proxy['yield.samples']:g} samples, "
                     f"{proxy['yield.passes']:g} decided")
    found = record["misses"]
    lines.append("misses: " + ("none" if not found else ""))
    lines += [f"  {miss}" for miss in found]
    return "\n".join(lines)
