"""OpenSTA read check and Yosys mapping check of the written Liberty files."""

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

from .cells import CELL_DIR, CellError, Expression, load

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "read_libs.tcl"
YOSYS_SCRIPT = ROOT / "yosys" / "map_libs.tcl"


class Design(NamedTuple):
    """A small Verilog module written for one described cell, and the passes that map it.

    leftover: storage cells allowed to stay when every cell of the library allows them, as
    dfflibmap is then skipped (a library of clock gates alone has no flop for the gated bank).
    fallback: why the module only instantiates its cell. latch: the signal Yosys warns about.
    """
    cell: str
    module: str
    verilog: str
    passes: tuple
    leftover: tuple = ()
    fallback: str = ""
    latch: str = ""


CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)
STA_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
STA_LIBRARY = re.compile(r"^library (\S+) cells (\d+):")
YOSYS_ERROR = re.compile(r"^\s*ERROR\b")
YOSYS_WARNING = re.compile(r"^\s*Warning:")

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


# Yosys designs from the cell descriptions

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STATE_NAMES = ("IQ", "IQ_N")
BANK_WIDTH = 4


class Fallback(Exception):
    """No pass maps onto the cell, so its design instantiates it; the message says why."""


def describe(name, directory=CELL_DIR):
    try:
        return load(name, directory)
    except CellError as error:
        faults = "; ".join(str(error).splitlines())
        raise ReadError(f"no usable description of {name}: {faults}") from None


def design_for(cell):
    """The Verilog module for one described cell, and the Yosys passes that map it."""
    module = "design_" + cell.name.split("__")[-1]
    for name in [module, cell.name, *cell.inputs, *cell.outputs]:
        if not IDENTIFIER.fullmatch(name):
            raise ReadError(f"{cell.path}: '{name}' is not a Verilog identifier, "
                            f"so no design can be written for {cell.name}")
    try:
        if cell.clock_gate:
            return register_bank(cell, module)
        if cell.ff is not None:
            return flop(cell, module)
        return latch(cell, module)
    except Fallback as reason:
        return instance(cell, module, str(reason))


def truth_rows(expression):
    """The pins besides IQ, and (levels, value at IQ=0, value at IQ=1) for every input row."""
    pins = [name for name in expression.names if name not in STATE_NAMES]
    rows = []
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        rows.append((values, expression({**values, "IQ": 0, "IQ_N": 1}),
                     expression({**values, "IQ": 1, "IQ_N": 0})))
    return pins, rows


def find_literal(pins, rows, skip=None):
    for pin, level in itertools.product(pins, (1, 0)):
        if pin != skip and all(low == high == int(values[pin] == level) for values, low, high in rows):
            return pin, level
    return None


def literal(text):
    """(pin, level) where the function is one pin or its complement, else None."""
    return find_literal(*truth_rows(Expression(text)))


def enable_form(text):
    """Shannon expansion of a next state on IQ, looking for next = E ? data : IQ.

    Returns (holds, enable, data): holds where the value depends on IQ, enable the (pin, level)
    that loads, data the (pin, level) loaded, each None where no such literal exists.
    """
    pins, rows = truth_rows(Expression(text))
    if all(low == high for _, low, high in rows):
        return False, None, find_literal(pins, rows)
    for pin, level in itertools.product(pins, (1, 0)):
        kept = all((low, high) == (0, 1) for values, low, high in rows if values[pin] != level)
        loaded = [row for row in rows if row[0][pin] == level]
        if kept and all(low == high for _, low, high in loaded):
            return True, (pin, level), find_literal(pins, loaded, skip=pin)
    return True, None, None


def verilog_literal(found):
    pin, level = found
    return pin if level else f"!{pin}"


def verilog_expression(expression, state):
    def walk(node, top=False):
        kind = node[0]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "var":
            return {"IQ": state, "IQ_N": f"~{state}"}.get(node[1], node[1])
        if kind == "!":
            return f"~{walk(node[1])}"
        text = f"{walk(node[1])} {kind} {walk(node[2])}"
        return text if top else f"({text})"
    return walk(expression.tree, top=True)


def fresh(name, taken):
    while name in taken:
        name += "_r"
    return name


def ports(inputs, outputs):
    lines = [f"  input {pin}," for pin in inputs] + [f"  output {pin}," for pin in outputs]
    lines[-1] = lines[-1].rstrip(",")
    return lines


def output_lines(cell, state):
    lines = []
    for pin, expression in cell.outputs.items():
        if set(expression.names) - set(STATE_NAMES):
            raise Fallback(f"the generator writes outputs of IQ alone, not {pin} = {expression.text}")
        lines.append(f"  assign {pin} = {verilog_expression(expression, state)};")
    return lines


def asynchronous_order(group):
    """(key, stored value) of clear and preset, the dominant one first."""
    pairs = [("clear", "1'b0"), ("preset", "1'b1")]
    return pairs[::-1] if group.get("dominant") == "preset" else pairs


def asynchronous_literals(group, control, control_name):
    """((pin, level), stored value) of the group's clear and preset, the dominant one first, as
    Cell.forced orders them; each must be one pin of its own."""
    found, used = [], [control]
    for key, value in asynchronous_order(group):
        text = group.get(key)
        if not text:
            continue
        pin_level = literal(text)
        if pin_level is None:
            raise Fallback(f"the generator writes a {key} on one pin, not {text}")
        if pin_level[0] in used:
            raise Fallback(f"{key} {text} shares its pin with {control_name} or the other asynchronous input")
        used.append(pin_level[0])
        found.append((pin_level, value))
    return found


def flop(cell, module):
    state = fresh("iq", set(cell.inputs) | set(cell.outputs))
    group = cell.ff
    clock = literal(group["clocked_on"])
    if clock is None:
        raise Fallback(f"the generator writes a clocked_on on one pin, not {group['clocked_on']}")
    edges = [("posedge " if clock[1] else "negedge ") + clock[0]]

    found = asynchronous_literals(group, clock[0], "the clock")
    edges += [("posedge " if level else "negedge ") + pin for (pin, level), _ in found]
    branches = [(verilog_literal(pin_level), value) for pin_level, value in found]

    text = group["next_state"]
    holds, enable, data = enable_form(text)
    if holds and enable is None:
        raise Fallback(f"no Yosys pass maps a flop whose next_state keeps IQ "
                       f"other than through one enable pin: {text}")
    if data is None:
        raise Fallback(f"no Yosys pass maps a flop whose next_state is not one pin or its complement: {text}")
    if enable:
        branches.append((verilog_literal(enable), verilog_literal(data)))

    body = [f"  always @({' or '.join(edges)})"]
    for number, (condition, value) in enumerate(branches):
        body += [f"    {'else if' if number else 'if'} ({condition})", f"      {state} <= {value};"]
    if not enable:
        if branches:
            body += ["    else", f"      {state} <= {verilog_literal(data)};"]
        else:
            body += [f"    {state} <= {verilog_literal(data)};"]

    lines = [f"module {module} ("] + ports(cell.inputs, cell.outputs) + [");", f"  reg {state};", ""]
    lines += body + [""] + output_lines(cell, state) + ["endmodule"]
    return Design(cell.name, module, text_of(cell, lines), ("dfflibmap",))


def latch(cell, module):
    state = fresh("iq", set(cell.inputs) | set(cell.outputs))
    group = cell.latch
    enable = literal(group["enable"])
    if enable is None:
        raise Fallback(f"the generator writes a latch enable on one pin, not {group['enable']}")
    text = group["data_in"]
    holds, _, data = enable_form(text)
    if holds or data is None:
        raise Fallback(f"no Yosys pass maps a latch whose data_in is not one pin or its complement: {text}")

    branches = [(verilog_literal(pin_level), value)
                for pin_level, value in asynchronous_literals(group, enable[0], "the enable")]
    branches.append((verilog_literal(enable), verilog_literal(data)))

    lines = [f"module {module} ("] + ports(cell.inputs, cell.outputs) + [");", f"  reg {state};", ""]
    lines += ["  always @*"]
    for number, (condition, value) in enumerate(branches):
        lines += [f"    {'else if' if number else 'if'} ({condition})", f"      {state} = {value};"]
    lines += [""] + output_lines(cell, state) + ["endmodule"]
    return Design(cell.name, module, text_of(cell, lines), ("dfflibmap",), latch=state)


def register_bank(cell, module):
    gate = cell.clock_gate
    integrated = gate["integrated"]
    if "posedge" in integrated:
        edge, leftover = "posedge", "$_DFF_P_"
    elif "negedge" in integrated:
        edge, leftover = "negedge", "$_DFF_N_"
    else:
        raise Fallback(f"integrated {integrated} names no clock edge for the register bank")

    clock, enable = gate["clock"], gate["enable"]
    data = fresh("D", {clock, enable})
    state = fresh("Q", {clock, enable, data})
    lines = [f"module {module} (",
             f"  input {clock},",
             f"  input {enable},",
             f"  input [{BANK_WIDTH - 1}:0] {data},",
             f"  output reg [{BANK_WIDTH - 1}:0] {state}",
             ");",
             f"  always @({edge} {clock})",
             f"    if ({enable})",
             f"      {state} <= {data};",
             "endmodule"]
    return Design(cell.name, module, text_of(cell, lines), ("clockgate", "dfflibmap"),
                  leftover=(leftover,))


def instance(cell, module, reason):
    pins = [*cell.inputs, *cell.outputs]
    name = fresh("storage", set(pins))
    connections = [f"    .{pin}({pin})," for pin in pins]
    connections[-1] = connections[-1].rstrip(",")
    lines = [f"module {module} ("] + ports(cell.inputs, cell.outputs) + [");"]
    lines += [f"  {cell.name} {name} ("] + connections + ["  );", "endmodule"]
    return Design(cell.name, module, text_of(cell, lines), (), fallback=reason)


def text_of(cell, lines):
    return "\n".join([f"// {cell.name}, written from {cell.path.name}"] + lines) + "\n"


# Yosys mapping

def yosys_check(path, cells=None, directory=CELL_DIR):
    """cells: the names whose designs are mapped; by default the library's own cells."""
    path = Path(path)
    directory = Path(directory)
    names = library_cells(path)
    if not directory.is_dir():
        raise ReadError(f"{directory}: no such folder of cell descriptions")
    try:
        own = {name: design_for(describe(name, directory)) for name in names}
        designs = [own[name] if name in own else design_for(describe(name, directory))
                   for name in (cells or names)]
    except ReadError as error:
        raise ReadError(f"{path}: {error}") from None
    for design in designs:
        if not design.passes and not design.fallback:
            raise ReadError(f"{path}: no Yosys pass maps {design.cell} and its design gives no reason")
    tool = require_tool("yosys")

    # library-wide rules
    alone = all(design.leftover for design in own.values())
    gates = [name for name, design in own.items() if "clockgate" in design.passes]

    problems = []
    mapped = []
    warnings = []
    for design in designs:
        passes = design.passes
        allowed = ()
        if alone:
            passes = tuple(name for name in passes if name != "dfflibmap")
            allowed = design.leftover

        # Other clock gates go to dont_use, or clockgate would always pick the same one.
        others = [gate for gate in gates if gate != design.cell]
        try:
            types, lines = yosys_map(path, tool, design, passes, others)
        except ReadError as error:
            problems.append(str(error))
            continue
        expected = f"Latch inferred for signal `\\{design.module}.\\{design.latch}'"
        warnings += [line.strip() for line in lines if YOSYS_WARNING.match(line)
                     and not (design.latch and expected in line)]

        # storage left, library cells used
        left = {kind: count for kind, count in types.items() if is_storage(kind)}
        kept = {kind: count for kind, count in left.items() if kind in allowed}
        unmapped = {kind: count for kind, count in left.items() if kind not in allowed}
        used = {kind: count for kind, count in types.items() if kind in names}
        if unmapped:
            problems.append(f"{design.module} keeps unmapped {counted(unmapped)}")
        if not used:
            problems.append(f"{design.module} maps to no cell of the library")
        if design.cell in names and design.cell not in types:
            problems.append(f"{design.module} does not use {design.cell}")

        notes = []
        if design.fallback:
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


def yosys_map(path, tool, design, passes, dont_use):
    """One design through Yosys; returns its cell counts by type and the log lines."""
    module = design.module
    with tempfile.TemporaryDirectory(prefix="gileak_yosys_") as folder:
        source = Path(folder) / f"{module}.v"
        source.write_text(design.verilog)
        stat_path = Path(folder) / "stat.json"
        env = {
            "LIBERTY": str(path.resolve()),
            "DESIGNS": str(source),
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


CHECKS = ("sta", "yosys")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gileak.reads")
    parser.add_argument("check", choices=CHECKS)
    parser.add_argument("folder", help="folder searched for .lib files, merged and per cell")
    parser.add_argument("--cells", default=str(CELL_DIR),
                        help="folder of the cell descriptions the Yosys designs are written from")
    args = parser.parse_args(argv)

    from .compare import all_left_out
    left_out = all_left_out(Path(args.folder).parent)
    if left_out:
        print(f"{args.check}: no library in {args.folder}, since every compared cell misses the kit median "
              f"({', '.join(left_out)}), so nothing was read")
        return 0
    try:
        libraries = find_libraries(args.folder)
    except ReadError as error:
        print(f"{args.check} FAIL {error}")
        return 1

    failed = 0
    for library in libraries:
        try:
            if args.check == "sta":
                summary = sta_check(library)
            else:
                summary = yosys_check(library, directory=args.cells)
        except ReadError as error:
            failed += 1
            print(f"{args.check} FAIL {error}")
        else:
            print(f"{args.check} ok   {library}: {summary}")
    print(f"{args.check}: {len(libraries)} libraries, {len(libraries) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
