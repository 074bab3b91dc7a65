import pytest

from wurx import cli, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "comparator.sp"
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"
REFERENCE = ROOT / "tests" / "cases" / "reference_standin.spice"
DETECTOR = ROOT / "tests" / "cases" / "detector_levels_standin.spice"


def test_run_folder_records_its_conditions(run_folder):
    spice.run_deck(DECK, spice.corner("ss_cold"), run_folder, [STANDIN, REFERENCE, DETECTOR], {"cload": "2p"}, seed=7)
    conditions = spice.read_conditions(run_folder)
    assert conditions["deck"] == "benches/comparator.sp"
    assert conditions["corner"] == {"name": "ss_cold", "process": "ss", "vdd": 1.0, "temp": -40.0, "res": "high", "cap": "high"}
    assert conditions["seed"] == 7
    assert conditions["params"] == {"vdd": 1.0, "cload": "2p"}
    assert conditions["netlists"] == [{"path": "tests/cases/comparator_standin.spice", "source": "schematic"},
                                      {"path": "tests/cases/reference_standin.spice", "source": "schematic"},
                                      {"path": "tests/cases/detector_levels_standin.spice", "source": "schematic"}]
    assert conditions["options"] == spice.options()


def test_wurx_sim_names_its_netlist_and_folder(run_folder, capsys):
    assert cli.main(["sim", str(DECK), "--cell", str(STANDIN), "--cell", str(REFERENCE), "--cell", str(DETECTOR),
                     "--folder", str(run_folder)]) == 0
    printed = capsys.readouterr().out
    assert "* tests/cases/comparator_standin.spice: schematic" in printed
    assert f"* run folder {spice.shown(run_folder)}" in printed
    assert "offset_mv = " in printed
    assert spice.read_conditions(run_folder)["corner"]["name"] == "tt"


@pytest.mark.parametrize("name, source", [("extracted_c.spice", "extracted with C"), ("extracted_rc.spice", "extracted with RC"),
                                          ("comparator_standin.spice", "schematic")])
def test_netlist_source(name, source):
    assert spice.netlist_source(ROOT / "tests" / "cases" / name)["source"] == source


def test_missing_netlist_fails(run_folder):
    with pytest.raises(spice.SimulationError, match="no netlist"):
        spice.netlist_source(run_folder / "absent.spice")


def test_missing_conditions_fail(run_folder):
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.read_conditions(run_folder)


@pytest.mark.parametrize("text", ['{"corner": ', "[1, 2]"])
def test_garbled_conditions_fail(run_folder, text):
    (run_folder / "conditions.json").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_conditions(run_folder)
