from concurrent.futures import ThreadPoolExecutor

import pytest

from wurx import generators, measure, spice

ROOT = spice.ROOT
MARGIN = ROOT / "benches" / "margin.sp"
COMPARATOR = ROOT / "benches" / "comparator.sp"
BITS = ROOT / "tests" / "cases" / "margin_bits.sp"
CELLS = [generators.FOLDER / f"{name}.spice" for name in ("wurx_reference", "wurx_detector", "wurx_comparator")]
FOLDER = ROOT / "build" / "tests" / "margin_bench"
FIGURES = ["gap_op_mv", "gap_mv", "diff_shift_mv", "coarse_up_mv", "coarse_down_mv", "trip_up_mv", "trip_down_mv",
           "margin_one_mv", "margin_zero_mv", "decided"]
SEED = 1

# 60 mV leaves the '1' about 10 mV of margin at tt with seed 1, and 30 mV about -1.6 mV
LEVELS = {"clear": "0.06", "short": "0.03"}

# the 43.3 MHz carrier in windows of the same length as the scaled carrier's 8 cycles
FAST = {"carrier": "43.3e6", "cycles": "256"}


def margin(folder, seed=SEED, **params):
    return spice.run_deck(MARGIN, spice.corner("tt"), FOLDER / folder, CELLS, params, seed, timeout=3600)


def refused(run):
    try:
        return run()
    except (measure.MeasureError, spice.SimulationError) as error:
        return error


def jobs():
    table = {("margin", name): lambda amp=amp, name=name: margin(f"margin_{name}", amp=amp) for name, amp in LEVELS.items()}
    table |= {("bits", name): lambda amp=amp, name=name: spice.run_deck(
        BITS, spice.corner("tt"), FOLDER / f"bits_{name}", CELLS, {"amp": amp}, SEED, timeout=3600)
        for name, amp in LEVELS.items()}
    table[("margin", "other_seed")] = lambda: margin("margin_other_seed", seed=SEED + 1)
    table[("margin", "fast")] = lambda: margin("margin_fast", **FAST)
    table[("comparator", None)] = lambda: spice.run_deck(COMPARATOR, spice.corner("tt"), FOLDER / "comparator", CELLS,
                                                         seed=SEED, timeout=3600)
    table[("margin", "narrow_span")] = lambda: refused(lambda: margin("margin_narrow_span", span="0.5m"))
    return table


# the 43.3 MHz run takes about 220 s of CPU and the others about 20 s each, so all start at once
@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(8) as pool:
        futures = {key: pool.submit(job) for key, job in jobs().items()}
        yield {key: future.result() for key, future in futures.items()}


def test_bench_prints_every_figure(runs):
    assert set(FIGURES) <= set(runs[("margin", "clear")])


def test_margins_follow_from_the_figures(runs):
    values = runs[("margin", "clear")]
    assert values["margin_one_mv"] == pytest.approx(values["diff_shift_mv"] - values["gap_mv"] - values["trip_up_mv"], abs=1e-4)
    assert values["margin_zero_mv"] == pytest.approx(values["gap_mv"] + values["trip_down_mv"], abs=1e-4)
    assert values["decided"] == float(values["margin_one_mv"] > 0 and values["margin_zero_mv"] > 0)


def test_rest_gap_agrees_with_the_operating_point(runs):
    values = runs[("margin", "clear")]
    assert measure.agree(values["gap_mv"], values["gap_op_mv"], 0.01)


def test_trip_points_agree_with_the_comparator_bench(runs):
    values, stepped = runs[("margin", "clear")], runs[("comparator", None)]
    for edge in ("trip_up_mv", "trip_down_mv"):
        assert measure.agree(values[edge], stepped[edge], 0.2), f"{edge} {values[edge]:.3f} against {stepped[edge]:.3f} mV"


def test_one_seed_draws_the_same_slice_again(runs):
    clear, short = runs[("margin", "clear")], runs[("margin", "short")]
    for name in ("gap_mv", "trip_up_mv", "trip_down_mv"):
        assert clear[name] == pytest.approx(short[name], abs=1e-3)


def test_another_seed_draws_another_slice(runs):
    clear, other = runs[("margin", "clear")], runs[("margin", "other_seed")]
    assert abs(clear["gap_mv"] - other["gap_mv"]) > 0.01
    assert abs(clear["trip_up_mv"] - other["trip_up_mv"]) > 0.01


def test_shift_on_the_fast_carrier(runs):
    scaled, fast = runs[("margin", "clear")]["diff_shift_mv"], runs[("margin", "fast")]["diff_shift_mv"]
    assert measure.agree_fraction(scaled, fast, 0.03), f"{scaled:.3f} mV on the scaled carrier, {fast:.3f} mV at 43.3 MHz"


def test_trip_outside_the_span_fails(runs):
    assert isinstance(runs[("margin", "narrow_span")], measure.MeasureError)


# the direct transient of one '1' bit and one '0' bit at the same seed

def test_direct_transient_draws_the_same_rest_gap(runs):
    for name in LEVELS:
        assert measure.agree(-runs[("bits", name)]["diff_rest_mv"], runs[("margin", name)]["gap_mv"], 0.01)


@pytest.mark.parametrize("name", LEVELS)
def test_out_ends_the_one_high_exactly_when_its_margin_is_positive(runs, name):
    values, bits = runs[("margin", name)], runs[("bits", name)]
    assert bits["out_high_one"] == float(values["margin_one_mv"] > 0)
    assert bits["out_high_zero"] == float(values["margin_zero_mv"] <= 0)


@pytest.mark.parametrize("name", LEVELS)
def test_least_overdrive_of_the_one_agrees_with_its_margin(runs, name):
    values, bits = runs[("margin", name)], runs[("bits", name)]
    overdrive = bits["diff_least_mv"] - values["trip_up_mv"]
    assert measure.agree(overdrive, values["margin_one_mv"], 1.0), \
        f"{overdrive:.3f} mV in the bit against a margin of {values['margin_one_mv']:.3f} mV"


def test_levels_give_margins_of_both_signs(runs):
    assert runs[("margin", "clear")]["margin_one_mv"] > 1
    assert runs[("margin", "short")]["margin_one_mv"] < -1
