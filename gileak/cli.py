"""gileak command line: one subcommand a stage."""

import argparse
import sys
import time
from pathlib import Path

from . import cap, cdl, cells, compare, estimate, leak, liberty, pending, playback, report, spice, verify
from .devices import FLAVOURS, DeviceError
from .devices import report as device_report
from .devices import fit, geometry, sigma, stability, sweep
from .files import FileWriteError, write_atomically
from .kit import DEFAULT_KIT, KITS, Kit, KitError
from .lock import BuildBusy, build_lock


def _options(parser, per_cell=True):
    parser.add_argument("--kit", help=f"cell kit; {DEFAULT_KIT} for the device stages, and for the cell stages the "
                                      f"kit of the described cells")
    if per_cell:
        parser.add_argument("--cell", action="append", dest="cells",
                            help="cell by full or short name; every described cell when left out")
        parser.add_argument("--corner", action="append", dest="corners",
                            help="corner name; all four when left out")
    parser.add_argument("--cells", dest="cell_dir",
                        help="folder of cell descriptions (default: the package's own for the kit)")
    parser.add_argument("--build", default="build")


def _described(args):
    return cells.available(args.cell_dir)


def _kit(args):
    return Kit(args.kit, build=args.devices, bare=getattr(args, "bare", False))


def _prepare(args):
    """Settles the kit and the folders: a cell stage takes the kit of its described cells and writes below
    the kit's own folder of the build, and every stage reads the devices and the fit from the build."""
    args.devices = args.build
    if args.command in DEVICE_STAGES:
        args.kit = args.kit or DEFAULT_KIT
        args.cell_dir = args.cell_dir or str(cells.CELL_DIR)
        return
    if args.cell_dir is None:
        args.cell_dir = str(cells.kit_folder(args.kit or DEFAULT_KIT))
    described = cells.folder_kit(args.cell_dir)
    if args.kit and args.kit != described:
        raise cells.CellError(f"--kit {args.kit}: the cells described in {args.cell_dir} belong to {described}")
    args.kit = described
    args.build = str(Path(args.build) / KITS[described].get("folder", "") / ("bare" if getattr(args, "bare", False)
                                                                          else ""))


def run_convert(args):
    kit = _kit(args)
    if kit.cdl is None:
        print(f"convert: {kit.name} has a SPICE netlist of its own, {kit.netlist}")
        return
    path, mapped = cdl.write(kit.cdl, _described(args), kit, kit.netlist)
    print(f"convert: {path}, {len(mapped)} devices drawn as another flavour")
    bare = Kit(args.kit, build=args.devices, bare=True).netlist
    print(f"convert: {cdl.write(kit.cdl, _described(args), kit, bare, stress=False)[0]}, for the report only")
    for cell, device in mapped:
        print(f"convert: {cell} {device.name}: {device.mapped_from} W {device.w:g} um, L {device.l:g} um as "
              f"{device.flavour}")


def _select(args):
    kit = _kit(args)
    names = args.cells or _described(args)
    chosen = cells.load_checked(names, kit, args.cell_dir)
    corners = kit.corners()
    if args.corners:
        corners = [kit.corner(name) for name in dict.fromkeys(args.corners)]
    return kit, chosen, corners


def _left_out(args, chosen):
    """The chosen cells whose present compare verdict leaves them out of every library."""
    found = []
    for cell in chosen:
        try:
            if compare.current_verdict(args.build, cell.name) == compare.LEFT_OUT:
                found.append(cell)
        except compare.CompareError:
            continue
    return found


def _measure(args, stage, module):
    kit, chosen, corners = _select(args)
    if stage == "cap" and not args.cells:
        # a cell left out of every library gets no capacitance, which only a library would carry
        skipped = _left_out(args, chosen)
        for cell in skipped:
            print(f"cap: {cell.name} not measured, it misses the kit median and is left out of every library")
        chosen = [cell for cell in chosen if cell not in skipped]
        if not chosen:
            print("cap: every described cell is left out, so nothing was measured")
            return
    manifests, timings = {}, {}
    extra = {"timings": timings} if stage == "leak" else {}
    run_root = Path(args.build) / "run"
    if getattr(args, "bare", False):
        # the bare netlist settles from the states the converted netlist wrote, whose write jobs the
        # kit folder's cache serves
        extra["write_kit"] = Kit(args.kit, build=args.devices)
        run_root = Path(args.build).parent / "run"
    table = module.measure(kit, chosen, corners, run_root=run_root, manifests=manifests, **extra)
    for cell in chosen:
        for corner_name, rows in table[cell.name].items():
            folder = Path(args.build) / stage
            module.write_csv(rows, folder / corner_name / f"{cell.name}.csv")
            leak.write_manifest(manifests[cell.name], leak.manifest_path(folder, corner_name, cell))
            if cell.name in timings:
                leak.write_csv(timings[cell.name][corner_name], leak.timing_path(folder, corner_name, cell))
    print(f"{stage}: {len(chosen)} cells at {len(corners)} corners; {_tally()}")


def _tally():
    return f"{spice.TALLY['run']} jobs run, {spice.TALLY['cached']} served from the cache"


def run_leak(args):
    _measure(args, "leak", leak)


def run_cap(args):
    _measure(args, "cap", cap)


def _ordered(flavours):
    """The specification's flavours first, then the others by name."""
    return sorted(dict.fromkeys(flavours), key=lambda name: (name not in FLAVOURS, FLAVOURS.index(name)
                                                              if name in FLAVOURS else 0, name))


def run_sweep(args):
    kit = _kit(args)
    flavours = geometry.stage_flavours(kit, args.flavours, args.cell_dir)
    sweep.run(kit, flavours, args.build, Path(args.build) / "run", cell_dir=args.cell_dir)
    for path in device_report.write(args.build, flavours):
        print(f"sweep: {path}")
    print(f"sweep: {len(flavours)} flavours; {_tally()}")


def run_fit(args):
    kit = _kit(args)
    build = Path(args.build)
    rows = pending.read(args.pending)
    flavours = geometry.stage_flavours(kit, args.flavours, args.cell_dir)

    # a partial run keeps the other flavours' rows in the summaries, so their records are confirmed first
    every = geometry.stage_flavours(kit, None, args.cell_dir) if args.flavours else flavours
    kept = {flavour: fit.read_confirmed(kit, flavour, build, args.cell_dir) for flavour in every
            if flavour not in flavours and (build / "fit" / f"{flavour}.json").is_file()}
    outcomes = fit.run(kit, flavours, args.build, cell_dir=args.cell_dir)
    for key, reason in fit.missed_geometries(outcomes).items():
        print(f"fit: {key}  {reason}")
    problems = fit.check_pending(outcomes, rows)
    if problems:
        raise DeviceError(f"the fit's misses and {args.pending} disagree, so nothing was written:\n  "
                          + "\n  ".join(problems))
    records = dict(kept, **{outcome.flavour: outcome.record for outcome in outcomes.values()})
    records = [records[flavour] for flavour in _ordered(records)]
    label = report.run_label()
    summary = fit.summary_rst(records, args.build, label)
    bias = fit.bias_rst(records, args.build, label)

    for outcome in outcomes.values():
        for path in fit.write(outcome):
            print(f"fit: {path}")
    for name, text in (("fit_summary.rst", summary), ("fit_bias.rst", bias)):
        path = write_atomically(build / "report" / name, lambda temporary: temporary.write_text(text))
        print(f"fit: {path}")
    misses = sum(len(outcome.misses) for outcome in outcomes.values())
    cpu = sum(outcome.cpu for outcome in outcomes.values())
    largest = max((outcome.largest for outcome in outcomes.values()), key=lambda count: (count.share, count.used))
    print(f"fit: largest evaluation count {largest.describe()}")
    print(f"fit: {len(flavours)} flavours, {sum(o.fits for o in outcomes.values())} fits, {cpu / 60:.1f} CPU-min, "
          f"{misses} missed verdicts, each geometry listed in {args.pending}")


def run_stability(args):
    kit = _kit(args)
    rows = pending.read(args.pending)
    flavours = geometry.stage_flavours(kit, args.flavours, args.cell_dir)
    outcomes = stability.run(kit, flavours, args.build, cell_dir=args.cell_dir)
    for key, reason in stability.failed(outcomes).items():
        print(f"stability: {key}  {reason}")
    problems = stability.check_pending(outcomes, rows)
    if problems:
        raise DeviceError(f"the stability check's failures and {args.pending} disagree, so nothing was written:\n  "
                          + "\n  ".join(problems))
    for path in stability.write(outcomes, args.build, report.run_label()):
        print(f"stability: {path}")
    cpu = sum(check.cpu for outcome in outcomes.values() for check in outcome.checks)
    held = sum(outcome.passed for outcome in outcomes.values())
    print(f"stability: {held} of {len(outcomes)} flavours held at seeds "
          f"{', '.join(str(seed) for seed in stability.SEEDS)}, refits {cpu / 60:.1f} CPU-min, each failure listed in "
          f"{args.pending}")


def run_sigma(args):
    kit = _kit(args)
    rows = pending.read(args.pending)
    chosen = [sigma.parse_geometry(text) for text in args.geometries or []]
    named = list(dict.fromkeys([*(args.flavours or []), *(flavour for flavour, _, _ in chosen)])) or None
    flavours = geometry.stage_flavours(kit, named, args.cell_dir)
    outcomes = sigma.run(kit, flavours, args.build, Path(args.build) / "run", args.cell_dir, chosen)
    for key, reason in sigma.missed(outcomes).items():
        print(f"sigma: {key}  {reason}")
    problems = sigma.check_pending(outcomes, rows)
    if problems:
        raise DeviceError(f"the sigma stage's misses and {args.pending} disagree, so nothing was written:\n  "
                          + "\n  ".join(problems))
    for path in sigma.write(outcomes, args.build, report.run_label()):
        print(f"sigma: {path}")
    judged = [result for outcome in outcomes.values() for result in outcome.results]
    passed = sum(result.passed for result in judged)
    print(f"sigma: {passed} of {len(judged)} geometries meet both references in every set, the rest listed in "
          f"{args.pending}; {_tally()}")


def run_estimate(args):
    kit, chosen, corners = _select(args)
    rows = pending.read(args.pending)
    outcomes, problems = estimate.run(kit, chosen, corners, args.build, args.cell_dir, fits=args.devices)
    for key, reason in estimate.missed(outcomes).items():
        print(f"estimate: {key}  {reason}")
    disagreements = estimate.check_pending(outcomes, rows)
    if disagreements:
        raise estimate.EstimateError(f"the estimator's misses and {args.pending} disagree, so nothing was "
                                     f"written:\n  " + "\n  ".join(disagreements))
    for path in estimate.write(outcomes, args.build):
        print(f"estimate: {path}")
    passed = sum(1 for outcome in outcomes if outcome.passed)
    print(f"estimate: {passed} of {len(outcomes)} cells and corners within 5 % or 1 pW on every state, the rest "
          f"listed in {args.pending}")
    # a report of part of the cells would replace the whole library's, so it waits for a run without gaps
    if problems:
        raise estimate.EstimateError("cells left out, the rest estimated and their tables written, the report "
                                     "left as it was:\n  " + "\n  ".join(problems))
    for path in estimate.report(outcomes, Path(args.build) / "report", report.run_label()):
        print(f"estimate: {path}")


def run_compare(args):
    kit, chosen, corners = _select(args)
    compare.run(kit, chosen, args.build, _described(args), args.pending)


def _entry(kit, cell, build, corner):
    """A cell's Liberty entry at a corner, from tables whose jobs are confirmed to be today's."""
    leak.confirm(kit, cell, build, corner.name)
    cap.confirm(kit, cell, build, corner.name)
    rows = leak.read_csv(build / "leak" / corner.name / f"{cell.name}.csv")
    capacitance = cap.summary(cap.read_csv(build / "cap" / corner.name / f"{cell.name}.csv"))
    return cell, kit.area(cell.name), rows, capacitance


def run_lib(args):
    kit, chosen, corners = _select(args)
    build = Path(args.build)
    header = kit.header
    verdicts = {cell.name: compare.current_verdict(build, cell.name) for cell in chosen}
    for cell in chosen:
        if verdicts[cell.name] == compare.LEFT_OUT:
            print(f"lib: {cell.name} left out, it misses the kit median ({build / 'compare' / 'cells.csv'})")
            for stale in build.glob(f"lib/*/{cell.name}.lib"):
                stale.unlink()

    # The merged library of a corner holds exactly the passing cells, from their present tables,
    # and each merged cell's own file is written beside it from the same entry. Every merged
    # library that exists is renewed too, since a verdict may have changed since it was written.
    merged = [cells.load(name, args.cell_dir) for name in compare.passing(build, _described(args))]
    renewed = list(corners)
    for corner in kit.corners():
        if corner not in renewed and (build / "lib" / f"{corner.name}.lib").is_file():
            renewed.append(corner)

    texts, removed = {}, []
    for corner in renewed:
        entries = [_entry(kit, cell, build, corner) for cell in merged]
        for entry in entries:
            name = entry[0].name
            texts[build / "lib" / corner.name / f"{name}.lib"] = liberty.library_text(
                header, corner, f"{name}__{corner.name}", [entry])
        keep = {cell.name for cell in merged}
        removed += [stale for stale in (build / "lib" / corner.name).glob("*.lib") if stale.stem not in keep]
        path = build / "lib" / f"{corner.name}.lib"
        if entries:
            texts[path] = liberty.library_text(header, corner, header.library_name(corner.name), entries)
        elif path.is_file():
            removed.append(path)

    for path, text in texts.items():
        liberty.write_text(path, text)
    for path in removed:
        path.unlink()
        print(f"lib: {path} removed, it holds no passing cell")
    if not merged:
        print(f"lib: no described cell of {kit.name} meets the kit median, so no library is written")
        return
    names = ", ".join(cell.name.split("__")[-1] for cell in merged)
    print(f"lib: {', '.join(corner.name for corner in renewed)} written with {names}")


def run_report(args):
    kit, chosen, corners = _select(args)
    parts = [f".. Written by gileak report from {args.build}/ ({report.run_label()}).", ""]
    left_out = _left_out(args, chosen)
    for cell in chosen:
        measured = not (cell in left_out and not any((Path(args.build) / "cap" / corner.name /
                                                      f"{cell.name}.csv").is_file() for corner in corners))
        for corner in corners:
            leak.confirm(kit, cell, args.build, corner.name)
            if measured:
                cap.confirm(kit, cell, args.build, corner.name)
        parts += report.cell_section(kit, cell, args.build, corners, measured)
    text = "\n".join(parts)
    path = write_atomically(Path(args.build) / "report" / "tables.rst", lambda temporary: temporary.write_text(text))
    print(f"report: {path}")


def run_verify(args):
    verify.run(args)


def run_histograms(args):
    kit, chosen, corners = _select(args)
    folder = Path(args.build) / "report"
    rows = compare.verdicts(args.build)
    missed = {name for name, row in rows.items() if row["result"] != compare.PASS}
    names = [cell.name for cell in chosen if cell.name not in missed]
    independent = []
    if names:
        independent = report.verify_errors(args.build, names, [corner.name for corner in corners])
        report.histogram(independent, folder / "verify_errors.png",
                         "Written state totals against the independent run", "error (%)")
    else:
        print("histograms: every cell misses the kit median, so no library was written or checked")
    shipped = report.kit_errors(args.build)
    report.histogram(shipped, folder / "kit_errors.png",
                     "State totals against the shipped tt_025C_1v80 library", "error (%)")
    table = report.rst_table(*report.summary_table(args.build, [cell.name for cell in chosen], corners, missed))
    text = "\n".join([f".. Written by gileak histograms from {args.build}/ ({report.run_label()}).", "", table, ""]
                     + report.note(corner.extrapolated for corner in corners))
    write_atomically(folder / "summary.rst", lambda temporary: temporary.write_text(text))
    print(f"histograms: {len(independent)} independent and {len(shipped)} shipped comparisons in {folder}")


# stages over the device flavours rather than the cells
DEVICE_STAGES = ("sweep", "fit", "stability", "sigma")

# stages whose misses are held against the pending list
GATED = ("fit", "stability", "sigma", "estimate", "compare")

STAGES = {"convert": run_convert, "sweep": run_sweep, "fit": run_fit, "stability": run_stability, "sigma": run_sigma, "estimate": run_estimate,
          "leak": run_leak, "cap": run_cap,
          "compare": run_compare, "lib": run_lib, "report": run_report, "histograms": run_histograms,
          "verify": run_verify}
ERRORS = (KitError, cells.CellError, leak.StateError, cap.CapacitanceError, liberty.LibertyError,
          playback.PlaybackError, spice.SimulationError, report.ReportError, compare.CompareError, pending.PendingError,
          verify.VerifyError, BuildBusy, DeviceError, estimate.EstimateError, FileWriteError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gileak")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in STAGES:
        stage = commands.add_parser(name, allow_abbrev=False)
        # the device stages cover every flavour and temperature of the sweep, so they take no cell or corner
        _options(stage, per_cell=name not in DEVICE_STAGES and name != "convert")
        if name in GATED:
            stage.add_argument("--pending", default="signoff/pending", help="the pending list to hold misses against")
        if name == "leak":
            stage.add_argument("--bare", action="store_true",
                               help="the converted netlist without the stress distances, into a bare/ folder; "
                                    "a CDL kit only, for the report's comparison")
        if name == "sigma":
            stage.add_argument("--geometry", action="append", dest="geometries",
                               help="one geometry of the device sweep, FLAVOUR:W0.42_L0.15; every one when left out")
        if name in DEVICE_STAGES:
            stage.add_argument("--flavour", action="append", dest="flavours",
                               help=f"device flavour; when left out, all of {', '.join(FLAVOURS)} and every "
                                    f"flavour that a described cell draws")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        spice.worker_count()
        with build_lock(args.build), spice.interruptible():
            _prepare(args)
            STAGES[args.command](args)
    except spice.Interrupted as error:
        print(f"gileak {args.command}: {error}", file=sys.stderr)
        return 130 if error.signal_name == "SIGINT" else 143
    except KeyboardInterrupt:
        print(f"gileak {args.command}: interrupted by SIGINT", file=sys.stderr)
        return 130
    except ERRORS as error:
        print(f"gileak {args.command}: {error}", file=sys.stderr)
        return 1
    print(f"{args.command}: {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
