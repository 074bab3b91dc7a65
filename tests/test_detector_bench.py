import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from scipy import special

from wurx import generators, measure, spice

ROOT = spice.ROOT
DETECTOR = ROOT / "benches" / "detector.sp"
FIXED_STEP = ROOT / "tests" / "cases" / "detector_fixed_step.sp"
COUPLING = ROOT / "tests" / "cases" / "detector_coupling.sp"
CELLS = [generators.FOLDER / f"{name}.spice" for name in ("wurx_reference", "wurx_detector", "wurx_comparator")]
FOLDER = ROOT / "build" / "tests" / "detector_bench"
FIGURES = ["det_op_v", "det_rest_v", "det_settled_v", "drift_mv", "gap_op_mv", "shift_mv", "shift_scaled_mv",
           "carrier_error_pct"]
PROBED = ["n_ut_mv", "threshold_mv", "cgg_ff"]
F_SCALED = 43.3e6

# short runs for the tests of the measure, where only the arithmetic is judged
SHORT = {"t_settle": "1u", "t_rest": "30u"}

# the fixed-step run costs about 40 s of CPU per microsecond of burst, so both decks are compared on a
# burst of 6 us, which tests the solver's step on the carrier and not the settling
COMPARED = {"t_settle": "6u"}


def bench(folder, corner="tt", **params):
    found = spice.corner(corner) if isinstance(corner, str) else corner
    return spice.run_deck(DETECTOR, found, FOLDER / folder, CELLS, params, timeout=3600)


def window(cycles_scaled):
    return f"{cycles_scaled / F_SCALED:.12g}"


WINDOWS = {"whole": {"window": window(44)},
           "just_inside": {"window": window(44 * (1 + 0.5e-6))},
           "just_outside": {"window": window(44 * (1 + 2e-6))},
           "one_microsecond": {"window": "1u"},
           "whole_scaled_only": {"window": window(44), "f_rf": "433.5e6"}}
ORDERS = {"scaled_larger": "0.055", "scaled_smaller": "0.045"}
TEMPERATURES = (-40, 85)


def refused(run):
    try:
        return run()
    except measure.MeasureError as error:
        return error


def jobs():
    table = {
        ("tt", "bench"): lambda: bench("tt", probe=1),
        ("tt", "compared"): lambda: bench("tt_compared", **COMPARED),
        ("tt", "fixed_step"): lambda: spice.run_deck(FIXED_STEP, spice.corner("tt"), FOLDER / "fixed_step", CELLS,
                                                     COMPARED, timeout=3600),
        ("coupling", None): lambda: spice.run_deck(COUPLING, spice.corner("tt"), FOLDER / "coupling", CELLS),
    }
    for name, params in WINDOWS.items():
        table[("window", name)] = lambda name=name, params=params: refused(
            lambda: bench(f"window_{name}", **SHORT, **params))
    for name, amp in ORDERS.items():
        table[("order", name)] = lambda name=name, amp=amp: bench(f"order_{name}", **SHORT, amp_scaled=amp)
    for temp in TEMPERATURES:
        table[("temperature", temp)] = lambda temp=temp: bench(
            f"tt_{temp}C", spice.Corner(f"tt_{temp}C", "tt", 1.2, temp), amp=0.06, probe=1)
    return table


# every run of the file starts at once, because each 433 MHz run takes minutes of CPU
@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(8) as pool:
        yield {key: pool.submit(job) for key, job in jobs().items()}


def collect(runs, group):
    return {key[1]: future.result() for key, future in runs.items() if key[0] == group}


# schematic netlists of all three cells at tt

@pytest.fixture(scope="module")
def at_tt(runs):
    return collect(runs, "tt")


@pytest.fixture(scope="module")
def coupling(runs):
    return collect(runs, "coupling")[None]


def test_bench_prints_every_figure(at_tt):
    assert set(FIGURES + PROBED) <= set(at_tt["bench"])


def test_shift_agrees_with_the_fixed_step_sine(at_tt):
    shift, reference = at_tt["compared"]["shift_mv"], at_tt["fixed_step"]["shift_mv"]
    assert measure.agree_fraction(shift, reference, 0.03), f"{shift:.3f} mV against {reference:.3f} mV"


def test_rest_levels_of_both_decks_agree(at_tt):
    assert measure.agree(at_tt["bench"]["det_rest_v"], at_tt["fixed_step"]["det_rest_v"], 1e-5)


def hand_shift(coupling, amp):
    # MD's share of the capacitance at DET is its Cgg in series with the coupling capacitor
    n_ut = coupling["n_ut_mv"] / 1000
    cgg, coupling_ff = coupling["cgg_ff"], coupling["coupling_ff"]
    hold = coupling["det_total_ff"] - cgg * coupling_ff / (cgg + coupling_ff)
    k = coupling["gate_gain"] * hold / (hold + cgg)
    return 1000 * n_ut * math.log(special.i0(k * amp / n_ut)), k, hold


def test_shift_against_hand_calculation(at_tt, coupling):
    expected, k, hold = hand_shift(coupling, 0.05)
    shift = at_tt["bench"]["shift_mv"]
    assert measure.agree_fraction(shift, expected, 0.15), \
        f"{shift:.3f} mV against {expected:.3f} mV (k = {k:.4f}, hold {hold:.0f} fF)"


def test_coupling_run_probes_the_same_device(at_tt, coupling):
    assert measure.agree_fraction(coupling["n_ut_mv"], at_tt["bench"]["n_ut_mv"], 1e-4)
    assert measure.agree_fraction(coupling["cgg_ff"], at_tt["bench"]["cgg_ff"], 1e-4)


def test_scaled_carrier_agrees_at_tt(at_tt):
    assert at_tt["bench"]["carrier_error_pct"] < 3


def test_settled_det_agrees_with_the_operating_point(at_tt):
    values = at_tt["bench"]
    assert measure.agree(values["det_settled_v"], values["det_op_v"], 0.5e-3)
    assert abs(values["drift_mv"]) < 0.01


def test_threshold_from_gm_over_id_agrees_with_the_rest_gap(at_tt):
    values = at_tt["bench"]
    assert measure.agree_fraction(values["threshold_mv"], values["gap_op_mv"], 0.05)


# the averaging window

@pytest.fixture(scope="module")
def windows(runs):
    return collect(runs, "window")


@pytest.mark.parametrize("name", ["whole", "just_inside"])
def test_window_of_whole_cycles_prints_the_shift(windows, name):
    assert not isinstance(windows[name], Exception), windows[name]
    assert windows[name]["shift_mv"] > 0


@pytest.mark.parametrize("name", ["just_outside", "one_microsecond", "whole_scaled_only"])
def test_window_of_partial_cycles_fails(windows, name):
    assert isinstance(windows[name], measure.MeasureError)
    assert "not a whole number of cycles" in str(windows[name])
    log = (FOLDER / f"window_{name}" / "run.log").read_text()
    assert not re.search(r"(?m)^shift", log)


@pytest.fixture(scope="module")
def orders(runs):
    return collect(runs, "order")


@pytest.mark.parametrize("name", ["scaled_larger", "scaled_smaller"])
def test_carrier_error_in_both_orders(orders, name):
    values = orders[name]
    assert (values["shift_scaled_mv"] > values["shift_mv"]) == (name == "scaled_larger")
    expected = 100 * abs(values["shift_scaled_mv"] - values["shift_mv"]) / values["shift_mv"]
    assert values["carrier_error_pct"] == pytest.approx(expected, rel=1e-4)
    assert values["carrier_error_pct"] > 10


def test_missing_figure_fails(at_tt):
    log = (FOLDER / "tt" / "run.log").read_text()
    assert measure.figures(log, FIGURES)["shift_mv"] > 0
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("shift_mv"))
    with pytest.raises(measure.MeasureError, match="no figure shift_mv"):
        measure.figures(cut, FIGURES)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf"])
def test_garbled_figure_fails(at_tt, value):
    log = (FOLDER / "tt" / "run.log").read_text()
    garbled = re.sub(r"(?m)^carrier_error_pct\s*=.*$", f"carrier_error_pct = {value}", log)
    with pytest.raises(measure.MeasureError):
        measure.figures(garbled, FIGURES)


def test_garbled_log_fails(at_tt):
    log = (FOLDER / "tt" / "run.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.check_log(log + "meas tran det_burst avg v(det) from=2.148e-05 to=2.25e-05 failed!\n")


def test_missing_cell_fails(run_folder):
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DETECTOR, spice.corner("tt"), run_folder, [run_folder / "absent.spice"], SHORT)


def test_garbled_cell_fails(run_folder):
    garbled = run_folder / "garbled.spice"
    garbled.write_text(".subckt wurx_detector VDD VSS RFIN VB NBIAS DET REF\nXBROKEN a b sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DETECTOR, spice.corner("tt"), run_folder, CELLS[:1] + [garbled] + CELLS[2:], SHORT)


# 60 mV at -40 and 85 C, printed beside the threshold n Ut ln (4/3)

@pytest.fixture(scope="module")
def temperatures(runs):
    return collect(runs, "temperature")


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_shift_at_60mv_beside_the_threshold(temperatures, temp):
    values = temperatures[temp]
    print(f"tt, {temp} C, 60 mV: shift {values['shift_mv']:.2f} mV, threshold {values['threshold_mv']:.2f} mV, "
          f"rest gap {values['gap_op_mv']:.2f} mV, scaled shift {values['shift_scaled_mv']:.2f} mV")
    assert values["shift_mv"] > values["threshold_mv"]
