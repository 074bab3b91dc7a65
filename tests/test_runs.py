import json

import pytest

from wurx import runs, spice

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
DIVIDER = CASES / "tag_divider.spice"
WORKERS = 2


def job(folder, deck, wanted=(), **fields):
    return runs.Job(deck, CASES / f"{deck}.sp", spice.corner("tt"), folder / deck, wanted=wanted, **fields)


def log_lines(outcome):
    return [line.strip() for line in (outcome.job.folder / "run.log").read_text().splitlines()]


# tags from real runs

TAGGED = [
    ("tag_singular_matrix", ("node_v",), "singular_matrix", "Warning: singular matrix:"),
    ("tag_no_convergence", ("node_v",), "no_convergence", "Error: Transient op failed"),
    ("tag_no_output_port", ("gain",), "no_output_port", "the log: no figure gain"),
    ("tag_measure_failed", ("delay_ns",), "no_output_port", "Error: measure  t_cross"),
    ("tag_garbled", ("gain",), "no_output_port", "the log: gain = 1.2.3 is not a number"),
    ("tag_sim_error", ("settled",), "sim_error", "Error: unknown subckt: x1 source 0 nosuchcell"),
]


@pytest.mark.parametrize("deck, wanted, tag, start", TAGGED, ids=[case[0] for case in TAGGED])
def test_deck_gets_its_tag(run_folder, deck, wanted, tag, start):
    outcome = runs.run(job(run_folder, deck, wanted))
    assert (outcome.tag, outcome.passed, outcome.figures) == (tag, False, None)
    assert outcome.line.startswith(start)
    if not outcome.line.startswith("the log"):
        assert outcome.line in log_lines(outcome)


def test_guard_stops_a_long_run(run_folder):
    outcome = runs.run(job(run_folder, "tag_timeout", ("last_v",), timeout=1))
    assert (outcome.tag, outcome.code, outcome.passed) == ("timeout", None, False)
    assert outcome.line == "the time-out guard stopped ngspice after 1 s"


def test_unmatched_failure_raises_with_the_last_line(run_folder):
    with pytest.raises(runs.UntaggedFailure, match="exited with 3") as error:
        runs.run(job(run_folder, "tag_untagged", ("out_v",)))
    lines = [line.strip() for line in (run_folder / "tag_untagged" / "run.log").read_text().splitlines() if line.strip()]
    assert error.value.line == lines[-1]
    assert str(run_folder / "tag_untagged") in str(error.value)


def test_passing_deck_gives_figures(run_folder):
    outcome = runs.run(job(run_folder, "tag_pass", ("half_v",), cells=(DIVIDER,)))
    assert (outcome.tag, outcome.line, outcome.code, outcome.passed) == (None, "", 0, True)
    assert outcome.figures == {"half_v": pytest.approx(0.6), "length": 1}


def test_recovered_singular_matrix_passes(run_folder):
    outcome = runs.run(job(run_folder, "tag_singular_recovered", ("node_v",)))
    assert any("singular matrix" in line for line in log_lines(outcome))
    assert outcome.passed and outcome.figures["node_v"] == pytest.approx(0.5, abs=0.01)


def test_deck_is_written_as_run_deck_writes_it(run_folder):
    params = {"step": "1n"}
    written = runs.write(job(run_folder, "tag_pass", cells=(DIVIDER,), params=params, seed=5))
    spice.run_deck(CASES / "tag_pass.sp", spice.corner("tt"), run_folder / "run_deck", [DIVIDER], params, seed=5)
    assert written.read_text() == (run_folder / "run_deck" / "run.sp").read_text()
    assert spice.read_conditions(written.parent) == spice.read_conditions(run_folder / "run_deck")
    assert (written.parent / ".spiceinit").read_text() == (run_folder / "run_deck" / ".spiceinit").read_text()


def test_missing_deck_fails(run_folder):
    with pytest.raises(spice.SimulationError, match="no deck"):
        runs.run(job(run_folder, "tag_absent"))


@pytest.mark.parametrize("timeout", [0, -1, float("nan")])
def test_time_out_of_no_length_fails(run_folder, timeout):
    with pytest.raises(ValueError, match="time-out"):
        runs.run(job(run_folder, "tag_pass", timeout=timeout))
    assert not (run_folder / "tag_pass").exists()


# classification without ngspice

def test_nonzero_status_with_a_clean_log_is_untagged():
    with pytest.raises(runs.UntaggedFailure, match="exited with 1"):
        runs.classify("gain = 2\n", 1, False)


def test_time_out_comes_before_the_log():
    assert runs.classify("gain = 2\n", None, True)[0] == "timeout"


@pytest.mark.parametrize("text", ["", "\ufffd\ufffd\x00\n", "gain = nan\n"], ids=["empty", "binary", "nan"])
def test_garbled_log_fails(text):
    assert runs.classify(text, 0, False, ("gain",))[0] == "no_output_port"


# the pool

@pytest.mark.parametrize("order", [("tag_pass_long", "tag_pass"), ("tag_pass", "tag_pass_long")],
                         ids=["long_first", "short_first"])
def test_outcomes_keep_job_order(run_folder, order):
    jobs = [job(run_folder, deck, ("length",), cells=(DIVIDER,)) for deck in order]
    outcomes = runs.run_all(jobs, workers=WORKERS, progress=lambda line: None)
    assert [outcome.job.name for outcome in outcomes] == list(order)
    assert [outcome.figures["length"] for outcome in outcomes] == [2 if deck == "tag_pass_long" else 1 for deck in order]
    finished = {deck: (run_folder / deck / "run.log").stat().st_mtime for deck in order}
    assert finished["tag_pass"] < finished["tag_pass_long"]


def test_progress_counts_done_and_failed(run_folder):
    jobs = [job(run_folder, "tag_pass", ("half_v",), cells=(DIVIDER,)), job(run_folder, "tag_no_output_port", ("gain",)),
            job(run_folder, "tag_garbled", ("gain",))]
    printed = []
    outcomes = runs.run_all(jobs, workers=1, progress=printed.append)
    assert [outcome.passed for outcome in outcomes] == [True, False, False]
    assert printed == ["runs: 1 done, 0 failed, of 3", "runs: 2 done, 1 failed, of 3", "runs: 3 done, 2 failed, of 3"]


def test_untagged_failure_stops_the_pool(run_folder):
    jobs = [job(run_folder, "tag_untagged", ("out_v",)), job(run_folder, "tag_pass", ("half_v",), cells=(DIVIDER,)),
            job(run_folder, "tag_no_output_port", ("gain",))]
    with pytest.raises(runs.UntaggedFailure):
        runs.run_all(jobs, workers=1, progress=lambda line: None)
    assert not (run_folder / "tag_pass" / "run.log").exists()
    assert not (run_folder / "tag_no_output_port" / "run.log").exists()


def test_jobs_sharing_a_folder_fail(run_folder):
    first = job(run_folder, "tag_pass")
    second = runs.Job("other", CASES / "tag_garbled.sp", first.corner, first.folder)
    with pytest.raises(ValueError, match="share a run folder"):
        runs.run_all([first, second], workers=1)


# the failed list

def failed_outcome(folder, tag="no_convergence"):
    return runs.Outcome(runs.Job("point03.current", CASES / "tag_no_convergence.sp", spice.corner("tt"), folder),
                        None, tag, "doAnalyses: OP:  Timestep too small", 0)


def test_failed_list_takes_one_line_a_call(run_folder):
    path = run_folder / "sizer" / "failed.jsonl"
    runs.record_failed(path, failed_outcome(run_folder), {"index": 3, "scales": {"w": 0.3}})
    runs.record_failed(path, failed_outcome(run_folder, "timeout"), {"index": 4})
    entries = [json.loads(line) for line in path.read_text().splitlines()]
    assert [entry["tag"] for entry in entries] == ["no_convergence", "timeout"]
    assert entries[0] == {"point": {"index": 3, "scales": {"w": 0.3}}, "job": "point03.current",
                          "folder": spice.shown(run_folder), "tag": "no_convergence",
                          "line": "doAnalyses: OP:  Timestep too small", "code": 0}


def test_failed_list_refuses_a_pass(run_folder):
    outcome = runs.Outcome(failed_outcome(run_folder).job, {"half_v": 0.6}, None, "", 0)
    with pytest.raises(ValueError, match="passed"):
        runs.record_failed(run_folder / "failed.jsonl", outcome, {"index": 1})
    assert not (run_folder / "failed.jsonl").exists()


@pytest.mark.parametrize("tag, point, error", [(None, {"index": 1}, ValueError), ("diverged", {"index": 1}, ValueError),
                                              ("timeout", [1, 2], TypeError), ("timeout", {"w": float("nan")}, ValueError)],
                         ids=["no_tag", "unknown_tag", "list_point", "nan_in_point"])
def test_failed_list_refuses_a_bad_entry(run_folder, tag, point, error):
    with pytest.raises(error):
        runs.record_failed(run_folder / "failed.jsonl", failed_outcome(run_folder, tag), point)
    assert not (run_folder / "failed.jsonl").exists()
