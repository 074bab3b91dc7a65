import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from wurx import generators, measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "comparator.sp"
SCHEMATIC = generators.FOLDER / "wurx_comparator.spice"
REFERENCE = generators.FOLDER / "wurx_reference.spice"
DETECTOR = generators.FOLDER / "wurx_detector.spice"
CELLS = [SCHEMATIC, REFERENCE, DETECTOR]
SEEDS = (1, 2, 3, 4, 5)


def patched_copy(patch, folder):
    """The design and layout folders with a planted patch applied, as signoff would plant it, and the
    comparator's netlist written from the patched design."""
    copy = folder / "copy"
    shutil.rmtree(copy, ignore_errors=True)
    for part in ("design", "layout"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True)
    generators.build(copy / "design" / "wurx_slice.json", copy / "build" / "netlist", "jinja2", ["wurx_comparator"], report=None)
    return copy


def test_offset_by_stepped_sweep_and_by_ramp_agree():
    folder = ROOT / "build" / "tests" / "offset_two_ways"
    corner = spice.corner("tt")
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        runs = list(pool.map(lambda seed: spice.run_deck(DECK, corner, folder / f"sample_{seed}", CELLS, seed=seed), SEEDS))
    offsets = [(run["offset_mv"], run["offset_ramp_mv"]) for run in runs]
    assert len({stepped for stepped, _ in offsets}) > 1, "mismatch did not act on the samples"
    for seed, (stepped, ramp) in zip(SEEDS, offsets):
        assert measure.agree(stepped, ramp, 0.5), f"sample {seed}: {stepped:.3f} mV stepped, {ramp:.3f} mV ramp"


def test_half_width_fault_shifts_offset_by_n_ut_ln2(run_folder):
    corner = spice.corner("tt")
    copy = patched_copy(ROOT / "tests" / "faults" / "comparator_half_w.patch", run_folder)
    clean = spice.run_deck(DECK, corner, run_folder / "clean", CELLS)
    planted = spice.run_deck(DECK, corner, run_folder / "planted", [copy / "build" / "netlist" / "wurx_comparator.spice", REFERENCE, DETECTOR])
    operating = spice.run_deck(ROOT / "tests" / "cases" / "comparator_op.sp", corner, run_folder / "op", [SCHEMATIC], {"vcm": clean["cm_v"]})
    slope = 1 / (operating["pair_gm_id"] * measure.thermal_voltage(corner.temp))
    expected = -slope * measure.thermal_voltage(corner.temp) * math.log(2) * 1000
    shift = planted["offset_mv"] - clean["offset_mv"]
    assert 1 < slope < 2.5
    assert measure.agree_fraction(shift, expected, 0.30), f"shift {shift:.2f} mV against n Ut ln 2 = {expected:.2f} mV"


@pytest.mark.parametrize("corner_name", ["ss_cold", "ss_1v0", "sf", "fs"])
def test_tail_keeps_five_thermal_voltages_at_the_top_of_the_input_range(run_folder, corner_name):
    corner = spice.corner(corner_name)
    operating = spice.run_deck(ROOT / "tests" / "cases" / "comparator_op.sp", corner, run_folder, [SCHEMATIC], {"vcm": 0.3})
    assert operating["tail_mv"] >= 5000 * measure.thermal_voltage(corner.temp)


def test_hysteresis_against_hand_calculation(run_folder):
    corner = spice.corner("tt")
    bench = spice.run_deck(DECK, corner, run_folder / "bench", CELLS)
    operating = spice.run_deck(ROOT / "tests" / "cases" / "comparator_op.sp", corner, run_folder / "op", [SCHEMATIC], {"vcm": bench["cm_v"]})

    # each trip point lies where the pair's current difference equals the hysteresis current
    side_gm_us = 4 * operating["pair_gm_us"]
    expected = 2 * operating["hysteresis_na"] / side_gm_us
    assert measure.agree_fraction(bench["hysteresis_mv"], expected, 0.25), f"{bench['hysteresis_mv']:.3f} mV against {expected:.3f} mV"
    assert measure.agree_fraction(bench["hysteresis_ramp_mv"], expected, 0.25)


@pytest.mark.parametrize("corner_name", ["fs", "ff_hot", "sf", "tt"])
def test_pair_stays_saturated_at_the_bottom_of_the_input_range(run_folder, corner_name):
    corner = spice.corner(corner_name)
    operating = spice.run_deck(ROOT / "tests" / "cases" / "comparator_op.sp", corner, run_folder, [SCHEMATIC], {"vcm": 0.15})
    assert operating["pair_vsd_mv"] >= 4000 * measure.thermal_voltage(corner.temp)


@pytest.mark.parametrize("corner_name", ["fs", "ff_hot"])
def test_bench_at_the_bottom_of_the_input_range(run_folder, corner_name):
    values = spice.run_deck(DECK, spice.corner(corner_name), run_folder, CELLS, {"vcm": 0.15})
    assert abs(values["offset_mv"]) < 0.5
    assert values["delay_us"] < 20


def test_common_mode_is_ref_at_the_operating_point(run_folder):
    corner = spice.corner("tt")
    bench = spice.run_deck(DECK, corner, run_folder / "bench", CELLS)
    rest = spice.run_deck(ROOT / "tests" / "cases" / "first_cut_rest.sp", corner, run_folder / "rest", CELLS)
    assert measure.agree(bench["cm_v"], rest["ref_v"], 1e-3), f"cm_v {bench['cm_v']:.4f} V, REF {rest['ref_v']:.4f} V"
    assert bench["cm_drift_mv"] < 1
