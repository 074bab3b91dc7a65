import copy
import json
import math

import pytest

from wurx import branches, explore, netlist, spice

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"
CASE = ROOT / "tests" / "cases" / "explore_design.json"
CELLS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in explore.CELLS]
MIDDLE = {"w_scale": 1.0, "l_scale": 1.0, "bias_scale": 1.0, "load_f": 1e-12}


@pytest.fixture(scope="module")
def design():
    return netlist.load(DESIGN)


@pytest.fixture(scope="module")
def rows():
    return explore.limits()


def clamps_by_device(clamps):
    return {(entry["device"], entry["param"]): entry for entry in clamps}


# points

def test_same_seed_gives_the_same_points():
    assert explore.points(20, 5) == explore.points(20, 5)
    assert len(explore.points()) == explore.COUNT


def test_another_seed_gives_other_points():
    first, second = explore.points(20, 5), explore.points(20, 6)
    assert all(one != other for one, other in zip(first, second))


def test_points_fill_each_range_once_a_stratum():
    count = 20
    for name, (low, high) in explore.RANGES.items():
        values = [point[name] for point in explore.points(count, 3)]
        if name in explore.LOGARITHMIC:
            values = [math.log10(value) for value in values]
            low, high = math.log10(low), math.log10(high)
        strata = sorted(int((value - low) / (high - low) * count) for value in values)
        assert strata == list(range(count)), name


@pytest.mark.parametrize("count, seed", [(0, 1), (2.5, 1), (2, -1), (2, "one")])
def test_a_garbled_count_or_seed_fails(count, seed):
    with pytest.raises(explore.ExploreError):
        explore.points(count, seed)


@pytest.mark.parametrize("name", explore.RANGES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_a_point_just_outside_each_range_fails(name, end):
    low, high = explore.RANGES[name]
    point = dict(MIDDLE, **{name: low * 0.999 if end == "low" else high * 1.001})
    with pytest.raises(explore.ExploreError, match=name):
        explore.check_point(point)


@pytest.mark.parametrize("name", explore.RANGES)
def test_a_point_at_each_end_passes(name):
    low, high = explore.RANGES[name]
    explore.check_point(dict(MIDDLE, **{name: low}))
    explore.check_point(dict(MIDDLE, **{name: high}))


@pytest.mark.parametrize("point", [{"w_scale": 1.0}, dict(MIDDLE, w_scale="1.0"), dict(MIDDLE, l_scale=math.nan),
                                   dict(MIDDLE, extra=1.0)], ids=["missing", "text", "nan", "extra"])
def test_a_garbled_point_fails(point):
    with pytest.raises(explore.ExploreError):
        explore.check_point(point)


def test_scale_design_refuses_a_point_outside(design):
    with pytest.raises(explore.ExploreError, match="bias_scale"):
        explore.scale_design(design, dict(MIDDLE, bias_scale=3.01))


# scaled design and clamps

def test_clamps_just_past_each_limit():
    case = netlist.load(CASE)
    _, clamps, _ = explore.scale_design(case, dict(MIDDLE, w_scale=0.3, l_scale=0.7))
    found = clamps_by_device(clamps)
    assert found[("XPM", "W")] == dict(cell="wurx_reference", device="XPM", param="W", scaled=0.417, used=0.42, rule="smallest model")
    assert found[("XPM", "L")]["used"] == 0.35 and found[("XPM", "L")]["rule"] == "smallest model"
    assert found[("XND", "L")]["used"] == 0.15 and found[("XND", "L")]["rule"] == "smallest model"
    assert found[("XSV", "L")] == dict(cell="wurx_reference", device="XSV", param="L", scaled=0.994, used=1.0, rule="off pfet")
    # at the limit exactly, or just inside it, nothing is clamped
    assert ("XPD", "W") not in found and ("XPD", "L") not in found and ("XSU", "L") not in found
    assert len(clamps) == 4


def test_clamp_at_the_largest_length():
    case = netlist.load(CASE)
    _, clamps, _ = explore.scale_design(case, dict(MIDDLE, w_scale=3.0, l_scale=1.5))
    assert clamps == [dict(cell="wurx_reference", device="XNK", param="L", scaled=20.1, used=20.0, rule="largest model")]


def test_clamped_sizes_reach_the_design(design):
    scaled, clamps, _ = explore.scale_design(design, dict(MIDDLE, w_scale=0.3, l_scale=0.7))
    found = clamps_by_device(clamps)
    assert found[("XSWA", "W")]["used"] == 0.42 and found[("XSWA", "W")]["rule"] == "smallest model"
    assert found[("XINV1P", "L")]["used"] == 1.0 and found[("XINV1P", "L")]["rule"] == "off pfet"
    assert scaled.cells["wurx_comparator"].device("XSWA").params == {"W": 0.42, "L": 0.35}
    assert scaled.cells["wurx_comparator"].device("XINV1P").params == {"W": 0.42, "L": 1.0}
    assert scaled.cells["wurx_comparator"].device("XINP1").params == {"W": 3.6, "L": 3.5}


def test_bias_scale_shortens_the_core_resistor_only(design):
    scaled, _, resistor = explore.scale_design(design, dict(MIDDLE, bias_scale=2.0))
    assert sorted(resistor) == [f"XRCORE{index}" for index in range(1, 7)]
    reference = scaled.cells["wurx_reference"]
    assert all(reference.device(name).params["L"] == 23.5 for name in resistor)
    assert reference.device("XRVB1").params["L"] == 47
    assert scaled.cells["wurx_detector"].device("XRGD1").params["L"] == 47


def test_a_reference_without_a_core_resistor_fails():
    case = netlist.load(CASE)
    cell = case.cells["wurx_reference"]
    cell.devices = [device for device in cell.devices if device.name != "XRB"]
    with pytest.raises(explore.ExploreError, match="no resistor chain"):
        explore.core_resistors(cell)


# margins

@pytest.mark.parametrize("row, value, sign", [
    ("supply_current", 1.5015, -1), ("supply_current", 1.4985, 1),
    ("detector_shift", 9.99, -1), ("detector_shift", 10.01, 1),
    ("comparator_delay", 20.02, -1), ("comparator_delay", 19.98, 1),
])
def test_margin_just_past_a_limit_has_the_right_sign(rows, row, value, sign):
    assert math.copysign(1, explore.margin(rows[row], value)) == sign
    assert abs(explore.margin(rows[row], value)) == pytest.approx(0.001)


@pytest.mark.parametrize("low, high, expected", [(-6.006, 2.0, -0.001), (-2.0, 6.006, -0.001), (-5.994, 0.0, 0.001),
                                                 (0.0, 5.994, 0.001), (-3.0, 4.8, 0.2), (-4.8, 3.0, 0.2)])
def test_a_row_with_min_and_max_gives_the_lesser_margin(rows, low, high, expected):
    assert explore.margin(rows["comparator_offset"], (low, high)) == pytest.approx(expected)


def test_margin_is_normalised_by_the_limit():
    assert explore.margin({"max": 2.0}, 1.0) == pytest.approx(0.5)
    assert explore.margin({"min": -4.0}, -5.0) == pytest.approx(-0.25)


@pytest.mark.parametrize("value", [math.nan, math.inf, "12.5", None, (1.0, math.nan)])
def test_a_garbled_value_has_no_margin(rows, value):
    with pytest.raises(explore.ExploreError):
        explore.margin(rows["detector_shift"], value)


@pytest.mark.parametrize("margins, least", [
    ({"supply_current": 0.1, "detector_shift": 0.3, "comparator_offset": 0.2, "comparator_delay": 0.4}, "supply_current"),
    ({"supply_current": 0.4, "detector_shift": 0.3, "comparator_offset": 0.2, "comparator_delay": 0.1}, "comparator_delay"),
    ({"supply_current": 0.4, "detector_shift": -0.3, "comparator_offset": 0.2, "comparator_delay": -0.1}, "detector_shift"),
    ({"supply_current": 0.4, "detector_shift": -0.1, "comparator_offset": 0.2, "comparator_delay": -0.3}, "comparator_delay"),
])
def test_smallest_margin_is_the_least_in_either_order(margins, least):
    assert explore.smallest(margins) == (least, margins[least])


@pytest.mark.parametrize("margins", [
    {"supply_current": 0.4, "detector_shift": 0.3, "comparator_offset": 0.2},
    {"supply_current": 0.4, "detector_shift": math.nan, "comparator_offset": 0.2, "comparator_delay": 0.1},
], ids=["missing", "nan"])
def test_a_missing_margin_gives_no_smallest(margins):
    assert explore.smallest(margins) == (None, None)


def test_limits_file_missing_or_without_a_row_fails(tmp_path):
    with pytest.raises(explore.ExploreError, match="cannot be read"):
        explore.limits(tmp_path / "nokit.limits.toml")
    path = tmp_path / "garbled.toml"
    path.write_text('[[spec]]\nname = "supply_current"\nfigure = "current.idd_ua"\nmax = "1.5"\n')
    with pytest.raises(explore.ExploreError, match="supply_current"):
        explore.limits(path)
    with pytest.raises(explore.ExploreError, match="no row detector_shift"):
        explore.limits(path, ("detector_shift",))
    path.write_text("[[spec]\n")
    with pytest.raises(explore.ExploreError, match="cannot be read"):
        explore.limits(path)


# offset estimate

def test_pair_and_load_of_the_comparator(design):
    pair, loads = explore.pair_and_load(design.cells["wurx_comparator"])
    assert [sorted(device.name for device in side) for side in pair] == [[f"XINP{i}" for i in range(1, 5)], [f"XINN{i}" for i in range(1, 5)]]
    assert [len(side) for side in loads] == [16, 16]
    assert {device.name[:6] for side in loads for device in side} == {"XLOADA", "XLOADX"}


def test_offset_estimate_by_hand(design):
    figures = {"comparator.offset_mv": 0.5, "current.pair_gm_id": 20.0, "current.load_gm_id": 30.0}
    estimate = explore.offset(design, figures)
    pair = math.sqrt(2) * 10.9 / math.sqrt(4 * 12 * 5)
    load = math.sqrt(2) * 5.46 / math.sqrt(16 * 3.75 * 3.5)
    sigma = math.hypot(pair, 1.5 * load)
    assert estimate["sigma_mv"] == pytest.approx(sigma)
    assert (estimate["low_mv"], estimate["high_mv"]) == pytest.approx((0.5 - 3 * sigma, 0.5 + 3 * sigma))
    assert "Pelgrom" in estimate["how"]


@pytest.mark.parametrize("removed", ["XINP4", "XINN4", "XLOADA16", "XLOADX16"])
def test_offset_estimate_takes_the_weaker_side_in_either_order(design, removed):
    weaker = copy.deepcopy(design)
    cell = weaker.cells["wurx_comparator"]
    cell.devices = [device for device in cell.devices if device.name != removed]
    figures = {"comparator.offset_mv": 0.0, "current.pair_gm_id": 20.0, "current.load_gm_id": 20.0}
    estimate = explore.offset(weaker, figures)
    if removed.startswith("XIN"):
        assert estimate["pair_sigma_mv"] == pytest.approx(math.sqrt(2) * 10.9 / math.sqrt(3 * 12 * 5))
        assert estimate["load_sigma_mv"] == pytest.approx(math.sqrt(2) * 5.46 / math.sqrt(16 * 3.75 * 3.5))
    else:
        assert estimate["pair_sigma_mv"] == pytest.approx(math.sqrt(2) * 10.9 / math.sqrt(4 * 12 * 5))
        assert estimate["load_sigma_mv"] == pytest.approx(math.sqrt(2) * 5.46 / math.sqrt(15 * 3.75 * 3.5))


def test_offset_estimate_without_a_comparator_fails():
    with pytest.raises(explore.ExploreError, match="wurx_comparator"):
        explore.offset(netlist.load(CASE), {"comparator.offset_mv": 0.0, "current.pair_gm_id": 20.0, "current.load_gm_id": 20.0})


def test_record_without_a_figure_is_no_pass(design, rows):
    figures = {"current.idd_ua": 0.28, "current.pair_gm_id": 21.0, "current.load_gm_id": 30.0,
               "comparator.offset_mv": 0.02, "comparator.delay_us": 4.7}
    entry = explore.record(3, MIDDLE, [], {}, figures, ["detector"], design, rows, DESIGN)
    assert entry["failed"] == ["detector"]
    assert "detector_shift" in entry["missing"] and "detector_shift" not in entry["margins"]
    assert entry["smallest_margin"] is None and entry["binding"] is None
    assert entry["margins"]["supply_current"] == pytest.approx((1.5 - 0.28) / 1.5)


def test_table_shows_a_point_without_a_margin(design, rows):
    entry = explore.record(3, MIDDLE, [], {}, {"current.idd_ua": 0.28}, ["detector", "comparator"], design, rows, DESIGN)
    line = explore.table([entry]).splitlines()[1]
    assert line.split()[0] == "3" and "none, missing comparator_delay, comparator_offset, detector_shift" in line


def test_record_with_a_garbled_figure_is_no_pass(design, rows):
    figures = {"current.idd_ua": math.nan, "current.pair_gm_id": 21.0, "current.load_gm_id": 30.0,
               "comparator.offset_mv": 0.02, "comparator.delay_us": 4.7, "detector.shift_mv": 12.0}
    entry = explore.record(0, MIDDLE, [], {}, figures, [], design, rows, DESIGN)
    assert "supply_current" in entry["missing"]
    assert entry["smallest_margin"] is None


def test_record_without_the_gm_ratio_has_no_offset_margin(design, rows):
    figures = {"current.idd_ua": 0.28, "comparator.offset_mv": 0.02, "comparator.delay_us": 4.7, "detector.shift_mv": 12.0}
    entry = explore.record(0, MIDDLE, [], {}, figures, [], design, rows, DESIGN)
    assert "current.pair_gm_id" in entry["missing"]["comparator_offset"]
    assert entry["smallest_margin"] is None


# simulations

def intended_supply_na(design):
    """Sum of the intended currents of the conducting branches that have a device with its drain or source on
    its cell's positive supply, each branch once."""
    found = {}
    for path, cell, device in branches.walk(design, branches.TOP):
        supplies = {net.name for net in cell.nets if net.role == "supply_pos"}
        if device.rest == "conducting" and {device.net("D"), device.net("S")} & supplies:
            found[(path, cell.name, device.predicted["branch"])] = device.predicted["branch_na"]
    return sum(found.values())


def test_supply_current_of_the_committed_netlists(design, run_folder):
    values = spice.run_deck(ROOT / "benches" / "current.sp", spice.corner("tt"), run_folder, CELLS, {"t_charge": "200u"})
    intended = intended_supply_na(design)
    assert intended == pytest.approx(268.78, abs=0.01)
    assert 1000 * values["idd_ua"] == pytest.approx(intended, rel=0.10)
    assert values["idd_tran_ua"] == pytest.approx(values["idd_ua"], rel=0.02)
    assert values["out_v"] < 0.1 * spice.corner("tt").vdd


def test_exploration_of_two_points(run_folder):
    # the detector runs on the scaled carrier here, which keeps the test near two minutes at one run at a time
    records = explore.explore(2, explore.SEED, DESIGN, workers=1, folder=run_folder, progress=None, scaled_carrier=True)
    lines = [json.loads(line) for line in (run_folder / "exploration.jsonl").read_text().splitlines()]
    assert lines == json.loads(json.dumps(records))
    assert [line["index"] for line in lines] == [0, 1]
    assert [line["scales"] for line in lines] == explore.points(2, explore.SEED)
    failed = (run_folder / "failed.jsonl").read_text().splitlines() if (run_folder / "failed.jsonl").is_file() else []
    for line in lines:
        assert (run_folder / "points" / f"{line['index']:02d}" / "netlist" / "wurx_comparator.spice").is_file()
        if line["failed"]:
            assert failed and line["smallest_margin"] is None
            continue
        assert line["where"] == "tt (1.2 V, 27 C), schematic, detector at 43.3 MHz"
        assert set(line["margins"]) == set(explore.ROWS)
        assert line["smallest_margin"] == min(line["margins"].values())
        assert line["margins"][line["binding"]] == line["smallest_margin"]
        for figure in ("current.idd_ua", "detector.shift_mv", "comparator.offset_mv", "comparator.hysteresis_mv",
                       "comparator.delay_rise_us", "comparator.delay_fall_us", "comparator.delay_us"):
            assert math.isfinite(line["figures"][figure]), figure
    assert (run_folder / "exploration.png").stat().st_size > 0
