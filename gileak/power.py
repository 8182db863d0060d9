"""OpenSTA's report_power leakage on every written library, against the leakage tables."""

import argparse
import csv
import itertools
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import cells
from .cells import CellError, Expression
from .reads import ROOT, ReadError, find_libraries, library_cells, require_tool, run

SCRIPT = ROOT / "sta" / "power.tcl"
CLOCK_DUTY = 0.5
TOLERANCE = 0.01

# the debug print gives two decimals, so a duty read from it is good to half a hundredth
DUTY_RESOLUTION = 0.005

_GROUP = re.compile(r"^power: leakage (\S+) (\S+) (\S+) ([-+0-9.eE]+) \* ([-+0-9.eE]+)$")
_CELL_SUM = re.compile(r"^power: leakage \S+/\S+ [-+0-9.eE]+$")
_TOTAL = re.compile(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+[-+0-9.]+%$")
_MARK = re.compile(r"^gileak (design|levels) (\S+)$")
_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
_CORNER = re.compile(r'^\s*default_operating_conditions\s*:\s*"?([\w.]+)"?\s*;', re.M)
_EXTRAPOLATED = re.compile(r'^\s*gileak_models_extrapolated\s*:\s*"?(\w+)"?\s*;', re.M)


class PowerError(Exception):
    pass


@dataclass
class Result:
    library: str
    cell: str
    levels: str
    reported: float
    expected: float
    iq_duty: str
    logic: float = 0.0
    problem: str = ""       # why no expected figure could be formed, where none could
    extrapolated: bool = field(kw_only=True)    # the library's corner lies above the models' qualified range

    @property
    def error(self):
        if self.problem or not self.expected > 0:
            return float("inf")
        return (self.reported - self.expected) / self.expected

    @property
    def passes(self):
        return not self.problem and abs(self.reported - self.expected) <= TOLERANCE * self.expected

    def line(self):
        if self.problem:
            return f"{self.library} {self.cell} {self.levels}: report_power {self.reported:.4e} W, {self.problem}"
        return (f"{self.library} {self.cell} {self.levels}: report_power {self.reported:.4e} W, "
                f"the leak table {self.expected:.4e} W, {100 * self.error:+.2f} %")


# designs and input levels

def module_name(cell):
    return "power_" + cell.name.split("__")[-1]


def verilog(cell):
    ports = list(cell.inputs) + list(cell.outputs)
    lines = [f"module {module_name(cell)} ("]
    lines += [f"  input {pin}," for pin in cell.inputs]
    lines += [f"  output {pin}," for pin in cell.outputs]
    lines[-1] = lines[-1].rstrip(",")
    lines += [");", f"  {cell.name} dut ("]
    lines += [f"    .{pin}({pin})," for pin in ports]
    lines[-1] = lines[-1].rstrip(",")
    lines += ["  );", "endmodule", ""]
    return "\n".join(lines)


def level_sets(cell):
    """Every static combination of the inputs other than the clock, which runs at its duty."""
    static = [pin for pin in cell.inputs if pin != cell.control_pin]
    return [dict(zip(static, levels)) for levels in itertools.product((0, 1), repeat=len(static))]


def levels_key(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def duties(cell, levels):
    return dict(levels, **{cell.control_pin: CLOCK_DUTY})


def plan_text(chosen, folder):
    lines = []
    for cell in chosen:
        path = Path(folder) / f"{module_name(cell)}.v"
        path.write_text(verilog(cell))
        lines.append(f"design {path} {module_name(cell)} {cell.control_pin}")
        for levels in level_sets(cell):
            pairs = " ".join(f"{pin} {level}" for pin, level in levels.items())
            lines.append(f"levels {levels_key(levels)} {pairs}")
    return "\n".join(lines) + "\n"


# the report

def parse_report(lines):
    """{(module, levels key): {"groups": [(cell, when, watts, duty)], "total": W}} from the sta log."""
    found, current, module = {}, None, None
    for line in lines:
        line = line.rstrip()
        if _PROBLEM.match(line):
            raise PowerError(f"sta: {line.strip()}")
        mark = _MARK.match(line)
        if mark:
            if mark.group(1) == "design":
                module, current = mark.group(2), None
            else:
                if module is None:
                    raise PowerError(f"levels before any design: '{line}'")
                current = found.setdefault((module, mark.group(2)), {"groups": [], "total": []})
            continue
        if line.startswith("power: leakage"):
            group = _GROUP.match(line)
            if group:
                if current is None:
                    raise PowerError(f"a leakage line outside any report: '{line}'")
                cell, pg_pin, when, watts, duty = group.groups()
                current["groups"].append((cell, pg_pin, when, float(watts), float(duty)))
            elif not _CELL_SUM.match(line):
                raise PowerError(f"sta line cannot be read: '{line}'")
            continue
        if line.startswith("Total"):
            total = _TOTAL.match(line)
            if not total or current is None:
                raise PowerError(f"sta line cannot be read: '{line}'")
            current["total"].append(float(total.group(3)))
    for key, entry in found.items():
        if len(entry["total"]) != 1:
            raise PowerError(f"{key[0]} {key[1]}: {len(entry['total'])} Total lines in the report, expected one")
        entry["total"] = entry["total"][0]
    return found


def state_of(cell, when):
    """The one legal state that an OpenSTA when holds in."""
    try:
        expression = Expression(when)
        matches = [state for state in cell.states()
                   if expression(dict(state.inputs, IQ=state.stored, IQ_N=1 - state.stored,
                                      **cell.output_levels(state)))]
    except CellError as error:
        raise PowerError(f"{cell.name}: when '{when}' cannot be read: {error}") from None
    if len(matches) != 1:
        raise PowerError(f"{cell.name}: when '{when}' holds in {len(matches)} legal states, expected one")
    return matches[0]


def input_weight(cell, state, duty):
    weight = 1.0
    for pin, level in state.inputs.items():
        weight *= duty[pin] if level else 1.0 - duty[pin]
    return weight


def expected_leakage(cell, levels, groups, totals):
    """The duty-weighted sum of the table's state totals, with each weight as OpenSTA reads it.

    The inputs' part of each weight is ours; the stored value's part is OpenSTA's own, read from
    its debug print. The share that no group takes goes to the mean of the states, which is
    cell_leakage_power, as in OpenSTA."""
    duty = duties(cell, levels)
    weights = {}
    for name, pg_pin, when, watts, weight in groups:
        if name != cell.name:
            raise PowerError(f"{cell.name}: the report weights a group of {name}")
        state = state_of(cell, when)
        if state.key in weights:
            raise PowerError(f"{cell.name} {levels_key(levels)}: OpenSTA sums two groups for state "
                             f"{cell.when(state)}")
        weights[state.key] = (state, weight)
    missing = [cell.when(state) for state in cell.states() if state.key not in weights]
    if missing:
        raise PowerError(f"{cell.name}: OpenSTA reads no leakage group for {', '.join(missing)}")

    # the share of its inputs' weight that OpenSTA gives each stored value of a held state
    stored_shares = {1: set(), 0: set()}
    value, share = 0.0, 0.0
    for state, weight in weights.values():
        inputs = input_weight(cell, state, duty)
        if cell.forced(state.inputs) is None:
            if inputs > 0:
                stored_shares[state.stored].add(round(weight / inputs, 2))
            elif weight > DUTY_RESOLUTION:
                raise PowerError(f"{cell.name} {levels_key(levels)}: OpenSTA weights {cell.when(state)} by "
                                 f"{weight:.2f}, though its inputs are off")
        elif abs(weight - inputs) > DUTY_RESOLUTION:
            raise PowerError(f"{cell.name} {levels_key(levels)}: OpenSTA weights {cell.when(state)} by "
                             f"{weight:.2f}, its inputs give {inputs:.2f}")
        value += weight * totals[state.key]
        share += weight if totals[state.key] > 0 else 0.0
    mean = sum(totals.values()) / len(totals)
    parts = [f"{name} {'/'.join(f'{value:g}' for value in sorted(stored_shares[stored]))}"
             for name, stored in (("IQ", 1), ("!IQ", 0)) if stored_shares[stored]]
    return value + mean * (1.0 - share), ", ".join(parts) or "forced"


def logic_leakage(cell, levels, totals):
    """The same sum with the stored value that the cell's logic gives, for comparison only.

    Under static inputs a held state stores what the next clock edge or the closing latch writes
    (next_state or data_in); where that depends on the stored value itself, either is taken as
    equally likely."""
    duty = duties(cell, levels)
    value = 0.0
    for state in cell.states():
        weight = input_weight(cell, state, duty)
        if cell.forced(state.inputs) is None:
            written = {cell.next_state(state.inputs, held) for held in (0, 1)}
            weight *= (1.0 if state.stored in written else 0.0) / len(written)
        value += weight * totals[state.key]
    return value


def table_totals(build, corner, cell):
    path = Path(build) / "leak" / corner / f"{cell.name}.csv"
    if not path.is_file():
        raise PowerError(f"leakage table missing: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    totals = {}
    for row in rows:
        try:
            totals[row["state"]] = float(row["power_total_W"])
        except (KeyError, ValueError):
            raise PowerError(f"{path}: a row cannot be read") from None
    keys = {state.key for state in cell.states()}
    if set(totals) != keys:
        raise PowerError(f"{path}: states {sorted(set(totals) ^ keys)} do not match the description")
    return totals


def library_corner(path):
    match = _CORNER.search(Path(path).read_text())
    if not match:
        raise PowerError(f"{path}: no default_operating_conditions")
    return match.group(1)


def library_extrapolated(path):
    """The library's own mark of a corner above the models' qualified range."""
    found = _EXTRAPOLATED.findall(Path(path).read_text())
    if len(found) != 1 or found[0] not in ("true", "false"):
        raise PowerError(f"{path}: no single gileak_models_extrapolated of true or false")
    return found[0] == "true"


def check_library(path, build, directory=cells.CELL_DIR):
    """Results for every cell of one written library and every static input combination."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"Liberty file missing: {path}")
    corner = library_corner(path)
    extrapolated = library_extrapolated(path)
    try:
        names = library_cells(path)
        chosen = [cells.load(name, directory) for name in names]
    except (ReadError, CellError) as error:
        raise PowerError(f"{path}: {error}") from None
    tool = require_tool("sta")
    with tempfile.TemporaryDirectory(prefix="gileak_power_") as folder:
        plan = Path(folder) / "plan.txt"
        plan.write_text(plan_text(chosen, folder))
        returncode, lines = run([tool, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                {"LIBERTY": str(path.resolve()), "PLAN": str(plan)})
    if returncode:
        tail = "; ".join(line.strip() for line in lines[-3:]) or "no output"
        raise PowerError(f"{path}: sta exited with {returncode}: {tail}")
    try:
        report = parse_report(lines)
    except PowerError as error:
        raise PowerError(f"{path}: {error}") from None

    results = []
    for cell in chosen:
        totals = table_totals(build, corner, cell)
        for levels in level_sets(cell):
            key = (module_name(cell), levels_key(levels))
            if key not in report:
                raise PowerError(f"{path}: no report for {cell.name} with {key[1]}")
            logic = logic_leakage(cell, levels, totals)
            try:
                expected, iq_text = expected_leakage(cell, levels, report[key]["groups"], totals)
            except PowerError as error:
                results.append(Result(str(path), cell.name, key[1], report[key]["total"], float("nan"), "",
                                      logic, str(error), extrapolated=extrapolated))
                continue
            results.append(Result(str(path), cell.name, key[1], report[key]["total"], expected, iq_text, logic,
                                  extrapolated=extrapolated))
    return results


FIELDS = ["library", "extrapolated", "cell", "levels", "report_power_W", "table_W", "error_pct", "iq_duty",
          "result", "logic_W", "report_power_against_logic_pct"]


def write_csv(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for result in results:
            writer.writerow([result.library, "yes" if result.extrapolated else "no", result.cell, result.levels,
                             f"{result.reported:.6e}", f"{result.expected:.6e}", f"{100 * result.error:.3f}",
                             result.iq_duty, "pass" if result.passes else "off", f"{result.logic:.6e}",
                             f"{100 * (result.reported - result.logic) / result.logic:.2f}"])


def summary_rst(results, label):
    """The per-cell libraries' figures in pW, one row a cell, corner and input combination."""
    from .report import corner_label, note, rst_table
    rows, flags = [], []
    for result in results:
        path = Path(result.library)
        if path.parent.name == "lib":
            continue
        flags.append(result.extrapolated)
        rows.append([result.cell.split("__")[-1], corner_label(path.parent.name, result.extrapolated),
                     f"``{result.levels}``", f"{result.reported * 1e12:.3f}", f"{result.expected * 1e12:.3f}",
                     f"{100 * result.error:+.2f} %" if not result.problem else "n/a", result.iq_duty,
                     f"{result.logic * 1e12:.3f}"])
    header = ["Cell", "Corner", "Static inputs", "report_power (pW)", "Table, OpenSTA's weights (pW)",
              "Error", "Stored value's share", "Table, logic weights (pW)"]
    text = [f".. Written by python -m gileak.power ({label}).", "", rst_table(header, rows), ""]
    return "\n".join(text + note(flags))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gileak.power")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", dest="cell_dir", default=str(cells.CELL_DIR))
    args = parser.parse_args(argv)

    folder = Path(args.build) / "lib"
    from .compare import all_left_out
    left_out = all_left_out(args.build)
    if left_out:
        print(f"power: no library in {folder}, since every compared cell misses the kit median "
              f"({', '.join(left_out)}), so nothing was read")
        return 0
    try:
        libraries = find_libraries(folder)
    except ReadError as error:
        print(f"power FAIL {error}")
        return 1
    results, failed = [], 0
    for library in libraries:
        try:
            found = check_library(library, args.build, args.cell_dir)
        except (PowerError, ReadError) as error:
            failed += 1
            print(f"power FAIL {error}")
            continue
        results += found
        misses = [result for result in found if not result.passes]
        failed += bool(misses)
        for result in misses:
            print(f"power FAIL {result.line()}")
        worst = max(found, key=lambda result: abs(result.error))
        print(f"power {'ok  ' if not misses else 'FAIL'} {library}: {len(found)} input combinations, "
              f"worst {100 * worst.error:+.3f} % ({worst.cell} {worst.levels})")
    write_csv(results, Path(args.build) / "power" / "report_power.csv")
    from .report import run_label
    (Path(args.build) / "power" / "summary.rst").write_text(summary_rst(results, run_label()))
    print(f"power: {len(libraries)} libraries, {len(libraries) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
