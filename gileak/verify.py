"""Independent check of every written Liberty figure, with the ngspice executable."""

import argparse
import csv
import itertools
import math
import os
import re
import shutil
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from . import cells
from .cells import CellError, Expression
from .spice import END_GRACE, Interrupted, interruptible

DECK_DIR = Path(__file__).parent / "decks"

KITS = {
    "sky130_fd_sc_hd": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "spinit": "libs.tech/combined/spinit",
        "netlist": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    },
    # the netlist that gileak convert writes from the kit's CDL, in the build folder
    "sky130_fd_sc_hdll": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "spinit": "libs.tech/combined/spinit",
        "netlist": None,
    },
}
CORNERS = ("tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80", "tt_150C_1v80")
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
POWER_PINS = ("VPWR", "VPB")
PRIMARY_POWER = "VPWR"
RAILS = ("VPWR", "VPB", "VGND", "VNB")

# bounds
LEAKAGE_SHARE = 0.05
LEAKAGE_FLOOR = 1e-12       # W
CAPACITANCE_SHARE = 0.02
RAIL_SHARE = 0.10

# simulator settings
GMIN = 1e-17
LEAKAGE_ABSTOL = 1e-18

# With abstol 1e-18 the transients stall near a 1e-24 s step in ngspice 45. Edge currents are near
# 10 uA, so from 1e-16 to 1e-12 A no capacitance moves in its fifth digit; the write feeds nodesets.
TRANSIENT_ABSTOL = 1e-14
NEWTON_LIMITS = {"itl1": 300, "itl4": 60, "gminsteps": 30, "srcsteps": 30}
WRITE_TEMPERATURE = 25.0

# stimulus timing
EVENT_SPACING = 1.25e-9
EVENT_RAMP = 80e-12
WRITE_HOLD = 1.5e-9
WRITE_MAX_STEP = 50e-12
REFERENCE_SLEW = 100e-12    # between the library's slew thresholds
EDGE_START = 200e-12
AFTER_EDGE = 800e-12
EDGE_MAX_STEP = 2e-12
EDGES_PER_DECK = 40

# Each capacitance edge has a capacitor of this size integrating its source's current, so the
# charge is the simulator's own; a trapezoid over saved samples misses half the first step after
# the ramp's corner. The shunt gives the node a DC path at a time constant of 1 ms.
CHARGE_CAPACITOR = 1e-15
CHARGE_SHUNT = 1e12

_FAILED = re.compile(r"error|abort|too small|singular|no convergence|not converge|iteration limit|"
                     r"could not|cannot|undefined|unknown|fatal|failed|missing", re.I)
_TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-0-9.eE+]+)")


class VerifyError(Exception):
    pass


class FiguresOff(VerifyError):
    pass


# kit files and corners

@dataclass
class KitFiles:
    name: str
    models: Path
    spinit: Path
    netlist: Path


def kit_files(name, pdk_root=None, converted="build"):
    if name not in KITS:
        raise VerifyError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})")
    spec = KITS[name]
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise VerifyError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(root) / spec["pdk"]
    paths = {}
    for key in ("models", "spinit", "netlist"):
        path = root / spec[key] if spec[key] else (Path(converted) / "kit" / f"{name}.spice").resolve()
        if not path.is_file():
            raise VerifyError(f"kit file missing: {path}")
        paths[key] = path
    return KitFiles(name, **paths)


@dataclass
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


def corner_from_name(name):
    if name not in CORNERS:
        raise VerifyError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    match = re.fullmatch(r"([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)", name)
    if not match:
        raise VerifyError(f"corner name '{name}' does not read as PROCESS_TEMPC_VvVV")
    process, sign, degrees, volts, hundredths = match.groups()
    temperature = -float(degrees) if sign else float(degrees)
    return Corner(name, process, temperature, float(f"{volts}.{hundredths}"))


# kit netlist

@dataclass
class Subcircuit:
    name: str
    ports: list
    nets: list      # nets no port reaches


def read_subcircuit(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise VerifyError(f"kit netlist missing: {netlist}")
    lines = []
    for line in netlist.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, nets, devices, closed = None, [], 0, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell.name:
                ports = words[2:]
            continue
        if keyword == ".ends":
            closed = True
            break
        if words[0][0] not in "XxMm":
            raise VerifyError(f"{netlist}: cannot read '{line.strip()}' in {cell.name}")
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 5:
            raise VerifyError(f"{netlist}: device line '{line.strip()}' in {cell.name} is short")
        devices += 1
        for net in plain[:-1]:
            if net not in ports and net not in nets:
                nets.append(net)

    if ports is None:
        raise VerifyError(f"{cell.name} has no .subckt in {netlist}")
    if not closed or not devices:
        raise VerifyError(f"{cell.name} in {netlist} has no devices or no .ends")
    for pin in list(cell.inputs) + list(cell.outputs) + list(SUPPLIES):
        if pin not in ports:
            raise VerifyError(f"{cell.name} in {netlist} has no port {pin}")
    if cell.storage_net not in nets:
        raise VerifyError(f"{cell.name}: storage net {cell.storage_net} is not inside the subcircuit")
    return Subcircuit(cell.name, ports, nets)


# written Liberty

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def power_unit(text):
    """'1nW' to (watts per unit, label)."""
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]?)W\s*", str(text))
    if not match or match.group(2) not in _PREFIX:
        raise VerifyError(f"leakage_power_unit '{text}' cannot be read")
    number = float(match.group(1))
    if not number > 0:
        raise VerifyError(f"leakage_power_unit '{text}' cannot be read")
    label = f"{match.group(2)}W" if number == 1 else f"x{text}"
    return number * _PREFIX[match.group(2)], label


def current_unit(text):
    """'1mA' to (amperes per unit, label)."""
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]?)A\s*", str(text))
    if not match or match.group(2) not in _PREFIX:
        raise VerifyError(f"current_unit '{text}' cannot be read")
    number = float(match.group(1))
    if not number > 0:
        raise VerifyError(f"current_unit '{text}' cannot be read")
    label = f"{match.group(2)}A" if number == 1 else f"x{text}"
    return number * _PREFIX[match.group(2)], label


def capacitance_unit(value):
    """(1, "pf") to (farads per unit, label)."""
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise VerifyError(f"capacitive_load_unit {value} cannot be read")
    number, unit = value[0], str(_text(value[1]))
    match = re.fullmatch(r"([a-zA-Z]?)[fF]", unit)
    if not isinstance(number, (int, float)) or not match or match.group(1).lower() not in _PREFIX:
        raise VerifyError(f"capacitive_load_unit {value} cannot be read")
    label = unit if number == 1 else f"x{number:g}{unit}"
    return number * _PREFIX[match.group(1).lower()], label


def _text(value):
    return getattr(value, "value", value)


def _single(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise VerifyError(f"{where}: {len(values)} {name} attributes, expected one")
    return _text(values[0])


def _number(group, name, where):
    value = _single(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{where}: {name} '{value}' is not a number")
    return float(value)


@dataclass
class LibertyCell:
    path: Path
    power_scale: float      # W per leakage_power_unit
    power_label: str
    cap_scale: float        # F per capacitive_load_unit
    cap_label: str
    thresholds: dict
    leakage: dict           # state key: [totals in the library's unit], one where well formed
    cell_leakage: float
    pins: dict              # pin: {attribute: value in the library's unit}
    current_scale: float = 1.0   # A per current_unit
    current_label: str = "A"
    currents: dict = field(default_factory=dict)   # (state key, pg pin): [values in the current unit]
    problems: list = field(default_factory=list)


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
PIN_ATTRIBUTES = ("rise_capacitance", "fall_capacitance", "capacitance")


def state_of(cell, when, where):
    """The one legal state a when expression holds in."""
    try:
        expression = Expression(when)
        matches = []
        for state in cell.states():
            values = dict(state.inputs, IQ=state.stored, IQ_N=1 - state.stored)
            values.update(cell.output_levels(state))
            if expression(values):
                matches.append(state)
    except CellError as error:
        raise VerifyError(f"{where}: when '{when}' cannot be read: {error}") from None
    if not matches:
        raise VerifyError(f"{where}: when '{when}' matches no legal state")
    if len(matches) > 1:
        raise VerifyError(f"{where}: when '{when}' matches {len(matches)} legal states")
    return matches[0]


@dataclass
class LibraryFile:
    path: Path
    group: object
    power_scale: float
    power_label: str
    cap_scale: float
    cap_label: str
    thresholds: dict
    current_scale: float
    current_label: str

    @property
    def cell_names(self):
        return [str(_text(group.args[0])) if group.args else "" for group in self.group.get_groups("cell")]


def read_library(path, corner):
    """A written Liberty file with its units, read for the corner it must describe."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"Liberty file missing: {path}")
    try:
        library = parse_liberty(path.read_text(errors="replace"))
    except ParserError as error:
        raise VerifyError(f"{path}: cannot be parsed: {error}") from None
    if library.group_name != "library":
        raise VerifyError(f"{path}: top group is {library.group_name}, not library")
    where = str(path)

    power_scale, power_label = power_unit(_single(library, "leakage_power_unit", where))
    cap_scale, cap_label = capacitance_unit(_single(library, "capacitive_load_unit", where))
    current_scale, current_label = current_unit(_single(library, "current_unit", where))
    thresholds = {name: _number(library, name, where) for name in THRESHOLDS}

    conditions = [group for group in library.get_groups("operating_conditions")
                  if [_text(arg) for arg in group.args] == [corner.name]]
    if len(conditions) != 1:
        raise VerifyError(f"{where}: no single operating_conditions group {corner.name}")
    temperature = _number(conditions[0], "temperature", where)
    voltage = _number(conditions[0], "voltage", where)
    if temperature != corner.temperature or voltage != corner.voltage:
        raise VerifyError(f"{where}: operating conditions {temperature:g} C {voltage:g} V "
                          f"disagree with the corner name {corner.name}")
    return LibraryFile(path, library, power_scale, power_label, cap_scale, cap_label, thresholds,
                       current_scale, current_label)


def read_liberty(path, cell, corner):
    return read_cell(read_library(path, corner), cell, corner)


def read_cell(library_file, cell, corner):
    library, path = library_file.group, library_file.path
    found = [group for group in library.get_groups("cell")
             if [_text(arg) for arg in group.args] == [cell.name]]
    if len(found) != 1:
        raise VerifyError(f"{path}: {len(found)} cell groups named {cell.name}, expected one")
    group = found[0]
    where = f"{path} cell {cell.name}"

    # one leakage_power group a state, its total under the primary power pin
    leakage = {}
    for entry in group.get_groups("leakage_power"):
        if not entry.get_attributes("when"):
            raise VerifyError(f"{where}: a leakage_power group has no when")
        when = str(_single(entry, "when", where))
        pg_pin = str(_single(entry, "related_pg_pin", f"{where} when {when}"))
        if pg_pin != PRIMARY_POWER:
            raise VerifyError(f"{where}: when '{when}' has related_pg_pin {pg_pin}, expected {PRIMARY_POWER}, "
                              f"the pin whose groups OpenSTA sums")
        state = state_of(cell, when, where)
        leakage.setdefault(state.key, []).append(_number(entry, "value", f"{where} when {when}"))

    # the current of every pg_pin, one leakage_current group a state
    currents = {}
    for entry in group.get_groups("leakage_current"):
        if not entry.get_attributes("when"):
            raise VerifyError(f"{where}: a leakage_current group has no when")
        when = str(_single(entry, "when", where))
        state = state_of(cell, when, where)
        for current in entry.get_groups("pg_current"):
            pin = str(_text(current.args[0])) if len(current.args) == 1 else ""
            if pin not in RAILS:
                raise VerifyError(f"{where}: when '{when}' has a pg_current of '{pin}', expected one of "
                                  f"{', '.join(RAILS)}")
            currents.setdefault((state.key, pin), []).append(
                _number(current, "value", f"{where} when {when} pg_current {pin}"))

    # each written group is still compared by value; a missing or repeated state also fails
    problems = []
    for state in cell.states():
        count = len(leakage.get(state.key, []))
        if count != 1:
            problems.append(f"{cell.name} {corner.name}: {count} leakage_power groups for when "
                            f"'{cell.when(state)}', expected one")
        for pin in RAILS:
            count = len(currents.get((state.key, pin), []))
            if count != 1:
                problems.append(f"{cell.name} {corner.name}: {count} pg_current {pin} for when "
                                f"'{cell.when(state)}', expected one")

    pins = {}
    for pin in cell.inputs:
        matches = [entry for entry in group.get_groups("pin") if [_text(a) for a in entry.args] == [pin]]
        if len(matches) != 1:
            raise VerifyError(f"{where}: {len(matches)} pin groups named {pin}, expected one")
        pins[pin] = {name: _number(matches[0], name, f"{where} pin {pin}") for name in PIN_ATTRIBUTES}

    return LibertyCell(path, library_file.power_scale, library_file.power_label, library_file.cap_scale,
                       library_file.cap_label, library_file.thresholds, leakage,
                       _number(group, "cell_leakage_power", where), pins, library_file.current_scale,
                       library_file.current_label, currents, problems)


def liberty_path(build, corner, cell):
    return Path(build) / "lib" / corner.name / f"{cell.name}.lib"


# write plans

def _closest(cell, pins, levels, accept, what):
    """Levels of `pins` nearest to `levels` for which accept(trial) holds."""
    combos = sorted(itertools.product((0, 1), repeat=len(pins)),
                    key=lambda combo: sum(level != levels[pin] for pin, level in zip(pins, combo)))
    for combo in combos:
        trial = dict(levels, **dict(zip(pins, combo)))
        if accept(trial):
            return trial
    raise VerifyError(f"{cell.name}: no levels of {', '.join(pins) or 'no pins'} {what}")


def _writing(cell, levels, value):
    return _closest(cell, cell.data_pins, levels,
                    lambda trial: all(cell.next_state(trial, held) == value for held in (0, 1)),
                    f"write {value} whatever the cell holds")


def _enable_level(cell, opened):
    enable = Expression(cell.latch["enable"])
    control = cell.control_pin
    for level in (0, 1):
        if enable({control: level}) == opened:
            return level
    raise VerifyError(f"{cell.name}: enable {cell.latch['enable']} never {'opens' if opened else 'closes'}")


def write_events(cell, state):
    """Input levels: the start, then one entry per event; the opposite value is written first."""
    final = dict(state.inputs)
    control = cell.control_pin
    if cell.kind == "ff":
        start = _closest(cell, cell.async_pins, dict(final, **{control: 0}),
                         lambda trial: cell.forced(trial) is None, "release the stored value")
        capture, release = 1, 0
        order = [control] + cell.data_pins + cell.async_pins
    else:
        capture, release = _enable_level(cell, True), _enable_level(cell, False)
        start = _closest(cell, cell.async_pins, dict(final, **{control: release}),
                         lambda trial: cell.forced(trial) is None, "release the stored value")
        order = cell.data_pins + [control] + cell.async_pins

    events = []
    levels = dict(start)
    for value in (1 - state.stored, state.stored):
        levels = _writing(cell, dict(levels, **{control: release}), value)
        events += [levels, dict(levels, **{control: capture}), dict(levels, **{control: release})]

    # A flip-flop keeps its clock high after the last capture, so that moving the clock to its
    # final level never makes another rising edge.
    if cell.kind == "ff":
        events = events[:-1]
    for pin in order:
        if events[-1][pin] != final[pin]:
            events.append(dict(events[-1], **{pin: final[pin]}))

    unique = [events[0]]
    for levels in events[1:]:
        if levels != unique[-1]:
            unique.append(levels)
    replay(cell, state, unique)
    return unique


def replay(cell, state, events):
    """Logic replay of the events: the opposite value, then the state itself."""
    held = {0, 1}
    seen_opposite = False
    for before, after in zip(events, events[1:]):
        control = cell.control_pin
        if cell.kind == "ff" and before[control] == 0 and after[control] == 1 and cell.forced(after) is None:
            held = {cell.next_state(before, value) for value in held}
        if cell.forced(after) is not None:
            held = {cell.forced(after)}
        seen_opposite |= held == {1 - state.stored}
    if events[-1] != state.inputs or held != {state.stored} or not seen_opposite:
        raise VerifyError(f"{cell.name}: write events for {cell.when(state)} do not end in the state "
                          f"after writing its opposite")


# deck text

def _source(values, vdd, times, ramp, edge=None):
    """PWL through event levels; edge = (start, ramp) toggles the last level."""
    points = [(0.0, values[0] * vdd)]
    for moment, before, after in zip(times, values, values[1:]):
        if before != after:
            points += [(moment, before * vdd), (moment + ramp, after * vdd)]
    if edge:
        start, edge_ramp = edge
        points += [(start, values[-1] * vdd), (start + edge_ramp, (1 - values[-1]) * vdd)]
    if len(points) == 1:
        return f"{points[0][1]:g}"
    return "PWL(" + " ".join(f"{moment:.12g} {volts:g}" for moment, volts in points) + ")"


def _node(pin, k):
    return f"{pin.lower()}_s{k}"


def _instance(cell, subckt, k, events, vdd, dc=False, shared_supplies=False, edge=None):
    lines = []
    if not shared_supplies:
        for supply, level in SUPPLIES.items():
            lines.append(f"Vrail_{supply.lower()}_s{k} {_node(supply, k)} 0 {level * vdd:g}")
    times = [EVENT_SPACING * n for n in range(1, len(events))]
    for pin in cell.inputs:
        values = [levels[pin] for levels in events]
        if dc:
            source = f"{values[-1] * vdd:g}"
        else:
            source = _source(values, vdd, times, EVENT_RAMP, edge[1:] if edge and edge[0] == pin else None)
        lines.append(f"Vdrive_{pin.lower()}_s{k} {_node(pin, k)} 0 {source}")
    ports = []
    for port in subckt.ports:
        if port in SUPPLIES and shared_supplies:
            ports.append(port.lower())
        else:
            ports.append(_node(port, k))
    lines.append(f"Xstate{k} {' '.join(ports)} {subckt.name}")
    return lines


def _options(abstol):
    limits = " ".join(f"{key}={value}" for key, value in NEWTON_LIMITS.items())
    return f".option gmin={GMIN:g} abstol={abstol:g} {limits}"


def render(template, **values):
    try:
        return string.Template((DECK_DIR / template).read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise VerifyError(f"deck template {template}: {error!r}") from None


@dataclass
class Deck:
    name: str
    text: str
    raws: list              # ascii rawfiles the control block writes, in order
    temperatures: list      # analysis temperatures the log must show, in order


def _common(kit, cell, corner, temperature, abstol):
    return dict(cell=cell.name, models=kit.models, section=corner.process, netlist=kit.netlist,
                options=_options(abstol), temperature=f"{temperature:g}")


def write_deck(kit, cell, subckt, corner, plans):
    body = []
    for k, (state, events) in enumerate(plans):
        body += [f"* {cell.when(state)}"] + _instance(cell, subckt, k, events, corner.voltage) + [""]
    stop = EVENT_SPACING * max(len(events) for state, events in plans) + WRITE_HOLD
    text = render("verify_write.sp", body="\n".join(body), step="10p", stop=f"{stop:.6g}",
                  start=f"{stop - 0.5e-9:.6g}", max_step=f"{WRITE_MAX_STEP:g}", raw="write.raw",
                  **_common(kit, cell, corner, WRITE_TEMPERATURE, TRANSIENT_ABSTOL))
    return Deck(f"{cell.name}.write", text, ["write.raw"], [WRITE_TEMPERATURE])


def held_nets(cell, subckt, k):
    """Vector names of every net that no source drives."""
    names = [f"xstate{k}.{net}".lower() for net in subckt.nets]
    return names + [_node(pin, k) for pin in cell.outputs]


def settle_deck(kit, cell, subckt, corners, plans, written):
    body, nodesets = [], []
    for k, (state, events) in enumerate(plans):
        body += [f"* {cell.when(state)}"]
        body += _instance(cell, subckt, k, events, corners[0].voltage, dc=True) + [""]
        for name in held_nets(cell, subckt, k):
            nodesets.append(f".nodeset v({name})={_last(written, f'v({name})', 'write'):.9g}")
    analyses, raws = [], []
    for n, corner in enumerate(corners):
        raws.append(f"settle_{n}.raw")
        analyses += ["destroy all", f"option temp={corner.temperature:g}", "op", f"write {raws[-1]}"]
    text = render("verify_settle.sp", body="\n".join(body), nodesets="\n".join(nodesets),
                  analyses="\n".join(analyses),
                  **_common(kit, cell, corners[0], corners[0].temperature, LEAKAGE_ABSTOL))
    return Deck(f"{cell.name}.settle", text, raws, [corner.temperature for corner in corners])


def ramp_time(liberty, rising):
    sense = "rise" if rising else "fall"
    lower = liberty.thresholds[f"slew_lower_threshold_pct_{sense}"]
    upper = liberty.thresholds[f"slew_upper_threshold_pct_{sense}"]
    if not 0 <= lower < upper <= 100:
        raise VerifyError(f"{liberty.path}: slew thresholds {lower:g} and {upper:g} % define no ramp")
    return REFERENCE_SLEW * 100.0 / (upper - lower)


def threshold(liberty, rising):
    pct = liberty.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"]
    if not 0 < pct < 100:
        raise VerifyError(f"{liberty.path}: input threshold {pct:g} % lies outside the swing")
    return pct / 100.0


def edge_pairs(cell):
    """(pin, state) for every edge that changes no output and no stored value."""
    return [(pin, state) for state in cell.states() for pin in cell.inputs
            if not cell.edge_changes_output(state, pin)]


def cap_deck(kit, cell, subckt, corner, liberty, pairs, settled, part=0):
    """Inputs at each state's levels and held nets set from the settled state, then one edge each.

    A write leaves stack nodes that only leakage drives off their DC level for far longer than
    any transient (dfrtp_1 holds a RESET_B nfet drain at -0.22 V after 40 ns), and the gates
    above them see it; so the edge starts from an operating point, not from the write."""
    index = {state.key: k for k, state in enumerate(cell.states())}
    lines = [f"V{supply.lower()} {supply.lower()} 0 {level * corner.voltage:g}"
             for supply, level in SUPPLIES.items()]
    saves, nodesets = [], []
    for k, (pin, state) in enumerate(pairs):
        rising = state.inputs[pin] == 0
        edge = (pin, EDGE_START, ramp_time(liberty, rising))
        lines += ["", f"* {pin} {'rise' if rising else 'fall'} in {cell.when(state)}"]
        lines += _instance(cell, subckt, k, [state.inputs], corner.voltage, shared_supplies=True, edge=edge)
        lines += [f"Fcharge_s{k} 0 charge_s{k} Vdrive_{pin.lower()}_s{k} 1",
                  f"Ccharge_s{k} charge_s{k} 0 {CHARGE_CAPACITOR:g}",
                  f"Rcharge_s{k} charge_s{k} 0 {CHARGE_SHUNT:g}"]
        watched = [_node(pin, k), f"charge_s{k}", f"xstate{k}.{cell.storage_net}".lower()]
        watched += [_node(output, k) for output in cell.outputs]
        saves.append(".save " + " ".join(f"v({name})" for name in watched))
        for name, source in zip(held_nets(cell, subckt, k), held_nets(cell, subckt, index[state.key])):
            nodesets.append(f".nodeset v({name})={_last(settled, f'v({source})', 'settle'):.9g}")
    stop = EDGE_START + max(ramp_time(liberty, True), ramp_time(liberty, False)) + AFTER_EDGE
    text = render("verify_cap.sp", corner=corner.name, body="\n".join(lines), saves="\n".join(saves),
                  nodesets="\n".join(nodesets), step="1p", stop=f"{stop:.12g}",
                  max_step=f"{EDGE_MAX_STEP:g}", raw="cap.raw",
                  **_common(kit, cell, corner, corner.temperature, TRANSIENT_ABSTOL))
    return Deck(f"{cell.name}.cap.{corner.name}.{part}", text, ["cap.raw"], [corner.temperature])


# running ngspice

def read_raw(path):
    """Vectors of an ascii rawfile with one plot: {name: array}, names lower case."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"rawfile missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    header, variables, n = {}, [], 0
    while n < len(lines) and not lines[n].startswith("Variables:"):
        key, _, value = lines[n].partition(":")
        header[key.strip()] = value.strip()
        n += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise VerifyError(f"{path}: no variable or point count") from None
    if header.get("Flags") != "real":
        raise VerifyError(f"{path}: flags '{header.get('Flags')}', expected real")
    for line in lines[n + 1:n + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise VerifyError(f"{path}: cannot read variable line '{line}'")
        variables.append(words[1].lower())
    rest = lines[n + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise VerifyError(f"{path}: no Values section")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1) or points < 1:
        raise VerifyError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = numpy.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise VerifyError(f"{path}: unreadable number in the values") from None
    if not numpy.all(numpy.isfinite(table)):
        raise VerifyError(f"{path}: non-finite value")
    vectors = {name: table[:, column] for column, name in enumerate(variables)}
    vectors["plotname"] = header.get("Plotname", "")
    return vectors


def _last(vectors, name, where):
    if name not in vectors:
        raise VerifyError(f"{where}: no vector {name}")
    return float(vectors[name][-1])


class Runs:
    """The ngspice processes of one check; end() stops those running and lets no other start."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.ended = False

    def start(self, arguments, **options):
        # Each ngspice gets a session of its own, so that a terminal's Ctrl-C reaches only the stage,
        # which then ends the runs itself and says so.
        with self.lock:
            if self.ended:
                raise Interrupted("the check is stopping, so no further deck starts")
            process = subprocess.Popen(arguments, start_new_session=True, **options)
            self.running.add(process)
        return process

    def finish(self, process):
        with self.lock:
            self.running.discard(process)

    def end(self):
        """Sends SIGTERM to every running ngspice, and SIGKILL to any left after END_GRACE; returns
        how many were running."""
        with self.lock:
            self.ended = True
            processes = [process for process in self.running if process.poll() is None]
        for process in processes:
            process.terminate()
        deadline = time.monotonic() + END_GRACE
        for process in processes:
            try:
                process.wait(max(0.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
        return len(processes)


def run_deck(deck, kit, run_root, runs=None):
    runs = runs or Runs()
    folder = Path(run_root) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice reads .spiceinit from its working folder: the kit's hsa compatibility lives there
    # ngspice ignores OMP_NUM_THREADS and runs two threads unless num_threads says otherwise
    (folder / ".spiceinit").write_text(Path(kit.spinit).read_text() + "set num_threads=1\n")
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = runs.start(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise VerifyError(f"deck {deck_path}: the ngspice executable is not on PATH") from None
    try:
        stdout, stderr = process.communicate()
    finally:
        # an interrupt in the caller's thread leaves no ngspice behind
        if process.poll() is None:
            process.kill()
            process.wait()
        runs.finish(process)
    if runs.ended:
        raise Interrupted(f"deck {deck_path}: its ngspice run was ended")
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if _FAILED.search(line)]
    if process.returncode != 0 or failed:
        raise VerifyError(f"deck {deck_path}: ngspice exit {process.returncode}: "
                          + " | ".join(failed[:6] or log.strip().splitlines()[-3:]))
    temperatures = [float(value) for value in _TEMPERATURE_LINE.findall(log)]
    if temperatures != [float(t) for t in deck.temperatures]:
        raise VerifyError(f"deck {deck_path}: analyses ran at {temperatures}, expected {deck.temperatures}")
    results = []
    for raw in deck.raws:
        try:
            results.append(read_raw(folder / raw))
        except VerifyError as error:
            raise VerifyError(f"deck {deck_path}: {error}") from None
    return results


def worker_count(decks):
    """One worker a core at most; GILEAK_WORKERS may lower it."""
    limit = os.cpu_count() or 1
    requested = os.environ.get("GILEAK_WORKERS")
    if requested is not None:
        if not (requested.isascii() and requested.isdigit()) or int(requested) < 1:
            raise VerifyError(f"GILEAK_WORKERS '{requested}' is no worker count: "
                              f"give a whole number of at least 1")
        limit = min(limit, int(requested))
    return max(1, min(limit, decks))


# levels and figures from the runs

def check_levels(cell, state, k, vectors, vdd, where, pick=lambda values: values[-1]):
    """Outputs and the storage net within a tenth of the rail the state gives."""
    expected = {f"output {pin}": (_node(pin, k), level) for pin, level in cell.output_levels(state).items()}
    expected["storage net"] = (f"xstate{k}.{cell.storage_net}".lower(), cell.storage_level(state))
    for label, (name, level) in expected.items():
        vector = f"v({name})"
        if vector not in vectors:
            raise VerifyError(f"{where}: no vector {vector}")
        volts = float(pick(vectors[vector]))
        if not abs(volts - level * vdd) <= RAIL_SHARE * vdd:
            raise VerifyError(f"{cell.name} {cell.when(state)} {where}: {label} at {volts:.3f} V, "
                              f"expected {level * vdd:.2f} V")


def supply_power(current, volts):
    """Power drawn from a supply source; ngspice counts branch current into its + node."""
    return -volts * current


def state_power(vectors, k, vdd, where):
    """Power of each supply and their total in W, and the current into the cell at each rail in A."""
    power = {}
    for pin in RAILS:
        current = _last(vectors, f"i(vrail_{pin.lower()}_s{k})", where)
        power[f"{pin} current"] = -current
        if pin in POWER_PINS:
            power[pin] = supply_power(current, vdd)
    power["total"] = power["VPWR"] + power["VPB"]
    return power


def edge_capacitance(time_points, volts, charge, start, target):
    """Charge from the edge start to the threshold crossing over the voltage change to it."""
    time_points = numpy.asarray(time_points, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    charge = numpy.asarray(charge, dtype=float)
    if not len(time_points) == len(volts) == len(charge) or len(time_points) < 3:
        raise VerifyError("edge waveforms of unequal or too short length")
    if not time_points[0] <= start < time_points[-1]:
        raise VerifyError("edge start outside the saved window")
    start_volts = numpy.interp(start, time_points, volts)
    start_charge = numpy.interp(start, time_points, charge)
    rising = target > start_volts
    after = time_points > start
    crossed = after & ((volts >= target) if rising else (volts <= target))
    if not crossed.any():
        raise VerifyError("input never crosses the threshold")
    stop = int(numpy.argmax(crossed))
    span = volts[stop] - volts[stop - 1]
    share = (target - volts[stop - 1]) / span if span else 1.0
    stop_charge = charge[stop - 1] + share * (charge[stop] - charge[stop - 1])
    swing = target - start_volts
    if swing == 0:
        raise VerifyError("no voltage change up to the threshold")
    return (stop_charge - start_charge) / swing


def independent_leakage(cell, corners, settles, vdd, deck):
    """{corner name: {state key: {VPWR, VPB, total: W}}}."""
    found = {}
    for corner, vectors in zip(corners, settles):
        if vectors["plotname"] != "Operating Point":
            raise VerifyError(f"deck {deck}: {corner.name} plot is '{vectors['plotname']}'")
        found[corner.name] = {}
        for k, state in enumerate(cell.states()):
            where = f"at {corner.name} (deck {deck})"
            check_levels(cell, state, k, vectors, vdd, where)
            found[corner.name][state.key] = state_power(vectors, k, vdd, where)
    return found


def edge_values(cell, corner, liberty, pairs, vectors, deck):
    """[(pin, rise or fall, F)] of one capacitance deck."""
    if vectors["plotname"] != "Transient Analysis":
        raise VerifyError(f"deck {deck}: plot is '{vectors['plotname']}'")
    found = []
    time_points = vectors["time"]
    for k, (pin, state) in enumerate(pairs):
        rising = state.inputs[pin] == 0
        where = f"before the {pin} edge at {corner.name} (deck {deck})"
        check_levels(cell, state, k, vectors, corner.voltage, where,
                     pick=lambda values: numpy.interp(EDGE_START, time_points, values))
        moved = dict(state.inputs, **{pin: 1 - state.inputs[pin]})
        after = cells.State(moved, state.stored if cell.forced(moved) is None else cell.forced(moved))
        check_levels(cell, after, k, vectors, corner.voltage,
                     f"after the {pin} edge at {corner.name} (deck {deck})")
        charge = -CHARGE_CAPACITOR * vectors[f"v(charge_s{k})"]
        try:
            farads = edge_capacitance(time_points, vectors[f"v({_node(pin, k)})"], charge, EDGE_START,
                                      threshold(liberty, rising) * corner.voltage)
        except VerifyError as error:
            raise VerifyError(f"deck {deck}: {pin} in {cell.when(state)}: {error}") from None
        if not 0 < farads < 1e-12:
            raise VerifyError(f"deck {deck}: {pin} in {cell.when(state)} gives {farads:.4g} F, "
                              f"which is no pin load")
        found.append((pin, "rise" if rising else "fall", farads))
    return found


def largest(cell, values):
    """{pin: {rise, fall: F}}, the largest value of each pin and edge."""
    found = {pin: {} for pin in cell.inputs}
    for pin, edge, farads in values:
        found[pin][edge] = max(found[pin].get(edge, 0.0), farads)
    for pin, edges in found.items():
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise VerifyError(f"{cell.name}: pin {pin} has no {edge} edge that leaves the outputs alone")
    return found


# comparison

@dataclass
class Figure:
    cell: str
    corner: str
    subject: str        # state or pin and the part of it
    kind: str           # leakage or capacitance
    unit: str
    scale: float        # SI per library unit
    liberty: float      # library unit
    independent: float  # SI
    library: str = "cell"   # the per-cell file, or "merged" for the corner's library of every cell
    volts: float = 0.0      # the supply, which turns the leakage floor into a current floor

    @property
    def difference(self):
        return abs(self.liberty * self.scale - self.independent)

    @property
    def allowed(self):
        if self.kind == "leakage":
            return max(LEAKAGE_SHARE * abs(self.independent), LEAKAGE_FLOOR)
        if self.kind == "current":
            floor = LEAKAGE_FLOOR / self.volts if self.volts > 0 else math.inf
            return max(LEAKAGE_SHARE * abs(self.independent), floor)
        return CAPACITANCE_SHARE * abs(self.independent)

    @property
    def share(self):
        """Share of the bound the difference takes; above 1 misses it."""
        share = self.difference / self.allowed if self.allowed > 0 else math.inf
        return share if math.isfinite(share) else math.inf

    @property
    def passes(self):
        return self.share <= 1.0

    @property
    def error_pct(self):
        if self.independent == 0:
            return math.inf
        return 100.0 * self.difference / abs(self.independent)

    def line(self):
        where = " (merged library)" if self.library == "merged" else ""
        return (f"{self.cell} {self.corner}{where} {self.subject}: Liberty {self.liberty:.3g} {self.unit}, "
                f"independent {self.independent / self.scale:.3g} {self.unit}, {self.error_pct:.1f} % off")


def worst(figures, by="share"):
    """The figure with the largest share of its bound, or error_pct; the first of equals."""
    if not figures:
        raise VerifyError("no figures to pick the worst from")
    found = figures[0]
    for figure in figures[1:]:
        if getattr(figure, by) > getattr(found, by):
            found = figure
    return found


def figures_for(cell, corner, liberty, leakage, capacitance, library="cell"):
    """Every written figure of one cell and corner beside its independent value."""
    figures = []
    units = {"leakage": (liberty.power_label, liberty.power_scale),
             "current": (liberty.current_label, liberty.current_scale),
             "capacitance": (liberty.cap_label, liberty.cap_scale)}

    def add(subject, kind, liberty_value, independent):
        unit, scale = units[kind]
        figures.append(Figure(cell.name, corner.name, subject, kind, unit, scale, liberty_value, independent,
                              library, corner.voltage))

    totals = []
    for state in cell.states():
        when = cell.when(state)
        power = leakage[state.key]
        for value in liberty.leakage.get(state.key, []):
            add(f"{when} total", "leakage", value, power["total"])
        for pin in RAILS:
            for value in liberty.currents.get((state.key, pin), []):
                add(f"{when} {pin} current", "current", value, power[f"{pin} current"])
        totals.append(power["total"])
    add("cell_leakage_power", "leakage", liberty.cell_leakage, sum(totals) / len(totals))
    for pin in cell.inputs:
        edges = capacitance[pin]
        for edge in ("rise", "fall"):
            add(f"{pin} {edge}_capacitance", "capacitance", liberty.pins[pin][f"{edge}_capacitance"], edges[edge])
        add(f"{pin} capacitance", "capacitance", liberty.pins[pin]["capacitance"], max(edges.values()))
    return figures


CSV_FIELDS = ["cell", "corner", "library", "kind", "subject", "unit", "liberty", "independent", "error_pct",
              "bound_share", "result"]


def write_csv(figures, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # through a temporary name, so that an interrupt never leaves half a table
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.tmp{path.suffix}")
    try:
        with temporary.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(CSV_FIELDS)
            for figure in figures:
                writer.writerow([figure.cell, figure.corner, figure.library, figure.kind, figure.subject,
                                 figure.unit, f"{figure.liberty:.7g}", f"{figure.independent / figure.scale:.7g}",
                                 f"{figure.error_pct:.4f}", f"{figure.share:.4f}",
                                 "pass" if figure.passes else "off"])
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def summary_line(cell, corner, figures):
    parts = []
    for kind in ("leakage", "current", "capacitance"):
        chosen = [figure for figure in figures if figure.kind == kind]
        largest_error = worst(chosen, by="error_pct")
        nearest = worst(chosen)
        parts.append(f"{kind} worst {largest_error.error_pct:.2f} % ({largest_error.subject}), "
                     f"nearest its bound {nearest.subject} at {100 * nearest.share:.1f} % of it")
    misses = sum(not figure.passes for figure in figures)
    parts.append(f"{len(figures)} figures, {misses} off")
    return f"{cell.name} {corner.name}: " + "; ".join(parts)


# the check

def compare_results(build):
    """{cell: pass or left out} from the library-wide table of the compare stage."""
    path = Path(build) / "compare" / "cells.csv"
    if not path.is_file():
        return {}
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for row in rows:
        if not row.get("cell") or row.get("result") not in ("pass", "left out"):
            raise VerifyError(f"{path}: cannot read the row {row}")
        found[row["cell"]] = row["result"]
    return found


def merged_path(build, corner):
    return Path(build) / "lib" / f"{corner.name}.lib"


def _same(written, reference):
    return abs(written - reference) <= 1e-6 * max(abs(written), abs(reference))


def merged_against_files(merged, cell_file, cell, corner):
    """Problems where a merged cell's figures differ from its per-cell file, both in SI."""
    problems = []
    where = f"{cell.name} {corner.name} (merged library)"
    for key, values in merged.leakage.items():
        theirs = cell_file.leakage.get(key, [])
        if len(values) != 1 or len(theirs) != 1:
            continue
        if not _same(values[0] * merged.power_scale, theirs[0] * cell_file.power_scale):
            problems.append(f"{where} total of state {key}: {values[0] * merged.power_scale:.4g} W, "
                            f"the per-cell file {theirs[0] * cell_file.power_scale:.4g} W")
    for key, values in merged.currents.items():
        theirs = cell_file.currents.get(key, [])
        if len(values) != 1 or len(theirs) != 1:
            continue
        if not _same(values[0] * merged.current_scale, theirs[0] * cell_file.current_scale):
            problems.append(f"{where} {key[1]} current of state {key[0]}: "
                            f"{values[0] * merged.current_scale:.4g} A, the per-cell file "
                            f"{theirs[0] * cell_file.current_scale:.4g} A")
    if not _same(merged.cell_leakage * merged.power_scale, cell_file.cell_leakage * cell_file.power_scale):
        problems.append(f"{where} cell_leakage_power differs from the per-cell file")
    for pin, values in merged.pins.items():
        for name, value in values.items():
            if not _same(value * merged.cap_scale, cell_file.pins[pin][name] * cell_file.cap_scale):
                problems.append(f"{where} {pin} {name}: {value * merged.cap_scale:.4g} F, "
                                f"the per-cell file {cell_file.pins[pin][name] * cell_file.cap_scale:.4g} F")
    return problems + merged.problems


def merged_library(build, corner, chosen, left_out, directory):
    """The merged library of a corner: which cells it holds, its units, and the cells of this run.

    Returns ({cell name: LibertyCell} for the chosen cells it holds, problems)."""
    path = merged_path(build, corner)
    folder = Path(build) / "lib" / corner.name
    files = {file.stem for file in folder.glob("*.lib")}
    problems = []
    if not path.is_file():
        if files:
            problems.append(f"{corner.name}: merged library {path} missing beside the per-cell files "
                            f"of {', '.join(sorted(files))}")
        return {}, problems
    library = read_library(path, corner)
    names = library.cell_names
    for name in sorted(set(names)):
        if names.count(name) > 1:
            problems.append(f"{corner.name}: {path} holds {name} {names.count(name)} times")
        if left_out.get(name) == "left out":
            problems.append(f"{corner.name}: {path} holds {name}, which the compare table leaves out")
    for name in sorted(set(names) - files):
        problems.append(f"{corner.name}: {path} holds {name}, which has no per-cell file in {folder}")
    for name in sorted(files - set(names)):
        problems.append(f"{corner.name}: {path} lacks {name}, which has a per-cell file in {folder}")

    held = {}
    chosen_names = {cell.name for cell in chosen}
    for name in sorted(set(names) & files):
        if names.count(name) > 1:
            continue
        try:
            cell = cells.load(name, directory)
        except CellError as error:
            problems.append(f"{corner.name}: {path} holds {name}: {error}")
            continue
        merged_cell = read_cell(library, cell, corner)
        if name in chosen_names:
            held[name] = merged_cell
            continue
        cell_file = read_liberty(folder / f"{name}.lib", cell, corner)
        problems += merged_against_files(merged_cell, cell_file, cell, corner)
    return held, problems


def check(kit_name, cell_names, corner_names, build, pdk_root=None, out=None, directory=cells.CELL_DIR,
          converted="build"):
    kit = kit_files(kit_name, pdk_root, converted)
    out = out or sys.stdout
    left_out = compare_results(build)
    names = list(dict.fromkeys(cells.load(name, directory).name for name in cell_names)) if cell_names \
        else cells.available(directory)
    # cells that miss the kit median are left out of every library, so nothing of theirs is written
    for name in names:
        if left_out.get(name) == "left out":
            print(f"{name}: left out of the written libraries ({Path(build) / 'compare' / 'cells.csv'}), "
                  f"not compared", file=out)
    skipped = [name for name in names if left_out.get(name) == "left out"]
    names = [name for name in names if name not in skipped]
    if not names and not cell_names and not list((Path(build) / "lib").rglob("*.lib")):
        print(f"verify: no library is written, since every described cell misses the kit median, so nothing "
              f"was compared", file=out)
        return [], []
    if not names:
        raise VerifyError(f"nothing to compare: {', '.join(skipped)} left out of the written libraries")
    chosen = [cells.load(name, directory) for name in names]
    corners = [corner_from_name(name) for name in dict.fromkeys(corner_names or CORNERS)]
    # one settle deck serves every corner, so they share the model section and the supply
    if len({(corner.process, corner.voltage) for corner in corners}) != 1:
        raise VerifyError("corners of more than one process or supply voltage: "
                          + ", ".join(corner.name for corner in corners))
    vdd = corners[0].voltage

    libraries = {(cell.name, corner.name): read_liberty(liberty_path(build, corner, cell), cell, corner)
                 for cell in chosen for corner in corners}
    merged, problems = {}, []
    for corner in corners:
        held, found = merged_library(build, corner, chosen, left_out, directory)
        problems += found
        for name, merged_cell in held.items():
            merged[(name, corner.name)] = merged_cell
            problems += merged_cell.problems
    subckts = {cell.name: read_subcircuit(kit.netlist, cell) for cell in chosen}
    plans = {cell.name: [(state, write_events(cell, state)) for state in cell.states()] for cell in chosen}
    run_root = Path(build) / "verify" / "run"

    writes = {cell.name: write_deck(kit, cell, subckts[cell.name], corners[0], plans[cell.name])
              for cell in chosen}
    edge_decks = []
    workers = worker_count(len(chosen) * len(corners))
    runs = Runs()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            written = {name: pool.submit(run_deck, deck, kit, run_root, runs) for name, deck in writes.items()}
            settles = {}
            for cell in chosen:
                final = written[cell.name].result()[0]
                where = f"after the write (deck {run_root / writes[cell.name].name})"
                for k, (state, events) in enumerate(plans[cell.name]):
                    check_levels(cell, state, k, final, vdd, where)
                deck = settle_deck(kit, cell, subckts[cell.name], corners, plans[cell.name], final)
                settles[cell.name] = (deck, pool.submit(run_deck, deck, kit, run_root, runs))
            leakage = {}
            for cell in chosen:
                deck, future = settles[cell.name]
                settled = future.result()
                leakage[cell.name] = independent_leakage(cell, corners, settled, vdd, run_root / deck.name)
                pairs = edge_pairs(cell)
                for corner, vectors in zip(corners, settled):
                    for first in range(0, len(pairs), EDGES_PER_DECK):
                        chunk = pairs[first:first + EDGES_PER_DECK]
                        deck = cap_deck(kit, cell, subckts[cell.name], corner,
                                        libraries[(cell.name, corner.name)], chunk, vectors,
                                        part=first // EDGES_PER_DECK)
                        edge_decks.append((cell, corner, chunk, deck,
                                           pool.submit(run_deck, deck, kit, run_root, runs)))
            edge_results = [entry[4].result() for entry in edge_decks]
        except (KeyboardInterrupt, Interrupted) as error:
            ended = runs.end()
            pool.shutdown(cancel_futures=True)
            name = getattr(error, "signal_name", None) or "SIGINT"
            raise Interrupted(f"interrupted by {name}: {ended} running ngspice deck{'' if ended == 1 else 's'} "
                              f"ended and no further deck started, so no table was written", name) from None
        except BaseException:
            # the other decks cannot change the outcome, so they are not waited for
            runs.end()
            pool.shutdown(cancel_futures=True)
            raise

    values = {}
    for (cell, corner, chunk, deck, future), result in zip(edge_decks, edge_results):
        values.setdefault((cell.name, corner.name), []).extend(
            edge_values(cell, corner, libraries[(cell.name, corner.name)], chunk, result[0],
                        run_root / deck.name))

    figures = []
    for cell in chosen:
        for corner in corners:
            capacitance = largest(cell, values[(cell.name, corner.name)])
            found = figures_for(cell, corner, libraries[(cell.name, corner.name)],
                                leakage[cell.name][corner.name], capacitance)
            if (cell.name, corner.name) in merged:
                found += figures_for(cell, corner, merged[(cell.name, corner.name)],
                                     leakage[cell.name][corner.name], capacitance, library="merged")
            write_csv(found, Path(build) / "verify" / corner.name / f"{cell.name}.csv")
            for figure in found:
                if not figure.passes:
                    print(figure.line(), file=out)
            for problem in libraries[(cell.name, corner.name)].problems:
                print(problem, file=out)
            print(summary_line(cell, corner, found), file=out)
            figures += found
    for problem in problems:
        print(problem, file=out)
    return figures, [problem for library in libraries.values() for problem in library.problems] + problems


def run(args):
    figures, problems = check(args.kit, args.cells, args.corners, args.build,
                              directory=getattr(args, "cell_dir", cells.CELL_DIR),
                              converted=getattr(args, "devices", args.build))
    misses = [figure for figure in figures if not figure.passes]
    if misses or problems:
        worst_line = f"; worst: {worst(misses).line()}" if misses else ""
        raise FiguresOff(f"{len(misses)} of {len(figures)} figures miss their bound and "
                         f"{len(problems)} problems in what is written{worst_line}")
    print(f"verify: {len(figures)} figures within their bounds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gileak verify")
    parser.add_argument("--kit", default="sky130_fd_sc_hd")
    parser.add_argument("--cell", action="append", dest="cells")
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--cells", dest="cell_dir", default=str(cells.CELL_DIR))
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        with interruptible():
            run(args)
    except Interrupted as error:
        print(f"gileak verify: {error}", file=sys.stderr)
        return 130 if error.signal_name == "SIGINT" else 143
    except KeyboardInterrupt:
        print("gileak verify: interrupted by SIGINT", file=sys.stderr)
        return 130
    except (VerifyError, CellError) as error:
        print(f"gileak verify: {error}", file=sys.stderr)
        return 1
    print(f"verify: {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
