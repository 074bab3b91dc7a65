import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import branches, explore, generators, gmid, layout, measure, montecarlo, netlist, predict, refine, runs, sizer, spice


def sim(args):
    corner = spice.corner(args.corner)
    if garbled := [pair for pair in args.set if "=" not in pair]:
        raise spice.SimulationError(f"--set takes NAME=VALUE, not {', '.join(garbled)}")
    params = dict(pair.split("=", 1) for pair in args.set)
    cells = args.cell or [generators.FOLDER / f"{name}.spice" for name in ("wurx_comparator", "wurx_reference", "wurx_detector")]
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


def read_netlist(path):
    return netlist.load(path) if Path(path).suffix == ".json" else netlist.read_spice_file(path)


def write_spice(args):
    design = netlist.load(args.design)
    names = args.cell or list(design.cells)
    if args.folder:
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        for name in names:
            path = Path(args.folder) / f"{name}.spice"
            path.write_text(f"* {name}, written by wurx spice from {spice.shown(args.design)}\n" + netlist.to_spice(design, [name]))
            print(spice.shown(path))
    else:
        sys.stdout.write(netlist.to_spice(design, names))


def write_netlists(args):
    # only the build's own netlists go into the build report
    report = generators.REPORT if args.folder.resolve() == generators.FOLDER else None
    chosen, written = generators.build(args.design, args.folder, args.path, args.cell, report)
    print(f"path {chosen}: {', '.join(spice.shown(path) for path in written)}")


def check_branches(args):
    findings = branches.check(args.design, args.folder, args.corner)
    print(branches.report(findings))
    return 0 if all(finding.passed for finding in findings) else 1


def predictions(args):
    print("\n".join(predict.run(args.design, args.write)))


def layout_sizes(args):
    written = layout.write_sizes(args.design, args.folder, args.cell)
    print(", ".join(spice.shown(path) for path in written))


def size(args):
    start = time.monotonic()
    record = sizer.first_cut(args.design, args.folder)
    print("\n".join(sizer.summary(record)))
    if args.write_design:
        sizer.write_design(record, args.write_design)
        print(f"* design file {spice.shown(args.write_design)}, written from the first cut")

    records = explore.explore(args.points, args.seed, args.folder / "first_cut_design.json", args.workers, args.folder,
                              scaled_carrier=args.scaled_carrier)
    print(explore.table(records))
    failed = args.folder / "failed.jsonl"
    tags = runs.failed_tags(failed)
    total = len(records) * len(explore.BENCH_PARAMS)
    by_tag = ", ".join(f"{tag} {count}" for tag, count in sorted(tags.items())) or "none"
    print(f"runs: {total - sum(tags.values())} passed, {sum(tags.values())} failed ({by_tag}), of {total}")
    print(f"* {spice.shown(args.folder / 'first_cut.json')}, {spice.shown(args.folder / 'exploration.jsonl')}, "
          f"{spice.shown(failed)}, {spice.shown(args.folder / 'exploration.png')}")
    print(f"size: {time.monotonic() - start:.0f} s with {args.workers} workers")


def resize(args):
    start = time.monotonic()
    refine.check_proxy(args.yield_samples)
    record = sizer.first_cut(args.design, args.folder)
    print(f"* first cut of {len(record['groups'])} groups in {record['seconds']:.1f} s, {spice.shown(args.folder / 'first_cut.json')}")

    records = explore.explore(args.points, args.seed, args.folder / "first_cut_design.json", args.workers, args.folder,
                              scaled_carrier=True)
    print(explore.table(records))

    result = refine.refine(args.folder, args.trials, args.seed, workers=args.workers, yield_samples=args.yield_samples)
    failed = args.folder / "failed.jsonl"
    tags = runs.failed_tags(failed)
    by_tag = ", ".join(f"{tag} {count}" for tag, count in sorted(tags.items())) or "none"
    for entry in result["history"]:
        print(f"{entry['family']:<16} W {entry['W']:<7g} L {entry['L']:<7g} trial {entry['chosen']} of {entry['trials']}, "
              f"{entry['failed']} failed, {entry['infeasible']} infeasible, least margin {entry['value']:.4f} "
              f"({' '.join(entry['binding'])})")
    print(f"* refined design {result['refined']} from point {result['start']['point']}, {result['where']}")
    print(refine.table(result))
    print(f"* failed runs: {by_tag}, in {spice.shown(failed)}; trials in {result['storage']}")
    print(f"resize: {time.monotonic() - start:.0f} s with {args.workers} workers")
    return 1 if result["misses"] else 0


def mismatch_yield(args):
    start = time.monotonic()
    try:
        corner = spice.corner(args.corner)
        chosen = montecarlo.seeds(args.samples, args.seed)
        montecarlo.pending_rows()
        montecarlo.check_bar(args.bar)
        if garbled := [pair for pair in args.set if "=" not in pair]:
            raise montecarlo.YieldError(f"--set takes NAME=VALUE, not {', '.join(garbled)}")
        params = dict(pair.split("=", 1) for pair in args.set)
        print(f"* seeds {chosen[0]} to {chosen[-1]} (base {args.seed}), {args.samples} samples of "
              f"{spice.shown(args.deck)} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)")

        record, samples = montecarlo.run(args.samples, corner, args.seed, args.cell, args.deck, params, args.folder,
                                         args.workers)
        for found in record["netlists"]:
            print(f"* {found['path']}: {found['source']}")
        print(montecarlo.report(record, samples))
        written = [args.folder / name for name in ("samples.jsonl", "summary.json", "margins.png", "failed.jsonl")]
        print("* " + ", ".join(spice.shown(path) for path in written if path.is_file()))
        status, line = montecarlo.verdict(record, args.bar)
    except montecarlo.YieldError as error:
        print(f"wurx: {error}", file=sys.stderr)
        return 1
    print(line)
    print(f"yield: {time.monotonic() - start:.0f} s with {args.workers} workers")
    return status


def write_json(args):
    text = netlist.dumps(netlist.read_spice_file(args.netlist))
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)


def compare(args):
    first, second = read_netlist(args.first), read_netlist(args.second)
    ours = {name.lower(): name for name in first.cells}
    theirs = {name.lower(): name for name in second.cells}
    if not ours.keys() & theirs.keys():
        raise netlist.NetlistError(f"{args.first} and {args.second} have no cell in common")
    names = args.cell or list(first.cells) + [name for name in second.cells if name.lower() not in ours]
    found = 0
    for name in names:
        mine, yours = ours.get(name.lower()), theirs.get(name.lower())
        if mine is None or yours is None:
            lacking = [path for path, cell in ((args.first, mine), (args.second, yours)) if cell is None]
            print(f"{name}: no such cell in {lacking[0]}" if len(lacking) == 1 else
                  f"{name}: no such cell in either {' or '.join(lacking)}")
            found += 1
            continue
        for difference in netlist.differences(first.cells[mine], second.cells[yours], args.roles):
            print(f"{name}: {difference}")
            found += 1
    print(f"{found} differences in {', '.join(names)}")
    return 1 if found else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wurx")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("sim", help="run a bench deck at one corner of the specification")
    one.add_argument("deck")
    one.add_argument("--corner", default="tt")
    one.add_argument("--seed", type=int, help="a mismatch sample, 1 or more")
    one.add_argument("--cell", action="append", help="a netlist that holds a cell of the deck; default the comparator's, the reference's and the detector's")
    one.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a deck parameter")
    one.add_argument("--folder", help="the run folder")
    one.set_defaults(action=sim)

    sweep = commands.add_parser("tables", help="build the gm/ID tables of both devices at every process corner")
    sweep.add_argument("--corner", action="append", choices=spice.PROCESSES, help="one process corner; default all five")
    sweep.add_argument("--kit", default="sky130A")
    sweep.add_argument("--jobs", type=int, help="ngspice processes at once; default one a core, at most one a corner")
    sweep.add_argument("--folder", type=Path, default=gmid.FOLDER)
    sweep.set_defaults(action=tables)

    emit = commands.add_parser("spice", help="write SPICE subcircuits from a typed-pin design file")
    emit.add_argument("design")
    emit.add_argument("--cell", action="append", help="one cell; default every cell of the file")
    emit.add_argument("--folder", help="write FOLDER/CELL.spice for each cell instead of printing")
    emit.set_defaults(action=write_spice)

    generated = commands.add_parser("netlists", help="write build/netlist/CELL.spice of every cell through hdl21 or the templates")
    generated.add_argument("--path", choices=generators.PATHS, default="auto",
                           help="auto takes hdl21 where .venv-hdl21 has it and the templates otherwise")
    generated.add_argument("--design", type=Path, default=generators.DESIGN)
    generated.add_argument("--folder", type=Path, default=generators.FOLDER)
    generated.add_argument("--cell", action="append", help="one cell; default every cell of the design")
    generated.set_defaults(action=write_netlists)

    currents = commands.add_parser("check-branches", help="hold every branch current at the rest point against the design file")
    currents.add_argument("--design", type=Path, default=generators.DESIGN)
    currents.add_argument("--corner", default="tt")
    currents.add_argument("--folder", type=Path, help="the run folder; default build/branches")
    currents.set_defaults(action=check_branches)

    foreseen = commands.add_parser("predict", help="predict gm, ID, gm/ID and region of every conducting device at tt from the gm/ID tables")
    foreseen.add_argument("--design", type=Path, default=generators.DESIGN)
    foreseen.add_argument("--write", action="store_true", help="write the predictions into the design file's predicted entries")
    foreseen.set_defaults(action=predictions)

    sized = commands.add_parser("layout-sizes", help="write build/layout/CELL_sizes.tcl, the device sizes that a cell's layout script reads")
    sized.add_argument("--design", type=Path, default=generators.DESIGN)
    sized.add_argument("--folder", type=Path, default=layout.FOLDER)
    sized.add_argument("--cell", action="append", help="one cell; default every cell with a script in layout/")
    sized.set_defaults(action=layout_sizes)

    sizing = commands.add_parser("size", help="the gm/ID first cut of the three cells and the Latin-hypercube exploration around it, into build/sizer/")
    sizing.add_argument("--design", type=Path, default=generators.DESIGN, help="the design file whose topology is sized")
    sizing.add_argument("--write-design", type=Path, help="also write the first cut as a design file here")
    sizing.add_argument("--folder", type=Path, default=sizer.FOLDER)
    sizing.add_argument("--points", type=int, default=explore.COUNT, help="points of the Latin hypercube")
    sizing.add_argument("--seed", type=int, default=explore.SEED, help="seed of the Latin hypercube")
    sizing.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, one thread each; default the cores")
    sizing.add_argument("--scaled-carrier", action="store_true", help="run the detector's 433 MHz burst on the 43.3 MHz carrier")
    sizing.set_defaults(action=size)

    again = commands.add_parser("resize", help="rerun the sizer from the gm/ID first cut with the CI budgets and print every binding row at tt")
    again.add_argument("--design", type=Path, default=generators.DESIGN, help="the design file whose topology is sized")
    again.add_argument("--folder", type=Path, default=sizer.FOLDER)
    again.add_argument("--points", type=int, default=refine.CI_POINTS, help="points of the Latin hypercube")
    again.add_argument("--trials", type=int, default=refine.CI_TRIALS, help="Optuna trials for each refined family")
    again.add_argument("--seed", type=int, default=refine.SEED, help="seed of the Latin hypercube and of the samplers")
    again.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, one thread each; default the cores")
    again.add_argument("--yield-samples", type=int, default=refine.PROXY_SAMPLES,
                       help="mismatch samples of the yield proxy in each trial, 0 to leave the proxy out")
    again.set_defaults(action=resize)

    mismatch = commands.add_parser("yield", help="the decision margins of the slice over mismatch samples of the margin bench, and their yield")
    mismatch.add_argument("--samples", type=int, default=montecarlo.SAMPLES)
    mismatch.add_argument("--corner", default=montecarlo.CORNER)
    mismatch.add_argument("--seed", type=int, default=montecarlo.BASE, help="the base seed; sample k runs with seed BASE + k")
    mismatch.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, one thread each; default the cores")
    mismatch.add_argument("--cell", action="append", help="a netlist that holds a cell of the deck; default the schematic netlists of the three cells")
    mismatch.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a deck parameter")
    mismatch.add_argument("--deck", type=Path, default=montecarlo.DECK)
    mismatch.add_argument("--folder", type=Path, default=montecarlo.FOLDER)
    mismatch.add_argument("--bar", type=float, default=montecarlo.BAR, help="the least yield that passes")
    mismatch.set_defaults(action=mismatch_yield)

    back = commands.add_parser("json", help="read SPICE subcircuits into a typed-pin design file")
    back.add_argument("netlist")
    back.add_argument("--out", help="the file to write; default the standard output")
    back.set_defaults(action=write_json)

    against = commands.add_parser("compare", help="list how two netlists, SPICE or JSON, differ as circuits")
    against.add_argument("first")
    against.add_argument("second")
    against.add_argument("--cell", action="append", help="one cell; default every cell in both")
    against.add_argument("--roles", action="store_true", help="compare net roles as well")
    against.set_defaults(action=compare)

    args = parser.parse_args(argv)
    try:
        return args.action(args) or 0
    except (spice.SimulationError, measure.MeasureError, gmid.TableError, netlist.NetlistError, branches.BranchError,
            layout.LayoutError, sizer.SizingError, predict.PredictionError, explore.ExploreError, refine.RefineError, runs.UntaggedFailure) as error:
        print(f"wurx: {error}", file=sys.stderr)
        return 1

    # trouble outside the tool's own checks: one line and exit code 2, never a traceback
    except subprocess.TimeoutExpired as error:
        command = [str(word) for word in error.cmd] if isinstance(error.cmd, (list, tuple)) else str(error.cmd).split()
        program, target = (Path(command[0]).name, spice.shown(command[-1])) if command else ("a program", "its run")
        print(f"wurx: {program} did not finish {target} within {error.timeout:.3g} s and was stopped", file=sys.stderr)
        return 2
    except UnicodeDecodeError as error:
        print(f"wurx: not UTF-8 text: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        found = f"{error.filename}: {error.strerror}" if error.filename and error.strerror else str(error)
        print(f"wurx: {' '.join(found.splitlines())}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
