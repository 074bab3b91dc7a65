import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from wurx import generators, measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "recovery.sp"
STANDINS = [ROOT / "tests" / "cases" / f"{name}_standin.spice" for name in ("reference", "recovery", "comparator")]
CELLS = [generators.FOLDER / f"{name}.spice" for name in ("wurx_reference", "wurx_detector", "wurx_comparator")]
FOLDER = ROOT / "build" / "tests" / "recovery_bench"
FIGURES = ["det_op_v", "det_rest_v", "out_high_at_end", "det_undershoot_mv", "diff_after_mv", "recovery_us"]
LIMIT_US = 40
SETTLE_TOLERANCE_MV = 2
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([-+0-9.e]+?)(meg|k|m|u|n|p|f)?", text.lower())
    assert found, f"{text} is not a SPICE number"
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def default(name):
    found = re.findall(rf"(?im)^\.(?:param|options)\b.*?\b{name}=(\S+)", DECK.read_text())
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return number(found[0])


END_US = 1e6 * (default("settle") + 2 * default("edge") + default("burst"))


def after_end(microseconds):
    return f"{END_US + microseconds:.6g}u"


# stand-ins

def standin(folder, **settings):
    # the comparator stand-in switches 10 ns after its trip point, so OUT follows DET
    params = {"standin_rise": "10n", "standin_fall": "10n"} | {f"standin_{name}": value for name, value in settings.items()}
    return spice.run_deck(DECK, spice.corner("tt"), folder, STANDINS, params)


def printed(folder):
    """The figures of a run whose log reports an error, read past the error lines."""
    log = (folder / "run.log").read_text()
    return measure.figures("\n".join(line for line in log.splitlines() if not measure.ERROR.search(line)))


CASES = {
    "falls_inside": dict(delay="39u"),
    "falls_past": dict(delay="41u"),
    "falls_twice": dict(delay="5u", bump=0.2, bump_from=after_end(20), bump_to=after_end(39)),
    "deeper_dip_second": dict(delay="5u", dip="20m", dip_at=after_end(10), dip_to=after_end(12),
                              second_dip="50m", second_dip_at=after_end(20), second_dip_to=after_end(22)),
    "deeper_dip_first": dict(delay="5u", dip="50m", dip_at=after_end(10), dip_to=after_end(12),
                             second_dip="20m", second_dip_at=after_end(20), second_dip_to=after_end(22)),
    "below_rest_at_45us": dict(delay="5u", dip="3m", dip_at=after_end(44), dip_to=after_end(46)),
    "drift_inside": dict(delay="5u", drift="1.9m"),
}
FAILING = {
    "never_falls": dict(delay="100u"),
    "never_rises": dict(shift=0),
    "drift_past": dict(delay="5u", drift="2.1m"),
}


# the schematic run takes minutes, so it starts beside the stand-ins
@pytest.fixture(scope="module")
def runs():
    def run(name):
        folder = FOLDER / "standin" / name
        try:
            return standin(folder, **(CASES | FAILING)[name])
        except measure.MeasureError as error:
            return error
    with ThreadPoolExecutor(8) as pool:
        futures = {name: pool.submit(run, name) for name in CASES | FAILING}
        futures[None] = pool.submit(spice.run_deck, DECK, spice.corner("tt"), FOLDER / "schematic_tt", CELLS,
                                    timeout=3600)
        yield futures


@pytest.fixture(scope="module")
def standin_runs(runs):
    return {name: future.result() for name, future in runs.items() if name is not None}


@pytest.mark.parametrize("name", CASES)
def test_every_figure_is_printed(standin_runs, name):
    assert not isinstance(standin_runs[name], Exception), standin_runs[name]
    assert set(FIGURES) <= set(standin_runs[name])


@pytest.mark.parametrize("name, expected", [("falls_inside", 39), ("falls_past", 41)])
def test_recovery_on_both_sides_of_the_limit(standin_runs, name, expected):
    values = standin_runs[name]
    assert values["recovery_us"] == pytest.approx(expected, abs=0.5)
    assert (values["recovery_us"] <= LIMIT_US) == (expected < LIMIT_US)
    assert values["out_high_at_end"] == 1


def test_recovery_is_the_last_fall(standin_runs):
    assert standin_runs["falls_twice"]["recovery_us"] == pytest.approx(39, abs=0.5)


@pytest.mark.parametrize("name", ["deeper_dip_second", "deeper_dip_first"])
def test_undershoot_is_the_deepest_dip(standin_runs, name):
    assert standin_runs[name]["det_undershoot_mv"] == pytest.approx(50, abs=0.1)


def test_no_undershoot_without_a_dip(standin_runs):
    assert standin_runs["falls_inside"]["det_undershoot_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("name, expected", [("below_rest_at_45us", -3), ("deeper_dip_first", 0)])
def test_difference_45us_after_the_burst(standin_runs, name, expected):
    assert standin_runs[name]["diff_after_mv"] == pytest.approx(expected, abs=0.05)


def test_settled_det_inside_the_tolerance(standin_runs):
    values = standin_runs["drift_inside"]
    assert 1e3 * (values["det_rest_v"] - values["det_op_v"]) == pytest.approx(1.9, abs=0.05)
    assert values["recovery_us"] == pytest.approx(5, abs=0.5)


def test_det_settled_past_the_tolerance_fails(standin_runs):
    assert isinstance(standin_runs["drift_past"], measure.MeasureError)
    values = printed(FOLDER / "standin" / "drift_past")
    assert 1e3 * (values["det_rest_v"] - values["det_op_v"]) > SETTLE_TOLERANCE_MV
    assert "recovery_us" not in values


def test_out_that_never_falls_fails(standin_runs):
    assert isinstance(standin_runs["never_falls"], measure.MeasureError)
    values = printed(FOLDER / "standin" / "never_falls")
    assert values["out_high_at_end"] == 1 and "recovery_us" not in values
    with pytest.raises(measure.MeasureError):
        measure.figures((FOLDER / "standin" / "never_falls" / "run.log").read_text(), FIGURES)


def test_out_that_never_rises_fails(standin_runs):
    assert isinstance(standin_runs["never_rises"], measure.MeasureError)
    values = printed(FOLDER / "standin" / "never_rises")
    assert values["out_high_at_end"] == 0 and "recovery_us" not in values


def test_missing_recovery_fails(standin_runs):
    log = (FOLDER / "standin" / "falls_inside" / "run.log").read_text()
    assert measure.figures(log, FIGURES)["recovery_us"] < LIMIT_US
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("recovery_us"))
    with pytest.raises(measure.MeasureError, match="no figure recovery_us"):
        measure.figures(cut, FIGURES)


@pytest.mark.parametrize("value", ["3.9.1", "nan", "failed"])
def test_garbled_figure_fails(standin_runs, value):
    log = (FOLDER / "standin" / "falls_inside" / "run.log").read_text()
    garbled = re.sub(r"(?m)^recovery_us\s*=.*$", f"recovery_us = {value}", log)
    with pytest.raises(measure.MeasureError):
        measure.figures(garbled, FIGURES)


def test_garbled_log_fails(standin_runs):
    log = (FOLDER / "standin" / "falls_inside" / "run.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.figures(log + " meas tran t_fall when v(out)=v(half) fall=last failed!\n", FIGURES)


@pytest.mark.parametrize("position", [0, 1, 2], ids=["reference", "detector", "comparator"])
def test_missing_cell_fails(run_folder, position):
    cells = list(STANDINS)
    cells[position] = run_folder / "absent.spice"
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, cells)


def test_garbled_cell_fails(run_folder):
    garbled = run_folder / "garbled.spice"
    garbled.write_text(".subckt wurx_detector VDD VSS RFIN VB NBIAS DET REF\nXBROKEN a b sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(DECK, spice.corner("tt"), run_folder, [STANDINS[0], garbled, STANDINS[2]])


def test_carrier_is_stepped_inside_a_period():
    assert default("reltol") <= 2e-4
    assert default("max_step") < 1 / default("carrier")


# schematic at tt

def test_schematic_recovers_inside_the_limit(runs):
    values = runs[None].result()
    assert values["out_high_at_end"] == 1
    assert abs(values["det_rest_v"] - values["det_op_v"]) <= 1e-3 * SETTLE_TOLERANCE_MV
    assert values["recovery_us"] < LIMIT_US
