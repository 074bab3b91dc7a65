import copy
import json

import pytest

from wurx import branches, cli, gmid, measure, netlist, predict, sizer

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"
CASES = ROOT / "tests" / "cases"
FOLDER = ROOT / "build" / "tests" / "predictions"
TOLERANCE = branches.TOLERANCE

# (device, quantity): reason with the figures, for every device whose prediction misses the 10 % bar at tt
MISSES = {}


def slice_devices(rests):
    design = netlist.load(DESIGN)
    return [(".".join(path + (device.name.lower(),)), device.rest) for path, _, device in branches.walk(design, branches.TOP)
            if device.rest in rests]


def cases(quantity):
    return [pytest.param(where, marks=pytest.mark.xfail(strict=True, reason=MISSES[(where, quantity)]), id=where)
            if (where, quantity) in MISSES else pytest.param(where, id=where)
            for where, _ in slice_devices({"conducting"})]


def lookup(design, where):
    for path, cell, device in branches.walk(design, branches.TOP):
        if ".".join(path + (device.name.lower(),)) == where:
            return path, cell, device
    raise KeyError(where)


@pytest.fixture(scope="module")
def design():
    return netlist.load(DESIGN)


@pytest.fixture(scope="module")
def rest():
    written, figures = sizer.simulate(DESIGN, FOLDER / "rest_tt")
    return written, figures


# the proof at tt

@pytest.mark.parametrize("where", cases("id"))
def test_predicted_current_agrees_with_the_operating_point(design, rest, where):
    path, _, device = lookup(design, where)
    measured = rest[1][branches.vector(path, device)]
    assert "id_na" in device.predicted, f"{where} holds no predicted ID"
    assert measure.agree_fraction(measured, device.predicted["id_na"], TOLERANCE), \
        f"{where}: {device.predicted['id_na']:.4f} nA predicted, {measured:.4f} nA simulated"


@pytest.mark.parametrize("where", cases("gm"))
def test_predicted_gm_agrees_with_the_operating_point(design, rest, where):
    path, _, device = lookup(design, where)
    measured = rest[1][branches.gm_vector(path, device)]
    assert "gm_us" in device.predicted, f"{where} holds no predicted gm"
    assert measure.agree_fraction(measured, device.predicted["gm_us"], TOLERANCE), \
        f"{where}: {device.predicted['gm_us']:.5f} uS predicted, {measured:.5f} uS simulated"


@pytest.mark.parametrize("where, rest_state", slice_devices({"off", "dummy"}))
def test_off_devices_and_dummies_stay_under_their_bounds(design, rest, where, rest_state):
    path, _, device = lookup(design, where)
    measured = rest[1][branches.vector(path, device)]
    assert measured <= branches.BOUNDS_NA[rest_state], f"{where}: {measured:.4g} nA, {rest_state}"


def test_every_branch_current_holds(design, rest):
    written, figures = rest
    failed = [finding.line() for finding in branches.judge(design, written, figures) if not finding.passed]
    assert failed == []


def test_device_check_lists_exactly_the_misses(design, rest):
    findings = branches.judge_devices(design, rest[1])
    assert len(findings) == len(slice_devices({"conducting"}))
    failed = {finding.where.split()[1] for finding in findings if not finding.passed}
    assert failed == {where for where, _ in MISSES}


# the design file's entries

def test_design_file_holds_the_tables_predictions(design):
    predictions, _ = predict.predict(design)
    conducting = 0
    for path, _, device in branches.walk(design, branches.TOP):
        key = ".".join(path + (device.name,))
        if device.rest != "conducting":
            assert device.predicted is None, f"{key} is {device.rest} but holds a prediction"
            continue
        conducting += 1
        assert set(device.predicted) == set(predict.FIELDS) | {"branch", "branch_na"}, key
        assert {field: device.predicted[field] for field in predict.FIELDS} == \
            {field: predictions[key][field] for field in predict.FIELDS}, key
    assert conducting == len(predictions)


def test_write_reproduces_the_committed_design(run_folder):
    copied = run_folder / "wurx_slice.json"
    text = json.loads(DESIGN.read_text())
    for cell in text["cells"].values():
        for device in cell["devices"]:
            if "predicted" in device:
                device["predicted"] = {key: device["predicted"][key] for key in ("branch", "branch_na")}
    copied.write_text(json.dumps(text))
    assert cli.main(["predict", "--design", str(copied), "--write"]) == 0
    assert copied.read_text() == DESIGN.read_text()


# limits of the device check

def figures_of(design, scale=None):
    """ID and gm of every conducting device as predicted, with one device's figure scaled."""
    figures = {}
    for path, _, device in branches.walk(design, branches.TOP):
        if device.rest == "conducting":
            figures[branches.vector(path, device)] = device.predicted["id_na"]
            figures[branches.gm_vector(path, device)] = device.predicted["gm_us"]
    if scale:
        name, factor = scale
        figures[name] *= factor
    return figures


@pytest.mark.parametrize("name", ["i_xdetector_xmd2", "g_xdetector_xmd2"])
@pytest.mark.parametrize("factor, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_device_just_past_ten_percent(design, name, factor, passes):
    findings = branches.judge_devices(design, figures_of(design, (name, factor)))
    failed = [finding.where for finding in findings if not finding.passed]
    assert failed == ([] if passes else ["wurx_detector xdetector.xmd2"])


def test_device_without_a_prediction_fails(design):
    changed = copy.deepcopy(design)
    device = changed.cells["wurx_detector"].device("XMR3")
    device.predicted = {key: device.predicted[key] for key in ("branch", "branch_na")}
    findings = branches.judge_devices(changed, figures_of(design))
    failed = [(finding.where, finding.note) for finding in findings if not finding.passed]
    assert failed == [("wurx_detector xdetector.xmr3", "conducting, but no predicted ID and gm")]
    assert "FAIL" in branches.report(findings)


def test_device_missing_from_the_operating_point_fails(design):
    figures = figures_of(design)
    del figures["g_xcomparator_xtail7"]
    failed = [(finding.where, finding.note) for finding in branches.judge_devices(design, figures) if not finding.passed]
    assert failed == [("wurx_comparator xcomparator.xtail7", "missing from the operating point")]


def test_deck_prints_gm_only_when_asked(design):
    probe = "@m.xtop.xcomparator.xgain.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert f"let g_xcomparator_xgain = 1e6*abs({probe})" in branches.deck(design, gm=True)
    assert "[gm]" not in branches.deck(design)


def test_garbled_operating_point_log_fails():
    with pytest.raises(measure.MeasureError, match="is not a number"):
        measure.figures((CASES / "predict_garbled_op.txt").read_text())


def test_report_counts_the_devices(design):
    findings = branches.judge_devices(design, figures_of(design, ("i_xreference_xnk4", 1.2)))
    summary = branches.report(findings).splitlines()[-1]
    count = len(findings)
    assert summary.startswith(f"check-branches: {count - 1} of {count} devices passed, 1 failed")


# the branch split on a small case

@pytest.fixture(scope="module")
def split():
    return netlist.load(CASES / "predict_split.json")


SPLIT_LEVELS = {"VSS": 0.0, "NBIAS": 0.3, "VB": 0.55, "xsplit.MID": ("source", "xsplit.XCAS"),
                "xsplit.TOP": ("diode", "xsplit.XLOAD")}


def test_parallel_fingers_share_and_series_devices_carry_the_branch(split):
    currents = predict.shares(predict.members(split, "split_top"))
    assert currents == {"xsplit.XSINK1": 15.0, "xsplit.XSINK2": 15.0, "xsplit.XCAS": 30.0, "xsplit.XLOAD": 30.0}


def test_split_case_predicts_every_conducting_device(split):
    predictions, levels = predict.predict(split, rules=SPLIT_LEVELS, top="split_top")
    assert sorted(predictions) == ["xsplit.XCAS", "xsplit.XLOAD", "xsplit.XSINK1", "xsplit.XSINK2"]
    assert predictions["xsplit.XSINK1"]["id_na"] == 15.0 and predictions["xsplit.XCAS"]["id_na"] == 30.0
    assert levels["xsplit.MID"] == pytest.approx(predictions["xsplit.XSINK1"]["vds"])
    # one finger of the three of XLOAD carries 10 nA at W = 2 um
    table = gmid.load("pfet_01v8_lvt", "tt")
    point = predictions["xsplit.XLOAD"]
    finger = table.lookup("id", w=2.0, l=6.0, vgs=point["vgs"], vds=point["vgs"])
    assert finger == pytest.approx(10e-9, rel=1e-4)


def test_group_with_two_branch_currents_fails(split):
    changed = copy.deepcopy(split)
    changed.cells["split_cell"].device("XSINK2").predicted = {"branch": "stack", "branch_na": 31}
    with pytest.raises(predict.PredictionError, match="gives 2 branch currents"):
        predict.shares(predict.members(changed, "split_top"))


def test_conducting_device_without_a_branch_fails(split):
    changed = copy.deepcopy(split)
    changed.cells["split_cell"].device("XCAS").predicted = None
    with pytest.raises(predict.PredictionError, match="names no branch"):
        predict.shares(predict.members(changed, "split_top"))


def test_missing_rest_level_fails(split):
    levels = {key: value for key, value in SPLIT_LEVELS.items() if key != "VB"}
    with pytest.raises(predict.PredictionError, match="no rest level is given for the net VB"):
        predict.predict(split, rules=levels, top="split_top")


def test_level_from_a_device_that_is_off_fails(split):
    levels = dict(SPLIT_LEVELS, VB=("diode", "xsplit.XDUM"))
    with pytest.raises(predict.PredictionError, match="does not conduct at rest"):
        predict.predict(split, rules=levels, top="split_top")


class Ratios:
    """A stand-in probe whose gm/ID depends on VDS alone."""

    def __init__(self, ratios):
        self.ratios = ratios

    def value(self, quantity, w, l, vgs, vds, vsb=0.0, keep=True):
        return self.ratios[round(vds, 3)]


@pytest.mark.parametrize("ratios, vds, expected", [
    ({0.05: 4.0, 0.1: 5.0}, 0.0, 1 / 0.3), ({0.05: 4.0, 0.1: 5.0}, 0.05, 4.0), ({0.05: 4.0, 0.1: 5.0}, 0.025, 1 / 0.275),
    ({0.05: 5.0, 0.1: 4.0}, 0.0, 1 / 0.15), ({0.05: 25.0, 0.1: 25.0}, 0.001, 25.0),
])
def test_triode_ratio_extrapolates_the_inverse(ratios, vds, expected):
    assert predict.triode_ratio(Ratios(ratios), 1.0, 1.0, 0.5, vds, 0.0) == pytest.approx(expected)


def test_triode_ratio_that_turns_negative_fails():
    with pytest.raises(predict.PredictionError, match="give none"):
        predict.triode_ratio(Ratios({0.05: 10.0, 0.1: 4.0}), 1.0, 1.0, 0.5, 0.0, 0.0)


def test_missing_tables_fail(split, run_folder):
    probes = predict.table_probes(folder=run_folder / "no_tables")
    with pytest.raises(gmid.TableError, match="make tables"):
        predict.predict(split, probes=probes, rules=SPLIT_LEVELS, top="split_top")
