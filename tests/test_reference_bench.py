import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wurx import generators, measure, netlist, spice

ROOT = spice.ROOT
REFERENCE = ROOT / "benches" / "reference.sp"
STARTUP = ROOT / "benches" / "startup.sp"
STANDIN = ROOT / "tests" / "cases" / "reference_standin.spice"
SEGMENT = ROOT / "tests" / "cases" / "resistor_segment.sp"
REST = ROOT / "tests" / "cases" / "first_cut_rest.sp"
NETLIST = generators.FOLDER / "wurx_reference.spice"
CELLS = [generators.FOLDER / f"{name}.spice" for name in ("wurx_reference", "wurx_detector", "wurx_comparator")]
FOLDER = ROOT / "build" / "tests" / "reference_bench"
CORNERS = list(spice.corners())
SUPPLIES = (1.0, 1.3)
RAMPS = (1, 1000)
REFERENCE_FIGURES = ["ibias_na", "sink_na", "idd_na", "vb_v", "ibias_v", "running"]
STARTUP_FIGURES = ["ibias_op_na", "ibias_avg_na", "ibias_min_na", "started"]


def parallel(function, jobs):
    with ThreadPoolExecutor(6) as pool:
        return dict(zip(jobs, pool.map(function, jobs)))


# stand-ins

def startup_standin(folder, ramp_us=1, **settings):
    params = {"ramp_us": ramp_us} | {f"standin_{name}": value for name, value in settings.items()}
    return spice.run_deck(STARTUP, spice.corner("tt"), folder, [STANDIN], params)


STARTUP_CASES = {
    "pulse_in_1us_ramp": (dict(ramp_us=1, peak=2, drop="3u", final=0, tau="1u"), 0),
    "pulse_in_1ms_ramp": (dict(ramp_us=1000, peak=2, drop="1.01m", final=0, tau="1u"), 0),
    "settles_just_above_half": (dict(final=0.51, tau="50u"), 1),
    "settles_just_below_half": (dict(final=0.49, tau="50u"), 0),
    "settles_just_above_half_1ms": (dict(ramp_us=1000, final=0.51, tau="50u"), 1),
    "dips_below_half": (dict(dip_at="950u", dip_width="10u", dip=0.45), 0),
    "zero_state": (dict(ibias="0.5n"), 0),
    "running": ({}, 1),
}


@pytest.fixture(scope="module")
def startup_standins():
    folder = FOLDER / "standin"
    return parallel(lambda name: startup_standin(folder / name, **STARTUP_CASES[name][0]), list(STARTUP_CASES))


@pytest.mark.parametrize("name", STARTUP_CASES)
def test_started_on_the_standin(startup_standins, name):
    values, expected = startup_standins[name], STARTUP_CASES[name][1]
    assert values["started"] == expected, f"{values['ibias_avg_na']:.3f} nA averaged against {values['ibias_op_na']:.3f} nA"


@pytest.mark.parametrize("name, fraction", [("settles_just_above_half", 0.51), ("settles_just_below_half", 0.49),
                                            ("pulse_in_1us_ramp", 0), ("running", 1)])
def test_averaged_current_of_the_standin(startup_standins, name, fraction):
    values = startup_standins[name]
    assert values["ibias_op_na"] == pytest.approx(25, rel=1e-3)
    assert values["ibias_avg_na"] == pytest.approx(25 * fraction, abs=0.05)


def test_dip_is_caught_by_the_least_current(startup_standins):
    values = startup_standins["dips_below_half"]
    assert values["ibias_avg_na"] > 0.5 * values["ibias_op_na"]
    assert values["ibias_min_na"] == pytest.approx(0.45 * 25, rel=0.01)


def test_zero_state_is_caught_by_the_operating_point(startup_standins):
    values = startup_standins["zero_state"]
    assert values["ibias_avg_na"] > 0.5 * values["ibias_op_na"] and values["ibias_min_na"] > 0.5 * values["ibias_op_na"]
    assert values["ibias_op_na"] < 1


def test_missing_figure_fails(startup_standins):
    log = (FOLDER / "standin" / "running" / "run.log").read_text()
    assert measure.figures(log, STARTUP_FIGURES)["started"] == 1
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("started"))
    with pytest.raises(measure.MeasureError, match="no figure started"):
        measure.figures(cut, STARTUP_FIGURES)


@pytest.mark.parametrize("value", ["1.0.0", "nan", "failed"])
def test_garbled_figure_fails(startup_standins, value):
    log = (FOLDER / "standin" / "running" / "run.log").read_text()
    garbled = re.sub(r"(?m)^started\s*=.*$", f"started = {value}", log)
    with pytest.raises(measure.MeasureError):
        measure.figures(garbled, STARTUP_FIGURES)


def test_garbled_log_fails(startup_standins):
    log = (FOLDER / "standin" / "running" / "run.log").read_text()
    with pytest.raises(measure.MeasureError):
        measure.figures(log + " meas tran ibias_mean avg ibias_tran from=9.01e-04 to=1.001e-03 failed!\n", STARTUP_FIGURES)


@pytest.mark.parametrize("deck", [STARTUP, REFERENCE], ids=["startup", "reference"])
def test_missing_cell_fails(run_folder, deck):
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(deck, spice.corner("tt"), run_folder, [run_folder / "absent.spice"])


@pytest.mark.parametrize("deck", [STARTUP, REFERENCE], ids=["startup", "reference"])
def test_garbled_cell_fails(run_folder, deck):
    garbled = run_folder / "garbled.spice"
    garbled.write_text(".subckt wurx_reference VDD VSS IBIAS VB NBIAS\nXBROKEN a b sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises((measure.MeasureError, spice.SimulationError)):
        spice.run_deck(deck, spice.corner("tt"), run_folder, [garbled])


def test_reference_bench_reads_the_standin(run_folder):
    values = spice.run_deck(REFERENCE, spice.corner("tt"), run_folder, [STANDIN])
    assert set(REFERENCE_FIGURES) <= set(values)
    assert values["ibias_na"] == pytest.approx(25, rel=1e-3)
    assert values["vb_v"] == pytest.approx(0.54, abs=1e-6)
    assert values["sink_na"] > 1 and values["running"] == 1


@pytest.mark.parametrize("ibias, nbias, running", [("1.05n", 0.3, 1), ("0.95n", 0.3, 0), ("25n", 0, 0)],
                         ids=["ibias_just_above", "ibias_just_below", "sink_off"])
def test_zero_state_of_the_reference_bench(run_folder, ibias, nbias, running):
    values = spice.run_deck(REFERENCE, spice.corner("tt"), run_folder, [STANDIN], {"standin_ibias": ibias, "standin_nbias": nbias})
    assert values["running"] == running


# schematic at every corner

def gmin():
    found = re.search(r"\bgmin=(\S+)", spice.options())
    assert found, "the sign-off options set no gmin"
    return float(found[1])


def junctions_on(net):
    cell = netlist.read_spice_file(NETLIST).cells["wurx_reference"]
    return sum(1 for device in cell.devices if device.type in ("nmos", "pmos") for role in ("D", "S") if device.net(role) == net)


@pytest.fixture(scope="module")
def first_cut():
    return parallel(lambda name: spice.run_deck(REST, spice.corner(name), FOLDER / f"first_cut_{name}", CELLS), CORNERS)


@pytest.fixture(scope="module")
def reference(first_cut):
    # each corner at its own supply, at the row's supplies, and with the sink drain at the first cut's DET
    jobs = [(name, vdd, None) for name in CORNERS for vdd in sorted({spice.corner(name).vdd, *SUPPLIES})]
    jobs += [(name, spice.corner(name).vdd, first_cut[name]["det_v"]) for name in CORNERS]

    def run(job):
        name, vdd, sink = job
        params = {"vdd": vdd} | ({"vsink": f"{sink:.6g}"} if sink else {})
        folder = FOLDER / (f"reference_{name}_{vdd:g}" + ("_det" if sink else ""))
        return spice.run_deck(REFERENCE, spice.corner(name), folder, [NETLIST], params)
    return parallel(run, jobs)


@pytest.fixture(scope="module")
def startup():
    def run(job):
        name, vdd, ramp = job
        return spice.run_deck(STARTUP, spice.corner(name), FOLDER / f"startup_{name}_{vdd:g}_{ramp}us", [NETLIST],
                              {"vdd": vdd, "ramp_us": ramp})
    return parallel(run, [(name, vdd, ramp) for name in CORNERS for vdd in SUPPLIES for ramp in RAMPS])


def at_rest(reference, name, sink=False):
    vdd = spice.corner(name).vdd
    return reference[(name, vdd, None)] if not sink else next(value for key, value in reference.items() if key[0] == name and key[2])


@pytest.mark.parametrize("name", CORNERS)
def test_reference_runs(reference, name):
    for vdd in sorted({spice.corner(name).vdd, *SUPPLIES}):
        assert reference[(name, vdd, None)]["running"] == 1, f"{vdd} V"


@pytest.mark.parametrize("name", CORNERS)
def test_ibias_pin_agrees_with_the_device_current(reference, first_cut, name):
    # sign-off's gmin sits across every drain junction on the pin and adds to the pin current only
    values = at_rest(reference, name)
    junction_na = 1e9 * gmin() * values["ibias_v"] * junctions_on("IBIAS")
    assert measure.agree_fraction(values["ibias_na"] - junction_na, first_cut[name]["ibias_na"], 0.02), \
        f"{values['ibias_na']:.3f} nA at the pin less {junction_na:.3f} nA against {first_cut[name]['ibias_na']:.3f} nA"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="project:reference:ibias_gmin: sign-off's gmin of 1e-10 S puts 0.3 to 0.7 nA of junction current "
                          "on the IBIAS pin, 2.1 to 2.9 % of the pin current")
@pytest.mark.parametrize("name", CORNERS)
def test_ibias_pin_agrees_with_the_device_current_as_read(reference, first_cut, name):
    values = at_rest(reference, name)
    assert measure.agree_fraction(values["ibias_na"], first_cut[name]["ibias_na"], 0.02), \
        f"{values['ibias_na']:.3f} nA at the pin against {first_cut[name]['ibias_na']:.3f} nA"


@pytest.mark.parametrize("name", CORNERS)
def test_sink_pin_agrees_with_the_detector_sink(reference, first_cut, name):
    values = at_rest(reference, name, sink=True)
    assert measure.agree_fraction(values["sink_na"], first_cut[name]["sink_det_na"], 0.02), \
        f"{values['sink_na']:.3f} nA against {first_cut[name]['sink_det_na']:.3f} nA"


@pytest.mark.parametrize("name", CORNERS)
def test_supply_current_agrees_with_the_first_cut(reference, first_cut, name):
    # the cells' supply less the detector's sinks, which carry the current that MD, MR and the sense
    # pull-ups draw from VDD, and less the sense bias branch
    cut = first_cut[name]
    expected = cut["idd_cells_na"] - cut["sink_det_na"] - cut["sink_ref_na"] - cut["sense_bias_na"]
    assert measure.agree_fraction(at_rest(reference, name)["idd_na"], expected, 0.02)


@pytest.mark.parametrize("name", CORNERS)
def test_vb_agrees_with_the_first_cut(reference, first_cut, name):
    assert measure.agree(at_rest(reference, name)["vb_v"], first_cut[name]["vb_v"], 1e-3)


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("name", CORNERS)
def test_reference_starts_from_a_supply_ramp(startup, reference, name, vdd, ramp):
    values = startup[(name, vdd, ramp)]
    assert values["started"] == 1, f"{values['ibias_avg_na']:.2f} nA averaged against {values['ibias_op_na']:.2f} nA"
    assert measure.agree_fraction(values["ibias_op_na"], reference[(name, vdd, None)]["ibias_na"], 0.001)
    assert measure.agree_fraction(values["ibias_avg_na"], values["ibias_op_na"], 0.02)


# resistor temperature coefficient

def card_tc1(res="nom"):
    kit = Path(spice.kit_library()).parent / "continuous"
    models = (kit / "models_resistors.spice").read_text()
    body = re.search(r"(?s)\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", models)
    number = r"\d[\d.]*(?:e-?\d+)?"
    found = body and re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{(-?{number})-({number})\*sw_sky130_fd_pr__res_xhigh_po_rs\}}", body[0])
    sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([\d.]+)\+corner_factor\*(-?[\d.]+)\}",
                      (kit / f"parameters_res_{res}.spice").read_text())
    assert found and sheet, "the model card's xhigh_po tc1 or sheet resistance has another form"
    return float(found[1]) - float(found[2]) * (float(sheet[1]) + float(sheet[2]))


@pytest.fixture(scope="module")
def segments():
    temps = (-40, 27, 85)
    runs = parallel(lambda temp: spice.run_deck(SEGMENT, spice.Corner(f"tt_{temp}", "tt", 1.2, temp), FOLDER / f"segment_{temp}", []), temps)
    return {temp: values["segment_kohm"] for temp, values in runs.items()}


def test_model_card_coefficient_is_read():
    assert -2.6e-3 < card_tc1() < -2.3e-3


def test_segment_reads_its_hand_value(segments):
    assert 300 < segments[27] < 400


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="project:reference:resistor_tc: ngspice applies no tc1 to the kit's xhigh_po body, whose value is "
                          "an expression of its own voltage")
@pytest.mark.parametrize("temp", [-40, 85])
def test_segment_follows_the_model_card_coefficient(segments, temp):
    expected = 1 + card_tc1() * (temp - 27)
    assert measure.agree_fraction(segments[temp] / segments[27], expected, 0.02), \
        f"{segments[temp] / segments[27]:.4f} against {expected:.4f}"
