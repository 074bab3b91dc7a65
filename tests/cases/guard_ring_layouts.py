"""Small layouts for the guard-ring deck, one GDS per case in the folder given.

Run with ``klayout -b -r tests/cases/guard_ring_layouts.py -rd folder=DIR``,
or with a Python that imports klayout.db and DIR as its argument.
"""

import sys
from pathlib import Path

try:
    import pya as db
except ImportError:
    import klayout.db as db

TOP = "wurx_detector"

DNWELL = (64, 18)
NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# dimensions in um
WELL = 10.0
WIDTH = 0.5
CLEARANCE = 0.6
IMPLANT = 0.125


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, Cell(layout, TOP)


def pocket(cell, x=0.0, y=0.0):
    cell.box(DNWELL, x, y, x + WELL, y + WELL)
    cell.box(NWELL, x - 0.4, y - 0.4, x + WELL + 0.4, y + WELL + 0.4)


def strip(cell, x1, y1, x2, y2, implant=PSDM):
    cell.box(TAP, x1, y1, x2, y2)
    cell.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def cut(cell, layer, x1, y1, x2, y2):
    shapes = cell.cell.shapes(cell.layout.layer(*layer))
    hole = db.Region(db.DBox(x1, y1, x2, y2).to_itype(cell.layout.dbu))
    kept = db.Region(shapes) - hole
    shapes.clear()
    shapes.insert(kept)


def contact(cell, x, y, net="VSS"):
    cell.square(LICON, x, y, 0.17)
    cell.square(LI, x, y, 0.33)
    cell.square(MCON, x, y, 0.17)
    cell.square(MET1, x, y, 0.34)
    if net:
        cell.label(MET1_LABEL, net, x, y)


def ring(cell, width=WIDTH, clearance=CLEARANCE, x=0.0, y=0.0, gap=0.0, corners=True, net="VSS"):
    """Four tap strips around the pocket at x, y, contacted at the middle of the bottom strip.

    A gap opens the top strip at its middle, and corners=False leaves the
    corner squares out, so neighbouring strips meet at a single point.
    """
    x1, y1 = x - clearance - width, y - clearance - width
    x2, y2 = x + WELL + clearance + width, y + WELL + clearance + width
    inset = width if not corners else 0.0
    strip(cell, x1 + inset, y1, x2 - inset, y1 + width)
    middle = (x1 + x2) / 2
    if gap:
        strip(cell, x1 + inset, y2 - width, middle - gap / 2, y2)
        strip(cell, middle + gap / 2, y2 - width, x2 - inset, y2)
    else:
        strip(cell, x1 + inset, y2 - width, x2 - inset, y2)
    strip(cell, x1, y1 + width, x1 + width, y2 - width)
    strip(cell, x2 - width, y1 + width, x2, y2 - width)
    contact(cell, middle, y1 + width / 2, net)
    return x1, y1, x2, y2


# cases


def whole(layout, cell):
    pocket(cell)
    ring(cell)


def gap_grid(layout, cell):
    pocket(cell)
    ring(cell, gap=0.005)


def gap_spacing(layout, cell):
    pocket(cell)
    ring(cell, gap=0.27)


def corners_touch(layout, cell):
    pocket(cell)
    ring(cell, corners=False)


def n_implant(layout, cell):
    # the top strip takes n+ select over 1 um, which opens the p+ ring there
    pocket(cell)
    x1, y1, x2, y2 = ring(cell)
    middle = (x1 + x2) / 2
    cut(cell, PSDM, middle - 0.5, y2 - 1.0, middle + 0.5, y2 + 1.0)
    cell.box(NSDM, middle - 0.5, y2 - WIDTH - IMPLANT, middle + 0.5, y2 + IMPLANT)


def narrow(layout, cell):
    pocket(cell)
    ring(cell, width=0.405)


def at_width(layout, cell):
    pocket(cell)
    ring(cell, width=0.41)


def over_width(layout, cell):
    pocket(cell)
    ring(cell, width=0.415)


def neck(layout, cell):
    # a notch leaves 0.3 um of the left strip over 0.5 um of its length
    pocket(cell)
    x1, y1, x2, y2 = ring(cell)
    cut(cell, TAP, x1, 5.0, x1 + 0.2, 5.5)


def spur(layout, cell):
    # a narrow tap finger off the left strip, which the ring's width must not count
    pocket(cell)
    x1, y1, x2, y2 = ring(cell)
    strip(cell, x1 - 3.0, 5.0, x1, 5.2)


def close(layout, cell):
    pocket(cell)
    ring(cell, clearance=0.525)


def at_clearance(layout, cell):
    pocket(cell)
    ring(cell, clearance=0.53)


def no_ring(layout, cell):
    pocket(cell)


def one_side(layout, cell):
    # a VSS tap rail under the pocket only
    pocket(cell)
    strip(cell, -1.5, -1.6, WELL + 1.5, -1.1)
    contact(cell, WELL / 2, -1.35)


def floating(layout, cell):
    pocket(cell)
    ring(cell, net=None)


def wrong_net(layout, cell):
    # the ring is on VDD, and a VSS label sits on met1 that does not touch it
    pocket(cell)
    x1, y1, x2, y2 = ring(cell, net="VDD")
    cell.box(MET1, x1, y1 - 2.0, x2, y1 - 1.5)
    cell.label(MET1_LABEL, "VSS", (x1 + x2) / 2, y1 - 1.75)


def via_label(layout, cell):
    # VSS is named on met2, one via above the ring's met1
    pocket(cell)
    x1, y1, x2, y2 = ring(cell, net=None)
    middle = (x1 + x2) / 2
    below = y1 - 1.0
    cell.box(MET1, middle - 0.17, below - 0.17, middle + 0.17, y1 + WIDTH / 2)
    cell.square(VIA, middle, below, 0.15)
    cell.box(MET2, middle - 3.0, below - 0.2, middle + 3.0, below + 0.2)
    cell.label(MET2_LABEL, "VSS", middle + 2.5, below)


def two_pockets(layout, cell):
    # the left pocket is ringed, the right one is not
    pocket(cell)
    ring(cell)
    pocket(cell, x=WELL + 8.0)


def in_subcell(layout, cell):
    # the ring is drawn in a cell of its own, placed once in the top cell
    pocket(cell)
    guard = Cell(layout, "guard")
    ring(guard)
    cell.cell.insert(db.DCellInstArray(guard.cell.cell_index(), db.DTrans(0, 0)))


def no_dnwell(layout, cell):
    ring(cell)


def other_top(layout, cell):
    cell.cell.name = "wurx_other"
    pocket(cell)
    ring(cell)


def stray_vss(layout, cell):
    # the ring carries its own VSS label on a met1 island, while the VSS pin
    # is on met1 elsewhere and never reaches it
    pocket(cell)
    x1, y1, x2, y2 = ring(cell)
    cell.box(MET1, x1, y1 - 2.0, x2, y1 - 1.5)
    cell.box(MET1_PIN, x1, y1 - 2.0, x1 + 0.5, y1 - 1.5)
    cell.label(MET1_LABEL, "VSS", x1 + 0.25, y1 - 1.75)


CASES = [
    whole, gap_grid, gap_spacing, corners_touch, n_implant, narrow, at_width, over_width, neck, spur,
    close, at_clearance, no_ring, one_side, floating, wrong_net, via_label, two_pockets, in_subcell,
    no_dnwell, other_top, stray_vss,
]


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        layout, cell = new_layout()
        case(layout, cell)
        layout.write(str(folder / f"{case.__name__}.gds"))
    (folder / "unreadable.gds").write_bytes(b"this is not a GDS stream\n" * 8)


if __name__ == "__main__":
    if "folder" in globals():
        write(globals()["folder"])
    elif len(sys.argv) == 2:
        write(sys.argv[1])
    else:
        sys.exit("usage: guard_ring_layouts.py FOLDER")
