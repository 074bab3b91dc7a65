from concurrent.futures import ThreadPoolExecutor

import pytest

from wurx import measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "comparator.sp"
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"
REFERENCE = ROOT / "tests" / "cases" / "reference_standin.spice"
DETECTOR = ROOT / "tests" / "cases" / "detector_levels_standin.spice"
STANDINS = [STANDIN, REFERENCE, DETECTOR]
FIGURES = ["trip_up_mv", "trip_down_mv", "offset_mv", "hysteresis_mv", "offset_ramp_mv", "hysteresis_ramp_mv",
           "delay_rise_us", "delay_fall_us", "delay_us", "bias_na", "cm_v", "cm_drift_mv"]


def standin(folder, **settings):
    params = {f"standin_{name}": value for name, value in settings.items()}
    return spice.run_deck(DECK, spice.corner("tt"), folder, STANDINS, params)


CASES = {
    "slow_fall": dict(up="1.23m", down="-0.61m", rise="3u", fall="7u"),
    "slow_rise": dict(up="1.23m", down="-0.61m", rise="9u", fall="2u"),
    "shifted": dict(up="-33.1m", down="-35.7m", rise="4u", fall="4u"),
}


@pytest.fixture(scope="module")
def standin_runs():
    folder = ROOT / "build" / "tests" / "standin"
    with ThreadPoolExecutor(3) as pool:
        futures = {name: pool.submit(standin, folder / name, **case) for name, case in CASES.items()}
        return {name: future.result() for name, future in futures.items()}


def number(text):
    return float(text.replace("m", "e-3").replace("u", "e-6"))


@pytest.mark.parametrize("name", CASES)
def test_trip_points_of_the_standin(standin_runs, name):
    case, values = CASES[name], standin_runs[name]
    up, down = 1000 * number(case["up"]), 1000 * number(case["down"])
    assert values["trip_up_mv"] == pytest.approx(up, abs=0.03)
    assert values["trip_down_mv"] == pytest.approx(down, abs=0.03)
    assert values["offset_mv"] == pytest.approx((up + down) / 2, abs=0.03)
    assert values["hysteresis_mv"] == pytest.approx(up - down, abs=0.05)
    assert values["offset_ramp_mv"] == pytest.approx((up + down) / 2, abs=0.03)
    assert values["hysteresis_ramp_mv"] == pytest.approx(up - down, abs=0.05)


@pytest.mark.parametrize("name", CASES)
def test_delays_of_the_standin(standin_runs, name):
    case, values = CASES[name], standin_runs[name]
    rise, fall = 1e6 * number(case["rise"]), 1e6 * number(case["fall"])
    assert values["delay_rise_us"] == pytest.approx(rise, rel=0.01)
    assert values["delay_fall_us"] == pytest.approx(fall, rel=0.01)
    assert values["delay_us"] == pytest.approx(max(rise, fall), rel=0.01)


def test_fall_just_inside_the_step_window(run_folder):
    values = standin(run_folder, fall="95u")
    assert values["delay_us"] == pytest.approx(95, rel=0.01)


@pytest.mark.parametrize("settings", [dict(fall="105u"), dict(rise="105u")], ids=["fall", "rise"])
def test_edge_past_the_step_window_fails(run_folder, settings):
    with pytest.raises(measure.MeasureError):
        standin(run_folder, **settings)


@pytest.mark.parametrize("settings", [dict(coarse_rate="30"), dict(ramp_rate="2", ramp_margin="3m"),
                                      dict(fine_step="40u", fine_hold="400u", fine_levels="30"),
                                      dict(t_settle="80u", t_edge="120u")],
                         ids=["coarse_rate", "slow_ramp", "fine_sweep", "step_timing"])
def test_sweep_override_keeps_the_figures(run_folder, settings):
    values = spice.run_deck(DECK, spice.corner("tt"), run_folder, STANDINS, settings)
    assert values["trip_up_mv"] == pytest.approx(1.23, abs=0.03)
    assert values["trip_down_mv"] == pytest.approx(-0.61, abs=0.03)
    assert values["delay_us"] == pytest.approx(7, rel=0.01)


@pytest.mark.parametrize("margin", ["-0.3m", "-1m"])
def test_fine_sweep_that_starts_past_the_trip_fails(run_folder, margin):
    # the fine sweeps start past the trip points that the slow ramp found, so they switch in their approach
    with pytest.raises(measure.MeasureError, match="switched during its approach"):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, STANDINS, {"fine_start_margin": margin})


def test_fine_sweep_just_inside_its_start_keeps_the_figures(run_folder):
    values = spice.run_deck(DECK, spice.corner("tt"), run_folder, STANDINS, {"fine_start_margin": "0.1m"})
    assert values["trip_up_mv"] == pytest.approx(1.23, abs=0.03)
    assert values["trip_down_mv"] == pytest.approx(-0.61, abs=0.03)


def test_trip_outside_the_sweep_fails(run_folder):
    with pytest.raises(measure.MeasureError):
        standin(run_folder, up="61m", down="59m")


def test_missing_cell_fails(run_folder):
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [run_folder / "absent.spice", REFERENCE, DETECTOR])


def test_garbled_cell_fails(run_folder):
    garbled = run_folder / "garbled.spice"
    garbled.write_text(".subckt wurx_comparator VDD VSS INP INN IBIAS OUT\nXBROKEN a b sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [garbled, REFERENCE, DETECTOR])


@pytest.mark.parametrize("name", CASES)
def test_every_figure_is_printed(standin_runs, name):
    assert set(FIGURES) <= set(standin_runs[name])


@pytest.mark.parametrize("settings, bias", [({}, 25), ({"standin_ibias": "14.6n"}, 14.6), ({"ibias": "12n"}, 12)],
                         ids=["reference", "low_reference", "ideal"])
def test_bias_comes_from_the_reference_unless_set(run_folder, settings, bias):
    values = spice.run_deck(DECK, spice.corner("tt"), run_folder, STANDINS, settings)
    assert values["bias_na"] == pytest.approx(bias, rel=1e-3)


@pytest.mark.parametrize("ref", ["0.164", "0.299"])
def test_common_mode_is_the_detectors_ref(run_folder, ref):
    values = standin(run_folder, ref=ref, det="0.25")
    assert values["cm_v"] == pytest.approx(float(ref), abs=1e-6)
    assert values["cm_drift_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("vcm", ["0.15", "1m"])
def test_set_common_mode_replaces_ref(run_folder, vcm):
    values = spice.run_deck(DECK, spice.corner("tt"), run_folder, STANDINS, {"vcm": vcm, "standin_ref": 0.242})
    assert values["cm_v"] == pytest.approx(number(vcm), abs=1e-6)


@pytest.mark.parametrize("shift", ["3m", "-3m"])
def test_inputs_follow_ref_through_the_sweep(run_folder, shift):
    # REF moves 1 ms into the coarse ramp, which is where the bench reads the drift
    values = standin(run_folder, ref_shift=shift, shift_at="1m")
    assert values["cm_v"] == pytest.approx(0.242, abs=1e-6)
    assert values["cm_drift_mv"] == pytest.approx(3, abs=0.01)
    assert values["trip_up_mv"] == pytest.approx(1.23, abs=0.03)
    assert values["trip_down_mv"] == pytest.approx(-0.61, abs=0.03)


def test_missing_reference_fails(run_folder):
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [STANDIN, DETECTOR])


def test_missing_detector_fails(run_folder):
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [STANDIN, REFERENCE])


def test_garbled_detector_fails(run_folder):
    garbled = run_folder / "garbled.spice"
    garbled.write_text(".subckt wurx_detector VDD VSS RFIN VB NBIAS DET REF\nBREF REF VSS v = v(\n.ends wurx_detector\n")
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [STANDIN, REFERENCE, garbled])


def test_missing_deck_fails(run_folder):
    with pytest.raises(spice.SimulationError):
        spice.run_deck(run_folder / "absent.sp", spice.corner("tt"), run_folder, STANDINS)


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="no corner"):
        spice.corner("nokit")


def test_unknown_kit_fails():
    with pytest.raises(spice.SimulationError):
        spice.header(spice.corner("tt"), kit="nokit")


def test_passive_corner_is_swapped_in():
    cold = "\n".join(spice.model_lines(spice.corner("ss_cold")))
    assert "res_high" in cold and "cap_high" in cold and "res_nom" not in cold
    assert "parameters_fet_ss" in cold


def test_configuration_without_spice_options_fails(run_folder):
    plain = run_folder / "plain.toml"
    plain.write_text('include = "signoff/wurx_slice.limits.toml"\n')
    with pytest.raises(spice.SimulationError, match="no \\[spice\\] options"):
        spice.options(plain)


def test_header_carries_the_sign_off_options():
    assert spice.options() in spice.header(spice.corner("tt"))
