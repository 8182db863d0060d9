"""Results tables, with the shipped tt_025C_1v80 figure of each state for reference."""

import re
import subprocess
import time
from pathlib import Path

from . import cap, leak
from .cells import Expression
from .kit import MODEL_MAX_TEMP, liberty_text

# the shipped library is read here only, and only for comparison


class ReportError(Exception):
    pass


def kit_leakage(path, cell_name):
    """[(when expression, watts)] of one cell in a shipped Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"shipped Liberty missing: {path}")
    text = liberty_text(path)
    start = text.find(f'cell ("{cell_name}")')
    if start < 0:
        raise ReportError(f"{cell_name} not in {path}")
    end = text.find("\n    cell (", start + 1)
    block = text[start:end if end > 0 else len(text)]
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w+)"?', text)
    if not unit or unit.group(1) != "nW":
        raise ReportError(f"{path}: leakage_power_unit is not 1nW")
    entries = []
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", block):
        value = re.search(r"value\s*:\s*([-0-9.eE+]+)", group.group(1))
        when = re.search(r'when\s*:\s*"([^"]*)"', group.group(1))
        if not value or not when:
            raise ReportError(f"{cell_name}: a shipped leakage_power group lacks value or when")
        entries.append((Expression(when.group(1)), float(value.group(1)) * 1e-9))
    if not entries:
        raise ReportError(f"{cell_name}: no leakage_power in {path}")
    return entries


def kit_value(cell, state, entries):
    """The shipped figure whose when holds in this state, or None where none or several do."""
    values = dict(state.inputs)
    values.update(cell.output_levels(state))
    values.update({"IQ": state.stored, "IQ_N": 1 - state.stored})
    matches = [watts for expression, watts in entries
               if all(name in values for name in expression.names) and expression(values)]
    return matches[0] if len(matches) == 1 else None


def run_label():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return f"commit {commit}{' with local changes' if dirty else ''}, {time.strftime('%Y-%m-%d')}"


# the models are qualified up to MODEL_MAX_TEMP, so a hotter corner's figures are extrapolated
MARK = "*"
EXTRAPOLATED_NOTE = (f"Corners above {MODEL_MAX_TEMP} C lie beyond the models' qualified range, so their "
                     f"figures are extrapolated (marked ``{MARK}``).")


def corner_label(name, extrapolated):
    return f"{name} {MARK}" if extrapolated else name


def label(corner):
    return corner_label(corner.name, corner.extrapolated)


def note(extrapolated):
    """The note that goes with a table, where any of its corners is extrapolated."""
    return [EXTRAPOLATED_NOTE, ""] if any(extrapolated) else []


def _pw(watts):
    return f"{watts * 1e12:.3f}"


def leakage_table(kit, cell, build, corners, shipped):
    entries = kit_leakage(shipped, cell.name)
    by_corner = {corner.name: {row["when"]: row for row in
                               leak.read_csv(Path(build) / "leak" / corner.name / f"{cell.name}.csv")}
                 for corner in corners}
    header = ["State (when)"] + [f"{label(c)} VPWR / VPB" for c in corners] + ["kit tt_025C_1v80"]
    lines = []
    for state in cell.states():
        when = cell.when(state)
        row = [f"``{when}``"]
        for corner in corners:
            data = by_corner[corner.name].get(when)
            if data is None:
                raise ReportError(f"{cell.name} {corner.name}: no row for {when}")
            row.append(f"{_pw(float(data['power_VPWR_W']))} / {_pw(float(data['power_VPB_W']))}")
        shipped_value = kit_value(cell, state, entries)
        row.append("n/a" if shipped_value is None else _pw(shipped_value))
        lines.append(row)
    return header, lines


# the corner, and the hottest, where the channel carries most of the leakage
STRESS_CORNERS = ("tt_025C_1v80", "tt_150C_1v80")


def stress_table(cell, build, bare, corners):
    """Each state's total at each corner with the stress distances and from the bare netlist."""
    tables = {}
    for corner in corners:
        for kind, folder in (("with", build), ("without", bare)):
            path = Path(folder) / "leak" / corner.name / f"{cell.name}.csv"
            if not path.is_file():
                raise ReportError(f"{cell.name}: leakage table missing: {path} (gileak leak --bare --corner "
                                  f"{corner.name} writes the one without the stress distances)")
            tables[(corner.name, kind)] = {row["when"]: float(row["power_total_W"]) for row in leak.read_csv(path)}
    header = ["State (when)"] + [f"{label(corner)} with / without (pW), ratio" for corner in corners]
    lines = []
    for state in cell.states():
        when = cell.when(state)
        row = [f"``{when}``"]
        for corner in corners:
            pair = [tables[(corner.name, kind)].get(when) for kind in ("with", "without")]
            if None in pair:
                raise ReportError(f"{cell.name} {corner.name}: no row for {when} in both tables")
            row.append(f"{_pw(pair[0])} / {_pw(pair[1])}, {pair[0] / pair[1]:.3f}")
        lines.append(row)
    return header, lines


def capacitance_table(cell, build, corners):
    header = ["Pin"] + [f"{label(c)} rise / fall" for c in corners]
    summaries = {c.name: cap.summary(cap.read_csv(Path(build) / "cap" / c.name / f"{cell.name}.csv"))
                 for c in corners}
    lines = []
    for pin in cell.inputs:
        row = [pin]
        for corner in corners:
            values = summaries[corner.name][pin]
            row.append(f"{values['rise'] * 1e15:.3f} / {values['fall'] * 1e15:.3f}")
        lines.append(row)
    return header, lines


def cell_section(kit, cell, build, corners, measured):
    """The rst of one cell in tables.rst: leakage per state, with and without the stress distances
    for a converted kit, and pin capacitance where it was measured."""
    flags = [corner.extrapolated for corner in corners]
    parts = [cell.name, "-" * len(cell.name), "", "Leakage power per state in pW, from VPWR and from VPB.", ""]
    parts += [rst_table(*leakage_table(kit, cell, build, corners, kit.header_path)), ""] + note(flags)
    if kit.cdl is not None:
        stressed = [kit.corner(name) for name in STRESS_CORNERS]
        parts += [f"Total leakage with the stress distances of the CDL and without them, at "
                  f"{' and '.join(label(corner) for corner in stressed)}.", ""]
        parts += [rst_table(*stress_table(cell, build, Path(build) / "bare", stressed)), ""]
        parts += note(corner.extrapolated for corner in stressed)
    if not measured:
        return parts + ["Pin capacitance not measured: the cell misses the kit median and is left out of every "
                        "library.", ""]
    parts += ["Pin capacitance in fF, the largest over the states whose edge changes no output.", ""]
    return parts + [rst_table(*capacitance_table(cell, build, corners)), ""] + note(flags)


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(str(item).ljust(w) for item, w in zip(row, widths)) for row in rows]
    out.append(rule)
    return "\n".join(out)


# error histograms

def _read_rows(path):
    import csv
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"table missing: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ReportError(f"table empty: {path}")
    return rows


def verify_errors(build, cell_names, corner_names):
    """Signed per-state leakage errors of the written totals against the independent run, in %."""
    errors = []
    for corner in corner_names:
        for cell in cell_names:
            for row in _read_rows(Path(build) / "verify" / corner / f"{cell}.csv"):
                if row["kind"] == "leakage" and row["library"] == "cell" and row["subject"].endswith(" total"):
                    written, independent = float(row["liberty"]), float(row["independent"])
                    errors.append(100 * (written - independent) / independent)
    return errors


def kit_errors(build):
    return [float(row["error_pct"]) for row in _read_rows(Path(build) / "compare" / "states.csv")]


def histogram(values, path, title, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    if not values:
        raise ReportError(f"no values for {path}")
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.hist(values, bins=40, color="0.35")
    axes.set_xlabel(label)
    axes.set_ylabel("states")
    axes.set_title(title)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def summary_table(build, cell_names, corners, left_out=()):
    """Worst independent-check error per cell and corner, and the kit median of each cell."""
    medians = {row["cell"]: row for row in _read_rows(Path(build) / "compare" / "cells.csv")}
    header = ["Cell"] + [f"{label(corner)} total / currents / cap" for corner in corners] + ["kit median",
                                                                                            "IQ=0 / IQ=1"]
    lines = []
    for cell in cell_names:
        row = [cell.split("__")[-1]]
        for corner in corners:
            if cell in left_out:
                row.append("not written")
                continue
            worst = {"leakage": 0.0, "current": 0.0, "capacitance": 0.0}
            for figure in _read_rows(Path(build) / "verify" / corner.name / f"{cell}.csv"):
                if figure["kind"] not in worst:
                    raise ReportError(f"{cell} {corner.name}: verify row of unknown kind '{figure['kind']}'")
                worst[figure["kind"]] = max(worst[figure["kind"]], abs(float(figure["error_pct"])))
            row.append(" / ".join(f"{worst[kind]:.2f} %" for kind in worst))
        median = medians.get(cell)
        if median is None:
            row += ["n/a", "n/a"]
        else:
            row.append(f"{median['median_error_pct']} % ({median['result']})")
            row.append(" / ".join(f"{median[key]} %" if median[key] else "none"
                                  for key in ("median_iq0_pct", "median_iq1_pct")))
        lines.append(row)
    return header, lines
