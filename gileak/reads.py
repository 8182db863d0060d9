"""OpenSTA read check and Yosys mapping check of the written Liberty files."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "read_libs.tcl"
YOSYS_SCRIPT = ROOT / "yosys" / "map_libs.tcl"
DESIGN_DIR = ROOT / "yosys"


class Design(NamedTuple):
    module: str
    passes: tuple
    leftover: tuple = ()
    fallback: str = ""


# Design each kit cell serves, a Verilog module in yosys/MODULE.v, and the Yosys passes that map
# it, in order. leftover: storage cells allowed to stay when every cell of the library allows
# them; dfflibmap is then skipped, since a library of clock gates alone has no flop for the gated
# register bank. fallback: why the design only instantiates its cell, as no pass maps onto it.
DESIGNS = {
    "sky130_fd_sc_hd__dfrtp_1": Design("flop_reset_low", ("dfflibmap",)),
    "sky130_fd_sc_hd__dlxtn_1": Design("latch_enable_low", ("dfflibmap",)),
    "sky130_fd_sc_hd__edfxtp_1": Design("flop_enable", ("dfflibmap",)),
    "sky130_fd_sc_hd__sdfxtp_2": Design("flop_scan", (), fallback="no Yosys pass maps a scan flop"),
    "sky130_fd_sc_hd__dlclkp_4": Design("register_bank_enable", ("clockgate", "dfflibmap"),
                                        leftover=("$_DFF_P_",)),
    "sky130_fd_sc_hd__sdlclkp_1": Design("register_bank_enable", ("clockgate", "dfflibmap"),
                                         leftover=("$_DFF_P_",)),
}

CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)
STA_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
STA_LIBRARY = re.compile(r"^library (\S+) cells (\d+):")
YOSYS_ERROR = re.compile(r"^\s*ERROR\b")
YOSYS_WARNING = re.compile(r"^\s*Warning:")

# latch designs infer a latch on purpose
EXPECTED_WARNINGS = (re.compile(r"Latch inferred for signal `\\latch_"),)

# Yosys' internal flip-flop and latch cells, coarse and fine-grained
COARSE_STORAGE = {
    "$ff", "$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$aldff", "$aldffe",
    "$dffsr", "$dffsre", "$dlatch", "$adlatch", "$dlatchsr", "$sr",
}
FINE_STORAGE = re.compile(r"^\$_(FF|DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE"
                          r"|DLATCH|DLATCHSR|SR)_")


class ReadError(Exception):
    pass


def find_libraries(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReadError(f"{folder}: no such folder")
    libraries = sorted(folder.rglob("*.lib"))
    if not libraries:
        raise ReadError(f"{folder}: no .lib file")
    return libraries


def library_cells(path):
    cells = CELL_LINE.findall(Path(path).read_text())
    if not cells:
        raise ReadError(f"{path}: no cell group")
    return cells


def require_tool(name):
    found = shutil.which(name)
    if not found:
        raise ReadError(f"{name} not found on PATH, so the check cannot run")
    return found


def run(command, env):
    done = subprocess.run(command, env={**os.environ, **env}, capture_output=True, text=True)
    return done.returncode, (done.stdout + done.stderr).splitlines()


def is_storage(cell_type):
    return cell_type in COARSE_STORAGE or bool(FINE_STORAGE.match(cell_type))


# OpenSTA

def sta_check(path):
    tool = require_tool("sta")
    path = Path(path)
    returncode, lines = run([tool, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            {"LIBERTY": str(path.resolve())})

    problems = [line.strip() for line in lines if STA_PROBLEM.match(line)]
    if problems:
        raise ReadError(f"{path}: sta: " + "; ".join(problems))
    if returncode:
        tail = "; ".join(line.strip() for line in lines[-3:]) or "no output"
        raise ReadError(f"{path}: sta exited with {returncode}: {tail}")

    libraries = [match for match in map(STA_LIBRARY.match, lines) if match]
    if len(libraries) != 1:
        raise ReadError(f"{path}: sta read {len(libraries)} libraries, expected one")
    name, count = libraries[0].group(1), int(libraries[0].group(2))
    if count == 0:
        raise ReadError(f"{path}: sta read library {name} without cells")
    return f"library {name}, cells {count}"


# Yosys

def designs_for(cells):
    """The (cell, design) pairs a library's cells ask for."""
    missing = [cell for cell in cells if cell not in DESIGNS]
    if missing:
        raise ReadError(f"no design in gileak.reads.DESIGNS for {', '.join(missing)}")
    return [(cell, DESIGNS[cell]) for cell in cells]


def designs_named(modules):
    pairs = []
    for module in modules:
        found = [(cell, design) for cell, design in DESIGNS.items() if design.module == module]
        if not found:
            raise ReadError(f"no design {module} in gileak.reads.DESIGNS")
        pairs.append(found[0])
    return pairs


def yosys_check(path, modules=None):
    """modules: the designs to map; by default those of the library's cells."""
    path = Path(path)
    cells = library_cells(path)
    try:
        pairs = designs_named(modules) if modules else designs_for(cells)
    except ReadError as error:
        raise ReadError(f"{path}: {error}")
    for cell, design in pairs:
        if not design.passes and not design.fallback:
            raise ReadError(f"{path}: no Yosys pass maps {cell} and DESIGNS lists no fallback for it")
        source = DESIGN_DIR / f"{design.module}.v"
        if not source.is_file():
            raise ReadError(f"{path}: design file missing: {source}")
    tool = require_tool("yosys")

    # library-wide rules from the table
    alone = all(cell in DESIGNS and DESIGNS[cell].leftover for cell in cells)
    gates = [cell for cell in cells if cell in DESIGNS and "clockgate" in DESIGNS[cell].passes]

    problems = []
    mapped = []
    warnings = []
    for cell, design in pairs:
        passes = design.passes
        allowed = ()
        if alone:
            passes = tuple(name for name in passes if name != "dfflibmap")
            allowed = design.leftover

        # Other clock gates go to dont_use, or clockgate would always pick the same one.
        others = [gate for gate in gates if gate != cell]
        try:
            types, lines = yosys_map(path, tool, design.module, passes, others)
        except ReadError as error:
            problems.append(str(error))
            continue
        warnings += [line.strip() for line in lines if YOSYS_WARNING.match(line)
                     and not any(known.search(line) for known in EXPECTED_WARNINGS)]

        # storage left, library cells used
        left = {kind: count for kind, count in types.items() if is_storage(kind)}
        kept = {kind: count for kind, count in left.items() if kind in allowed}
        unmapped = {kind: count for kind, count in left.items() if kind not in allowed}
        used = {kind: count for kind, count in types.items() if kind in cells}
        if unmapped:
            problems.append(f"{design.module} keeps unmapped {counted(unmapped)}")
        if not used:
            problems.append(f"{design.module} maps to no cell of the library")
        if cell in cells and cell not in types:
            problems.append(f"{design.module} does not use {cell}")

        notes = []
        if not design.passes:
            notes.append(f"instantiated, {design.fallback}")
        if kept:
            notes.append(f"{' '.join(passes)} only, {counted(kept)} left: the library has no flop")
        line = f"{design.module} -> {counted(used)}"
        if notes:
            line += " (" + "; ".join(notes) + ")"
        mapped.append(line)
    if problems:
        raise ReadError(f"{path}: yosys: " + "; ".join(problems))

    summary = "; ".join(mapped)
    if warnings:
        summary += " (warnings: " + "; ".join(dict.fromkeys(warnings)) + ")"
    return summary


def counted(types):
    return ", ".join(f"{kind} x{count}" for kind, count in sorted(types.items()))


def yosys_map(path, tool, module, passes, dont_use):
    """One design through Yosys; returns its cell counts by type and the log lines."""
    with tempfile.TemporaryDirectory(prefix="gileak_yosys_") as folder:
        stat_path = Path(folder) / "stat.json"
        env = {
            "LIBERTY": str(path.resolve()),
            "DESIGNS": str(DESIGN_DIR / f"{module}.v"),
            "PASSES": " ".join(passes),
            "DONT_USE": " ".join(dont_use),
            "STAT_JSON": str(stat_path),
            # Keep TMPDIR short: Yosys' abc can hang under a long one.
            "TMPDIR": "/tmp",
        }
        returncode, lines = run([tool, "-c", str(YOSYS_SCRIPT)], env)

        errors = [line.strip() for line in lines if YOSYS_ERROR.match(line)]
        if errors or returncode:
            reason = "; ".join(errors) or f"exit {returncode}"
            raise ReadError(f"could not map {module}: {reason}")
        if not stat_path.is_file():
            raise ReadError(f"no statistics for {module}")
        stat = json.loads(stat_path.read_text())

    by_module = {name.lstrip("\\"): entry.get("num_cells_by_type", {})
                 for name, entry in stat.get("modules", {}).items()}
    if module not in by_module:
        raise ReadError(f"{module} missing after synthesis")
    return by_module[module], lines


CHECKS = {"sta": sta_check, "yosys": yosys_check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gileak.reads")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("folder", help="folder searched for .lib files, merged and per cell")
    args = parser.parse_args(argv)

    try:
        libraries = find_libraries(args.folder)
    except ReadError as error:
        print(f"{args.check} FAIL {error}")
        return 1

    failed = 0
    for library in libraries:
        try:
            summary = CHECKS[args.check](library)
        except ReadError as error:
            failed += 1
            print(f"{args.check} FAIL {error}")
        else:
            print(f"{args.check} ok   {library}: {summary}")
    print(f"{args.check}: {len(libraries)} libraries, {len(libraries) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
