"""gileak command line: one subcommand a stage."""

import argparse
import sys
import time
from pathlib import Path

from . import cap, cells, compare, leak, liberty, pending, report, spice, verify
from .kit import Kit, KitError


def _options(parser):
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    parser.add_argument("--cell", action="append", dest="cells",
                        help="cell by full or short name; every described cell when left out")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="corner name; all four when left out")
    parser.add_argument("--build", default="build")


def _select(args):
    kit = Kit(args.kit)
    names = args.cells or cells.available()
    chosen = [cells.load(name) for name in names]
    corners = kit.corners()
    if args.corners:
        corners = [kit.corner(name) for name in args.corners]
    return kit, chosen, corners


def _measure(args, stage, module):
    kit, chosen, corners = _select(args)
    table = module.measure(kit, chosen, corners, run_root=Path(args.build) / "run")
    for cell_name, by_corner in table.items():
        for corner_name, rows in by_corner.items():
            module.write_csv(rows, Path(args.build) / stage / corner_name / f"{cell_name}.csv")
    print(f"{stage}: {len(chosen)} cells at {len(corners)} corners")


def run_leak(args):
    _measure(args, "leak", leak)


def run_cap(args):
    _measure(args, "cap", cap)


def _left_out(build):
    """Cells that miss the kit median, from the last compare stage."""
    path = Path(build) / "compare" / "left_out.txt"
    return set(path.read_text().split()) if path.is_file() else set()


def run_compare(args):
    kit, chosen, corners = _select(args)
    compare.run(kit, chosen, args.build)


def run_lib(args):
    kit, chosen, corners = _select(args)
    build = Path(args.build)
    header = kit.header
    missed = _left_out(build)
    if missed:
        for cell in chosen:
            if cell.name in missed:
                print(f"lib: {cell.name} left out, it misses the kit median (build/compare/cells.csv)")
                for stale in build.glob(f"lib/*/{cell.name}.lib"):
                    stale.unlink()
        chosen = [cell for cell in chosen if cell.name not in missed]
    for corner in corners:
        entries = []
        for cell in chosen:
            rows = leak.read_csv(build / "leak" / corner.name / f"{cell.name}.csv")
            capacitance = cap.summary(cap.read_csv(build / "cap" / corner.name / f"{cell.name}.csv"))
            entry = (cell, kit.area(cell.name), rows, capacitance)
            entries.append(entry)
            liberty.write_library(build / "lib" / corner.name / f"{cell.name}.lib", header, corner,
                                  f"{cell.name}__{corner.name}", [entry])
        liberty.write_library(build / "lib" / f"{corner.name}.lib", header, corner,
                              header.library_name(corner.name), entries)
    print(f"lib: {len(chosen)} cells at {len(corners)} corners")


def run_report(args):
    kit, chosen, corners = _select(args)
    shipped = kit.header_path
    parts = [f".. Written by gileak report from {args.build}/ ({report.run_label()}).", ""]
    for cell in chosen:
        parts += [cell.name, "-" * len(cell.name), "",
                  "Leakage power per state in pW, from VPWR and from VPB.", ""]
        parts += [report.rst_table(*report.leakage_table(kit, cell, args.build, corners, shipped)), ""]
        parts += ["Pin capacitance in fF, the largest over the states whose edge changes no output.", ""]
        parts += [report.rst_table(*report.capacitance_table(cell, args.build, corners)), ""]
    path = Path(args.build) / "report" / "tables.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    print(f"report: {path}")


def run_verify(args):
    verify.run(args)


def run_histograms(args):
    kit, chosen, corners = _select(args)
    folder = Path(args.build) / "report"
    missed = _left_out(args.build)
    names = [cell.name for cell in chosen if cell.name not in missed]
    independent = report.verify_errors(args.build, names, [corner.name for corner in corners])
    report.histogram(independent, folder / "verify_errors.png",
                     "Written state totals against the independent run", "error (%)")
    shipped = report.kit_errors(args.build)
    report.histogram(shipped, folder / "kit_errors.png",
                     "State totals against the shipped tt_025C_1v80 library", "error (%)")
    table = report.rst_table(*report.summary_table(args.build, [cell.name for cell in chosen],
                                                   [corner.name for corner in corners], missed))
    (folder / "summary.rst").write_text(f".. Written by gileak histograms from {args.build}/ "
                                        f"({report.run_label()}).\n\n{table}\n")
    print(f"histograms: {len(independent)} independent and {len(shipped)} shipped comparisons in {folder}")


STAGES = {"leak": run_leak, "cap": run_cap, "compare": run_compare, "lib": run_lib, "report": run_report, "histograms": run_histograms, "verify": run_verify}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gileak")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES:
        _options(commands.add_parser(name))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        STAGES[args.command](args)
    except (KitError, cells.CellError, leak.StateError, cap.CapacitanceError,
            liberty.LibertyError, spice.SimulationError, report.ReportError,
            compare.CompareError, pending.PendingError, verify.VerifyError) as error:
        print(f"gileak {args.command}: {error}", file=sys.stderr)
        return 1
    print(f"{args.command}: {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
