import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from wurx import cli, generators, layout, netlist

DESIGN = ROOT / "design" / "wurx_slice.json"
CELL = "wurx_comparator"
PAIR = [f"{stem}{index}" for stem in ("XINN", "XINP", "XPDUM") for index in range(1, 5)]

# the script's own kinds, read from its first command, then resolved as magic resolves them
RESOLVE = r"""
source $env(LIB)
set handle [open $env(SCRIPT)]
set command ""
while {[gets $handle line] >= 0} {
    append command $line "\n"
    if {![info complete $command]} continue
    if {[regexp {^\s*set kinds } $command]} break
    set command ""
}
close $handle
eval $command
puts "sizes [wurx::resolve $env(CELL) $kinds $env(ROOT)]"
"""


def design_copy():
    return json.loads(DESIGN.read_text())


def devices(design, cell=CELL):
    return {device["name"]: device for device in design["cells"][cell]["devices"]}


def save(design, folder):
    path = folder / "wurx_slice.json"
    path.write_text(json.dumps(design))
    return path


def resolve(root, cell=CELL):
    paths = {"LIB": str(ROOT / "layout" / "lib.tcl"), "SCRIPT": str(ROOT / "layout" / f"{cell}.tcl"), "CELL": cell, "ROOT": str(root)}
    done = subprocess.run(["tclsh"], input=RESOLVE, capture_output=True, text=True, timeout=60, env={**os.environ, **paths})
    sizes = [line.split(" ", 1)[1] for line in done.stdout.splitlines() if line.startswith("sizes ")]
    return done.returncode, done.stdout + done.stderr, sizes


def kind_sizes(root, cell=CELL):
    code, output, sizes = resolve(root, cell)
    assert code == 0 and len(sizes) == 1, output
    found = subprocess.run(["tclsh"], input=f"dict for {{kind size}} {{{sizes[0]}}} {{puts \"$kind=$size\"}}",
                           capture_output=True, text=True, timeout=60)
    return dict(line.split("=", 1) for line in found.stdout.splitlines())


def place(case, root):
    folder = root / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "tests" / "cases" / case, folder / f"{CELL}_sizes.tcl")


# the committed design

@pytest.mark.parametrize("cell, kind, size, names", ids=["comparator", "reference", "detector"], argvalues=[
    ("wurx_comparator", "pair", "pfet_01v8_lvt 12 5", PAIR),
    ("wurx_reference", "rung", "res_xhigh_po_0p35 47",
     [f"XRCORE{index}" for index in range(1, 7)] + [f"XRVB{index}" for index in range(1, 26)]),
    ("wurx_detector", "plate", "cap_mim_m3_1 31.5 31.5", ["XCC", "XCR", "XCHD", "XCHR"]),
])
def test_committed_sizes(run_folder, cell, kind, size, names):
    layout.write_sizes(DESIGN, run_folder / "build" / "layout", [cell])
    kinds = kind_sizes(run_folder, cell)
    assert kinds[kind] == size
    model, *values = size.split()
    keys = ("L",) if model.startswith("res_") else ("W", "L")
    for name in names:
        device = devices(design_copy(), cell)[name]
        assert device["model"] == f"sky130_fd_pr__{model}"
        assert [device["params"][key] for key in keys] == [float(value) for value in values], name


def test_sizes_file_text(run_folder):
    path, = layout.write_sizes(DESIGN, run_folder, [CELL])
    text = path.read_text()
    assert text.startswith(f"# {CELL}, written by wurx layout-sizes from design/wurx_slice.json\nset cell {CELL}\n")
    assert "    XINP1 {pfet_01v8_lvt 12 5}\n" in text
    assert "    XLOADA1 {nfet_01v8_lvt 3.75 3.5}\n" in text


# sizes that the scripts refuse

@pytest.mark.parametrize("name, length, message", ids=["first", "last"], argvalues=[
    ("XINN1", 5.5, "but XINN1 is {pfet_01v8_lvt 12 5.5} and XINN2 is {pfet_01v8_lvt 12 5}"),
    ("XPDUM4", 4.5, "but XINN1 is {pfet_01v8_lvt 12 5} and XPDUM4 is {pfet_01v8_lvt 12 4.5}"),
])
def test_kind_of_two_sizes(run_folder, name, length, message):
    design = design_copy()
    devices(design)[name]["params"]["L"] = length
    layout.write_sizes(save(design, run_folder), run_folder / "build" / "layout", [CELL])
    code, output, _ = resolve(run_folder)
    assert code == 1
    assert f"{CELL}: kind pair draws one size, {message}" in output


def test_missing_device(run_folder):
    design = design_copy()
    design["cells"][CELL]["devices"] = [device for device in design["cells"][CELL]["devices"] if device["name"] != "XPDUM4"]
    layout.write_sizes(save(design, run_folder), run_folder / "build" / "layout", [CELL])
    code, output, _ = resolve(run_folder)
    assert code == 1
    assert f"{CELL}: kind pair draws XPDUM4, which {CELL} of the design file does not hold" in output


def test_other_model(run_folder):
    design = design_copy()
    devices(design)["XINP3"]["model"] = "sky130_fd_pr__nfet_01v8_lvt"
    layout.write_sizes(save(design, run_folder), run_folder / "build" / "layout", [CELL])
    code, output, _ = resolve(run_folder)
    assert code == 1
    assert "kind pair draws pfet_01v8_lvt, but XINP3 is nfet_01v8_lvt" in output


@pytest.mark.parametrize("case, message", ids=["unbalanced", "short", "word", "zero", "odd", "command", "no_cell", "other_cell"], argvalues=[
    ("layout_sizes_unbalanced.tcl", "is garbled: missing close-brace"),
    ("layout_sizes_short.tcl", "is garbled: XINP1 has the size {pfet_01v8_lvt 12}"),
    ("layout_sizes_word.tcl", "is garbled: XINN1 has the size {pfet_01v8_lvt 12 five}"),
    ("layout_sizes_zero.tcl", "is garbled: XINN1 has the size {pfet_01v8_lvt 12 0}"),
    ("layout_sizes_odd.tcl", "is garbled: the sizes are not pairs of a device and its size"),
    ("layout_sizes_command.tcl", "is garbled: "),
    ("layout_sizes_no_cell.tcl", "is garbled: can't read \"cell\""),
    ("layout_sizes_other_cell.tcl", "holds the sizes of wurx_reference, not of wurx_comparator"),
])
def test_garbled_sizes(run_folder, case, message):
    place(case, run_folder)
    code, output, sizes = resolve(run_folder)
    assert code == 1 and not sizes
    assert f"{CELL}: {run_folder}/build/layout/{CELL}_sizes.tcl {message}" in output


def test_missing_sizes(run_folder):
    code, output, _ = resolve(run_folder)
    assert code == 1
    assert f"{run_folder}/build/layout/{CELL}_sizes.tcl is missing; wurx layout-sizes writes it" in output


def test_garbled_sizes_stop_magic(run_folder):
    place("layout_sizes_unbalanced.tcl", run_folder)
    with pytest.raises(layout.LayoutError, match=r"magic failed on wurx_comparator \(exit 1\)(.|\n)*is garbled"):
        layout.build_cell(CELL, run_folder)
    assert not (run_folder / "build" / "gds" / f"{CELL}.gds").exists()


# the sizes command

def test_layout_sizes_command(run_folder, capsys):
    assert cli.main(["layout-sizes", "--design", str(DESIGN), "--folder", str(run_folder), "--cell", CELL]) == 0
    assert (run_folder / f"{CELL}_sizes.tcl").is_file()
    assert not (run_folder / "wurx_reference_sizes.tcl").exists()


@pytest.mark.parametrize("model, cell, message", ids=["model", "cell"], argvalues=[
    ("sky130_fd_pr__pfet_01v8", CELL, "device XINP1: the layout draws no sky130_fd_pr__pfet_01v8"),
    ("sky130_fd_pr__pfet_01v8_lvt", "wurx_mixer", "holds no cell wurx_mixer"),
])
def test_layout_sizes_refuses(run_folder, capsys, model, cell, message):
    design = design_copy()
    devices(design)["XINP1"]["model"] = model
    assert cli.main(["layout-sizes", "--design", str(save(design, run_folder)), "--folder", str(run_folder), "--cell", cell]) == 1
    assert message in capsys.readouterr().err
    assert not (run_folder / f"{cell}_sizes.tcl").exists()


def test_layout_sizes_garbled_design(run_folder, capsys):
    path = run_folder / "wurx_slice.json"
    path.write_text(DESIGN.read_text()[:-40])
    assert cli.main(["layout-sizes", "--design", str(path), "--folder", str(run_folder), "--cell", CELL]) == 1
    assert "not valid JSON" in capsys.readouterr().err


@pytest.mark.parametrize("value, accepted", [(0, False), (-0.5, False), (0.005, True)])
def test_size_limit(value, accepted):
    design = netlist.load(DESIGN)
    device = design.cells[CELL].device("XINP1")
    device.params["L"] = value
    if accepted:
        assert layout.size_entry(CELL, device) == f"pfet_01v8_lvt 12 {value}"
    else:
        with pytest.raises(layout.LayoutError, match="L must be a positive number"):
            layout.size_entry(CELL, device)


def test_make_rebuilds_on_design():
    done = subprocess.run(["make", "-n", "-W", "design/wurx_slice.json", "layout"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    for cell in ("wurx_comparator", "wurx_reference", "wurx_detector"):
        assert f"layout-sizes --design design/wurx_slice.json --folder build/layout --cell {cell}" in done.stdout
        assert f"layout/{cell}.tcl" in done.stdout


# a resized pair, built in a folder of its own

@pytest.fixture(scope="module")
def resized():
    folder = ROOT / "build" / "tests" / "layout_sizes_resized"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    built = {}
    design = design_copy()
    for name in PAIR:
        assert devices(design)[name]["params"]["L"] == 5
        devices(design)[name]["params"]["L"] = 5.5
    for case, path in (("committed", DESIGN), ("changed", save(design, folder))):
        root = folder / case
        layout.write_sizes(path, root / "build" / "layout", [CELL])
        gds, log = layout.build_cell(CELL, root)
        generators.build(path, root / "netlist", "auto", [CELL], None)
        built[case] = {"gds": gds, "log": log, "schematic": root / "netlist" / f"{CELL}.spice", "root": root}
    return folder, built


def test_resized_pair_reaches_layout(resized):
    _, built = resized
    assert f"{CELL}: kind pair is pfet_01v8_lvt 12 5\n" in built["committed"]["log"]
    assert f"{CELL}: kind pair is pfet_01v8_lvt 12 5.5\n" in built["changed"]["log"]
    assert layout.gds_differences(built["committed"]["gds"], built["committed"]["gds"], CELL) == {}
    differences = layout.gds_differences(built["committed"]["gds"], built["changed"]["gds"], CELL)
    # poly (66/20) carries the gates
    assert differences.get("66/20 shapes", 0) > 0, differences


def test_resized_pair_lvs(resized):
    folder, built = resized
    changed = built["changed"]
    passed, report = layout.lvs(changed["gds"], CELL, changed["schematic"], folder / "lvs_changed")
    assert passed, report.read_text()[-2000:]
    passed, report = layout.lvs(changed["gds"], CELL, built["committed"]["schematic"], folder / "lvs_against_committed")
    assert not passed
    assert "l circuit1: 5.5   circuit2: 5" in report.read_text()


# netgen's report and the comparison

def test_lvs_report_unreadable(resized, tmp_path):
    folder, _ = resized
    report = (folder / "lvs_changed" / f"{CELL}_lvs.out").read_text()
    with pytest.raises(layout.LayoutError, match="wrote no report"):
        layout.lvs_verdict(tmp_path / "none.out")
    cases = {"empty.out": "", "cut.out": report[:report.index("Final result:")],
             "unknown.out": report.replace("Final result: Circuits match uniquely.", "Final result: Circuits agree.")}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(layout.LayoutError, match="no final result|unread final result"):
            layout.lvs_verdict(tmp_path / name)
    (tmp_path / "property.out").write_text(report + "Property errors were found.\n")
    assert layout.lvs_verdict(tmp_path / "property.out") is False


def test_lvs_without_netgen_report(resized, tmp_path, monkeypatch):
    _, built = resized
    changed = built["changed"]
    # a netgen that runs but writes nothing
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "netgen").write_text("#!/bin/sh\nexit 0\n")
    (fake / "netgen").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(layout.LayoutError, match="netgen wrote no report"):
        layout.lvs(changed["gds"], CELL, changed["schematic"], tmp_path / "lvs")


@pytest.mark.parametrize("second, message", [
    ("missing", "does not exist"),
    ("garbled", "klayout could not compare"),
    ("other cell", "klayout could not compare"),
])
def test_comparison_fails(resized, second, message):
    _, built = resized
    first = built["committed"]["gds"]
    cell = CELL
    if second == "missing":
        other = first.with_name("none.gds")
    elif second == "garbled":
        other = ROOT / "tests" / "cases" / "layout_garbled_stream.txt"
    else:
        other, cell = first, "wurx_reference"
    with pytest.raises(layout.LayoutError, match=message):
        layout.gds_differences(first, other, cell)


@pytest.mark.parametrize("cell", ["wurx_comparator", "wurx_reference", "wurx_detector"])
def test_kinds_cover_the_design(cell):
    script = RESOLVE.replace('puts "sizes [wurx::resolve $env(CELL) $kinds $env(ROOT)]"',
                             'dict for {kind spec} $kinds {puts [wurx::expand [lrange $spec 1 end]]}')
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "LIB": str(ROOT / "layout" / "lib.tcl"), "SCRIPT": str(ROOT / "layout" / f"{cell}.tcl")})
    assert done.returncode == 0, done.stderr
    named = done.stdout.split()
    assert sorted(named) == sorted(devices(design_copy(), cell))


def test_kind_without_devices(run_folder):
    layout.write_sizes(DESIGN, run_folder / "build" / "layout", [CELL])
    script = f"source {{{ROOT / 'layout' / 'lib.tcl'}}}\nwurx::resolve {CELL} {{pair {{pfet_01v8_lvt}}}} {{{run_folder}}}\n"
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert f"{CELL}: kind pair names no device" in done.stderr
