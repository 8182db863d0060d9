"""Comparison with the shipped library at tt_025C_1v80: the median error of each cell's state totals."""

import csv
import hashlib
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import leak, pending, report
from .files import write_atomically

KIT_CORNER = "tt_025C_1v80"
BOUND = 0.25
CLASS_BOUND = 0.50

# the class-wide bound needs GIDL above this share of every state
GIDL_SHARE = 0.50

STATE_FIELDS = ["cell", "when", "IQ", "ours_W", "kit_W", "gidl_W", "error_pct"]
CELL_FIELDS = ["cell", "leak_sha256", "states", "unmatched", "median_error_pct", "median_iq0_pct",
               "median_iq1_pct", "bound_pct", "result"]
PASS, LEFT_OUT = "pass", "left out"


class CompareError(Exception):
    pass


@dataclass
class StateError:
    when: str
    ours: float
    kit: float
    gidl: float
    stored: int = 0

    @property
    def error(self):
        return (self.ours - self.kit) / self.kit


@dataclass
class CellResult:
    cell: str
    states: list
    unmatched: list
    leak_sha256: str = ""

    @property
    def median(self):
        return statistics.median(abs(state.error) for state in self.states)

    def median_of(self, stored):
        """Median over the states that store `stored`, or None where none was compared."""
        errors = [abs(state.error) for state in self.states if state.stored == stored]
        return statistics.median(errors) if errors else None

    @property
    def gidl_share(self):
        return min(state.gidl / state.ours for state in self.states)

    @property
    def within_gidl(self):
        """States whose shipped figure lies between our non-GIDL part and our total."""
        return sum(1 for s in self.states if s.ours - s.gidl <= s.kit <= s.ours)


def table_path(build, cell_name):
    return Path(build) / "leak" / KIT_CORNER / f"{cell_name}.csv"


def table_hash(path):
    path = Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


def cell_result(cell, rows, entries, leak_sha256=""):
    by_when = {row["when"]: row for row in rows}
    states, unmatched = [], []
    for state in cell.states():
        when = cell.when(state)
        if when not in by_when:
            raise CompareError(f"{cell.name}: no {KIT_CORNER} row for {when}")
        row = by_when[when]
        kit = report.kit_value(cell, state, entries)
        if kit is None:
            unmatched.append(when)
            continue
        if not kit > 0:
            raise CompareError(f"{cell.name} {when}: shipped figure {kit} W cannot be compared")
        states.append(StateError(when, float(row["power_total_W"]), kit, float(row["power_gidl_W"]),
                                 state.stored))
    if not states:
        raise CompareError(f"{cell.name}: no state matches a shipped leakage_power when")
    return CellResult(cell.name, states, unmatched, leak_sha256)


def class_reason(results):
    """The measured reason for the class-wide bound, or None where the measurement does not give it."""
    if not results:
        return None
    share = min(result.gidl_share for result in results)
    within = sum(result.within_gidl for result in results)
    total = sum(len(result.states) for result in results)
    if share <= GIDL_SHARE or within * 2 < total:
        return None
    names = ", ".join(result.cell.split("__")[-1] for result in results)
    return (f"GIDL is at least {100 * share:.0f} % of every state's leakage at {KIT_CORNER} "
            f"(the igidl and igisl that ngspice reports for each transistor), and in {within} of "
            f"{total} states the shipped figure lies between our leakage less its GIDL and our total, "
            f"so the shipped figures carry only part of the GIDL; over {len(results)} cells: {names}")


def judge(results):
    """The bound that applies, its reason, and the cells that miss it."""
    reason = class_reason(results)
    bound = CLASS_BOUND if reason else BOUND
    missed = [result for result in results if not result.median <= bound]
    return bound, reason, missed


def left_out_listed(missed, rows):
    """Cells that miss must stand in the pending list, each with a row of its own."""
    keys = {key for key, reason in rows}
    return [result.cell for result in missed if f"own:cell:{result.cell}" not in keys]


# stored tables

def _read(path, fields):
    path = Path(path)
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise CompareError(f"{path}: columns {reader.fieldnames}, expected {fields}")
        rows = list(reader)
    for number, row in enumerate(rows, 2):
        if None in row.values() or None in row:
            raise CompareError(f"{path}:{number}: a row of the wrong length")
    return rows


def _float(row, key, path):
    try:
        return float(row[key])
    except ValueError:
        raise CompareError(f"{path}: {row['cell']} {key} '{row[key]}' is not a number") from None


def stored_results(folder):
    """Results from the tables of an earlier run: {cell: CellResult}."""
    folder = Path(folder)
    cell_rows = _read(folder / "cells.csv", CELL_FIELDS)
    state_rows = _read(folder / "states.csv", STATE_FIELDS)
    if cell_rows is None and state_rows is None:
        return {}
    if cell_rows is None or state_rows is None:
        raise CompareError(f"{folder}: cells.csv and states.csv must stand together")
    results = {}
    for row in cell_rows:
        if row["cell"] in results:
            raise CompareError(f"{folder / 'cells.csv'}: {row['cell']} stands twice")
        results[row["cell"]] = CellResult(row["cell"], [], [""] * int(row["unmatched"]), row["leak_sha256"])
    for row in state_rows:
        if row["cell"] not in results:
            raise CompareError(f"{folder / 'states.csv'}: {row['cell']} has no row in cells.csv")
        path = folder / "states.csv"
        results[row["cell"]].states.append(StateError(row["when"], _float(row, "ours_W", path),
                                                      _float(row, "kit_W", path),
                                                      _float(row, "gidl_W", path), int(row["IQ"])))
    for row in cell_rows:
        if len(results[row["cell"]].states) != int(row["states"]):
            raise CompareError(f"{folder}: {row['cell']} has {len(results[row['cell']].states)} state "
                               f"rows where cells.csv counts {row['states']}")
    return results


def _percent(value):
    return "" if value is None else f"{100 * value:.1f}"


def _replace(path, write):
    def save(temporary):
        with open(temporary, "w", newline="") as handle:
            write(handle)

    return write_atomically(path, save)


def write_tables(results, bound, reason, missed, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def states(handle):
        writer = csv.writer(handle)
        writer.writerow(STATE_FIELDS)
        for result in results:
            for state in result.states:
                writer.writerow([result.cell, state.when, state.stored, f"{state.ours:.6e}",
                                 f"{state.kit:.6e}", f"{state.gidl:.6e}", f"{100 * state.error:.2f}"])

    def verdicts(handle):
        writer = csv.writer(handle)
        writer.writerow(CELL_FIELDS)
        for result in results:
            writer.writerow([result.cell, result.leak_sha256, len(result.states), len(result.unmatched),
                             _percent(result.median), _percent(result.median_of(0)),
                             _percent(result.median_of(1)), f"{100 * bound:.0f}",
                             LEFT_OUT if result in missed else PASS])

    _replace(folder / "states.csv", states)
    _replace(folder / "cells.csv", verdicts)
    _replace(folder / "reason.txt", lambda handle: handle.write((reason or "none: the 25 % bound applies") + "\n"))


def verdicts(build):
    """{cell: row of cells.csv}; empty where no cell has been compared."""
    rows = _read(Path(build) / "compare" / "cells.csv", CELL_FIELDS)
    return {row["cell"]: row for row in rows or []}


def current_verdict(build, cell_name):
    """PASS or LEFT_OUT for a cell whose compare row came from its present leakage table."""
    row = verdicts(build).get(cell_name)
    path = table_path(build, cell_name)
    if row is None:
        raise CompareError(f"{cell_name} has no row in {Path(build) / 'compare' / 'cells.csv'}: "
                           f"run gileak compare on it first")
    if row["leak_sha256"] != table_hash(path):
        raise CompareError(f"{cell_name}: its compare row is not from the present {path}: "
                           f"run gileak compare on it again")
    if row["result"] not in (PASS, LEFT_OUT):
        raise CompareError(f"{cell_name}: compare result '{row['result']}' cannot be read")
    return row["result"]


def all_left_out(build):
    """The compared cells where every one misses the kit median and no library is written, else None.

    The checks that read the written libraries then have nothing to read, and each such cell stands
    in the pending list, which the compare stage holds it to."""
    rows = verdicts(build)
    if not rows or any(row["result"] != LEFT_OUT for row in rows.values()):
        return None
    if list((Path(build) / "lib").rglob("*.lib")):
        return None
    return sorted(rows)


def passing(build, described):
    """Described cells, in their order, whose compare row is current and passes."""
    found = []
    for name in described:
        try:
            if current_verdict(build, name) == PASS:
                found.append(name)
        except CompareError:
            continue
    return found


def run(kit, cells, build, described, pending_path="signoff/pending"):
    """Renews the rows of `cells` and decides every verdict over the described cells with current rows.

    Each row is tied to the SHA-256 of the leakage table it came from, so a run on some cells keeps
    the others' rows only while their tables are unchanged, and the class bound never depends on
    which cells happened to be named."""
    build = Path(build)
    listed = pending.read(pending_path)
    fresh = {}
    for cell in cells:
        path = table_path(build, cell.name)
        leak.confirm(kit, cell, build, KIT_CORNER)
        rows = leak.read_csv(path)
        fresh[cell.name] = cell_result(cell, rows, report.kit_leakage(kit.header_path, cell.name),
                                       table_hash(path))

    kept = stored_results(build / "compare")
    results = []
    for name in described:
        if name in fresh:
            results.append(fresh[name])
        elif name in kept:
            if kept[name].leak_sha256 == table_hash(table_path(build, name)):
                results.append(kept[name])
            else:
                print(f"compare {name}: row dropped, its {KIT_CORNER} leakage table changed or is gone")
    for name in sorted(set(kept) - set(described)):
        print(f"compare {name}: row dropped, the cell is not described")

    bound, reason, missed = judge(results)
    unlisted = left_out_listed(missed, listed)
    if unlisted:
        raise CompareError(f"cells miss the kit median and are not in {pending_path}, so nothing was written: "
                           f"{', '.join(unlisted)}")
    write_tables(results, bound, reason, missed, build / "compare")
    for result in results:
        status = LEFT_OUT if result in missed else PASS
        renewed = "" if result.cell in fresh else ", kept from an earlier run"
        by_value = ", ".join(f"IQ={stored} {_percent(result.median_of(stored)) or 'none'} %" for stored in (0, 1))
        print(f"compare {result.cell}: median {100 * result.median:.1f} % over {len(result.states)} states "
              f"({by_value}; bound {100 * bound:.0f} %), {status}{renewed}")
    print(f"compare: bound {100 * bound:.0f} %: {reason or 'no measured reason for a wider bound'}")
    return results, bound, reason, missed
