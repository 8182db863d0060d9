"""Comparison with the shipped library at tt_025C_1v80: the median error of each cell's state totals."""

import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import leak, pending, report

KIT_CORNER = "tt_025C_1v80"
BOUND = 0.25
CLASS_BOUND = 0.50

# the class-wide bound needs GIDL above this share of every state
GIDL_SHARE = 0.50


class CompareError(Exception):
    pass


@dataclass
class StateError:
    when: str
    ours: float
    kit: float
    gidl: float

    @property
    def error(self):
        return (self.ours - self.kit) / self.kit


@dataclass
class CellResult:
    cell: str
    states: list
    unmatched: list

    @property
    def median(self):
        return statistics.median(abs(state.error) for state in self.states)

    @property
    def gidl_share(self):
        return min(state.gidl / state.ours for state in self.states)

    @property
    def within_gidl(self):
        """States whose shipped figure lies between our non-GIDL part and our total."""
        return sum(1 for s in self.states if s.ours - s.gidl <= s.kit <= s.ours)


def cell_result(cell, rows, entries):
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
        states.append(StateError(when, float(row["power_total_W"]), kit, float(row["power_gidl_W"])))
    if not states:
        raise CompareError(f"{cell.name}: no state matches a shipped leakage_power when")
    return CellResult(cell.name, states, unmatched)


def class_reason(results):
    """The measured reason for the class-wide bound, or None where the measurement does not give it."""
    if not results:
        return None
    share = min(result.gidl_share for result in results)
    within = sum(result.within_gidl for result in results)
    total = sum(len(result.states) for result in results)
    if share <= GIDL_SHARE or within * 2 < total:
        return None
    return (f"GIDL is at least {100 * share:.0f} % of every state's leakage at {KIT_CORNER} "
            f"(the igidl and igisl that ngspice reports for each transistor), and in {within} of "
            f"{total} states the shipped figure lies between our leakage less its GIDL and our total, "
            f"so the shipped figures carry only part of the GIDL")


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


def write_tables(results, bound, reason, missed, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "states.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "when", "ours_W", "kit_W", "gidl_W", "error_pct"])
        for result in results:
            for state in result.states:
                writer.writerow([result.cell, state.when, f"{state.ours:.6e}", f"{state.kit:.6e}",
                                 f"{state.gidl:.6e}", f"{100 * state.error:.2f}"])
    with (folder / "cells.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "states", "unmatched", "median_error_pct", "bound_pct", "result"])
        for result in results:
            writer.writerow([result.cell, len(result.states), len(result.unmatched),
                             f"{100 * result.median:.1f}", f"{100 * bound:.0f}",
                             "left out" if result in missed else "pass"])
    (folder / "left_out.txt").write_text("".join(f"{result.cell}\n" for result in missed))
    (folder / "reason.txt").write_text((reason or "none: the 25 % bound applies") + "\n")


def run(kit, cells, build, pending_path="signoff/pending"):
    build = Path(build)
    entries_path = kit.header_path
    results = []
    for cell in cells:
        rows = leak.read_csv(build / "leak" / KIT_CORNER / f"{cell.name}.csv")
        results.append(cell_result(cell, rows, report.kit_leakage(entries_path, cell.name)))
    bound, reason, missed = judge(results)
    write_tables(results, bound, reason, missed, build / "compare")
    for result in results:
        status = "left out" if result in missed else "pass"
        print(f"compare {result.cell}: median {100 * result.median:.1f} % over {len(result.states)} states "
              f"(bound {100 * bound:.0f} %), {status}")
    print(f"compare: bound {100 * bound:.0f} %: {reason or 'no measured reason for a wider bound'}")
    unlisted = left_out_listed(missed, pending.read(pending_path))
    if unlisted:
        raise CompareError(f"cells miss the kit median and are not in {pending_path}: {', '.join(unlisted)}")
    return results, bound, reason, missed
