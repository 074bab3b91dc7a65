import json

import pytest

from wurx import generators, netlist

from conftest import ROOT

DESIGN = ROOT / "design" / "wurx_slice.json"


@pytest.fixture(scope="module")
def both_paths(tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    written = {}
    for path in ("hdl21", "jinja2"):
        chosen, files = generators.build(DESIGN, folder / path, path, report=folder / f"{path}.json")
        assert chosen == path
        assert json.loads((folder / f"{path}.json").read_text())["netlists"]["path"] == path
        written[path] = {file.stem: netlist.read_spice_file(file) for file in files}
    return written


def test_every_cell_is_written_by_both_paths(both_paths):
    cells = list(netlist.load(DESIGN).cells)
    assert sorted(both_paths["hdl21"]) == sorted(both_paths["jinja2"]) == sorted(cells)


def test_both_paths_give_the_same_netlist(both_paths):
    for name, design in both_paths["hdl21"].items():
        other = both_paths["jinja2"][name]
        assert sorted(design.cells) == sorted(other.cells)
        for cell in design.cells:
            assert netlist.differences(design.cells[cell], other.cells[cell]) == [], cell


def test_both_paths_keep_lengths_and_multipliers(both_paths):
    expected = netlist.load(DESIGN)
    for path, written in both_paths.items():
        for name, cell in expected.cells.items():
            assert netlist.differences(cell, written[name].cells[name]) == [], f"{path}: {name}"
            for device in written[name].cells[name].devices:
                if device.type == "res":
                    assert device.params["L"] == cell.device(device.name).params["L"]
                assert device.params.get("mult", 1) == device.params.get("m", 1) == 1, f"{path}: {device.name}"


def test_no_own_subcircuit_carries_a_multiplier(both_paths):
    for written in both_paths.values():
        for design in written.values():
            for cell in design.cells.values():
                for device in cell.devices:
                    if device.type == "other":
                        assert not {"m", "mult", "M"} & set(device.params), device.name


def test_both_paths_simulate_alike(both_paths):
    # the junction areas are written by both paths, so the two netlists are the same device by device
    for name in both_paths["hdl21"]:
        first = both_paths["hdl21"][name].cells[name]
        second = both_paths["jinja2"][name].cells[name]
        for device in first.devices:
            if device.type in ("nmos", "pmos"):
                other = second.device(device.name).params
                for key in generators.JUNCTIONS + ("nf",):
                    assert device.params[key] == other[key], f"{device.name} {key}"


def test_auto_falls_back_to_the_templates(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"other": 1}\n')
    chosen, files = generators.build(DESIGN, tmp_path / "netlist", "auto", ["wurx_comparator"], report, tmp_path / "absent")
    assert chosen == "jinja2" and [file.name for file in files] == ["wurx_comparator.spice"]
    record = json.loads(report.read_text())
    assert record["other"] == 1
    assert record["netlists"]["path"] == "jinja2" and "absent is not installed" in record["netlists"]["why"]
    with pytest.raises(netlist.NetlistError, match="the hdl21 path cannot run"):
        generators.build(DESIGN, tmp_path / "netlist", "hdl21", report=None, python=tmp_path / "absent")


def test_generator_failure_is_reported(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(DESIGN.read_text().replace('"supply_pos"', '"supply"', 1))
    with pytest.raises(netlist.NetlistError, match="the hdl21 generator failed: .*unknown role 'supply'"):
        generators.build(broken, tmp_path / "netlist", "hdl21", ["wurx_comparator"], report=None)
    with pytest.raises(netlist.NetlistError, match="unknown role 'supply'"):
        generators.build(broken, tmp_path / "netlist", "jinja2", report=None)
    with pytest.raises(netlist.NetlistError, match="path best is not one of"):
        generators.build(DESIGN, tmp_path / "netlist", "best", report=None)


def test_build_report_names_the_path():
    record = json.loads((ROOT / "build" / "report.json").read_text())["netlists"]
    assert record["path"] in ("hdl21", "jinja2") and record["why"]
    assert record["files"] == [f"build/netlist/{name}.spice" for name in netlist.load(DESIGN).cells]


def test_net_and_instance_names_must_not_meet_in_hdl21(tmp_path):
    clashing = tmp_path / "clashing.json"
    clashing.write_text(DESIGN.read_text().replace('"name": "XSUI"', '"name": "XSU"'))
    with pytest.raises(netlist.NetlistError, match="cell wurx_reference: net and instance names meet in hdl21 as SU"):
        generators.build(clashing, tmp_path / "netlist", "hdl21", ["wurx_reference"], report=None)
    assert generators.build(clashing, tmp_path / "netlist", "jinja2", ["wurx_reference"], report=None)[0] == "jinja2"
