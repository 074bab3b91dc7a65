import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = "layout/rules/guard_ring.lydrc"
DETECTOR = "build/gds/wurx_detector.gds"
TOP = "wurx_detector"
REASONS = r"(gap|too narrow|too close|not connected to VSS|no ring) \("


def command(gds, top=TOP):
    return ["klayout", "-b", "-r", DECK, "-rd", f"gds={gds}", "-rd", f"top={top}"]


def run(args, cwd=ROOT):
    # an empty HOME, as in CI
    result = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "HOME": ""})
    return result.returncode, result.stdout + result.stderr


def verdicts(output):
    return [line for line in output.splitlines() if line.startswith(("PASS", "FAIL"))]


def reasons(line):
    return re.findall(REASONS, line.split(": ", 1)[1])


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    code, output = run(["klayout", "-b", "-r", "tests/cases/guard_ring_layouts.py", "-rd", f"folder={folder}"])
    assert code == 0, output
    return folder


def deck(layouts, case, top=TOP):
    return run(command(layouts / f"{case}.gds", top))


# the built cells with a pocket, which make test builds first

@pytest.mark.parametrize("cell", ["wurx_detector", "wurx_reference"])
def test_built_cell_passes(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built"
    code, output = run(command(gds, cell))
    assert code == 0, output
    assert verdicts(output) and all(line.startswith("PASS") for line in verdicts(output)), output


# the make target


def test_make_target_runs_the_same_command():
    lines = (ROOT / "Makefile").read_text().splitlines()
    start = lines.index("check-guard-ring:")
    assert lines[start + 1].startswith("\t")
    assert lines[start + 1].split() == command(DETECTOR)
    assert "check-guard-ring" in next(line for line in lines if line.startswith(".PHONY:")).split()


@pytest.fixture
def project_copy(tmp_path):
    (tmp_path / "layout" / "rules").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / DECK, tmp_path / DECK)
    return tmp_path


def test_make_fails_without_the_detector_layout(project_copy):
    code, output = run(["make", "check-guard-ring"], cwd=project_copy)
    assert code != 0
    assert f"guard_ring: cannot run: {DETECTOR} does not exist" in output


@pytest.mark.parametrize("case, verdict", [("whole", "PASS"), ("gap_spacing", "FAIL")])
def test_make_judges_the_detector_layout(project_copy, layouts, case, verdict):
    (project_copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(layouts / f"{case}.gds", project_copy / DETECTOR)
    code, output = run(["make", "-s", "check-guard-ring"], cwd=project_copy)
    assert (code == 0) == (verdict == "PASS"), output
    assert [line.split()[0] for line in verdicts(output)] == [verdict]


# rings that pass


@pytest.mark.parametrize("case", ["whole", "at_width", "over_width", "spur", "at_clearance", "via_label", "in_subcell"])
def test_ring_passes(layouts, case):
    code, output = deck(layouts, case)
    assert code == 0, output
    assert len(verdicts(output)) == 1
    assert verdicts(output)[0].startswith("PASS  dnwell 1 (0.000, 0.000 .. 10.000, 10.000): closed p+ ring on VSS")
    assert "1 deep n-well, 1 passed, 0 failed" in output


# rings that fail


@pytest.mark.parametrize("case, reason, detail", [
    ("gap_grid", "gap", "open by 0.005 um"),
    ("gap_spacing", "gap", "open by 0.270 um"),
    ("corners_touch", "gap", "joins only at a corner"),
    ("n_implant", "gap", "open by 1.000 um"),
    ("narrow", "too narrow", "0.405 um at its narrowest, minimum 0.410 um"),
    ("neck", "too narrow", "0.300 um at its narrowest, minimum 0.410 um"),
    ("close", "too close", "0.525 um from the deep n-well, minimum 0.530 um"),
    ("no_ring", "no ring", "no p+ tap within 20 um"),
    ("one_side", "no ring", "no p+ tap encloses it"),
    ("floating", "not connected to VSS", "no VSS label on the ring's net"),
    ("wrong_net", "not connected to VSS", "no VSS label on the ring's net"),
])
def test_ring_fails(layouts, case, reason, detail):
    code, output = deck(layouts, case)
    assert code == 1, output
    [line] = verdicts(output)
    assert line.startswith("FAIL  dnwell 1 (0.000, 0.000 .. 10.000, 10.000): ")
    assert reasons(line) == [reason]
    assert detail in line
    assert "1 deep n-well, 0 passed, 1 failed" in output


def test_each_pocket_has_its_own_verdict(layouts):
    code, output = deck(layouts, "two_pockets")
    assert code == 1, output
    first, second = verdicts(output)
    assert first.startswith("PASS  dnwell 1 (0.000, 0.000 .. 10.000, 10.000)")
    assert second.startswith("FAIL  dnwell 2 (18.000, 0.000 .. 28.000, 10.000)")
    assert reasons(second) == ["no ring"]


@pytest.mark.xfail(strict=True, reason="the deck takes any VSS label on the ring's net as VSS, so a met1 island "
                   "labelled VSS over the ring passes although it never reaches the VSS pin")
def test_stray_vss_label_fails(layouts):
    code, output = deck(layouts, "stray_vss")
    assert code == 1, output
    [line] = verdicts(output)
    assert reasons(line) == ["not connected to VSS"]


# nothing to judge


def test_no_deep_nwell_fails(layouts):
    code, output = deck(layouts, "no_dnwell")
    assert code == 1, output
    assert verdicts(output) == ["FAIL  no deep n-well (64/18) in wurx_detector, nothing was checked"]


def test_missing_layout_cannot_run(tmp_path):
    gds = tmp_path / "missing.gds"
    code, output = run(command(gds))
    assert code == 2, output
    assert f"guard_ring: cannot run: {gds} does not exist" in output
    assert verdicts(output) == []


@pytest.mark.parametrize("name", ["empty", "unreadable", "truncated"])
def test_unreadable_layout_cannot_run(layouts, tmp_path, name):
    contents = {
        "empty": b"",
        "unreadable": (layouts / "unreadable.gds").read_bytes(),
        "truncated": (layouts / "whole.gds").read_bytes()[:700],
    }
    gds = tmp_path / f"{name}.gds"
    gds.write_bytes(contents[name])
    code, output = run(command(gds))
    assert code == 2, output
    assert f"guard_ring: cannot run: {gds} could not be read" in output
    assert verdicts(output) == []


def test_missing_top_cell_cannot_run(layouts):
    code, output = deck(layouts, "other_top")
    assert code == 2, output
    assert "has no cell wurx_detector" in output
    assert verdicts(output) == []


def test_no_arguments_cannot_run():
    code, output = run(["klayout", "-b", "-r", DECK])
    assert code == 2, output
    assert "guard_ring: cannot run: no layout given" in output
