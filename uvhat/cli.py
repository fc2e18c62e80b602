# ----------------------------------------------------------------------------
# cli.py : uvhat command line
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import cells as cells_module
from . import corner as corner_module
from .corner import CornerError, KitNotFound
from .pending import covered, pending_keys

ROOT = Path(__file__).resolve().parent.parent

SAMPLE_CELLS = ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"]


def _corners(args):
    try:
        if args.kit:
            found = corner_module.kits()
            if args.kit not in found:
                raise KitNotFound(f"kit {args.kit} is not under $PDK_ROOT", found)
            corner_module.shipped(kit=args.kit)
        print(corner_module.listing())
    except KitNotFound as error:
        print(f"uvhat: {error}", file=sys.stderr)
        print("kits found: " + (", ".join(error.found) or "none"), file=sys.stderr)
        return 2
    return 0


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def _output_path(out, corner, netlist, cell, validate):
    if validate:
        return Path(out) / "validate" / f"{corner}_{netlist}" / f"{cell}.lib"
    return Path(out) / "lib" / corner / f"{cell}.lib"


def _committed_grids(args, validating):
    from .kit import read_header

    def grid_of(cell, corner):
        path = _output_path(args.grid_from, corner, args.netlist, cell, validating[corner])
        if not path.exists():
            raise FileNotFoundError(f"committed library {path} is missing")
        return read_header(path, [cell], require_constraints=False).grids[cell]
    return grid_of


def _kit_grids():
    from .kit import Kit, read_header
    kit = Kit()
    shipped = corner_module.shipped()

    def grid_of(cell, corner):
        source = corner_module.nearest_shipped(corner_module.parse(corner), shipped)
        return read_header(kit.liberty_path(source.name), [cell]).grids[cell]
    return grid_of


def _char(args, validate):
    from . import char, liberty
    from .kit import Kit, read_header

    try:
        corners = [corner_module.parse(name) for name in args.corners]
        shipped = {c.name for c in corner_module.shipped()}
    except (CornerError, KitNotFound) as error:
        print(f"uvhat: {error}", file=sys.stderr)
        return 2
    validating = {}
    for corner in corners:
        ships = corner.name in shipped
        if ships and not (validate or args.with_validation):
            kit = Kit()
            print(f"uvhat: {corner.name} ships as {kit.liberty_path(corner.name)}; "
                  "use 'uvhat validate' for a validation run", file=sys.stderr)
            return 2
        if not ships and validate:
            print(f"uvhat: {corner.name} does not ship; validation needs a shipped corner",
                  file=sys.stderr)
            return 2
        validating[corner.name] = ships

    cell_names = args.cells.split(",") if args.cells else SAMPLE_CELLS
    grid_of = _committed_grids(args, validating) if args.grid_from else _kit_grids()
    only = tuple(args.only.split(",")) if args.only else ()
    hint_of, states_of = None, None
    if args.grid_from:
        def hint_of(cell, corner):
            path = _output_path(args.grid_from, corner, args.netlist, cell, validating[corner])
            return char.committed_values(path, cell)

        # committed side states, taken and not chosen again
        def states_of(cell, corner):
            path = _output_path(args.grid_from, corner, args.netlist, cell, validating[corner])
            return char.committed_states(path, cell)
    pending = None
    if args.grid_from:
        pending = pending_keys(Path(args.grid_from) / "signoff" / "pending")
    listed_path = Path(args.grid_from or ROOT) / "signoff" / "pending"
    listed = pending_keys(listed_path) if listed_path.exists() else None
    cells_at = {}
    for entry in args.cells_at or []:
        corner_name, separator, names = entry.partition("=")
        if not separator or corner_name not in validating or not names:
            print(f"uvhat: --cells-at {entry!r} is not CORNER=CELL,... for a requested corner",
                  file=sys.stderr)
            return 2
        cells_at[corner_name] = names.split(",")
    jobs = []
    for corner in corners:
        jobs += char.plan_jobs(cells_at.get(corner.name, cell_names), [corner.name],
                               args.netlist, grid_of, refine=args.refine, unseen=args.unseen,
                               only=only, hint_of=hint_of, pending=pending,
                               kit_grid_at={name for name, ships in validating.items() if ships},
                               states_of=states_of)
    total = char.planned_total(jobs)
    priced = char.price(jobs)
    workers = args.workers or char.default_workers()
    print(f"planned: {total} transients in {len(jobs)} jobs, priced at {priced:.0f} s of "
          f"simulation ({priced / workers / 60:.1f} min on {workers} workers)", flush=True)
    if args.max_transients is not None and total > args.max_transients:
        print(f"uvhat: {total} planned transients exceed the limit {args.max_transients}",
              file=sys.stderr)
        return 1
    if args.plan_only:
        return 0

    if args.from_results:
        # the libraries of an earlier run of the same decks, written again
        paths = sorted({char.results_path(job.corner, job.netlist, job.cell) for job in jobs})
        missing = [str(path) for path in paths if not path.exists()]
        if missing:
            print(f"uvhat: no stored results {', '.join(missing)}", file=sys.stderr)
            return 1
        unmarked = [str(path) for path in paths if "method" not in json.loads(path.read_text())]
        if unmarked:
            print(f"uvhat: stored results {', '.join(unmarked)} hold no method hash; "
                  "they are written again only by a run", file=sys.stderr)
            return 1
    else:
        # the sources' hash before the run, so that a change during it is not stamped
        from .method import MethodError, method_hash
        try:
            methods = {name: method_hash(name) for name in {job.cell for job in jobs}}
        except MethodError as error:
            print(f"uvhat: {error}", file=sys.stderr)
            return 1
        results = char.run(jobs, workers, cap=args.max_transients)
        paths = char.store(results, merge=bool(only), methods=methods)

    # libraries
    kit = Kit()
    command = "uvhat " + " ".join(sys.argv[1:])
    status = 0
    written = []
    for path in paths:
        data = json.loads(path.read_text())
        cell = cells_module.load(data["cell"])
        corner = corner_module.parse(data["corner"])
        source = corner_module.nearest_shipped(corner, corner_module.shipped())
        header = read_header(kit.liberty_path(source.name), [cell.name])
        validation = validating[corner.name]
        left_out = {}
        for key, entry in data["arcs"].items():
            arc = cell.arc(key)
            misses = [u for u in entry.get("unseen", []) if u["missed"]]
            misses += entry.get("refine", {}).get("unmet", [])
            misses += [u for refined in entry.get("refines", {}).values()
                       for u in refined.get("unmet", [])]
            misses += [u for placed in entry.get("placement", {}).values()
                       for u in placed["unmet"]]
            # the 3 ps constraint bound covers new corners only
            if validation:
                misses = [m for m in misses if not m["table"].endswith("constraint")]
            # a delay arc is left out whole, a constraint table alone
            for table in arc.tables:
                found = misses if arc.is_delay else [m for m in misses if m["table"] == table]
                if found:
                    left_out[f"{key}:{table}"] = max(found, key=lambda m: abs(m["error"]))
        for arc in cell.arcs:
            for table in arc.tables:
                # a measured table that stands on the pending list as not met is not written
                if table in data["arcs"].get(arc.key, {}).get("tables", {}):
                    if listed is not None and f"{arc.key}:{table}" not in left_out and \
                            covered(listed, cell.name, corner.name, arc.key, table):
                        left_out[f"{arc.key}:{table}"] = {"table": table, "error": None,
                                                          "point": None, "pending": True}
                    continue
                failed = data["arcs"].get(arc.key, {}).get("failed", {}).get(table)
                if failed:
                    left_out[f"{arc.key}:{table}"] = {"table": table, "error": None,
                                                      "point": None, "failed": failed}
                    continue
                if pending is None or not covered(pending, cell.name, corner.name, arc.key,
                                                  table):
                    raise char.CharError(f"{cell.name} {corner.name} {arc.key} {table} was "
                                         "not measured and stands on no pending row")
                left_out[f"{arc.key}:{table}"] = {"table": table, "error": None,
                                                  "point": None, "pending": True}
        if left_out and validation:
            for key, worst in left_out.items():
                if worst.get("failed") or worst.get("pending"):
                    found = worst.get("failed") or "left out of the committed library"
                else:
                    found = f"error {worst['error'] * 1e3:.2f} ps at {worst['point']}"
                print(f"uvhat: validation cell {cell.name} at {corner.name} misses on {key}: "
                      f"{found}", file=sys.stderr)
            status = 1
            left_out = {}
        for key, worst in left_out.items():
            if worst.get("failed"):
                print(f"left out: {cell.name} {corner.name} {key}: {worst['failed']}")
                continue
            if worst.get("pending"):
                print(f"left out: {cell.name} {corner.name} {key}: it stands on "
                      "signoff/pending")
                continue
            print(f"left out: {cell.name} {corner.name} {key}: {worst['table']} error "
                  f"{worst['error'] * 1e3:.2f} ps at {worst['point']}")
        target = _output_path(args.out, corner.name, data["netlist"], cell.name, validation)
        text = liberty.render(cell, data, header, corner, kit.area(cell.name), command,
                              validate_netlist=data["netlist"] if validation else None,
                              left_out=tuple(left_out))
        data["left_out"] = left_out
        written.append((target, text, path, data))
    for target, text, path, data in written:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        path.write_text(json.dumps(data, indent=1, sort_keys=True))
        print(f"wrote {target}")
    return status


def _accuracy(args):
    from . import report
    shipped = {c.name for c in corner_module.shipped()}
    if not args.write:
        return report.main_check(args.corners, netlist=args.netlist, shipped=shipped)
    for corner in args.corners:
        folder = _output_path(ROOT, corner, args.netlist, "x", corner in shipped).parent
        libraries = sorted(folder.glob("*.lib"))
        if not libraries:
            print(f"uvhat: no library under {folder}", file=sys.stderr)
            return 1
        try:
            written = report.write(corner, args.netlist, libraries, args.made_by,
                                   validation=corner in shipped)
            print(f"wrote {written}")
        except report.ReportError as error:
            print(f"uvhat: {error}", file=sys.stderr)
            return 1
    return 0


def _merge(args):
    from . import merge
    try:
        written = merge.merge(args.folders)
    except merge.MergeError as error:
        print(f"uvhat: {error}", file=sys.stderr)
        print("uvhat: no merged library was written", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="uvhat")
    commands = parser.add_subparsers(dest="command", required=True)

    listing = commands.add_parser("corners", help="kits and shipped corners")
    listing.add_argument("--kit", help="kit that must be present")

    for name in ("char", "validate"):
        run = commands.add_parser(name, help="characterise cells at corners")
        run.add_argument("corners", nargs="+")
        run.add_argument("--cells", help="comma-separated cell names")
        run.add_argument("--cells-at", action="append", metavar="CORNER=CELLS",
                         help="cells of one corner, in place of --cells there")
        run.add_argument("--netlist", default="extracted", choices=("extracted", "plain"))
        run.add_argument("--grid-from", help="take index values from libraries under this root")
        run.add_argument("--refine", action="store_true")
        run.add_argument("--unseen", type=int, default=0)
        run.add_argument("--workers", type=int)
        run.add_argument("--out", default=".")
        run.add_argument("--only", help="comma-separated CELL:PIN:RELATED:TYPE:TABLE keys")
        run.add_argument("--plan-only", action="store_true")
        run.add_argument("--from-results", action="store_true",
                         help="write the libraries from build/results without simulating")
        run.add_argument("--max-transients", type=int)
        run.add_argument("--with-validation", action="store_true",
                         help="run shipped corners as validation runs")

    accuracy = commands.add_parser("accuracy", help="write or check accuracy reports")
    accuracy.add_argument("corners", nargs="+")
    accuracy.add_argument("--write", action="store_true")
    accuracy.add_argument("--netlist", default="extracted")
    accuracy.add_argument("--made-by", default="make lib")

    joining = commands.add_parser("merge", help="one library from the per-cell files of "
                                  "each set, under the set's merged/ folder")
    joining.add_argument("folders", nargs="+", metavar="DIR")

    for name in ("check-constraints", "check-temperature", "check-readers", "check-presence",
                 "check-method", "histograms"):
        commands.add_parser(name, help="own check; its options are its own")
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)

    # own checks take their own arguments
    if argv[:1] == ["check-constraints"]:
        from .checks import constraint
        return constraint.main(argv[1:])
    if argv[:1] == ["check-temperature"]:
        from .checks import temperature
        return temperature.main(argv[1:])
    if argv[:1] == ["check-readers"]:
        from .checks import readers
        return readers.main(argv[1:])
    if argv[:1] == ["check-presence"]:
        from .checks import presence
        return presence.main(argv[1:])
    if argv[:1] == ["check-method"]:
        from .checks import method
        return method.main(argv[1:])
    if argv[:1] == ["histograms"]:
        from . import histograms
        return histograms.main(argv[1:])

    args = _parser().parse_args(argv)
    if args.command == "corners":
        return _corners(args)
    if args.command in ("char", "validate"):
        from .char import CharError
        from .kit import KitError
        from .liberty import LibertyError
        from .measure.waveform import MeasureError
        from .ngspice import SpiceError
        from .testbench import NetlistError
        try:
            return _char(args, validate=args.command == "validate")
        except (CharError, KitError, LibertyError, MeasureError, SpiceError, NetlistError,
                cells_module.CellError, FileNotFoundError) as error:
            print(f"uvhat: {error}", file=sys.stderr)
            print("uvhat: no Liberty was written for the failed run", file=sys.stderr)
            return 1
    if args.command == "accuracy":
        return _accuracy(args)
    if args.command == "merge":
        return _merge(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
