import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

from wurx import generators, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "comparator.sp"
PATCH = ROOT / "tests" / "faults" / "hysteresis_switch_grounded.patch"
REFERENCE = generators.FOLDER / "wurx_reference.spice"
DETECTOR = generators.FOLDER / "wurx_detector.spice"


def band():
    rows = tomllib.loads((ROOT / "signoff" / "wurx_slice.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "hysteresis_band")
    assert row["figure"] == "comparator.hysteresis_mv"
    return row["min"], row["max"]


def test_grounded_switch_takes_the_hysteresis_below_the_band(run_folder):
    # the layout is copied only so that the patch applies whole; no layout is built
    copy = run_folder / "copy"
    for part in ("design", "layout"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(PATCH)], check=True)
    for design, folder in ((generators.DESIGN, run_folder / "clean"), (copy / "design" / "wurx_slice.json", run_folder / "planted")):
        generators.build(design, folder / "netlist", "jinja2", ["wurx_comparator"], report=None)

    corner = spice.corner("tt")
    with ThreadPoolExecutor(2) as pool:
        clean, planted = pool.map(
            lambda folder: spice.run_deck(DECK, corner, folder / "run", [folder / "netlist" / "wurx_comparator.spice", REFERENCE, DETECTOR]),
            (run_folder / "clean", run_folder / "planted"))
    low, high = band()
    assert low <= clean["hysteresis_mv"] <= high, f"clean: {clean['hysteresis_mv']:.3f} mV"
    assert planted["hysteresis_mv"] < low, f"planted: {planted['hysteresis_mv']:.3f} mV"
