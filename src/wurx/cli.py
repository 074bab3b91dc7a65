import argparse
import sys
from pathlib import Path

from . import gmid, measure, spice


def sim(args):
    corner = spice.corner(args.corner)
    params = dict(pair.split("=", 1) for pair in args.set)
    cells = args.cell or [spice.ROOT / "design" / "wurx_comparator.spice"]
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"{Path(args.deck).stem}_{corner.name}_{args.seed or 0}")
    values = spice.run_deck(args.deck, corner, folder, cells, params, args.seed)
    for netlist in spice.read_conditions(folder)["netlists"]:
        print(f"* {netlist['path']}: {netlist['source']}")
    print(f"* run folder {spice.shown(folder)}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def tables(args):
    for corner, (paths, seconds) in gmid.build(args.corner or spice.PROCESSES, args.folder, args.kit, args.jobs).items():
        print(f"{corner}: {', '.join(spice.shown(path) for path in paths)} in {seconds:.0f} s")
    if not args.corner or "tt" in args.corner:
        print(f"plot: {spice.shown(gmid.plot(args.folder))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wurx")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("sim", help="run a bench deck at one corner of the specification")
    one.add_argument("deck")
    one.add_argument("--corner", default="tt")
    one.add_argument("--seed", type=int, help="a mismatch sample, 1 or more")
    one.add_argument("--cell", action="append", help="a netlist that holds a cell of the deck; default the comparator schematic")
    one.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a deck parameter")
    one.add_argument("--folder", help="the run folder")
    one.set_defaults(action=sim)

    sweep = commands.add_parser("tables", help="build the gm/ID tables of both devices at every process corner")
    sweep.add_argument("--corner", action="append", choices=spice.PROCESSES, help="one process corner; default all five")
    sweep.add_argument("--kit", default="sky130A")
    sweep.add_argument("--jobs", type=int, help="ngspice processes at once; default one a core, at most one a corner")
    sweep.add_argument("--folder", type=Path, default=gmid.FOLDER)
    sweep.set_defaults(action=tables)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (spice.SimulationError, measure.MeasureError, gmid.TableError) as error:
        print(f"wurx: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
