from concurrent.futures import ThreadPoolExecutor

import pytest

from wurx import generators, measure, spice

from conftest import ROOT

CELLS = [generators.FOLDER / f"{name}.spice" for name in ("wurx_reference", "wurx_detector", "wurx_comparator")]
REST = ROOT / "tests" / "cases" / "first_cut_rest.sp"
STARTUP = ROOT / "tests" / "cases" / "first_cut_startup.sp"
FOLDER = ROOT / "build" / "tests" / "first_cut"
CORNERS = list(spice.corners())
RAMPS = {"1us": "1u", "1ms": "1m"}

# 25 nA at tt; with the resistor's temperature coefficient the plan expects about 0.58 of it at ss_cold
# and 1.6 times at ff_hot, and ngspice, which leaves the coefficient out, lands inside those bounds
TYPICAL_NA = 25
LOWEST_NA = 0.58 * TYPICAL_NA
HIGHEST_NA = 1.6 * TYPICAL_NA


@pytest.fixture(scope="module")
def rest():
    def run(name):
        return name, spice.run_deck(REST, spice.corner(name), FOLDER / f"rest_{name}", CELLS)
    with ThreadPoolExecutor(6) as pool:
        return dict(pool.map(run, CORNERS))


@pytest.fixture(scope="module")
def startup():
    def run(job):
        name, ramp = job
        return job, spice.run_deck(STARTUP, spice.corner(name), FOLDER / f"startup_{name}_{ramp}", CELLS, {"ramp": RAMPS[ramp]})
    with ThreadPoolExecutor(6) as pool:
        return dict(pool.map(run, [(name, ramp) for name in CORNERS for ramp in RAMPS]))


@pytest.mark.parametrize("name", CORNERS)
def test_reference_current_lies_in_the_planned_range(rest, name):
    figures = rest[name]
    assert LOWEST_NA <= figures["core_na"] <= HIGHEST_NA
    if name == "tt":
        assert measure.agree_fraction(figures["core_na"], TYPICAL_NA, 0.1)
    for output in ("ibias_na", "sink_det_na", "sink_ref_na", "vb_branch_na"):
        assert measure.agree_fraction(figures[output], figures["core_na"], 0.1), output


@pytest.mark.parametrize("name", CORNERS)
def test_det_and_ref_lie_between_0v15_and_0v3(rest, name):
    assert 0.15 <= rest[name]["det_v"] <= 0.3
    assert 0.15 <= rest[name]["ref_v"] <= 0.3


@pytest.mark.parametrize("name", CORNERS)
def test_sinks_keep_four_thermal_voltages(rest, name):
    corner = spice.corner(name)
    assert min(rest[name]["det_v"], rest[name]["ref_v"]) >= 4 * measure.thermal_voltage(corner.temp)


@pytest.mark.parametrize("name", CORNERS)
def test_comparator_tail_keeps_five_thermal_voltages(rest, name):
    assert rest[name]["tail_v"] >= 5 * measure.thermal_voltage(spice.corner(name).temp)


@pytest.mark.parametrize("name", CORNERS)
def test_start_up_branch_is_off_at_rest(rest, name):
    assert rest[name]["startup_na"] < 2


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("name", CORNERS)
def test_reference_starts_from_a_supply_ramp(startup, name, ramp):
    figures = startup[(name, ramp)]
    assert figures["core_op_na"] > LOWEST_NA, "the operating point is not the running state"
    assert figures["started"] == 1, f"{figures['core_avg_na']:.2f} nA averaged against {figures['core_op_na']:.2f} nA"
