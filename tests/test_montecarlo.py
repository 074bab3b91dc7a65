import json
import math
import re

import pytest

from wurx import cli, montecarlo, runs, spice

from conftest import ROOT

STANDIN = ROOT / "tests" / "cases" / "margin_standin.sp"
WORKERS = 2
JUST = 1e-6

# gap 10, shift 17, trip points +1 and -1 mV give margins of 6 and 9 mV
FIGURES = {"gap_mv": 10.0, "diff_shift_mv": 17.0, "trip_up_mv": 1.0, "trip_down_mv": -1.0,
           "margin_one_mv": 6.0, "margin_zero_mv": 9.0, "decided": 1.0}


def printed(**changes):
    """Figures with the deck's own margins and decision formed as the bench forms them."""
    figures = dict(FIGURES, **changes)
    figures["margin_one_mv"] = figures["diff_shift_mv"] - figures["gap_mv"] - figures["trip_up_mv"]
    figures["margin_zero_mv"] = figures["gap_mv"] + figures["trip_down_mv"]
    figures["decided"] = float(figures["margin_one_mv"] > 0 and figures["margin_zero_mv"] > 0)
    return figures


def sample(index, one, zero, seed=None, tag=None):
    decided = int(tag is None and one > 0 and zero > 0)
    return montecarlo.Sample(index, seed if seed is not None else montecarlo.BASE + index, ROOT / "build" / str(index),
                             None, None if tag else one, None if tag else zero, decided, tag)


# margin arithmetic

def test_margins_are_formed_from_the_four_figures():
    assert montecarlo.margins(FIGURES) == (6.0, 9.0, 1)


@pytest.mark.parametrize("side, decided", [(JUST, 1), (-JUST, 0)], ids=["above", "below"])
def test_margin_one_just_past_zero(side, decided):
    figures = printed(diff_shift_mv=10.0 + 1.0 + side)
    one, zero, found = montecarlo.margins(figures)
    assert one == pytest.approx(side, abs=1e-12) and zero == 9.0
    assert found == decided


@pytest.mark.parametrize("side, decided", [(JUST, 1), (-JUST, 0)], ids=["above", "below"])
def test_margin_zero_just_past_zero(side, decided):
    figures = printed(trip_down_mv=-10.0 + side)
    one, zero, found = montecarlo.margins(figures)
    assert zero == pytest.approx(side, abs=1e-12) and one == 6.0
    assert found == decided


@pytest.mark.parametrize("name", ["margin_one_mv", "margin_zero_mv"])
@pytest.mark.parametrize("offset", [1.001e-3, -1.001e-3])
def test_a_printed_margin_just_past_the_tolerance_fails(name, offset):
    figures = dict(FIGURES, **{name: FIGURES[name] + offset})
    with pytest.raises(montecarlo.MarginError, match=f"{name} printed") as error:
        montecarlo.margins(figures)
    assert error.value.tag == montecarlo.DISAGREES


@pytest.mark.parametrize("name", ["margin_one_mv", "margin_zero_mv"])
@pytest.mark.parametrize("offset", [0.999e-3, -0.999e-3])
def test_a_printed_margin_just_inside_the_tolerance_passes(name, offset):
    figures = dict(FIGURES, **{name: FIGURES[name] + offset})
    assert montecarlo.margins(figures) == (6.0, 9.0, 1)


@pytest.mark.parametrize("figures", [dict(FIGURES, decided=0.0),
                                     dict(printed(diff_shift_mv=10.5), decided=1.0),
                                     dict(printed(trip_down_mv=-10.5), decided=1.0)],
                         ids=["both_positive_printed_0", "one_negative_printed_1", "zero_negative_printed_1"])
def test_a_printed_decision_that_disagrees_fails(figures):
    with pytest.raises(montecarlo.MarginError, match="decided printed") as error:
        montecarlo.margins(figures)
    assert error.value.tag == montecarlo.DISAGREES


@pytest.mark.parametrize("name", montecarlo.MEASURED + montecarlo.PRINTED)
def test_a_missing_figure_fails(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(montecarlo.MarginError, match=f"no figure {name}") as error:
        montecarlo.margins(figures)
    assert error.value.tag == "no_output_port"


@pytest.mark.parametrize("value", ["1.2.3", float("nan"), float("inf"), None, True], ids=["text", "nan", "inf", "none", "bool"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(montecarlo.MarginError, match="gap_mv = .* is not a number") as error:
        montecarlo.margins(dict(FIGURES, gap_mv=value))
    assert error.value.tag == "no_output_port"


def test_a_decision_that_is_not_0_or_1_fails():
    with pytest.raises(montecarlo.MarginError, match="neither 0 nor 1") as error:
        montecarlo.margins(dict(FIGURES, decided=0.5))
    assert error.value.tag == "no_output_port"


def test_no_figures_at_all_fail():
    with pytest.raises(montecarlo.MarginError, match="no figure gap_mv"):
        montecarlo.margins(None)


def test_a_failed_run_keeps_its_tag_and_is_never_a_pass():
    job = runs.Job("yield.margin_1003.ss_1v0", STANDIN, spice.corner("ss_1v0"), ROOT / "build" / "unused", seed=1003)
    outcome = runs.Outcome(job, None, "no_convergence", "Error: Transient op failed", 0)
    found = montecarlo.judge(3, outcome)
    assert (found.tag, found.line, found.seed, found.passed, found.judged) == \
        ("no_convergence", "Error: Transient op failed", 1003, False, False)
    assert found.least_mv is None and found.decided == 0


# statistics

def test_interval_at_0_of_40():
    # z^2 = 1.959964^2 = 3.841458881; the interval is [0, z^2 / (40 + z^2)] = [0, 3.841458881 / 43.841458881]
    low, high = montecarlo.wilson(0, 40)
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(0.0876216, abs=1e-7)


def test_interval_at_40_of_40():
    # the interval is [40 / (40 + z^2), 1] = [40 / 43.841458881, 1]
    low, high = montecarlo.wilson(40, 40)
    assert low == pytest.approx(0.9123784, abs=1e-7)
    assert high == pytest.approx(1.0, abs=1e-12)


def test_interval_at_20_of_40():
    # centre (0.5 + z^2/80) / (1 + z^2/40) = 0.5, half 1.959964 sqrt(0.00625 + 0.000600228) / 1.096036472 = 0.1480047
    low, high = montecarlo.wilson(20, 40)
    assert (low, high) == (pytest.approx(0.3519953, abs=1e-7), pytest.approx(0.6480047, abs=1e-7))


@pytest.mark.parametrize("passes, total", [(41, 40), (-1, 40), (0, 0), (1.0, 2)])
def test_a_garbled_count_gives_no_interval(passes, total):
    with pytest.raises(montecarlo.YieldError, match="interval"):
        montecarlo.wilson(passes, total)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_the_worst_sample_is_picked_from_unequal_values_in_either_order(order):
    # sample 1 is worst on its zero margin, though its one margin is the greatest
    samples = [sample(0, 0.5, 9.0), sample(1, 7.0, 0.3), sample(2, 2.0, 8.0), sample(3, 1.0, 6.0),
               sample(4, 4.0, 5.0), sample(5, 3.0, 3.5), sample(6, 6.0, 0.4)]
    if order == "descending":
        samples.reverse()
    assert [found.index for found in montecarlo.worst(samples)] == [1, 6, 0, 3, 2]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_a_tie_goes_to_the_lower_seed(order):
    samples = [sample(0, 1.0, 5.0, seed=1007), sample(1, 5.0, 1.0, seed=1002), sample(2, 2.0, 5.0)]
    if order == "descending":
        samples.reverse()
    assert [found.seed for found in montecarlo.worst(samples, 2)] == [1002, 1007]


def test_failed_samples_count_against_the_yield_and_stay_out_of_the_statistics():
    samples = [sample(0, 2.0, 8.0), sample(1, 4.0, 6.0), sample(2, -1.0, 7.0), sample(3, 0, 0, tag="timeout"),
               sample(4, 0, 0, tag=montecarlo.DISAGREES)]
    found = montecarlo.summary(samples)
    assert (found["samples"], found["passes"], found["yield"]) == (5, 2, 0.4)
    assert found["failed"] == {"timeout": [3], montecarlo.DISAGREES: [4]}
    assert found["margin_one_mv"] == {"mean": pytest.approx(5 / 3), "sigma": pytest.approx(math.sqrt(19 / 3)), "count": 3}
    assert found["margin_zero_mv"] == {"mean": pytest.approx(7.0), "sigma": pytest.approx(1.0), "count": 3}
    assert [entry["index"] for entry in found["worst"]] == [2, 0, 1]


def test_every_sample_failed_gives_a_yield_of_0():
    found = montecarlo.summary([sample(0, 0, 0, tag="sim_error"), sample(1, 0, 0, tag="sim_error")])
    assert (found["yield"], found["worst"], found["margin_one_mv"]["mean"]) == (0.0, [], None)


@pytest.mark.parametrize("statistic, infeasible", [(JUST, False), (-JUST, True)], ids=["above", "below"])
def test_proxy_constraint_is_past_its_limit_below_0_mv(statistic, infeasible):
    assert (montecarlo.proxy_constraint(statistic) > 0) == infeasible


def test_proxy_is_the_smaller_margins_mean_less_three_sigma():
    # smaller margins 1, 2, 3 and 6 mV: mean 3, sample sigma sqrt(14/3) = 2.1602469
    samples = [sample(0, 1.0, 9.0), sample(1, 8.0, 2.0), sample(2, 3.0, 4.0), sample(3, 6.0, 7.0)]
    found = montecarlo.proxy(samples)
    assert found == {"mean_mv": pytest.approx(3.0), "sigma_mv": pytest.approx(2.1602469),
                     "statistic_mv": pytest.approx(3.0 - 3 * 2.1602469), "passes": 4}


@pytest.mark.parametrize("samples, message", [([sample(0, 1.0, 2.0)], "two or more"),
                                              ([sample(0, 1.0, 2.0), sample(1, 0, 0, tag="timeout")], "seed 1001 \\(timeout\\)")],
                         ids=["one", "failed"])
def test_a_proxy_without_every_sample_fails(samples, message):
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.proxy(samples)


# runs of the stand-in deck

def run_standin(folder, samples=4, params=None, base=montecarlo.BASE):
    return montecarlo.run(samples, "ss_1v0", base, None, STANDIN, params, folder, WORKERS, progress=None)


def test_each_sample_has_its_own_seed_folder_and_mismatch_models(run_folder):
    record, samples = run_standin(run_folder)
    assert [found.seed for found in samples] == [1000, 1001, 1002, 1003]
    assert record["seeds"] == [1000, 1003] and record["corner"]["name"] == "ss_1v0"
    mismatch = spice.model_lines(spice.corner("ss_1v0"), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in mismatch
    for found in samples:
        text = found.folder.joinpath("run.sp").read_text().splitlines()
        assert f".option seed={found.seed} {spice.options()}" in text
        assert all(line in text for line in mismatch)
        assert spice.read_conditions(found.folder)["seed"] == found.seed
    gaps = [found.figures["gap_mv"] for found in samples]
    assert len(set(gaps)) == len(gaps)
    assert len({found.folder for found in samples}) == len(samples)


def test_the_same_seed_draws_the_same_sample(run_folder):
    _, first = run_standin(run_folder / "first", samples=2, base=1003)
    _, second = run_standin(run_folder / "second", samples=2, base=1003)
    assert [found.figures for found in first] == [found.figures for found in second]


def test_outputs_hold_one_line_per_sample_and_the_summary(run_folder):
    record, samples = run_standin(run_folder, params={"shift_mean": 12})
    lines = [json.loads(line) for line in (run_folder / "samples.jsonl").read_text().splitlines()]
    assert [line["seed"] for line in lines] == [1000, 1001, 1002, 1003]
    assert set(lines[0]) == {"index", "seed", "figures", "margin_one_mv", "margin_zero_mv", "decided", "tag", "line", "folder"}
    assert lines[0]["folder"] == spice.shown(samples[0].folder)
    summary = json.loads((run_folder / "summary.json").read_text())
    assert summary["passes"] == sum(line["decided"] for line in lines)
    assert summary["yield"] == summary["passes"] / 4 and summary["z"] == montecarlo.Z
    assert summary["interval"] == list(montecarlo.wilson(summary["passes"], 4))
    assert summary["params"] == {"shift_mean": 12}
    assert (run_folder / "margins.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not (run_folder / "failed.jsonl").exists()
    for found, line in zip(samples, lines):
        assert montecarlo.margins(found.figures) == (line["margin_one_mv"], line["margin_zero_mv"], line["decided"])


FAILING = [({"fail": 1}, "sim_error", "vector nosuchnode"),
           ({"garble": 1}, "no_output_port", "gap_mv = 1.2.3 is not a number"),
           ({"drop": 1}, "no_output_port", "no figure decided"),
           ({"skew": 0.01}, montecarlo.DISAGREES, "margin_one_mv printed")]


@pytest.mark.parametrize("params, tag, line", FAILING, ids=["failed_run", "garbled_line", "missing_figure", "disagreement"])
def test_a_sample_that_cannot_be_judged_fails_with_its_tag(run_folder, params, tag, line):
    record, samples = run_standin(run_folder, samples=2, params=params)
    assert [found.tag for found in samples] == [tag, tag]
    assert all(line in found.line for found in samples)
    assert (record["passes"], record["yield"], record["failed"]) == (0, 0.0, {tag: [0, 1]})
    failed = [json.loads(entry) for entry in (run_folder / "failed.jsonl").read_text().splitlines()]
    assert [(entry["tag"], entry["point"]["seed"]) for entry in failed] == [(tag, 1000), (tag, 1001)]


def test_a_missing_deck_or_netlist_fails(run_folder):
    with pytest.raises(montecarlo.YieldError, match="no margin bench"):
        montecarlo.run(2, "ss_1v0", deck=run_folder / "margin_absent.sp", folder=run_folder, progress=None)
    with pytest.raises(montecarlo.YieldError, match="no netlist .*absent.spice"):
        montecarlo.run(2, "ss_1v0", cells=[run_folder / "absent.spice"], deck=STANDIN, folder=run_folder, progress=None)


@pytest.mark.parametrize("samples, base, message", [(0, 1000, "samples"), (2.5, 1000, "samples"), (4, 0, "base seed")],
                         ids=["no_samples", "fraction", "seed_0"])
def test_a_garbled_sample_count_or_base_fails(samples, base, message):
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.seeds(samples, base)


# wurx yield and its exit status

def wurx_yield(folder, pending_rows, monkeypatch, capsys, shift_mean, samples=3, extra=()):
    pending = folder / "pending"
    pending.write_text("".join(f"{row} a reason\n" for row in pending_rows))
    monkeypatch.setattr(montecarlo, "PENDING", pending)
    status = cli.main(["yield", "--samples", str(samples), "--workers", str(WORKERS), "--deck", str(STANDIN),
                       "--folder", str(folder / "yield"), "--set", f"shift_mean={shift_mean}", "--set", "shift_sigma=0.1",
                       *extra])
    return status, capsys.readouterr()


LISTED = ["project:yield:ss_1v0"]
EXIT = [(30, [], 0, "meets the bar"),
        (5, [], 1, "below the bar 0.95, and .*pending does not list project:yield:ss_1v0"),
        (5, LISTED, 0, "below the bar 0.95, a miss listed as project:yield:ss_1v0"),
        (30, LISTED, 1, "meets the bar 0.95, but project:yield:ss_1v0 is still listed .*remove the row")]


@pytest.mark.parametrize("shift_mean, rows, status, line", EXIT, ids=["met", "missed", "missed_listed", "met_listed"])
def test_exit_status_follows_the_bar_and_pending(run_folder, monkeypatch, capsys, shift_mean, rows, status, line):
    found, output = wurx_yield(run_folder, rows, monkeypatch, capsys, shift_mean)
    assert found == status, output.err
    text = output.out
    assert "* seeds 1000 to 1002 (base 1000), 3 samples of tests/cases/margin_standin.sp at ss_1v0" in text
    assert "runs: 3 done, 0 failed, of 3" in text
    assert f"yield {1.0 if shift_mean > 20 else 0.0:.3f} ({3 if shift_mean > 20 else 0} of 3)" in text
    assert "margin_one_mv   mean" in text and "margin_zero_mv  mean" in text
    assert "seed 1000" in text and "seed 1002" in text
    assert "failed runs: none" in text
    assert any(re.search(line, text_line) for text_line in text.splitlines())
    for netlist in montecarlo.default_cells():
        assert f"* {spice.shown(netlist)}: schematic" in text


def test_the_base_seed_moves_every_sample(run_folder, monkeypatch, capsys):
    status, output = wurx_yield(run_folder, [], monkeypatch, capsys, 30, samples=2, extra=("--seed", "2000"))
    assert status == 0
    assert "* seeds 2000 to 2001 (base 2000)" in output.out
    assert [json.loads(line)["seed"] for line in (run_folder / "yield" / "samples.jsonl").read_text().splitlines()] == [2000, 2001]


def test_failed_runs_are_listed_by_tag(run_folder, monkeypatch, capsys):
    status, output = wurx_yield(run_folder, [], monkeypatch, capsys, 30, samples=2, extra=("--set", "fail=1"))
    assert status == 1
    assert "failed runs: sim_error 2" in output.out
    assert "sim_error: sample 1 seed 1001" in output.out


def test_a_missing_pending_list_fails_before_any_run(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(montecarlo, "PENDING", run_folder / "pending")
    status = cli.main(["yield", "--samples", "2", "--deck", str(STANDIN), "--folder", str(run_folder / "yield")])
    assert status == 1
    assert "no pending list" in capsys.readouterr().err
    assert not (run_folder / "yield").exists()


@pytest.mark.parametrize("bar", ["1.01", "-0.1", "nan"])
def test_a_bar_outside_0_to_1_fails(run_folder, monkeypatch, capsys, bar):
    status, output = wurx_yield(run_folder, [], monkeypatch, capsys, 30, extra=("--bar", bar))
    assert status == 1 and "the bar is a share from 0 to 1" in output.err
