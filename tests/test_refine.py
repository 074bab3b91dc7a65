import json
import shutil
from pathlib import Path

import optuna
import pytest

from wurx import explore, measure, montecarlo, netlist, refine, runs, spice

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"
CASES = ROOT / "tests" / "cases"
FIRST_CUT = CASES / "refine_first_cut.json"
EXPLORATION = CASES / "refine_exploration.jsonl"
GARBLED = CASES / "refine_garbled.jsonl"
MARGIN_STANDIN = CASES / "margin_standin.sp"
FAMILIES = ("follower", "pair")
JUST = 1e-6


def sizer_folder(folder, exploration=EXPLORATION):
    """A sizer folder as the exploration leaves it, with the committed design as every point's design."""
    shutil.copy(exploration, folder / "exploration.jsonl")
    shutil.copy(FIRST_CUT, folder / "first_cut.json")
    for index in range(4):
        point = folder / "points" / f"{index:02d}"
        point.mkdir(parents=True)
        shutil.copy(DESIGN, point / "design.json")
    return folder


def unit_size(design, cell, name):
    device = next(device for device in design.cells[cell].devices if device.name == name)
    return device.params["W"], device.params["L"]


def rest_figures(corner, idd=0.4, headroom=None):
    ut = measure.thermal_voltage(corner.temp)
    return {"current.idd_ua": idd, "current.det_v": 0.2, "current.ref_v": 0.21,
            "current.tail_v": corner.vdd - (headroom if headroom is not None else 10 * ut),
            "current.pair_gm_id": 22.0, "current.load_gm_id": 30.0}


def proxy_figures(statistic=2.0, sigma=1.0):
    return {"yield.mean_mv": statistic + 3 * sigma, "yield.sigma_mv": sigma, "yield.statistic_mv": statistic,
            "yield.passes": 8, "yield.samples": 8}


def standin(candidates, fail=()):
    """Figures as smooth functions of the follower's and the pair's sizes, which trade the shift and the
    delay against the offset."""
    results = []
    for name, design, folder in candidates:
        follower_w, follower_l = unit_size(design, "wurx_detector", "XMD1")
        pair_w, pair_l = unit_size(design, "wurx_comparator", "XINN1")
        figures = {}
        for corner in refine.corners().values():
            figures[corner.name] = rest_figures(corner, idd=0.3 + 0.002 * follower_w * follower_l)
            figures[corner.name] |= {"detector.shift_mv": 9.0 + 4.0 / follower_l + 0.05 * follower_w,
                                     "comparator.offset_mv": 0.2, "comparator.delay_us": 2.0 + 0.02 * pair_w * pair_l}
        figures[refine.PROXY_CORNER] |= proxy_figures(statistic=0.5 + 0.1 * pair_w - 0.2 * follower_l)
        failed = [{"job": f"{name}.detector.tt", "tag": "no_convergence", "line": "timestep too small"}] if name in fail else []
        results.append((figures, failed))
    return results


# refinement with a stand-in evaluation

def test_same_seed_gives_the_same_design(run_folder):
    found = []
    for name in ("first", "second"):
        (run_folder / name).mkdir()
        folder = sizer_folder(run_folder / name)
        record = refine.refine(folder, trials=5, seed=7, names=FAMILIES, evaluate=standin, progress=None)
        found.append((netlist.load(folder / "refined_design.json"), record["history"]))
    (first, first_history), (second, second_history) = found
    assert netlist.dumps(first) == netlist.dumps(second)
    assert first_history == second_history
    assert netlist.dumps(first) != netlist.dumps(netlist.load(DESIGN))


def test_refined_design_names_its_writer_and_start(run_folder):
    folder = sizer_folder(run_folder)
    record = refine.refine(folder, trials=2, seed=1, names=("pair",), evaluate=standin, progress=None)
    written = json.loads((folder / "refined_design.json").read_text())
    assert written["written_by"].startswith("wurx resize")
    assert "points/02/design.json" in written["written_by"]
    assert record["start"]["point"] == 2
    assert "43.3 MHz" in record["where"]
    assert json.loads((folder / "refinement.json").read_text())["history"] == record["history"]


def test_matched_devices_move_together_and_counts_stay(run_folder):
    folder = sizer_folder(run_folder)
    refine.refine(folder, trials=4, seed=3, names=("pair",), evaluate=standin, progress=None)
    before, after = netlist.load(DESIGN), netlist.load(folder / "refined_design.json")
    names = [device.name for device in before.cells["wurx_comparator"].devices]
    assert names == [device.name for device in after.cells["wurx_comparator"].devices]
    sizes = {(device.params["W"], device.params["L"]) for device in after.cells["wurx_comparator"].devices
             if device.name.startswith(("XINN", "XINP", "XPDUM"))}
    assert len(sizes) == 1


def test_a_failed_trial_is_told_as_failed(run_folder):
    folder = sizer_folder(run_folder)
    refine.refine(folder, trials=3, seed=5, names=("pair",), progress=None,
                  evaluate=lambda candidates: standin(candidates, fail={"pair.02"}))
    study = optuna.load_study(study_name="00_pair", storage=f"sqlite:///{folder / refine.STORAGE}")
    states = {trial.number: trial.state for trial in study.trials}
    assert states[2] == optuna.trial.TrialState.FAIL
    assert states[1] == optuna.trial.TrialState.COMPLETE
    assert "no_convergence" in study.trials[2].user_attrs["reason"]


def test_a_failed_run_joins_the_failed_list_with_its_tag(run_folder):
    corner = spice.corner("tt")
    job = runs.Job("pair.01.detector.tt", explore.BENCHES / "detector.sp", corner, run_folder / "detector_tt")
    passed = runs.Job("pair.01.current.tt", explore.BENCHES / "current.sp", corner, run_folder / "current_tt")
    outcomes = [runs.Outcome(job, None, "timeout", "the time-out guard stopped ngspice after 1800 s", None),
                runs.Outcome(passed, {"idd_ua": 0.3}, None, "", 0)]
    figures, failed = refine.collect("pair.01", run_folder, outcomes, run_folder / "failed.jsonl")
    assert figures == {"tt": {"current.idd_ua": 0.3}}
    assert failed == [{"job": job.name, "tag": "timeout", "line": outcomes[0].line}]
    entry = json.loads((run_folder / "failed.jsonl").read_text())
    assert entry["tag"] == "timeout" and entry["point"]["trial"] == "pair.01"


def margin_outcome(folder, seed, figures=None, tag=None, line=""):
    job = runs.Job(f"pair.01.margin_{seed}.ss_1v0", MARGIN_STANDIN, spice.corner("ss_1v0"), folder / f"margin_{seed}",
                   seed=seed)
    return runs.Outcome(job, figures, tag, line, 0 if tag is None else None)


def margin_figures(one, zero):
    """Printed figures that give the two margins, with the gap at 10 mV and the trip points at +1 and -1 mV."""
    return {"gap_mv": 10.0, "diff_shift_mv": 11.0 + one, "trip_up_mv": 1.0, "trip_down_mv": zero - 10.0,
            "margin_one_mv": one, "margin_zero_mv": zero, "decided": float(one > 0 and zero > 0)}


def test_proxy_samples_give_the_statistic(run_folder):
    # smaller margins 1, 2, 3 and 6 mV: mean 3, sample sigma sqrt(14/3) = 2.1602469, statistic -3.4807407
    outcomes = [margin_outcome(run_folder, 1000 + index, margin_figures(one, zero))
                for index, (one, zero) in enumerate([(1.0, 9.0), (8.0, 2.0), (3.0, 4.0), (6.0, 7.0)])]
    figures, failed = refine.collect("pair.01", run_folder, outcomes, run_folder / "failed.jsonl")
    assert failed == []
    assert figures["ss_1v0"] == {"yield.mean_mv": pytest.approx(3.0), "yield.sigma_mv": pytest.approx(2.1602469),
                                 "yield.statistic_mv": pytest.approx(-3.4807407), "yield.passes": 4, "yield.samples": 4}
    assert montecarlo.proxy_constraint(figures["ss_1v0"]["yield.statistic_mv"]) > 0


@pytest.mark.parametrize("bad, tag", [(margin_outcome(ROOT, 1001, tag="timeout", line="the time-out guard stopped ngspice after 1800 s"), "timeout"),
                                      (margin_outcome(ROOT, 1001, dict(margin_figures(2.0, 3.0), margin_one_mv=2.01)),
                                       montecarlo.DISAGREES),
                                      (margin_outcome(ROOT, 1001, {"gap_mv": 10.0}), "no_output_port")],
                         ids=["failed_run", "disagreement", "missing_figure"])
def test_a_failed_proxy_sample_joins_the_failed_list_and_fails_the_trial(run_folder, design_and_rows, bad, tag):
    outcomes = [margin_outcome(run_folder, 1000, margin_figures(2.0, 3.0)), bad,
                margin_outcome(run_folder, 1002, margin_figures(4.0, 3.0))]
    figures, failed = refine.collect("pair.01", run_folder, outcomes, run_folder / "failed.jsonl")
    assert "yield.statistic_mv" not in figures.get("ss_1v0", {})
    assert [(entry["job"], entry["tag"]) for entry in failed] == [("pair.01.margin_1001.ss_1v0", tag)]
    entry = json.loads((run_folder / "failed.jsonl").read_text())
    assert (entry["tag"], entry["point"]["trial"], entry["job"]) == (tag, "pair.01", "pair.01.margin_1001.ss_1v0")
    design, rows = design_and_rows
    found = refine.score(design, corner_figures(), failed, rows, 1.5, judged())
    assert found.value is None and tag in found.reason


def test_a_trial_runs_the_proxy_at_fixed_seeds(run_folder):
    cells = [spice.ROOT / "tests" / "cases" / "tag_divider.spice"]
    found = refine.jobs("pair.01", cells, run_folder, margin_deck=MARGIN_STANDIN)
    proxy = [job for job in found if refine.bench_of(job.name) == refine.PROXY]
    assert len(found) == 11 + refine.PROXY_SAMPLES
    assert [job.seed for job in proxy] == list(range(montecarlo.BASE, montecarlo.BASE + refine.PROXY_SAMPLES))
    assert {job.corner.name for job in proxy} == {"ss_1v0"}
    assert len({job.folder for job in found}) == len(found)
    assert len(refine.jobs("pair.01", cells, run_folder, yield_samples=0)) == 11


@pytest.mark.parametrize("samples", [1, -1, 2.5, True])
def test_a_garbled_proxy_sample_count_fails(run_folder, samples):
    with pytest.raises(refine.RefineError, match="yield proxy takes 0 samples"):
        refine.refine(sizer_folder(run_folder), trials=1, evaluate=standin, progress=None, yield_samples=samples)


def test_a_missing_margin_bench_fails_before_any_run(run_folder):
    with pytest.raises(refine.RefineError, match="no margin bench .*margin_absent.sp"):
        refine.Benches(run_folder / "failed.jsonl", margin_deck=run_folder / "margin_absent.sp")


def test_the_proxy_is_held_in_every_trial(run_folder):
    folder = sizer_folder(run_folder)
    record = refine.refine(folder, trials=2, seed=1, names=("pair",), evaluate=standin, progress=None)
    study = optuna.load_study(study_name="00_pair", storage=f"sqlite:///{folder / refine.STORAGE}")
    for trial in study.trials:
        assert trial.user_attrs["constraint_names"][-1] == "yield proxy ss_1v0"
    assert record["yield_seeds"] == list(range(1000, 1008))
    assert "yield proxy at ss_1v0 over 8 samples (seeds 1000 to 1007)" in record["where"]
    assert "yield proxy at ss_1v0: smaller margin mean" in refine.table(record)


def test_a_start_point_that_cannot_be_judged_fails(run_folder):
    folder = sizer_folder(run_folder)
    with pytest.raises(refine.RefineError, match="start point 2 cannot be judged.*no_convergence"):
        refine.refine(folder, trials=1, names=("pair",), progress=None,
                      evaluate=lambda candidates: standin(candidates, fail={"start"}))


@pytest.mark.parametrize("trials", [0, 1.5, True])
def test_a_garbled_trial_count_fails(run_folder, trials):
    with pytest.raises(refine.RefineError, match="whole number of trials"):
        refine.refine(sizer_folder(run_folder), trials=trials, evaluate=standin, progress=None)


# constraints

def corner_figures(changes=None):
    figures = {name: rest_figures(corner) for name, corner in refine.corners().items()}
    figures[refine.PROXY_CORNER] |= proxy_figures()
    for (name, key), value in (changes or {}).items():
        figures[name][key] = value
    return figures


def judged():
    return [corner for name, corner in refine.corners().items() if name != refine.HOT.name]


def limits_past(kind, corner_name, factor):
    """Figures with one constraint at factor of its limit, a factor above 1 being past it."""
    corner = refine.corners()[corner_name]
    ut = measure.thermal_voltage(corner.temp)
    if kind == "supply_current":
        return corner_figures({(corner_name, "current.idd_ua"): 1.5 * factor})
    if kind == "tail headroom":
        return corner_figures({(corner_name, "current.tail_v"): corner.vdd - refine.TAIL_UT * ut / factor})
    if kind == "yield proxy":
        # the proxy's limit is 0 mV, so the factor moves it across by a share of its scale
        return corner_figures({(corner_name, "yield.statistic_mv"): (1 - factor) * montecarlo.PROXY_SCALE_MV})
    node = kind.split()[0].lower()
    return corner_figures({(corner_name, f"current.{node}_v"): refine.SINK_UT * ut / factor})


CASES_PAST = [("supply_current", "ff_hot"), ("supply_current", "fs_hot"), ("tail headroom", "ss_cold"),
              ("tail headroom", "ff_hot"), ("DET headroom", "ff_hot"), ("REF headroom", "sf"), ("yield proxy", "ss_1v0")]


def tell(figures):
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=1))
    trial = study.ask(refine.DISTRIBUTIONS)
    for name, value in refine.constraints(figures, 1.5, judged()):
        trial.set_constraint(name, value)
    study.tell(trial, 0.1)
    return study.trials[0]


@pytest.mark.parametrize("kind, corner", CASES_PAST)
def test_a_constraint_just_violated_makes_the_trial_infeasible(kind, corner):
    trial = tell(limits_past(kind, corner, 1 + JUST))
    assert not refine.feasible(list(trial.constraints.values()))
    assert optuna.study._constrained_optimization._get_feasible_trials([trial]) == []
    assert refine.rank(trial)[0] == 0


@pytest.mark.parametrize("kind, corner", CASES_PAST)
def test_a_constraint_just_met_keeps_the_trial_feasible(kind, corner):
    trial = tell(limits_past(kind, corner, 1 - JUST))
    assert refine.feasible(list(trial.constraints.values()))
    assert optuna.study._constrained_optimization._get_feasible_trials([trial]) == [trial]
    assert refine.rank(trial)[0] == 1


@pytest.mark.parametrize("corner, key", [("fs_hot", "current.idd_ua"), ("ss_1v0", "yield.statistic_mv")])
def test_a_missing_constraint_figure_leaves_no_value(design_and_rows, corner, key):
    design, rows = design_and_rows
    figures = corner_figures()
    del figures[corner][key]
    for name in refine.OBJECTIVE_CORNERS:
        figures[name] |= {"detector.shift_mv": 12.0, "comparator.offset_mv": 0.2, "comparator.delay_us": 5.0}
    found = refine.score(design, figures, [], rows, 1.5, judged())
    assert found.value is None and key in found.reason


def test_no_yield_samples_leave_the_proxy_out():
    figures = corner_figures()
    del figures[refine.PROXY_CORNER]["yield.statistic_mv"]
    names = [name for name, _ in refine.constraints(figures, 1.5, judged(), yield_samples=0)]
    assert names and not any(name.startswith("yield") for name in names)
    names = [name for name, _ in refine.constraints(corner_figures(), 1.5, judged())]
    assert names[-1] == "yield proxy ss_1v0"


def frozen(number, value, constraints):
    trial = optuna.trial.create_trial(params=dict(refine.START), distributions=refine.DISTRIBUTIONS, value=value,
                                      constraints={str(index): value for index, value in enumerate(constraints)})
    trial.number = number
    return trial


def test_a_feasible_trial_beats_a_better_infeasible_one():
    trials = [frozen(0, 0.1, (-0.2, -0.1)), frozen(1, 0.5, (0.001, -0.1)), frozen(2, 0.2, (-0.3, 0.0))]
    assert max(trials, key=refine.rank).number == 2
    assert max(reversed(trials), key=refine.rank).number == 2


def test_the_start_wins_a_tie():
    trials = [frozen(0, 0.2, (-0.1,)), frozen(1, 0.2, (-0.2,))]
    assert max(trials, key=refine.rank).number == 0
    assert max(reversed(trials), key=refine.rank).number == 0


# worst margin

MARGINS = {"supply_current": 0.7, "detector_shift": 0.2, "comparator_offset": 0.4, "comparator_delay": 0.6}


@pytest.mark.parametrize("first, second, least", [(0.15, 0.25, ("tt", "detector_shift", 0.15)),
                                                  (0.25, 0.15, ("ss_cold", "detector_shift", 0.15))])
def test_worst_margin_is_the_least_over_both_corners(first, second, least):
    margins = {"tt": dict(MARGINS, detector_shift=first), "ss_cold": dict(MARGINS, detector_shift=second)}
    assert refine.worst(margins) == least


@pytest.mark.parametrize("shift, delay, row", [(0.3, -0.1, "comparator_delay"), (-0.1, 0.3, "detector_shift")])
def test_worst_margin_is_the_least_row_in_either_order(shift, delay, row):
    margins = {"tt": dict(MARGINS, detector_shift=shift, comparator_delay=delay), "ss_cold": dict(MARGINS)}
    assert refine.worst(margins) == ("tt", row, -0.1)


@pytest.mark.parametrize("margins", [{}, {"tt": dict(MARGINS), "ss_cold": {"supply_current": 0.5}},
                                     {"tt": dict(MARGINS, comparator_delay=float("nan")), "ss_cold": dict(MARGINS)}],
                         ids=["empty", "missing row", "nan"])
def test_a_missing_margin_gives_no_worst(margins):
    assert refine.worst(margins) == (None, None, None)


@pytest.fixture(scope="module")
def design_and_rows():
    return netlist.load(DESIGN), explore.limits()


def test_score_takes_the_offset_band_and_the_least_margin(design_and_rows):
    design, rows = design_and_rows
    figures = corner_figures()
    for name in refine.OBJECTIVE_CORNERS:
        figures[name] |= {"detector.shift_mv": 12.0, "comparator.offset_mv": 0.2, "comparator.delay_us": 5.0}
    figures["ss_cold"]["comparator.delay_us"] = 19.0
    found = refine.score(design, figures, [], rows, 1.5, judged())
    assert found.binding == ("ss_cold", "comparator_delay")
    assert found.value == pytest.approx(0.05)
    assert found.feasible


# inputs

def test_best_point_has_the_greatest_smallest_margin():
    assert refine.best_point(EXPLORATION)["index"] == 2


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_best_point_keeps_the_sink_headroom_at_tt(run_folder, order):
    # 4 Ut at 27 C is 103.46 mV
    points = [{"index": 0, "smallest_margin": 0.30, "figures": {"current.det_v": 0.1034, "current.ref_v": 0.11}},
              {"index": 1, "smallest_margin": 0.10, "figures": {"current.det_v": 0.1035, "current.ref_v": 0.11}}]
    if order == "low_last":
        points.reverse()
    path = run_folder / "exploration.jsonl"
    path.write_text("".join(json.dumps(point) + "\n" for point in points))
    assert refine.best_point(path)["index"] == 1


def test_a_missing_exploration_file_fails(run_folder):
    with pytest.raises(refine.RefineError, match="no exploration file .*run the exploration"):
        refine.refine(run_folder, trials=1, evaluate=standin, progress=None)


def test_a_garbled_exploration_file_fails(run_folder):
    folder = sizer_folder(run_folder, GARBLED)
    with pytest.raises(refine.RefineError, match="line 2 is not JSON"):
        refine.refine(folder, trials=1, evaluate=standin, progress=None)


@pytest.mark.parametrize("text, message", [("", "no point with a smallest margin"),
                                           ('{"index": 0, "smallest_margin": null}\n', "no point with a smallest margin"),
                                           ('[1, 2]\n', "not a point of the exploration")],
                         ids=["empty", "unjudged", "list"])
def test_an_exploration_without_a_judged_point_fails(tmp_path, text, message):
    path = tmp_path / "exploration.jsonl"
    path.write_text(text)
    with pytest.raises(refine.RefineError, match=message):
        refine.best_point(path)


def test_a_missing_point_design_fails(run_folder):
    folder = sizer_folder(run_folder)
    (folder / "points" / "02" / "design.json").unlink()
    with pytest.raises(refine.RefineError, match="point 2 .*no design file"):
        refine.refine(folder, trials=1, evaluate=standin, progress=None)


def test_a_family_without_a_group_fails(run_folder):
    with pytest.raises(refine.RefineError, match="no group of family cascode"):
        refine.families(FIRST_CUT, netlist.load(DESIGN), ("cascode",))


def test_a_family_of_two_sizes_fails(run_folder):
    design = netlist.load(DESIGN)
    changed, _ = refine.resize_family(design, [("wurx_comparator", ["XINN1"])], {"w_factor": 1.5, "l_factor": 1.0})
    with pytest.raises(refine.RefineError, match="family pair do not share one W and L"):
        refine.families(FIRST_CUT, changed, ("pair",))


def test_a_garbled_first_cut_fails(run_folder):
    path = run_folder / "first_cut.json"
    path.write_text('{"groups": ')
    with pytest.raises(refine.RefineError, match="groups cannot be read"):
        refine.families(path, netlist.load(DESIGN))


# one real evaluation

def test_benches_judge_the_committed_design(run_folder, design_and_rows):
    design, rows = design_and_rows
    benches = refine.Benches(run_folder / "failed.jsonl", workers=2)
    (figures, failed), = benches([("committed", design, run_folder / "committed")])
    assert failed == []
    assert sorted(figures) == sorted(refine.corners())
    found = refine.score(design, figures, failed, rows, 1.5, judged())
    assert found.value is not None, found.reason
    assert found.feasible, found.constraints
    conditions = spice.read_conditions(run_folder / "committed" / "detector_ss_cold")
    assert conditions["params"]["f_rf"] == explore.SCALED_CARRIER["f_rf"]
    assert figures["ss_1v0"]["yield.samples"] == refine.PROXY_SAMPLES
    assert [name for name, _ in found.constraints][-1] == "yield proxy ss_1v0"
    sample = run_folder / "committed" / "margin" / "7_1007"
    assert spice.read_conditions(sample)["seed"] == 1007
    assert ".option seed=1007 " in (sample / "run.sp").read_text()
