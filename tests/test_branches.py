import copy
import math
import re

import pytest

from wurx import branches, generators, measure, netlist, spice

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"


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
    assert "its devices give 2 intended currents" in notes


def test_garbled_design_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(DESIGN.read_text()[:-40])
    with pytest.raises(netlist.NetlistError, match="not valid JSON"):
        branches.check(garbled, tmp_path / "run")


def test_no_branch_fails(design):
    empty = copy.deepcopy(design)
    for cell in empty.cells.values():
        cell.devices = [device for device in cell.devices if device.type == "other" or device.rest != "conducting"]
    with pytest.raises(branches.BranchError, match="no conducting branch"):
        branches.judge(empty, empty, {})


@pytest.fixture(scope="module")
def rest_point():
    return branches.measure_currents(DESIGN, ROOT / "build" / "tests" / "branches")


def test_every_branch_holds_at_the_tt_rest_point(design, rest_point):
    written, currents = rest_point
    findings = branches.judge(design, written, currents)
    assert failed(findings) == [], branches.report(failed(findings))


def test_core_current_against_hand_calculation(rest_point):
    # n Ut ln K / R, with n = 1.3 and K = 4 of the design, and R the six 47 um segments at 0.3464 Mohm
    _, currents = rest_point
    resistance = 6 * 0.3464e6
    expected = 1.3 * measure.thermal_voltage(27) * math.log(4) / resistance * 1e9
    assert measure.agree_fraction(currents["i_xreference_xpm1"], expected, 0.2)
