import json
import math

import pytest

from wurx import branches, gmid, measure, netlist, sizer

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"
FOLDER = ROOT / "build" / "tests" / "sizer"
TOLERANCE = 0.10

# the second stage and the hysteresis switch sit deep in triode at rest, a few millivolts across them, where
# the tables hold no point between VDS = 0 and 50 mV and their gm is interpolated linearly
MISSES = {
    ("wurx_comparator", "XGAIN", "gm"): "gm 0.1004 uS predicted against 0.0630 uS at the operating point (-37.3 %), VDS 2.6 mV",
    ("wurx_comparator", "XSWA", "gm"): "gm 0.0052 uS predicted against 0.0063 uS at the operating point (+22.1 %), VDS under 1 mV",
}


def committed_groups(rest):
    design = netlist.load(DESIGN)
    found = []
    for entry in sizer.GROUPS:
        cell, name = entry[0], entry[1]
        devices = sizer.members(design.cells[cell], name)
        if devices[0].rest in rest:
            found.append((cell, sizer.group_key(entry)))
    return found


def cases(quantity):
    return [pytest.param(cell, group, marks=pytest.mark.xfail(strict=True, reason=MISSES[(cell, group, quantity)]))
            if (cell, group, quantity) in MISSES else pytest.param(cell, group)
            for cell, group in committed_groups({"conducting"})]


@pytest.fixture(scope="module")
def first_cut():
    return sizer.first_cut(folder=FOLDER)


@pytest.fixture(scope="module")
def rest(first_cut):
    design = netlist.load(FOLDER / "first_cut_design.json")
    written, figures = sizer.simulate(FOLDER / "first_cut_design.json", FOLDER / "rest_tt")
    return design, written, figures


def devices_of(design, cell, group, first_cut):
    entry = next(entry for entry in first_cut["groups"] if entry["cell"] == cell and entry["group"] == group)
    found = []
    for path, owner, device in branches.walk(design, branches.TOP):
        if owner.name == cell and device.name in entry["devices"]:
            found.append((path, device))
    assert len(found) == entry["count"], f"{group}: {len(found)} devices in the slice, {entry['count']} in the first cut"
    return found


@pytest.mark.parametrize("cell, group", cases("id"))
def test_predicted_current_agrees_with_the_operating_point(first_cut, rest, cell, group):
    design, _, figures = rest
    for path, device in devices_of(design, cell, group, first_cut):
        measured = figures[branches.vector(path, device)]
        assert measure.agree_fraction(measured, device.predicted["id_na"], TOLERANCE), \
            f"{device.name}: {device.predicted['id_na']:.4f} nA predicted, {measured:.4f} nA simulated"


@pytest.mark.parametrize("cell, group", cases("gm"))
def test_predicted_gm_agrees_with_the_operating_point(first_cut, rest, cell, group):
    design, _, figures = rest
    for path, device in devices_of(design, cell, group, first_cut):
        measured = figures[branches.gm_vector(path, device)]
        assert measure.agree_fraction(measured, device.predicted["gm_us"], TOLERANCE), \
            f"{device.name}: {device.predicted['gm_us']:.5f} uS predicted, {measured:.5f} uS simulated"


@pytest.mark.parametrize("cell, group", committed_groups({"off", "dummy"}))
def test_off_devices_and_dummies_stay_under_their_bounds(first_cut, rest, cell, group):
    design, _, figures = rest
    for path, device in devices_of(design, cell, group, first_cut):
        measured = figures[branches.vector(path, device)]
        assert measured <= branches.BOUNDS_NA[device.rest], f"{device.name}: {measured:.4g} nA, {device.rest}"


def test_branch_check_passes_on_the_first_cut(rest):
    design, written, figures = rest
    failed = [finding.line() for finding in branches.judge(design, written, figures) if not finding.passed]
    assert failed == []


def test_design_file_names_its_writer_and_holds_predictions(first_cut):
    text = (FOLDER / "first_cut_design.json").read_text()
    assert json.loads(text)["written_by"].startswith("wurx size (make size)")
    design = netlist.load(FOLDER / "first_cut_design.json")
    for path, cell, device in branches.walk(design, branches.TOP):
        assert "m" not in device.params and "mult" not in device.params
        if device.rest == "conducting":
            assert {"gm_us", "id_na", "gm_id", "region", "branch", "branch_na"} <= set(device.predicted), device.name
            assert device.predicted["region"] in ("weak", "moderate", "strong")


def test_every_device_group_records_its_rule(first_cut):
    for entry in first_cut["groups"]:
        assert entry["rule"], entry["group"]
        assert "committed" in entry and "differences" in entry, entry["group"]
    assert first_cut["lookups"]["XSD"], "no table lookup was recorded for the sinks"


def test_same_inputs_give_the_same_first_cut(first_cut, run_folder):
    again = sizer.first_cut(folder=run_folder)
    first, second = (dict(record, seconds=None) for record in (first_cut, again))
    assert json.dumps(first, sort_keys=True, default=float) == json.dumps(second, sort_keys=True, default=float)
    assert (run_folder / "first_cut_design.json").read_text() == (FOLDER / "first_cut_design.json").read_text()


def test_clamped_sizes_are_recorded(first_cut):
    assert first_cut["units"]["switch"]["clamped"] == ["W at the smallest model, 0.42 um"]


@pytest.mark.parametrize("device, width, length, off_pfet, expected", [
    ("nfet_01v8_lvt", 0.42, 1.0, False, ["W at the smallest model, 0.42 um"]),
    ("nfet_01v8_lvt", 0.43, 1.0, False, []),
    ("pfet_01v8_lvt", 1.1, 0.35, False, ["L at the smallest model, 0.35 um"]),
    ("pfet_01v8_lvt", 1.1, 0.36, False, []),
    ("pfet_01v8_lvt", 0.42, 1.0, True, ["W at the smallest model, 0.42 um", "L at the off-pfet rule, 1 um"]),
    ("pfet_01v8_lvt", 1.1, 1.05, True, []),
])
def test_clamp_points(device, width, length, off_pfet, expected):
    assert sizer.clamps(device, width, length, off_pfet) == expected


def test_missing_table_fails_naming_make_tables(run_folder):
    with pytest.raises(gmid.TableError, match="make tables"):
        sizer.first_cut(folder=run_folder, tables=sizer.table_loader(run_folder / "no_tables"))


def test_budget_outside_the_tables_fails(run_folder):
    with pytest.raises(sizer.SizingError, match="fits no table width"):
        sizer.first_cut(folder=run_folder, sigmas={"detector sinks": 0.05})
    assert not (run_folder / "first_cut.json").exists()


def test_missing_design_file_fails(run_folder):
    with pytest.raises(netlist.NetlistError, match="cannot be read"):
        sizer.first_cut(run_folder / "absent.json", folder=run_folder)


def test_limits_without_the_offset_row_fail(run_folder):
    limits = run_folder / "limits.toml"
    text = (ROOT / "signoff" / "wurx_slice.limits.toml").read_text()
    limits.write_text(text.replace('name = "comparator_offset"', 'name = "comparator_offset_garbled"'))
    with pytest.raises(sizer.SizingError, match="no spec row comparator_offset"):
        sizer.run(limits=limits)


@pytest.mark.parametrize("pair, passes", [(1.7320, True), (1.7321, False)])
def test_comparator_offset_just_past_the_limit(pair, passes):
    # with 1.0 mV of load offset the limit of 6 mV is reached at a pair sigma of 1.73205 mV
    sigmas = {"comparator pair": pair, "comparator loads": 1.0}
    if passes:
        assert sizer.comparator_offset(sigmas, 6.0) <= 6.0
    else:
        with pytest.raises(sizer.SizingError, match="exceeds the 6 mV"):
            sizer.comparator_offset(sigmas, 6.0)


def test_comparator_offset_without_a_limit_fails():
    with pytest.raises(sizer.SizingError, match="no usable limit"):
        sizer.comparator_offset({"comparator pair": 1.0, "comparator loads": 1.0}, math.inf)


@pytest.mark.parametrize("values", [(3.0, 11.0), (11.0, 3.0)])
def test_worst_leakage_in_both_orders(values):
    entries = {f"corner {index}": {"na": value} for index, value in enumerate(values)}
    assert sizer.worst_leakage(entries) == 11.0


def test_no_leakage_fails():
    with pytest.raises(sizer.SizingError, match="no off-pfet leakage"):
        sizer.worst_leakage({})


@pytest.mark.parametrize("ic, name", [(0.0999, "weak"), (0.1, "moderate"), (9.99, "moderate"), (10.0, "strong")])
def test_region_edges(ic, name):
    assert sizer.region(ic) == name


class Curve:
    """A stand-in probe whose inversion coefficient is a table of (width, length) pairs."""

    def __init__(self, values):
        self.values = values

    def ic_at(self, current, width, length, vds, vsb=0.0):
        return self.values.get((width, length), 1e3)


@pytest.mark.parametrize("order", [(0.04, 0.02), (0.02, 0.04)])
def test_area_sizing_picks_the_nearest_inversion_in_both_orders(order):
    family = dict(sizer.FAMILIES["nbias"], ic=0.03, fingers=(2, 2))
    # 10 um2 over 2 fingers is 2.5 um at W = 2.8 um (1.8 um on the grid) and 1.05 um at W = 4.8 um
    probe = Curve({(2.8, 1.8): order[0], (4.8, 1.05): order[1]})
    sized = sizer.size_area(probe, family, 25e-9, 10.0)
    assert sized["ic"] == min(order, key=lambda value: abs(math.log(value / 0.03)))


def test_area_sizing_with_no_fit_fails():
    family = dict(sizer.FAMILIES["nbias"], fingers=(2, 2))
    with pytest.raises(sizer.SizingError, match="fits no table width"):
        sizer.size_area(Curve({}), family, 25e-9, 1e6)


def test_written_by_is_the_only_extra_key_the_reader_takes():
    text = json.loads(DESIGN.read_text())
    assert netlist.loads(json.dumps(dict(text, written_by="wurx size"))).cells
    with pytest.raises(netlist.NetlistError, match="unknown key colour"):
        netlist.loads(json.dumps(dict(text, colour="red")))


@pytest.mark.parametrize("length, clear", [(1.0205, True), (1.0195, False), (0.9795, True), (0.9805, False)])
def test_lengths_keep_clear_of_bin_edges(length, clear):
    assert sizer.clear_of_edges(length, (1.0,)) == clear


class Leak:
    """A stand-in probe whose current is a function of the length only."""

    def __init__(self, current):
        self.current = current

    def value(self, quantity, w, l, vgs, vds, vsb=0.0, keep=True):
        return self.current(l)


def test_off_sizing_takes_the_first_length_under_the_bound():
    family = sizer.FAMILIES["switch"]
    tt = Leak(lambda length: 0.02001e-9 if length < 1.0 else 0.01999e-9)
    hot = Leak(lambda length: 0.1e-9)
    assert sizer.size_off([tt, hot], family, 0.2)["L"] == min(value for value in sizer.lengths("nfet_01v8_lvt", 0.15) if value >= 1.0)


def test_off_sizing_fails_when_hot_leakage_is_just_past_the_bound():
    family = sizer.FAMILIES["switch"]
    with pytest.raises(sizer.SizingError, match="under 0.2 nA at ff and 85 C"):
        sizer.size_off([Leak(lambda length: 0.0), Leak(lambda length: 0.2001e-9)], family, 0.2)


def test_missing_group_fails():
    design = netlist.load(DESIGN)
    with pytest.raises(sizer.SizingError, match="wurx_comparator has no device XNOPE"):
        sizer.members(design.cells["wurx_comparator"], "XNOPE#")
