import argparse
import sys
from pathlib import Path

from . import measure, spice


def sim(args):
    corner = spice.corner(args.corner)
    params = dict(pair.split("=", 1) for pair in args.set)
    cells = args.cell or [spice.ROOT / "design" / "wurx_comparator.spice"]
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / f"{Path(args.deck).stem}_{corner.name}_{args.seed or 0}")
    values = spice.run_deck(args.deck, corner, folder, cells, params, args.seed)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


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
    args = parser.parse_args(argv)
    try:
        sim(args)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"wurx: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
