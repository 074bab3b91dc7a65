import copy
import json
import math
import re

import pytest

from wurx import branches, generators, measure, netlist, spice

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"
VANISHED = ROOT / "tests" / "cases" / "branches_vanished.json"


@pytest.fixture(scope="module")
def design():
    return netlist.load(DESIGN)


def intended_currents(design):
    """Every device's current as the design file intends it: each branch shared evenly among its devices."""
    counts = {}
    for path, cell, device in branches.walk(design, branches.TOP):
        if device.rest == "conducting":
            key = (path, cell.name, device.predicted["branch"])
            counts[key] = counts.get(key, 0) + 1
    currents = {}
    for path, cell, device in branches.walk(design, branches.TOP):
        if device.rest == "conducting":
            share = device.predicted["branch_na"] / counts[(path, cell.name, device.predicted["branch"])]
        else:
            share = 0.0
        currents[branches.vector(path, device)] = share
    return currents


def failed(findings):
    return [finding for finding in findings if not finding.passed]


def scaled(currents, pattern, factor):
    return {name: value * factor if re.fullmatch(pattern, name) else value for name, value in currents.items()}


def test_intended_currents_pass(design):
    assert failed(branches.judge(design, design, intended_currents(design))) == []


@pytest.mark.parametrize("factor, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_branch_just_past_ten_percent(design, factor, passes):
    currents = scaled(intended_currents(design), r"i_xreference_xib\d+", factor)
    found = failed(branches.judge(design, design, currents))
    if passes:
        assert found == []
    else:
        assert [finding.where for finding in found] == ["wurx_reference xreference: comparator bias sink"]


@pytest.mark.parametrize("name, value, passes", [
    ("i_xcomparator_xinv2p", 0.201, False), ("i_xcomparator_xinv2p", 0.199, True),
    ("i_xcomparator_xndum3", 0.011, False), ("i_xcomparator_xndum3", 0.009, True),
])
def test_off_device_and_dummy_bounds(design, name, value, passes):
    currents = intended_currents(design) | {name: value}
    found = failed(branches.judge(design, design, currents))
    assert (found == []) == passes
    if not passes:
        assert found[0].where.endswith(name.split("_", 2)[2].replace("_", "."))


def test_device_missing_from_the_operating_point(design):
    currents = intended_currents(design)
    del currents["i_xdetector_xmr2"]
    found = [(finding.where, finding.note) for finding in failed(branches.judge(design, design, currents))]
    assert ("wurx_detector xdetector.xmr2", "missing from the operating point") in found


def test_device_missing_from_the_design_file(design):
    written = copy.deepcopy(design)
    extra = copy.deepcopy(written.cells["wurx_reference"].device("XIB3"))
    extra.name = "XIB4"
    written.cells["wurx_reference"].devices.append(extra)
    currents = intended_currents(written)
    found = failed(branches.judge(design, written, currents))
    assert ("xreference.xib4", "not in the design file") in [(finding.where, finding.note) for finding in found]


def test_conducting_device_without_a_branch_and_a_split_branch(design):
    changed = copy.deepcopy(design)
    changed.cells["wurx_detector"].device("XMD1").predicted = None
    changed.cells["wurx_detector"].device("XSD2").predicted = {"branch": "DET sink", "branch_na": 30}
    notes = [finding.note for finding in failed(branches.judge(changed, changed, intended_currents(design)))]
    assert "conducting, but no intended branch current" in notes
    assert "its devices intend 30 nA" in notes


# declared branches

def test_declared_branch_without_its_device_fails_on_its_own_line():
    design = netlist.load(VANISHED)
    currents = {"i_xmirror_xdio1": 5.0, "i_xmirror_xdio2": 5.0, "i_xmirror_xout": 5.0, "i_xmirror_xpb": 0.0}
    findings = branches.judge(design, design, currents, top="case_top")
    assert [(finding.where, finding.note) for finding in failed(findings)] == [
        ("case_mirror xmirror: pull-up", "no conducting device in the operating point")]
    assert failed(findings)[0].line().startswith("FAIL  case_mirror xmirror: pull-up")
    assert len(findings) == 4


def test_device_of_an_undeclared_branch_fails(design):
    changed = copy.deepcopy(design)
    del changed.cells["wurx_detector"].branches["REF sense pull-up"]
    found = [(finding.where, finding.note) for finding in failed(branches.judge(changed, changed, intended_currents(design)))]
    assert found == [("wurx_detector xdetector.xur", "its branch 'REF sense pull-up' is not declared in wurx_detector")]


@pytest.mark.parametrize("declared, passes", [(4.9, True), (4.8999, False), (4.9001, False)])
def test_device_current_against_the_declared_one(design, declared, passes):
    changed = copy.deepcopy(design)
    changed.cells["wurx_detector"].branches["REF sense pull-up"] = declared
    found = failed(branches.judge(changed, changed, intended_currents(design)))
    assert (found == []) == passes
    if not passes:
        assert [(finding.where, finding.note) for finding in found] == [
            ("wurx_detector xdetector: REF sense pull-up", "its devices intend 4.9 nA")]


def test_every_branch_of_the_design_file_is_declared(design):
    named = {(cell.name, device.predicted["branch"]) for _, cell, device in branches.walk(design, branches.TOP)
             if device.rest == "conducting"}
    declared = {(cell.name, name) for _, cell in branches.instances(design, branches.TOP) for name in cell.branches}
    assert named == declared
    assert len(declared) == 30


@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell.update(branches={"pull-up": 5}), "cell case_mirror: branches must be a list"),
    (lambda cell: cell["branches"][2].pop("current_na"), "cell case_mirror, a branch: current_na missing"),
    (lambda cell: cell["branches"][2].update(current_na=0), "branch pull-up: current_na must be a positive number"),
    (lambda cell: cell["branches"][2].update(current_na="5"), "branch pull-up: current_na must be a positive number"),
    (lambda cell: cell["branches"][2].update(name=" "), "branch name ' ' is not a name"),
    (lambda cell: cell["branches"][2].update(name="output"), "branch output declared twice"),
    (lambda cell: cell["branches"][2].update(colour="red"), "cell case_mirror, a branch: unknown key colour"),
])
def test_garbled_branch_table_fails(edit, message):
    obj = json.loads(VANISHED.read_text())
    edit(obj["cells"]["case_mirror"])
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.loads(json.dumps(obj))


def test_branch_table_round_trips(design):
    text = VANISHED.read_text()
    assert netlist.dumps(netlist.loads(text)) == text
    assert netlist.dumps(design) == DESIGN.read_text()


def test_garbled_design_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(DESIGN.read_text()[:-40])
    with pytest.raises(netlist.NetlistError, match="not valid JSON"):
        branches.check(garbled, tmp_path / "run")


def test_no_declared_branch_fails(design):
    empty = copy.deepcopy(design)
    for cell in empty.cells.values():
        cell.devices = [device for device in cell.devices if device.type == "other" or device.rest != "conducting"]
        cell.branches = {}
    with pytest.raises(branches.BranchError, match="declares no branch"):
        branches.judge(empty, empty, {})


def test_declared_branches_without_conducting_devices_fail(design):
    empty = copy.deepcopy(design)
    for cell in empty.cells.values():
        cell.devices = [device for device in cell.devices if device.type == "other" or device.rest != "conducting"]
    currents = {name: 0.0 for name in intended_currents(empty)}
    notes = [finding.note for finding in failed(branches.judge(empty, empty, currents))]
    assert notes == ["no conducting device in the operating point"] * 30


@pytest.fixture(scope="module")
def rest_point():
    return branches.measure_currents(DESIGN, ROOT / "build" / "tests" / "branches")


def test_every_branch_holds_at_the_tt_rest_point(design, rest_point):
    written, currents = rest_point
    findings = branches.judge(design, written, currents)
    assert failed(findings) == [], branches.report(failed(findings))


def test_slice_without_its_ref_pull_up_fails_that_branch(design, tmp_path):
    copied = copy.deepcopy(design)
    detector = copied.cells["wurx_detector"]
    detector.devices = [device for device in detector.devices if device.name != "XUR"]
    path = netlist.dump_written(copied, tmp_path / "design.json", "tests/test_branches.py, XUR deleted")
    generators.build(path, tmp_path / "netlist", "jinja2", report=None)
    findings = branches.check(path, tmp_path / "run", netlist_path=tmp_path / "netlist" / f"{branches.TOP}.spice")
    rows = [finding for finding in findings if isinstance(finding, branches.Finding)]
    lines = branches.report(findings).splitlines()
    assert len(rows) == 81
    assert ("wurx_detector xdetector: REF sense pull-up", "no conducting device in the operating point") in \
        [(finding.where, finding.note) for finding in failed(rows)]
    assert any(line.startswith("FAIL  wurx_detector xdetector: REF sense pull-up") for line in lines)


def test_core_current_against_hand_calculation(rest_point):
    # n Ut ln K / R, with n = 1.3 and K = 4 of the design, and R the six 47 um segments at 0.3464 Mohm
    _, currents = rest_point
    resistance = 6 * 0.3464e6
    expected = 1.3 * measure.thermal_voltage(27) * math.log(4) / resistance * 1e9
    assert measure.agree_fraction(currents["i_xreference_xpm1"], expected, 0.2)
