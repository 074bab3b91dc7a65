import functools
import subprocess
import sys

import pytest

from wurx import cli, spice

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "wurx_slice.json"
SCHEMATIC = CASES / "comparator_schematic.spice"
PAIR = CASES / "reader_case_blind.sp"
LEAF = CASES / "reader_leaf_only.sp"
LATIN = CASES / "reader_latin1.sp"


def wurx(*words):
    done = subprocess.run([sys.executable, "-m", "wurx.cli", *map(str, words)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout, done.stderr


def copied(path, folder, change):
    written = folder / f"changed_{path.name}"
    written.write_text(change(path.read_text()))
    return written


# compare

def test_cell_missing_on_either_side_is_a_difference(capsys):
    assert cli.main(["compare", str(PAIR), str(LEAF)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"wurx_pair: no such cell in {LEAF}", "1 differences in nmoscs, wurx_pair"]

    assert cli.main(["compare", str(LEAF), str(PAIR)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"wurx_pair: no such cell in {LEAF}", "1 differences in nmoscs, wurx_pair"]

    assert cli.main(["compare", str(LEAF), str(PAIR), "--cell", "NMOSCS"]) == 0
    assert capsys.readouterr().out == "0 differences in NMOSCS\n"


def test_design_against_one_of_its_cells(capsys):
    assert cli.main(["compare", str(DESIGN), str(SCHEMATIC)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == [f"{name}: no such cell in {SCHEMATIC}" for name in ("wurx_reference", "wurx_detector", "wurx_slice")]
    assert printed[3] == "3 differences in wurx_comparator, wurx_reference, wurx_detector, wurx_slice"


@pytest.mark.parametrize("change", [str.lower, str.upper])
@pytest.mark.parametrize("path", [SCHEMATIC, PAIR], ids=lambda path: path.name)
def test_copy_in_another_case_has_no_difference(tmp_path, capsys, path, change):
    other = copied(path, tmp_path, change)
    assert cli.main(["compare", str(path), str(other), "--roles"]) == 0, capsys.readouterr().out
    assert capsys.readouterr().out.startswith("0 differences in ")


def test_design_against_a_lower_case_copy_of_its_netlist(tmp_path, capsys):
    assert cli.main(["spice", str(DESIGN), "--folder", str(tmp_path)]) == 0
    other = copied(tmp_path / "wurx_comparator.spice", tmp_path, str.lower)
    assert cli.main(["compare", str(DESIGN), str(other), "--cell", "wurx_comparator", "--roles"]) == 0
    assert capsys.readouterr().out.endswith("0 differences in wurx_comparator\n")


def test_changed_case_still_shows_a_changed_value(tmp_path, capsys):
    other = copied(PAIR, tmp_path, lambda text: text.lower().replace("l=0.5", "l=0.6"))
    assert cli.main(["compare", str(PAIR), str(other)]) == 1
    assert capsys.readouterr().out.splitlines()[0] == "nmoscs: device XM1: L = 0.5 against 0.6"
    assert cli.main(["compare", str(other), str(PAIR)]) == 1
    assert capsys.readouterr().out.splitlines()[0] == "nmoscs: device xm1: L = 0.6 against 0.5"


# errors outside the tool

def one_line_error(code, out, err, expected):
    assert code == 2, out + err
    assert err.count("\n") == 1 and err.startswith("wurx: ") and "Traceback" not in err, err
    assert expected in err, err


def test_latin1_netlist_is_an_error_of_one_line():
    expected = f"not UTF-8 text: 'utf-8' codec can't decode byte 0xb5 in position 32: {LATIN}, line 1\n"
    one_line_error(*wurx("json", LATIN), expected)
    one_line_error(*wurx("compare", PAIR, LATIN), expected)


def test_output_into_a_missing_folder_is_an_error_of_one_line(tmp_path):
    one_line_error(*wurx("json", PAIR, "--out", tmp_path / "absent" / "pair.json"),
                   f"{tmp_path / 'absent' / 'pair.json'}: No such file or directory")
    (tmp_path / "taken").write_text("")
    one_line_error(*wurx("spice", DESIGN, "--folder", tmp_path / "taken"), f"{tmp_path / 'taken'}: File exists")


def test_latin1_deck_is_an_error_of_one_line(tmp_path):
    one_line_error(*wurx("sim", LATIN, "--cell", LEAF, "--folder", tmp_path / "run"), "not UTF-8 text: ")


def test_missing_netlist_stays_an_error_of_the_tool(tmp_path):
    code, out, err = wurx("json", tmp_path / "absent.spice")
    assert (code, err) == (1, f"wurx: {tmp_path / 'absent.spice'}: cannot be read: No such file or directory\n")


def test_sim_guard_is_an_error_of_one_line(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run_deck", functools.partial(spice.run_deck, timeout=1))
    code = cli.main(["sim", str(CASES / "tag_timeout.sp"), "--cell", str(LEAF), "--folder", str(run_folder)])
    err = capsys.readouterr().err
    one_line_error(code, "", err, f"ngspice did not finish {spice.shown(run_folder / 'run.sp')} within 1 s and was stopped")


def test_sim_parameter_without_a_value_is_named(capsys):
    assert cli.main(["sim", str(CASES / "tag_timeout.sp"), "--set", "cload"]) == 1
    assert capsys.readouterr().err == "wurx: --set takes NAME=VALUE, not cload\n"
