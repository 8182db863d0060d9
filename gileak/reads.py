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

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "read_libs.tcl"
YOSYS_SCRIPT = ROOT / "yosys" / "map_libs.tcl"
DESIGN_DIR = ROOT / "yosys"

# design each kit cell maps: a Verilog module in yosys/MODULE.v
DESIGNS = {
    "sky130_fd_sc_hd__dfrtp_1": "flop_reset_low",
    "sky130_fd_sc_hd__dlxtn_1": "latch_enable_low",
}

TIMEOUT = 300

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


def run(command, env, timeout=TIMEOUT):
    try:
        done = subprocess.run(command, env={**os.environ, **env}, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ReadError(f"{Path(command[0]).name} did not finish within {timeout} s")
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
    missing = [cell for cell in cells if cell not in DESIGNS]
    if missing:
        raise ReadError(f"no design in gileak.reads.DESIGNS for {', '.join(missing)}")
    modules = []
    for cell in cells:
        if DESIGNS[cell] not in modules:
            modules.append(DESIGNS[cell])
    return modules


def yosys_check(path, modules=None):
    """modules: the designs to map; by default those of the library's cells."""
    path = Path(path)
    cells = library_cells(path)
    try:
        modules = modules or designs_for(cells)
    except ReadError as error:
        raise ReadError(f"{path}: {error}")
    sources = [DESIGN_DIR / f"{module}.v" for module in modules]
    for source in sources:
        if not source.is_file():
            raise ReadError(f"{path}: design file missing: {source}")
    tool = require_tool("yosys")

    with tempfile.TemporaryDirectory(prefix="gileak_yosys_") as folder:
        stat_path = Path(folder) / "stat.json"
        env = {
            "LIBERTY": str(path.resolve()),
            "DESIGNS": "\n".join(str(source) for source in sources),
            "STAT_JSON": str(stat_path),
            # Keep TMPDIR short: Yosys' abc can hang under a long one.
            "TMPDIR": "/tmp",
        }
        returncode, lines = run([tool, "-c", str(YOSYS_SCRIPT)], env)

        errors = [line.strip() for line in lines if YOSYS_ERROR.match(line)]
        if errors or returncode:
            reason = "; ".join(errors) or f"exit {returncode}"
            raise ReadError(f"{path}: yosys could not map {', '.join(modules)}: {reason}")
        if not stat_path.is_file():
            raise ReadError(f"{path}: yosys wrote no statistics")
        stat = json.loads(stat_path.read_text())

    warnings = [line.strip() for line in lines
                if YOSYS_WARNING.match(line) and not any(known.search(line) for known in EXPECTED_WARNINGS)]

    # per design: no internal storage cell left, the library's own cell used
    by_module = {name.lstrip("\\"): entry.get("num_cells_by_type", {})
                 for name, entry in stat.get("modules", {}).items()}
    problems = []
    mapped = []
    for module in modules:
        types = by_module.get(module)
        if types is None:
            problems.append(f"{module} missing after synthesis")
            continue
        left = {kind: count for kind, count in types.items() if is_storage(kind)}
        if left:
            listed = ", ".join(f"{kind} x{count}" for kind, count in sorted(left.items()))
            problems.append(f"{module} keeps unmapped {listed}")
        used = {kind: count for kind, count in types.items() if kind in cells}
        if not used:
            problems.append(f"{module} maps to no cell of the library")
        for cell in cells:
            if DESIGNS.get(cell) == module and cell not in types:
                problems.append(f"{module} does not use {cell}")
        mapped.append(f"{module} -> " + ", ".join(f"{kind} x{count}" for kind, count in sorted(used.items())))
    if problems:
        raise ReadError(f"{path}: yosys: " + "; ".join(problems))

    summary = "; ".join(mapped)
    if warnings:
        summary += " (warnings: " + "; ".join(warnings) + ")"
    return summary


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
