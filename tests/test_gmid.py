import re
import subprocess

import numpy as np
import pytest

from wurx import gmid, measure, spice

ROOT = spice.ROOT
OPERATING_POINT = ROOT / "tests" / "cases" / "gmid_op.sp"
LEAKAGE = ROOT / "tests" / "cases" / "pfet_leakage.sp"

# widths, lengths, gate and drain voltages and body bias between table points, in saturation unless named;
# near_edges lies between a bin's outer table points and its edges, at a corner whose bins do not join
POINTS = {
    "weak": ("tt", dict(nwidth=4.2, nlength=2.4, pwidth=1.5, plength=2.4, vgs=0.305, vds=0.625, vsb=0.15)),
    "moderate": ("tt", dict(nwidth=4.2, nlength=2.4, pwidth=1.5, plength=2.4, vgs=0.555, vds=0.625, vsb=0.15)),
    "near_edges": ("ff_hot", dict(nwidth=2.95, nlength=0.49, pwidth=0.97, plength=0.98, vgs=0.405, vds=0.625, vsb=0.05)),
    "strong": ("tt", dict(nwidth=4.2, nlength=2.4, pwidth=1.5, plength=2.4, vgs=0.905, vds=0.625, vsb=0.15)),
    "short": ("tt", dict(nwidth=0.6, nlength=0.3, pwidth=0.9, plength=0.42, vgs=0.455, vds=0.325, vsb=0.05)),
    "long": ("tt", dict(nwidth=8.0, nlength=13.0, pwidth=9.0, plength=13.0, vgs=0.355, vds=0.225, vsb=0.25)),
    "triode": ("tt", dict(nwidth=4.2, nlength=2.4, pwidth=1.5, plength=2.4, vgs=0.655, vds=0.075, vsb=0.15)),
}

# listed misses of the 2 % bar, kept as expected failures
TRIODE = "VDS steps of 50 mV are too coarse where the drain current bends at 75 mV"
SHORT = "the output conductance and the gate-drain capacitance of a 0.3 um nfet bend between table lengths"
MISSES = {
    ("near_edges", "nfet_01v8_lvt", "cgd"): "cgd of 2.7 aF at L 0.49 um is extrapolated from 0.26 and 0.48 um",
    ("long", "nfet_01v8_lvt", "gds"): "gds of a 13 um device between table lengths 12 and 20 um",
    ("long", "nfet_01v8_lvt", "cgd"): "cgd of a 13 um device between table lengths 12 and 20 um",
    ("long", "pfet_01v8_lvt", "gds"): "gds of a 13 um device between table lengths 12 and 20 um",
    **{("short", "nfet_01v8_lvt", quantity): SHORT for quantity in ("id", "gm", "gds", "gmb", "cgd")},
    ("short", "pfet_01v8_lvt", "cgd"): SHORT.replace("0.3 um nfet", "0.42 um pfet"),
    ("strong", "nfet_01v8_lvt", "gm"): "gm of a 2.4 um nfet in strong inversion between table lengths 2.1 and 2.8 um",
    **{("triode", "nfet_01v8_lvt", quantity): TRIODE for quantity in ("id", "gm", "gds", "gmb")},
    **{("triode", "pfet_01v8_lvt", quantity): TRIODE for quantity in ("id", "gm", "gmb", "cgs")},
}


def cases():
    found = []
    for name in POINTS:
        for device in gmid.DEVICES:
            for quantity in gmid.QUANTITIES:
                reason = MISSES.get((name, device, quantity))
                marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
                found.append(pytest.param(name, device, quantity, marks=marks, id=f"{name}-{device}-{quantity}"))
    return found


@pytest.fixture(scope="module")
def operating_points():
    folder = ROOT / "build" / "tests" / "gmid_op"
    return {name: spice.run_deck(OPERATING_POINT, spice.corner(corner), folder / name, params=point)
            for name, (corner, point) in POINTS.items()}


@pytest.mark.parametrize("name, device, quantity", cases())
def test_lookup_between_table_points_matches_ngspice(operating_points, name, device, quantity):
    corner, point = POINTS[name]
    corner, prefix = spice.corner(corner), device[0]
    table = gmid.load(device, corner.process)
    value = table.lookup(quantity, w=point[f"{prefix}width"], l=point[f"{prefix}length"], vgs=point["vgs"],
                         vds=point["vds"], vsb=point["vsb"], temp=corner.temp)
    simulated = operating_points[name][f"{prefix}_{quantity}"]
    assert measure.agree_fraction(value, simulated, 0.02), f"{quantity}: table {value:.5g}, ngspice {simulated:.5g}"


BIN_EDGE = ("1 um is a bin edge, and ngspice puts a width given by a parameter in the lower bin, whose leakage "
            "at ff is 7 % higher")
BIN_EDGE_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason=BIN_EDGE)


@pytest.mark.parametrize("width, length", [(4.0, 0.35), (4.0, 1.0), (0.8, 0.35), (0.8, 1.0),
                                           pytest.param(1.0, 1.0, marks=BIN_EDGE_MISS)])
def test_off_pfet_leakage_at_ff_hot(run_folder, width, length):
    corner = spice.corner("ff_hot")
    simulated = spice.run_deck(LEAKAGE, corner, run_folder, params={"w": width, "l": length})["leakage_na"] / width
    table = gmid.load("pfet_01v8_lvt", "ff")
    looked_up = 1e9 * table.lookup("id", w=width, l=length, vgs=0, vds=1.3, vsb=0, temp=85) / width
    assert corner.process == "ff" and corner.vdd == 1.3 and corner.temp == 85
    assert measure.agree_fraction(looked_up, simulated, 0.02), f"table {looked_up:.4g} nA/um, ngspice {simulated:.4g} nA/um"


def test_listed_misses_expect_only_their_assertion():
    sets = cases() + [case for mark in test_off_pfet_leakage_at_ff_hot.pytestmark for case in mark.args[1]
                      if isinstance(case, type(pytest.param(None)))]
    marks = [getattr(mark, "mark", mark) for case in sets for mark in case.marks]
    assert [mark.name for mark in marks] == ["xfail"] * (len(MISSES) + 1)
    for mark in marks:
        assert (mark.kwargs.get("strict"), mark.kwargs.get("raises")) == (True, AssertionError), mark.kwargs["reason"]


@pytest.mark.parametrize("target", [6.0, 12.0, 18.0, 24.0])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_inversion_returns_the_gm_id_asked_for(device, target):
    table = gmid.load(device, "tt")
    point = dict(w=2.0 if device.startswith("p") else 1.5, l=1.2, vds=0.6, vsb=0.05, temp=27)
    vgs, current = table.invert(target, **point)
    assert table.lookup("gm_id", vgs=vgs, **point) == pytest.approx(target, rel=1e-3)
    assert table.lookup("id", vgs=vgs, **point) == pytest.approx(current, rel=1e-9)


def test_inversion_moves_the_right_way():
    table = gmid.load("nfet_01v8_lvt", "tt")
    point = dict(w=1.5, l=1.2, vds=0.6, temp=27)
    weak, strong = table.invert(22.0, **point), table.invert(8.0, **point)
    assert weak[0] < strong[0] and weak[1] < strong[1]


@pytest.mark.parametrize("target", [60.0, 0.5])
def test_inversion_outside_the_curve_fails(target):
    table = gmid.load("nfet_01v8_lvt", "tt")
    with pytest.raises(gmid.TableError, match="gm/ID"):
        table.invert(target, w=1.5, l=1.2, vds=0.6, temp=27)


@pytest.mark.parametrize("values, target, expected", [
    ([1, 5, 9, 7, 4, 2], 5, 4),
    ([9, 7, 4, 2], 5, 2),
    ([2, 4, 9, 9.5, 8, 3], 8, 4),
    ([3, 8, 9.5, 9, 4, 2], 8, 4),
])
def test_falling_crossing_takes_the_side_past_the_peak(values, target, expected):
    assert gmid.falling_crossing(values, target) == expected


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 0.5]])
def test_falling_crossing_refuses_a_garbled_curve(values):
    with pytest.raises(gmid.TableError):
        gmid.falling_crossing(values, 0.7)


POINT = dict(w=1.5, l=1.2, vgs=0.4, vds=0.6, vsb=0.1, temp=27)
PAST_EDGES = [("w", 0.419), ("w", 20.01), ("l", 0.149), ("l", 20.01), ("vgs", -0.001), ("vgs", 1.301),
              ("vds", -0.001), ("vds", 1.301), ("vsb", -0.001), ("vsb", 0.401)]


@pytest.mark.parametrize("axis, value", PAST_EDGES)
def test_point_just_past_a_grid_edge_fails(axis, value):
    table = gmid.load("nfet_01v8_lvt", "tt")
    with pytest.raises(gmid.TableError, match=rf"{axis} = .* outside the table's .* to "):
        table.lookup("id", **(POINT | {axis: value}))


@pytest.mark.parametrize("axis, value", [("w", 0.42), ("w", 20), ("l", 0.15), ("l", 20), ("vgs", 0), ("vgs", 1.3),
                                         ("vds", 0), ("vds", 1.3), ("vsb", 0), ("vsb", 0.4)])
def test_point_on_a_grid_edge_is_looked_up(axis, value):
    table = gmid.load("nfet_01v8_lvt", "tt")
    assert np.isfinite(table.lookup("cgg", **(POINT | {axis: value})))


@pytest.mark.parametrize("temp", [-40.5, 85.5, 50])
def test_temperature_off_the_table_fails(temp):
    table = gmid.load("nfet_01v8_lvt", "tt")
    with pytest.raises(gmid.TableError, match="temp = .* not one of"):
        table.lookup("id", **(POINT | {"temp": temp}))


def test_point_past_the_pfet_length_edge_fails():
    table = gmid.load("pfet_01v8_lvt", "tt")
    with pytest.raises(gmid.TableError, match="l = 0.34 um lies outside the table's 0.35 to 20 um"):
        table.lookup("gm", **(POINT | {"l": 0.34}))


def test_one_bad_point_of_many_fails():
    table = gmid.load("nfet_01v8_lvt", "tt")
    with pytest.raises(gmid.TableError, match="vgs = 1.4"):
        table.lookup("gm", **(POINT | {"vgs": np.array([0.3, 1.4, 0.5])}))


def test_unknown_quantity_fails():
    with pytest.raises(gmid.TableError, match="no quantity"):
        gmid.load("nfet_01v8_lvt", "tt").lookup("ft", **POINT)


def test_missing_table_fails(run_folder):
    with pytest.raises(gmid.TableError, match="no table"):
        gmid.Table(run_folder / "nfet_01v8_lvt_tt.npz")


def test_garbled_table_fails(run_folder):
    path = run_folder / "nfet_01v8_lvt_tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.Table(path)


def small_table(path, **changes):
    widths = changes.pop("w", [1.2, 2.0])
    shape = (len(widths), 2, 2, 3, 2, 2)
    arrays = dict(device="nfet_01v8_lvt", corner="tt", w_edges=[0.42, 1, 3, 5, 7], l_edges=[0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8],
                  w=widths, l=[1.2, 1.8], vsb=[0.0, 0.4], temp=[-40.0, 27.0, 85.0], vds=[0.0, 1.3], vgs=[0.0, 1.3])
    np.savez(path, **(arrays | {quantity: np.ones(shape) for quantity in gmid.QUANTITIES} | changes))
    return path


def test_small_table_reads(run_folder):
    table = gmid.Table(small_table(run_folder / "small.npz"))
    assert table.lookup("vth", w=1.5, l=1.5, vgs=0.5, vds=0.5, vsb=0.2, temp=85) == pytest.approx(1.0)


@pytest.mark.parametrize("lower, upper", [(1.0, 2.0), (2.0, 1.0)])
def test_lookup_stays_inside_its_width_bin(run_folder, lower, upper):
    widths, lengths = np.array([1.2, 2.0, 3.5, 4.5]), np.array([1.2, 1.8])
    density = np.where(widths < 3, lower, upper)[:, None] * widths[:, None] / lengths
    values = np.broadcast_to(density[:, :, None, None, None, None], (4, 2, 2, 3, 2, 2))
    table = gmid.Table(small_table(run_folder / "bins.npz", w=widths, gm=values))
    point = dict(l=1.5, vgs=0.5, vds=0.5, vsb=0.2, temp=27)
    assert table.lookup("gm", w=2.95, **point) == pytest.approx(lower * 2.95 / 1.5)
    assert table.lookup("gm", w=3.05, **point) == pytest.approx(upper * 3.05 / 1.5)
    both = table.lookup("gm", w=np.array([3.05, 2.95]), **point)
    assert both == pytest.approx([upper * 3.05 / 1.5, lower * 2.95 / 1.5])


def test_width_bin_without_table_points_fails(run_folder):
    table = gmid.Table(small_table(run_folder / "small.npz", w=[1.2, 2.0, 5.5, 6.5]))
    with pytest.raises(gmid.TableError, match="no points in the model bin from w = 3 um"):
        table.lookup("gm", w=4.0, l=1.5, vgs=0.5, vds=0.5, vsb=0.2, temp=27)


@pytest.mark.parametrize("changes, message", [
    (dict(gm=np.ones((2, 2, 2, 3, 2, 3))), "gm has shape"),
    (dict(cgd=np.full((2, 2, 2, 3, 2, 2), np.nan)), "cgd has shape"),
    (dict(l=[2.0, 1.0]), "l axis is not increasing"),
    (dict(corner="nokit"), "no process corner nokit"),
    (dict(device="nfet_nokit"), "no device nfet_nokit"),
    (dict(w=[1.2, 3.5]), "a w bin holds a single table point"),
], ids=["shape", "not_finite", "axis_order", "corner", "device", "lone_point"])
def test_inconsistent_table_fails(run_folder, changes, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.Table(small_table(run_folder / "bad.npz", **changes))


def test_packed_quantity_reads_back_exactly(run_folder):
    values = np.linspace(-3e-9, 7e-6, 2 * 2 * 2 * 3 * 2 * 2, dtype=np.float32).reshape(2, 2, 2, 3, 2, 2)
    table = gmid.Table(small_table(run_folder / "packed.npz", gm=gmid.pack(values)))
    assert table.values["gm"].dtype == np.float32
    assert np.array_equal(table.values["gm"], values)


def test_packed_quantity_of_the_wrong_size_fails(run_folder):
    with pytest.raises(gmid.TableError, match="not a readable table: byte planes of shape"):
        gmid.Table(small_table(run_folder / "short.npz", gm=gmid.pack(np.ones(47))))


def test_table_without_a_quantity_fails(run_folder):
    path = small_table(run_folder / "small.npz")
    with np.load(path) as data:
        kept = {key: data[key] for key in data.files if key != "gds"}
    np.savez(path, **kept)
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.Table(path)


def test_unknown_corner_fails():
    with pytest.raises(gmid.TableError, match="no process corner nokit"):
        gmid.load("nfet_01v8_lvt", "nokit")


def test_unknown_device_fails():
    with pytest.raises(gmid.TableError, match="no device"):
        gmid.load("nfet_nokit", "tt")


def test_unknown_kit_fails(run_folder):
    with pytest.raises(spice.SimulationError, match="kit nokit"):
        gmid.build(["tt"], folder=run_folder, kit="nokit")


def test_unknown_corner_is_not_built(run_folder):
    with pytest.raises(gmid.TableError, match="no process corner nokit"):
        gmid.build(["nokit"], folder=run_folder)


def test_every_table_is_built():
    for device in gmid.DEVICES:
        for corner in spice.PROCESSES:
            table = gmid.Table(gmid.table_path(device, corner))
            assert (table.device, table.corner) == (device, corner)
            assert list(table.axes["temp"]) == list(gmid.TEMPS)
            assert table.values["id"].shape[:2] == (len(gmid.DEVICES[device].widths), len(gmid.DEVICES[device].lengths))


def model_bins(device):
    """Lower edges of the W and L bins of a device's model cards in the kit."""
    text = (spice.kit_library().parent / "continuous" / "models_fet.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text)[0]
    cards = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*\S+\s+wmin\s*=\s*(\S+)", body)
    return sorted({round(float(w) * 1e6, 4) for _, w in cards}), sorted({round(float(l) * 1e6, 4) for l, _ in cards})


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_bins_are_the_kits(device):
    widths, lengths = model_bins(device)
    assert list(gmid.DEVICES[device].width_edges) == widths
    assert list(gmid.DEVICES[device].length_edges) == lengths


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_every_bin_holds_two_points_clear_of_its_edges(device):
    spec = gmid.DEVICES[device]
    for edges, points in ((spec.width_edges, spec.widths), (spec.length_edges, spec.lengths)):
        assert np.all(np.bincount(gmid.bins(edges, points), minlength=len(edges)) >= 2)
        for edge in edges[1:]:
            assert all(abs(point / edge - 1) >= 0.02 for point in points), f"a table point lies on the edge at {edge} um"


def empty_tables():
    tables = {}
    for device in gmid.DEVICES.values():
        shape = (len(device.widths), len(device.lengths), len(gmid.VSB), len(gmid.TEMPS), gmid.VDS.size, gmid.VGS.size)
        tables[device.name] = {quantity: np.zeros(shape, dtype=np.float32) for quantity in gmid.QUANTITIES}
    return tables


def one_device_sweep(folder, gate_step="0.01"):
    """A raw file with the table's sweep but a single instance, written by ngspice."""
    folder = spice.run_folder(folder)
    deck = spice.model_lines(spice.corner("tt")) + [
        "VGATE ngate 0 0", "VDRAIN ndrain 0 0", "XN0_0 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        ".control", "save @m.xn0_0.msky130_fd_pr__nfet_01v8_lvt[gm]", "set filetype=binary",
        f"dc VGATE 0 1.3 {gate_step} VDRAIN 0 1.3 0.05", "write sweep.raw", ".endc", ".end"]
    (folder / "sweep.sp").write_text("one device sweep\n" + "\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, check=True)
    return folder / "sweep.raw"


def test_sweep_without_every_instance_fails(run_folder):
    with pytest.raises(gmid.TableError, match="has no id of xn0_0"):
        gmid.read_sweep(one_device_sweep(run_folder), empty_tables(), 0, 0)


def test_sweep_of_another_grid_fails(run_folder):
    with pytest.raises(gmid.TableError, match="the sweep has"):
        gmid.read_sweep(one_device_sweep(run_folder, "0.02"), empty_tables(), 0, 0)


def test_missing_sweep_fails(run_folder):
    with pytest.raises(gmid.TableError, match="ngspice wrote no"):
        gmid.read_sweep(run_folder / "sweep_0_0.raw", empty_tables(), 0, 0)


def test_garbled_sweep_fails(run_folder):
    path = run_folder / "sweep_0_0.raw"
    path.write_bytes(b"Title: gm/ID sweep\nPlotname: DC transfer characteristic\nNo. Variables: 3\nNo. Points: x\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, empty_tables(), 0, 0)
