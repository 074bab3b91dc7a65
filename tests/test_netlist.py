import copy
import dataclasses
import json
import re
import subprocess
import time

import pytest

from wurx import generators, netlist, spice
from wurx.cli import main

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "wurx_slice.json"
SCHEMATIC = CASES / "comparator_schematic.spice"
GENERATED = generators.FOLDER / "wurx_comparator.spice"

INVERTER = {
    "nets": [
        {"name": "VDD", "role": "supply_pos", "external": True},
        {"name": "VSS", "role": "supply_neg", "external": True},
        {"name": "IN", "role": "input", "external": True},
        {"name": "OUT", "role": "output", "external": True},
        {"name": "MID", "role": "internal", "external": False},
    ],
    "devices": [
        {"name": "XP", "type": "pmos", "model": "sky130_fd_pr__pfet_01v8_lvt",
         "pins": [{"role": "D", "net": "OUT"}, {"role": "G", "net": "IN"}, {"role": "S", "net": "VDD"}, {"role": "B", "net": "VDD"}],
         "params": {"W": 1, "L": 1.2}},
        {"name": "XN", "type": "nmos", "model": "sky130_fd_pr__nfet_01v8_lvt",
         "pins": [{"role": "D", "net": "OUT"}, {"role": "G", "net": "IN"}, {"role": "S", "net": "MID"}, {"role": "B", "net": "VSS"}],
         "params": {"W": 0.5, "L": 0.5}},
        {"name": "XR", "type": "res", "model": "sky130_fd_pr__res_xhigh_po_0p35",
         "pins": [{"role": "P", "net": "MID"}, {"role": "N", "net": "VSS"}, {"role": "B", "net": "VSS"}],
         "params": {"L": 40}},
    ],
}


def design_text(cell=INVERTER, name="wurx_inverter", outer=None):
    return json.dumps({"cells": {name: cell} | (outer or {})})


def changed(edit):
    cell = copy.deepcopy(INVERTER)
    edit(cell)
    return design_text(cell)


def circuit(design):
    """The design less what SPICE does not carry."""
    cells = {}
    for name, cell in design.cells.items():
        devices = [dataclasses.replace(device, rest=None, predicted=None) for device in cell.devices]
        cells[name] = dataclasses.replace(cell, devices=devices, branches={})
    return netlist.Design(cells)


# round trips

def test_design_file_round_trips_through_spice():
    design = netlist.load(DESIGN)
    assert netlist.read_spice(netlist.to_spice(design)) == circuit(design)
    assert netlist.loads(netlist.dumps(design)) == design


def test_design_comparator_matches_the_hand_schematic():
    design = netlist.load(DESIGN).cells["wurx_comparator"]
    schematic = netlist.read_spice_file(SCHEMATIC).cells["wurx_comparator"]
    assert netlist.differences(schematic, design) == []
    assert len(design.devices) == 107


@pytest.mark.parametrize("path", [SCHEMATIC, CASES / "extracted_c.spice", CASES / "hdl21_sample.spice"],
                         ids=lambda path: path.name)
def test_spice_round_trips_through_json(path):
    text = path.read_text()
    again = netlist.to_spice(netlist.loads(netlist.dumps(netlist.read_spice(text))))
    assert netlist.spice_lines(again) == netlist.spice_lines(text)


def test_hdl21_form_reads_back_to_the_same_json():
    written = netlist.read_spice_file(CASES / "hdl21_sample.spice")
    expected = netlist.load(CASES / "hdl21_sample.json")
    for name, cell in expected.cells.items():
        assert netlist.differences(cell, written.cells[name]) == []
    resistor = written.cells["wurx_leaf"].device("XR1")
    assert resistor.params["L"] == 25.5 and resistor.params["mult"] == 1
    assert written.cells["wurx_leaf"].device("XN1").params["nf"] == 2
    assert written.cells["wurx_top"].device("XLEAF").pins[2] == netlist.Pin("A", "IN")


def test_five_thousand_devices_round_trip():
    nets = [{"name": "VDD", "role": "supply_pos", "external": True}, {"name": "VSS", "role": "supply_neg", "external": True}]
    nets += [{"name": f"N{index}", "role": "internal", "external": False} for index in range(1000)]
    devices = []
    for index in range(5000):
        kind = "nmos" if index % 2 else "pmos"
        devices.append({"name": f"X{index}", "type": kind, "model": f"sky130_fd_pr__{kind[0]}fet_01v8_lvt",
                        "pins": [{"role": "D", "net": f"N{index % 1000}"}, {"role": "G", "net": f"N{(index * 7) % 1000}"},
                                 {"role": "S", "net": "VDD" if kind == "pmos" else "VSS"},
                                 {"role": "B", "net": "VDD" if kind == "pmos" else "VSS"}],
                        "params": {"W": 0.42 + index % 13, "L": 0.5 + (index % 7) * 0.25}})
    start = time.perf_counter()
    design = netlist.loads(design_text({"nets": nets, "devices": devices}, "wurx_large"))
    again = netlist.read_spice(netlist.to_spice(design))
    seconds = time.perf_counter() - start
    assert again == netlist.spice_order(design)
    assert again != design
    print(f"5000 devices: JSON to SPICE to JSON in {seconds:.2f} s")


# the dataset card's example

def test_card_example_reads_as_a_primitive():
    cell = netlist.cell_from_json(json.loads((ROOT / "tests" / "fixtures" / "card_primitive.json").read_text()), "card")
    assert cell.devices[0].params == {"W": 10.0, "L": 0.5}
    assert cell.ports == ["VDD"]
    problems = netlist.connection_problems(cell)
    assert len(problems) == 3 and all("not declared" in problem for problem in problems)
    assert "pin G is on net VIN" in problems[0]


# invalid inputs

@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell["nets"][4].update(role="analog"), "net MID: unknown role 'analog'"),
    (lambda cell: cell["devices"][0].update(type="fet"), "device XP: unknown type 'fet'"),
    (lambda cell: cell["devices"][1]["pins"][2].update(net="TAIL"), "device XN: pin S is on net TAIL, which is not declared"),
    (lambda cell: cell["devices"][0]["params"].pop("W"), "device XP: W missing"),
    (lambda cell: cell["devices"][1]["params"].pop("L"), "device XN: L missing"),
    (lambda cell: cell["devices"][1]["params"].update(W=0), "device XN: W must be a positive number"),
    (lambda cell: cell["devices"][2]["params"].pop("L"), "device XR: L missing"),
    (lambda cell: cell["nets"].append({"name": "IN", "role": "input", "external": True}), "duplicate net IN"),
    (lambda cell: cell["devices"].append(copy.deepcopy(cell["devices"][0])), "duplicate device XP"),
    (lambda cell: cell["devices"][0]["pins"].pop(), "a pmos device has pins D G S B"),
    (lambda cell: cell["devices"][0].update(name="MP1", type="res"), "a res device's name begins with X or R"),
    (lambda cell: cell["devices"][0].update(rest="idle"), "unknown rest state 'idle'"),
    (lambda cell: cell["devices"][0].update(colour="red"), "unknown key colour"),
    (lambda cell: cell["nets"].append({"name": "SPARE", "role": "internal", "external": False}), "net SPARE: declared but connected"),
])
def test_invalid_entry_is_named(edit, message):
    with pytest.raises(netlist.NetlistError, match="wurx_inverter") as raised:
        netlist.loads(changed(edit))
    assert message in str(raised.value)


def test_multiplier_on_own_subcircuit_fails():
    instance = {"name": "XINV", "type": "other", "model": "wurx_inverter", "params": {"m": 2},
                "pins": [{"role": port, "net": port} for port in ("VDD", "VSS", "IN", "OUT")]}
    top = {"nets": INVERTER["nets"][:4], "devices": [instance]}
    with pytest.raises(netlist.NetlistError, match="device XINV: m= on the own subcircuit wurx_inverter"):
        netlist.loads(design_text(outer={"wurx_top": top}))
    instance["params"] = {}
    assert netlist.loads(design_text(outer={"wurx_top": top})).cells["wurx_top"].devices[0].model == "wurx_inverter"

    spice = netlist.to_spice(netlist.loads(design_text())) + ".subckt wurx_top VDD VSS IN OUT\nXINV VDD VSS IN OUT wurx_inverter m=2\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="device XINV: m= on the own subcircuit"):
        netlist.read_spice(spice)


def test_instance_pins_must_be_the_ports():
    instance = {"name": "XINV", "type": "other", "model": "wurx_inverter", "params": {},
                "pins": [{"role": port, "net": port} for port in ("VDD", "VSS", "IN")]}
    top = {"nets": INVERTER["nets"][:4], "devices": [instance]}
    with pytest.raises(netlist.NetlistError, match="are not the ports of wurx_inverter"):
        netlist.loads(design_text(outer={"wurx_top": top}))


@pytest.mark.parametrize("text, message", [
    ('{"cells": {"wurx_inverter": {"nets": [}}}', "not valid JSON at line 1 column 39"),
    ("", "not valid JSON at line 1 column 1"),
    ("[]", "the design: must be an object"),
    ('{"cells": {}}', "at least one cell"),
    ('{"cells": {"wurx_inverter": {"nets": []}}}', "cell wurx_inverter: devices missing"),
])
def test_garbled_json_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.loads(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot be read"):
        netlist.load(tmp_path / "absent.json")
    with pytest.raises(netlist.NetlistError, match="cannot be read"):
        netlist.read_spice_file(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "lies outside any subcircuit"),
    (".subckt a X Y\nXN X Y Y sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n", "3 nets for sky130_fd_pr__nfet_01v8_lvt"),
    (".subckt a X Y\nX1 X Y wurx_absent\n.ends\n", "wurx_absent is neither a kit device nor a subcircuit"),
    (".subckt a X Y\nX1 X Y Y Y wurx_nfet_switch\n.ends\n", "wurx_nfet_switch is neither a kit device"),
    (".subckt a X Y\nE1 X 0 Y 0 1\n.ends\n", "the element E is not part"),
    (".subckt a X Y\nV1 X Y pulse(0 1 0 1n 1n 1u 2u)\n.ends\n", "only the form"),
    (".subckt a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt w='1 l=1\n.ends\n", "an unclosed '"),
    (".subckt a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "subcircuit a has no .ends"),
    (".subckt a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt w=1\n.ends\n", "device XN: L missing"),
    (".subckt a X Y\n.include models.spice\n.ends\n", ".include is not part of a cell netlist"),
    ("* nothing\n", "holds no subcircuit"),
])
def test_garbled_spice_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_spice(text)


# reading details

def test_continuations_quotes_and_spaced_parameters():
    text = (".SUBCKT wurx_x\n+ VDD VSS A\n* between\nXN1\n+ A A VSS VSS\n+ sky130_fd_pr__nfet_01v8_lvt\n"
            "+ w = '0.84' l={0.5} nf='2' ad='int((nf+1)/2) * w/nf * 0.29'\nC1 A VSS 2p\nR1 A VDD 1.5meg\n.ENDS\n")
    cell = netlist.read_spice(text).cells["wurx_x"]
    assert cell.ports == ["VDD", "VSS", "A"]
    assert cell.device("XN1").params == {"W": 0.84, "L": 0.5, "nf": 2, "ad": "int((nf+1)/2) * w/nf * 0.29"}
    assert cell.device("C1").params == {"value": pytest.approx(2e-12)}
    assert cell.device("R1").params == {"value": pytest.approx(1.5e6)}
    assert [net.role for net in cell.nets] == ["supply_pos", "supply_neg", "input"]


@pytest.mark.parametrize("text, value", [
    ("2p", 2e-12), ("1.5meg", 1.5e6), ("3u", 3e-6), ("4m", 4e-3), ("1e-3", 1e-3), ("10", 10), ("0.21f", 0.21e-15),
    ("2pF", 2e-12), ("abc", None), ("1.2.3", None), ("", None),
])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == (pytest.approx(value) if value is not None else None)


def test_node_names_are_case_blind():
    text = ".subckt wurx_x VDD VSS A\nXN1 a A vss VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=1\nXN2 Tail a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=1\nXN3 TAIL a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=1\n.ends\n"
    cell = netlist.read_spice(text).cells["wurx_x"]
    assert [net.name for net in cell.nets] == ["VDD", "VSS", "A", "Tail"]
    assert [pin.net for pin in cell.device("XN3").pins] == ["Tail", "A", "VSS", "VSS"]


# constructs of outside netlists

def test_expression_values_are_kept():
    cell = netlist.read_spice_file(CASES / "reader_expression_values.sp").cells["wurx_values"]
    values = {device.name: (device.model, device.params) for device in cell.devices}
    assert values == {"C1": (None, {"value": "CAPACITOR_1"}), "C0": (None, {"value": "CAPACITOR_0"}),
                      "r1": (None, {"value": "RZ*2"}), "I1": (None, {"value": "IBIAS"}),
                      "I2": (None, {"value": "ib*2"}), "V1": (None, {"value": "vref"})}
    written = netlist.to_spice(netlist.loads(netlist.dumps(netlist.Design({"wurx_values": cell}))))
    assert "C1 P N 'CAPACITOR_1'\nC0 P N 'CAPACITOR_0'\nr1 P N 'RZ*2'\nI1 P N dc 'IBIAS'\nI2 P N dc 'ib*2'\n" in written
    assert netlist.read_spice(written).cells["wurx_values"] == cell
    quoted = netlist.read_spice(".subckt wurx_x P N\nC1 P N '2p'\n.ends\n").cells["wurx_x"]
    assert quoted.devices[0].params == {"value": pytest.approx(2e-12)}


@pytest.mark.parametrize("line, message", [
    ("r1 P N RZ", "r1: RZ is neither a number nor a kit device"),
    ("C1 P N cmim", "C1: cmim is neither a number nor a kit device"),
    ("L1 P N {}", "L1: the value {} is empty"),
    ("I1 P N 2uA+", "I1: 2uA+ is not a number, an expression in quotes or braces, or a parameter name"),
    ("V1 P N dc 1.2.3", "V1: 1.2.3 is not a number"),
])
def test_value_that_is_not_read_is_named(line, message):
    with pytest.raises(netlist.NetlistError, match=re.escape(f"<spice>: line 2: {message}")):
        netlist.read_spice(f".subckt wurx_values P N\n{line}\n.ends\n")


def test_slash_comments_are_comments():
    cell = netlist.read_spice_file(CASES / "reader_slash_comments.sp").cells["wurx_divider"]
    assert [(device.name, [pin.net for pin in device.pins], device.params) for device in cell.devices] == [
        ("R1", ["TOP", "MID"], {"value": 10000}), ("R2", ["MID", "BOT"], {"value": 10000})]


def test_inline_comments_end_the_line():
    cell = netlist.read_spice_file(CASES / "reader_inline_comments.sp").cells["wurx_inline"]
    assert [device.params for device in cell.devices] == [
        {"value": 1000, "m": 1}, {"value": 2000, "m": 2}, {"value": 3000}, {"value": 4000, "m": 1}]
    kept = netlist.read_spice(".subckt wurx_x P N\nR1 P N$1 1k\nR2 N$1 N 1k\n.ends\n").cells["wurx_x"]
    assert [net.name for net in kept.nets] == ["P", "N", "N$1"]


def test_dollar_in_a_control_section_ends_the_line_only_before_a_blank():
    text = '.control\necho "half_v = $&half_v" $ printed\n.endc\nR1 a b 1k $&half_v\n'
    assert netlist.statements(text) == [(1, [".control"]), (2, ["echo", '"half_v = $&half_v"']), (3, [".endc"]),
                                        (4, ["R1", "a", "b", "1k"])]


def test_names_are_case_blind():
    design = netlist.read_spice_file(CASES / "reader_case_blind.sp")
    assert list(design.cells) == ["nmoscs", "wurx_pair"]
    pair = design.cells["wurx_pair"]
    assert [(device.name, device.model, [pin.net for pin in device.pins]) for device in pair.devices] == [
        ("x1", "nmoscs", ["OUTP", "INP", "TAIL"]), ("x2", "nmoscs", ["OUTN", "INN", "TAIL"])]
    assert design.cells["nmoscs"].device("XM1").params == {"W": 1, "L": 0.5, "nf": 2}
    assert "x2 OUTN INN TAIL nmoscs\n" in netlist.to_spice(design)


@pytest.mark.parametrize("text, message", [
    (".subckt wurx_a X Y\nR1 X Y 1k\n.ends\n.subckt WURX_A X Y\nR1 X Y 1k\n.ends\n", "line 4: subcircuit WURX_A is defined twice"),
    (".subckt wurx_a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt w=1 l=1 W=2\n.ends\n", "line 2: XN: W given twice"),
    (".subckt wurx_a X x\nR1 X x 1k\n.ends\n", "subcircuit wurx_a names a port twice"),
])
def test_names_differing_in_case_only_collide(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_spice(text)


def test_width_in_metres_is_refused():
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read_spice_file(CASES / "reader_metre_widths.sp")
    assert str(raised.value) == (f"{CASES / 'reader_metre_widths.sp'}: line 3: XM1: W = 1.05e-06 um is below the kit's "
                                 f"smallest, 0.15 um; it looks like metres (1.05 um)")


@pytest.mark.parametrize("sizes, expected", [
    ("w=0.15 l=1000", {"W": 0.15, "L": 1000}),
    ("w=1000 l=0.15", {"W": 1000, "L": 0.15}),
    ("w=0.1499 l=1", "W = 0.1499 um is below the kit's smallest, 0.15 um"),
    ("w=1 l=1000.5", "L = 1000.5 um is above the largest read, 1000 um; it looks like nanometres (1.0005 um)"),
    ("w=1 l=0.5u", "L = 5e-07 um is below the kit's smallest, 0.15 um; it looks like metres (0.5 um)"),
    ("w=0.01 l=1", "W = 0.01 um is below the kit's smallest, 0.15 um"),
    ("w=2e6 l=1", "W = 2e+06 um is above the largest read, 1000 um"),
])
def test_mosfet_sizes_outside_the_kit_are_refused(sizes, expected):
    text = f".subckt wurx_a D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt {sizes}\n.ends\n"
    if isinstance(expected, dict):
        assert netlist.read_spice(text).cells["wurx_a"].devices[0].params == expected
        return
    with pytest.raises(netlist.NetlistError) as raised:
        netlist.read_spice(text)
    assert str(raised.value).startswith(f"<spice>: line 2: XM1: {expected}")
    assert ("looks like" in expected) == ("looks like" in str(raised.value))


def test_resistor_length_in_metres_is_refused():
    text = ".subckt wurx_a A B\nXR1 A B B sky130_fd_pr__res_xhigh_po_0p35 l=47e-6\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=re.escape("XR1: L = 4.7e-05 um is below the kit's smallest, 0.15 um; "
                                                             "it looks like metres (47 um)")):
        netlist.read_spice(text)


@pytest.mark.parametrize("text, message", [
    (".subckt wurx_a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt 1w=1 l=1\n.ends\n", "line 2: '1w=1' is not a parameter"),
    (".subckt wurx_a X Y\nXN X Y Y Y sky130_fd_pr__nfet_01v8_lvt\n+ w='1 l=1\n.ends\n", "line 2: an unclosed '"),
    ("+ X Y\n.subckt wurx_a X Y\n.ends\n", "line 1: a continuation with no statement before it"),
])
def test_parse_errors_name_the_file_and_line(tmp_path, text, message):
    path = tmp_path / "garbled.sp"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}: {message}")):
        netlist.read_spice_file(path)


def test_latin1_file_is_named_with_its_line():
    with pytest.raises(UnicodeDecodeError, match=re.escape(f"in position 32: {CASES / 'reader_latin1.sp'}, line 1")):
        netlist.read_spice_file(CASES / "reader_latin1.sp")


# ngspice reads the case and the netlist written from it alike
PROBES = {
    "reader_expression_values.sp": ("wurx_values", ["@c.xdut.c1[capacitance]", "@c.xdut.c0[capacitance]", "@r.xdut.r1[resistance]",
                                                    "@i.xdut.i1[dc]", "@i.xdut.i2[dc]", "@v.xdut.v1[dc]"]),
    "reader_inline_comments.sp": ("wurx_inline", [f"@r.xdut.r{index}[{key}]" for index in range(1, 5) for key in ("m", "resistance")]),
    "reader_slash_comments.sp": ("wurx_divider", ["@r.xdut.r1[resistance]", "@r.xdut.r2[resistance]"]),
}


def ngspice_values(folder, netlist_path, cell, probes):
    ports = " ".join(f"n{index}" for index in range(len(netlist.read_spice_file(netlist_path).cells[cell].ports)))
    deck = ["reader case", ".param CAPACITOR_1=1p CAPACITOR_0=2p RZ=5k IBIAS=1u ib=2u vref=0.5", f'.include "{netlist_path}"',
            f"XDUT {ports} {cell}", *(f"R{index} n{index} 0 1meg" for index in range(len(ports.split()))),
            ".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end"]
    spice.run_folder(folder)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", done.stdout, re.M))
    return {probe: float(printed[probe]) for probe in probes}


@pytest.mark.parametrize("name", PROBES)
def test_ngspice_reads_the_written_netlist_alike(run_folder, name):
    cell, probes = PROBES[name]
    written = run_folder / "written.spice"
    written.write_text(netlist.to_spice(netlist.read_spice_file(CASES / name)))
    original = ngspice_values(run_folder / "original", CASES / name, cell, probes)
    again = ngspice_values(run_folder / "written", written, cell, probes)
    assert original == again
    if name == "reader_expression_values.sp":
        assert list(original.values()) == pytest.approx([1e-12, 2e-12, 1e4, 1e-6, 4e-6, 0.5])
    if name == "reader_inline_comments.sp":
        assert [original[f"@r.xdut.r{index}[m]"] for index in range(1, 5)] == [1, 2, 1, 1]


# comparison

def test_differences_name_each_change_in_both_orders():
    first = netlist.loads(design_text()).cells["wurx_inverter"]
    second = copy.deepcopy(first)
    second.devices[0].params["W"] = 2
    second.devices[1].pins[1].net = "MID"
    second.devices.pop()
    second.devices.append(netlist.Device("XC", "cap", "sky130_fd_pr__cap_mim_m3_1",
                                         [netlist.Pin("P", "OUT"), netlist.Pin("N", "VSS")], {"W": 30, "L": 30}))
    assert netlist.differences(first, second) == [
        "device XR missing", "device XC added", "device XP: W = 1 against 2", "device XN: pin G on in against mid"]
    assert netlist.differences(second, first) == [
        "device XC missing", "device XR added", "device XP: W = 2 against 1", "device XN: pin G on mid against in"]
    assert netlist.differences(first, first) == []


def test_differences_see_lengths_and_multipliers_past_normalisation():
    first = netlist.loads(design_text()).cells["wurx_inverter"]
    second = copy.deepcopy(first)
    second.devices[2].params.update(L=40.001, mult=1)
    assert netlist.differences(first, second) == ["device XR: L = 40 against 40.001"]
    second.devices[2].params.update(L=40, mult=2)
    assert netlist.differences(first, second) == ["device XR: mult = None against 2"]


def test_compare_command(capsys):
    assert main(["compare", str(DESIGN), str(SCHEMATIC), "--cell", "wurx_comparator"]) == 0
    assert "0 differences in wurx_comparator" in capsys.readouterr().out
    assert main(["compare", str(DESIGN), str(SCHEMATIC), "--roles"]) == 1
    assert "net IBIAS: role bias against input" in capsys.readouterr().out
    assert main(["compare", str(DESIGN), str(CASES / "hdl21_sample.json")]) == 1
    assert "no cell in common" in capsys.readouterr().err


def test_spice_and_json_commands(tmp_path, capsys):
    assert main(["spice", str(DESIGN), "--folder", str(tmp_path)]) == 0
    written = tmp_path / "wurx_comparator.spice"
    assert written.read_text().startswith("* wurx_comparator, written by wurx spice from design/wurx_slice.json\n")
    assert main(["json", str(written), "--out", str(tmp_path / "back.json")]) == 0
    comparator = circuit(netlist.load(DESIGN)).cells["wurx_comparator"]
    assert netlist.load(tmp_path / "back.json").cells == {"wurx_comparator": comparator}
    capsys.readouterr()
    assert main(["json", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice: cannot be read" in capsys.readouterr().err


def test_rest_states_of_the_comparator(run_folder):
    cell = netlist.load(DESIGN).cells["wurx_comparator"]
    lines = ["wurx_comparator at rest, INP 10 mV below INN", "VDD vdd 0 {vdd}", "IBIAS ibias 0 25n", "VINN inn 0 0.3",
             "VINP inp 0 0.29", "XDUT vdd 0 inp inn ibias out wurx_comparator", "CLOAD out 0 1p", ".control", "op"]
    for device in cell.devices:
        kind = "nfet" if device.type == "nmos" else "pfet"
        lines.append(f"let id_{device.name.lower()} = 1e9*abs(@m.xdut.{device.name.lower()}.msky130_fd_pr__{kind}_01v8_lvt[id])")
        lines.append(f"print id_{device.name.lower()}")
    lines += [".endc", ".end"]
    deck = run_folder / "rest.sp"
    deck.write_text("\n".join(lines) + "\n")
    currents = spice.run_deck(deck, spice.corner("tt"), run_folder, [GENERATED])
    for device in cell.devices:
        current = currents[f"id_{device.name.lower()}"]
        if device.rest == "conducting":
            assert current > 0.5, device.name
        elif device.rest == "off":
            assert current < 0.2, device.name
        else:
            assert current < 1e-6, device.name


def test_cells_in_order_of_use():
    design = netlist.load(DESIGN)
    assert netlist.in_order(design, ["wurx_slice"]) == ["wurx_reference", "wurx_detector", "wurx_comparator", "wurx_slice"]
    assert netlist.in_order(design, ["wurx_detector"]) == ["wurx_detector"]
    looped = copy.deepcopy(design)
    looped.cells["wurx_comparator"].devices.append(netlist.Device("XLOOP", "other", "wurx_slice", [], {}))
    with pytest.raises(netlist.NetlistError, match="wurx_slice instantiates itself through wurx_slice wurx_comparator"):
        netlist.in_order(looped, ["wurx_slice"])
    with pytest.raises(netlist.NetlistError, match="no cell wurx_absent"):
        netlist.in_order(design, ["wurx_absent"])
