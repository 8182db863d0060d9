"""Stack estimator: each state's leakage from the fitted device model, solved on the kit netlist.

Node levels come from a switch-level evaluation of the transistor netlist with the inputs and the
stored value given. Every net that no source drives is then solved by Kirchhoff's current law with
the fitted model of every device (channel, GIDL at each edge with that edge's own voltages, and the
junction floor), by Newton's method from those levels, so that a node reached only through an nfet
passing a high sits where its devices put it, never at the rail.
"""

import csv
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import cells as cells_module
from . import leak, pending, playback, spice, stimulus
from .devices import DeviceError, fit, gidl, model_name, thesis
from .files import write_atomically
from .devices.fit import VALIDATED
from .kit import RETURNS, SUPPLIES

PARTS = ("channel", "gidl", "gisl", "junction", "gate")

# the fitted region's top: a conducting device is taken at this Vgs at most
GATE_TOP = VALIDATED[1]     # V

# Newton's method, limits by count
ITERATIONS = 200
STEP = 0.2                  # V, largest change of a node in one step
PERTURB = 1e-6              # V, finite-difference step of each terminal
RELATIVE_RESIDUAL = 1e-7    # of the sum of |currents| at a node
ABSOLUTE_RESIDUAL = 1e-22   # A
CONVERGED_STEP = 1e-9       # V

# the gate against the leak stage's operating points
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 1e-12      # W

# the gate against the ngspice playback of the same fitted model
PLAYBACK_BOUND = 0.01

GATE_REASON = ("the cards set igcmod = igbmod = 0, so BSIM4 computes no gate tunnelling current and the "
               "gate part is zero")


class EstimateError(Exception):
    pass


# fitted models

@dataclass
class Geometry:
    w: float                # um
    l: float                # um
    values: dict            # fitted channel parameters
    width: float            # Weff, m
    length: float           # Leff, m
    passed: dict            # validation temperature in C: True where the fit's gate passed there
    edge: object            # fitted gidl.Edge, or None where the card has no GIDL
    card: object            # gidl.Card of the kit's card, for the junction law


@dataclass
class Model:
    flavour: str
    polarity: int           # +1 nfet, -1 pfet
    form: str
    additions: tuple
    geometries: dict        # (w, l) rounded to 1e-6 um: Geometry
    job_key: str = ""       # the sweep job of the device table that the fit read
    path: Path = None
    digest: str = ""        # SHA-256 of that table's contents
    stable: bool = False    # the fit held under the stability check's perturbed refits

    def at(self, w, l):
        key = (round(w, 6), round(l, 6))
        if key not in self.geometries:
            raise EstimateError(f"{self.flavour}: the fit holds no geometry W {w:g} um, L {l:g} um")
        return self.geometries[key]


def flavour_of(model):
    from .devices import DeviceError, flavour_of as named
    try:
        return named(model)
    except DeviceError as problem:
        raise EstimateError(str(problem)) from None


def read_model(kit, flavour, folder):
    """The fit record of one flavour from folder/FLAVOUR.json, with the kit's cards for the junctions."""
    path = Path(folder) / f"{flavour}.json"
    try:
        record = json.loads(path.read_text())
        if record.get("flavour") != flavour or record.get("model") != model_name(flavour):
            raise EstimateError(f"fit record {path} is of {record.get('flavour')!r} ({record.get('model')!r}), "
                                f"not of {flavour} ({model_name(flavour)})")
        form = record["form"]
        additions = tuple(record["additions"])
        unknown = [name for name in additions if name not in thesis.ADDITIONS]
        if form not in thesis.FORMS or unknown:
            raise ValueError(f"form {form} or additions {unknown} unknown")
        passed = {}
        for verdict in record["gate"]:
            key = (round(float(verdict["w_um"]), 6), round(float(verdict["l_um"]), 6))
            temperatures = passed.setdefault(key, {})
            t = float(verdict["temperature_c"])
            temperatures[t] = temperatures.get(t, True) and bool(verdict["passed"])
        laws = {(round(float(law["w_um"]), 6), round(float(law["l_um"]), 6)): law
                for law in record["gidl"]["laws"]}
        absent = bool(record["gidl"]["absent"])
        if "stability" not in record:
            raise EstimateError(f"fit record {path} holds no stability check: run gileak stability --flavour "
                                f"{flavour}")
        stable = bool(record["stability"]["passed"])
        cards = gidl.read(kit, flavour)
        polarity = cards.record.polarity
        geometries = {}
        for item in record["geometries"]:
            w, l = float(item["w_um"]), float(item["l_um"])
            key = (round(w, 6), round(l, 6))
            edge = None
            if not absent:
                edge = fit.recorded_edge(laws[key])
            values = {name: float(value) for name, value in item["parameters"].items()}
            try:
                thesis.check_parameters(values, form, additions)
            except DeviceError as problem:
                raise ValueError(f"W {w:g} um, L {l:g} um: {problem}") from None
            geometries[key] = Geometry(w, l, values,
                                       float(item["weff_m"]), float(item["leff_m"]), passed.get(key, {}), edge,
                                       cards.at(w, l))
    except FileNotFoundError:
        raise EstimateError(f"fit record missing: {path} (run gileak fit)") from None
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise EstimateError(f"fit record {path} cannot be read: {problem!r}") from None
    return Model(flavour, polarity, form, additions, geometries, str(record.get("job_key", "")), path,
                 str(record.get("table_sha256", "")), stable)


# the netlist

@dataclass
class Device:
    name: str
    flavour: str
    drain: str              # the netlist's pin order; orientation follows the voltages
    gate: str
    source: str
    bulk: str
    w: float
    l: float


# instance parameters that give a diffusion area or perimeter, whose junction law the estimator does
# not write: the plain netlist has none, so every junction is the saturation floor of a zero area
AREAS = ("ad", "as", "pd", "ps")


def devices(subckt):
    found = []
    for item in subckt.devices:
        nets = item["nets"]
        if len(nets) != 4:
            raise EstimateError(f"{subckt.name} {item['name']}: a transistor has four nets, not {len(nets)}")
        areas = [name for name in AREAS if name in item.get("params", {})]
        if areas:
            raise EstimateError(f"{subckt.name} {item['name']}: the netlist gives {', '.join(areas)}, a diffusion "
                                f"area or perimeter, and the estimator models zero-area junctions only")
        try:
            w, l = float(item["w"]), float(item["l"])
        except (TypeError, ValueError, KeyError):
            raise EstimateError(f"{subckt.name} {item['name']}: no numeric W and L") from None
        found.append(Device(item["name"], flavour_of(item["model"]), *nets, w, l))
    if not found:
        raise EstimateError(f"{subckt.name}: no transistor")
    return found


# switch level

SWITCH_ITERATIONS = 100


def _groups(transistors, levels, nets):
    """Nets joined by conducting devices: an nfet with its gate at 1, a pfet with its gate at 0."""
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in transistors:
        gate = levels.get(device.gate)
        if gate == (1 if "nfet" in device.flavour else 0):
            parent[root(device.drain)] = root(device.source)
    groups = {}
    for net in sorted(nets):
        groups.setdefault(root(net), []).append(net)
    return list(groups.values())


def switch_step(transistors, driven, previous):
    """Levels after one input vector: a group takes the level of its driven nets, keeps its charge
    where none drives it and its nets agree, and is unknown (None) otherwise."""
    nets = {net for device in transistors for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= set(driven)
    levels = dict(previous)
    levels.update(driven)
    for _ in range(SWITCH_ITERATIONS):
        settled = dict(levels)
        for members in _groups(transistors, levels, nets):
            drives = {driven[net] for net in members if net in driven}
            if len(drives) > 1:
                raise EstimateError(f"nets {', '.join(members)} are driven to both levels")
            if drives:
                level = drives.pop()
            else:
                held = {previous.get(net) for net in members}
                level = held.pop() if len(held) == 1 else None
            for net in members:
                if net not in driven:
                    settled[net] = level
        if settled == levels:
            return levels
        levels = settled
    raise EstimateError(f"the switch-level evaluation did not settle within {SWITCH_ITERATIONS} passes")


def switch_levels(transistors, sequence, supplies):
    """Levels of every net after the input vectors of `sequence`, each held until it settles."""
    levels = {}
    for inputs in sequence:
        levels = switch_step(transistors, {**supplies, **inputs}, levels)
    return levels


# device currents

def _frame(polarity, *voltages):
    return [polarity * numpy.asarray(v, dtype=float) for v in voltages]


def channel(model, geometry, va, vb, vg, vbulk, temperature):
    """Channel current in A from terminal a to terminal b, oriented by the terminal voltages."""
    xa, xb, xg, xbulk = _frame(model.polarity, va, vb, vg, vbulk)
    low = numpy.minimum(xa, xb)
    vds = numpy.abs(xa - xb)
    vgs = numpy.minimum(xg - low, GATE_TOP)
    vsb = low - xbulk
    magnitude = thesis.channel_current(model.form, geometry.values, vgs, vds, vsb, thesis.kelvin(temperature),
                                       geometry.width, geometry.length, model.additions)
    return model.polarity * numpy.where(xa >= xb, 1.0, -1.0) * magnitude


def edge_gidl(model, geometry, vx, vg, vbulk):
    """GIDL of one diffusion edge in A, from that diffusion into the bulk (negative for a pfet)."""
    if geometry.edge is None:
        return numpy.zeros(numpy.broadcast(vx, vg, vbulk).shape)
    xx, xg, xbulk = _frame(model.polarity, vx, vg, vbulk)
    return model.polarity * geometry.edge.current(xx - xg, xx - xbulk)


def edge_junction(model, geometry, vx, vbulk, temperature, side):
    """Junction current in A from the bulk into one diffusion."""
    xx, xbulk = _frame(model.polarity, vx, vbulk)
    return model.polarity * gidl.junction(geometry.card, xbulk - xx, temperature, side)


# the solve

@dataclass
class Solution:
    voltages: dict          # net: V
    levels: dict            # net: switch level
    iterations: int
    devices: list           # per device: {part: current in A}, see device_currents
    supplies: dict          # supply pin: current drawn from it in A


CURRENTS = ("channel", "gidl_drain", "gidl_source", "junction_drain", "junction_source")


def _terminal_currents(models, transistors, voltages, temperature):
    """Per device: channel from drain pin to source pin, GIDL from each diffusion into the bulk, and
    junction from the bulk into each diffusion."""
    bias = numpy.array([[voltages[net] for net in (device.drain, device.gate, device.source, device.bulk)]
                        for device in transistors])
    found = _currents(models, transistors, numpy.arange(len(transistors)), bias[:, 0], bias[:, 1], bias[:, 2],
                      bias[:, 3], temperature)
    return [dict(zip(CURRENTS, (float(value) for value in values))) for values in zip(*found)]


def _currents(models, transistors, devices_, vd, vg, vs, vb, temperature):
    """The five currents of _terminal_currents for many bias points at once, devices_[k] giving the
    device of point k; one call of each law per geometry."""
    channel_, gidl_d, gidl_s, junction_d, junction_s = (numpy.zeros(len(devices_)) for _ in range(5))
    groups = {}
    for k, i in enumerate(devices_):
        device = transistors[i]
        groups.setdefault((device.flavour, device.w, device.l), []).append(k)
    for (flavour, w, l), points in groups.items():
        model = models[flavour]
        geometry = model.at(w, l)
        at = numpy.array(points)
        channel_[at] = channel(model, geometry, vd[at], vs[at], vg[at], vb[at], temperature)
        gidl_d[at] = edge_gidl(model, geometry, vd[at], vg[at], vb[at])
        gidl_s[at] = edge_gidl(model, geometry, vs[at], vg[at], vb[at])
        junction_d[at] = edge_junction(model, geometry, vd[at], vb[at], temperature, "drain")
        junction_s[at] = edge_junction(model, geometry, vs[at], vb[at], temperature, "source")
    return channel_, gidl_d, gidl_s, junction_d, junction_s


def solve(models, transistors, fixed, start, temperature, vdd, iterations=ITERATIONS):
    """Newton's method on every net that `fixed` does not hold, from the voltages of `start`.

    The Jacobian is a forward difference: each device is evaluated once at the present voltages and
    once with each unknown net on its drain, gate or source raised by PERTURB."""
    voltages = {net: float(value) for net, value in start.items()}
    voltages.update({net: float(value) for net, value in fixed.items()})
    unknown = sorted(net for net in voltages if net not in fixed)
    if not unknown:
        return voltages, 0
    index = {net: k for k, net in enumerate(unknown)}
    count_ = len(transistors)
    owners, moved = list(range(count_)), [None] * count_
    for i, device in enumerate(transistors):
        for net in dict.fromkeys((device.drain, device.gate, device.source)):
            if net in index:
                owners.append(i)
                moved.append(net)
    owners = numpy.array(owners)
    terminals = [[transistors[i].drain, transistors[i].gate, transistors[i].source, transistors[i].bulk]
                 for i in owners]
    drain_row = numpy.array([index.get(device.drain, -1) for device in transistors])
    source_row = numpy.array([index.get(device.source, -1) for device in transistors])
    low, high = -0.5 * vdd, 1.5 * vdd
    for count in range(1, iterations + 1):
        bias = numpy.array([[voltages[net] + (PERTURB if net == shifted else 0.0) for net in nets]
                            for nets, shifted in zip(terminals, moved)])
        channel_, gidl_d, gidl_s, junction_d, junction_s = _currents(
            models, transistors, owners, bias[:, 0], bias[:, 1], bias[:, 2], bias[:, 3], temperature)
        into_drain = -channel_ - gidl_d + junction_d
        into_source = channel_ - gidl_s + junction_s
        magnitude = (numpy.abs(channel_) + numpy.abs(gidl_d) + numpy.abs(gidl_s) + numpy.abs(junction_d)
                     + numpy.abs(junction_s))[:count_]
        residual = numpy.zeros(len(unknown))
        scale = numpy.zeros(len(unknown))
        jacobian = numpy.zeros((len(unknown), len(unknown)))
        for rows, flows in ((drain_row, into_drain), (source_row, into_source)):
            held = rows >= 0
            numpy.add.at(residual, rows[held], flows[:count_][held])
            numpy.add.at(scale, rows[held], magnitude[held])
            for k in range(count_, len(owners)):
                i = owners[k]
                if rows[i] >= 0:
                    jacobian[rows[i], index[moved[k]]] += (flows[k] - flows[i]) / PERTURB
        try:
            step = numpy.linalg.solve(jacobian, -residual)
        except numpy.linalg.LinAlgError:
            step = numpy.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        largest = float(numpy.max(numpy.abs(step)))
        if largest > STEP:
            step *= STEP / largest
        for net, change in zip(unknown, step):
            voltages[net] = min(max(voltages[net] + float(change), low), high)
        # a residual that a change of CONVERGED_STEP at the node would cancel is rounding, not imbalance
        settled = numpy.all(numpy.abs(residual) <= RELATIVE_RESIDUAL * scale + ABSOLUTE_RESIDUAL
                            + numpy.abs(numpy.diag(jacobian)) * CONVERGED_STEP)
        if settled and largest <= CONVERGED_STEP:
            return voltages, count
    worst = unknown[int(numpy.argmax(numpy.abs(residual) / (scale + ABSOLUTE_RESIDUAL)))]
    raise EstimateError(f"no solution within {iterations} Newton steps (worst net {worst}, "
                        f"{float(numpy.max(numpy.abs(residual))):.3g} A unbalanced)")


def device_parts(models, transistors, voltages, temperature):
    """Each device's parts in A (magnitudes), with the edge the GIDL sits on by terminal voltage.

    GIDL sits at the drain edge, GISL at the source edge, where drain and source are taken by
    the terminal voltages (for an nfet the higher diffusion is the drain, for a pfet the lower)."""
    rows = _terminal_currents(models, transistors, voltages, temperature)
    parts = []
    for device, row in zip(transistors, rows):
        model = models[device.flavour]
        vd, vs = voltages[device.drain], voltages[device.source]
        pins_are_frame = model.polarity * vd >= model.polarity * vs
        drain_edge, source_edge = ("gidl_drain", "gidl_source") if pins_are_frame else ("gidl_source", "gidl_drain")
        parts.append({"device": device.name, "flavour": device.flavour, "w_um": device.w, "l_um": device.l,
                      "channel": abs(row["channel"]), "gidl": abs(row[drain_edge]), "gisl": abs(row[source_edge]),
                      "junction": abs(row["junction_drain"]) + abs(row["junction_source"]), "gate": 0.0,
                      "signed": row})
    return parts


def supply_currents(transistors, parts, supplies):
    """Current drawn from each supply net, from the device currents at its terminals."""
    drawn = dict.fromkeys(supplies, 0.0)
    for device, part in zip(transistors, parts):
        row = part["signed"]
        # current leaving each supply net into the device
        for net, current in ((device.drain, row["channel"] + row["gidl_drain"] - row["junction_drain"]),
                             (device.source, -row["channel"] + row["gidl_source"] - row["junction_source"])):
            if net in drawn:
                drawn[net] += current
        if device.bulk in drawn:
            drawn[device.bulk] += -row["gidl_drain"] - row["gidl_source"] + row["junction_drain"] \
                + row["junction_source"]
    return drawn


# one cell

def rails(cell, state, vdd):
    fixed = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    fixed.update({pin: vdd * state.inputs[pin] for pin in cell.inputs})
    return fixed


def levels_of(transistors, cell, state):
    """Switch levels after the cell's write sequence for the state, checked on its storage net and outputs."""
    supplies = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
    levels = switch_levels(transistors, stimulus.write_sequence(cell, state), supplies)
    expected = {cell.storage_net: cell.storage_level(state), **cell.output_levels(state)}
    wrong = {net: levels.get(net) for net, level in expected.items() if levels.get(net) != level}
    if wrong:
        raise EstimateError(f"{cell.name} {cell.when(state)}: the switch-level write leaves "
                            + ", ".join(f"{net} at {level}" for net, level in wrong.items())
                            + f" (expected {', '.join(f'{net} {expected[net]}' for net in wrong)})")
    return levels


def estimate_state(models, transistors, cell, state, temperature, vdd):
    """The solved state: node voltages, per-device parts and the supply currents."""
    levels = levels_of(transistors, cell, state)
    fixed = rails(cell, state, vdd)
    start = {net: (vdd / 2 if level is None else vdd * level) for net, level in levels.items() if net not in fixed}
    voltages, count = solve(models, transistors, fixed, start, temperature, vdd)
    parts = device_parts(models, transistors, voltages, temperature)
    drawn = supply_currents(transistors, parts, SUPPLIES + RETURNS)
    return Solution(voltages, levels, count, parts, drawn)


def split(transistors, parts, drawn, vdd):
    """Power of each supply and of each part within it, in W.

    VPB carries the bulk currents of the devices on it (GIDL, GISL and junction). VPWR carries the
    rest; its junction and GIDL parts are those of the devices whose bulk is not on VPB, and its
    channel part is what remains."""
    power = {"VPWR": vdd * drawn["VPWR"], "VPB": vdd * drawn["VPB"]}
    on_well = [part for device, part in zip(transistors, parts) if device.bulk == "VPB"]
    others = [part for device, part in zip(transistors, parts) if device.bulk != "VPB"]
    shares = {"VPB": {name: vdd * sum(part[name] for part in on_well) for name in ("gidl", "gisl", "junction")},
              "VPWR": {name: vdd * sum(part[name] for part in others) for name in ("gidl", "gisl", "junction")}}
    shares["VPB"]["channel"] = power["VPB"] - sum(shares["VPB"].values())
    shares["VPWR"]["channel"] = power["VPWR"] - sum(shares["VPWR"].values())
    for supply in shares:
        shares[supply]["gate"] = 0.0
    return power, shares


@dataclass
class Row:
    """One state's estimate beside the leak stage's figures."""
    cell: str
    corner: str
    state: str
    when: str
    power: dict             # supply: W
    shares: dict            # supply: {part: W}
    measured: dict          # supply and "total": W, from the leak stage
    seconds: float
    iterations: int
    parts_measured: dict = field(default_factory=dict)  # gidl and junction W, the settle's own device sums
    levels: dict = field(default_factory=dict)          # net: switch level
    voltages: dict = field(default_factory=dict)        # net: solved V, the playback's nodesets
    playback: dict = field(default_factory=dict)        # supply: W from the ngspice playback
    op_seconds: float = math.nan                        # the leak stage's CPU time of this state's op
    playback_seconds: float = math.nan                  # the playback's CPU time of this state's op
    devices: list = field(default_factory=list)         # per device: {part: A}, from device_parts

    @property
    def total(self):
        return self.power["VPWR"] + self.power["VPB"]

    def playback_errors(self):
        """{figure: (estimate, playback, |error| over PLAYBACK_BOUND of the playback)}."""
        if not self.playback:
            raise EstimateError(f"{self.cell} {self.when} at {self.corner}: no playback figures")
        found = {}
        played = dict(self.playback, total=self.playback["VPWR"] + self.playback["VPB"])
        for name, estimate_ in (("total", self.total), ("VPWR", self.power["VPWR"]), ("VPB", self.power["VPB"])):
            reference = played[name]
            found[name] = (estimate_, reference, abs(estimate_ - reference) / (PLAYBACK_BOUND * abs(reference))
                           if reference else math.inf)
        return found

    def errors(self):
        """{figure: (estimate, measured, |error| over its bound)}."""
        found = {}
        for name, estimate in (("total", self.total), ("VPWR", self.power["VPWR"]), ("VPB", self.power["VPB"])):
            measured = self.measured[name]
            bound = max(RELATIVE_BOUND * abs(measured), ABSOLUTE_BOUND)
            found[name] = (estimate, measured, abs(estimate - measured) / bound)
        return found


def unfit(models, transistors, temperature):
    """Why each geometry of the cell cannot be estimated at this temperature: its fit misses the gate
    there, or holds no verdict there."""
    found = []
    for device in transistors:
        model = models[device.flavour]
        geometry = model.at(device.w, device.l)
        label = f"{device.flavour} W {device.w:g} um, L {device.l:g} um"
        verdict = geometry.passed.get(float(temperature))
        if not model.stable:
            found.append(f"the fit of {device.flavour} moved under the stability check (own:stability row)")
        elif verdict is None:
            found.append(f"{label} has no fit verdict at {temperature:g} C, which no validation temperature of "
                         f"the sweep holds (add it to the sweep's validation temperatures, then run gileak sweep "
                         f"and gileak fit)")
        elif not verdict:
            found.append(f"{label} misses the fit's gate at {temperature:g} C (own:fit row)")
    return list(dict.fromkeys(found))


def not_estimable(models, transistors):
    """Why the fit records cannot serve these devices at all: a flavour without a record or a geometry
    the record does not hold."""
    found = []
    for device in transistors:
        if device.flavour not in models:
            found.append(f"no fit record of {device.flavour} (run gileak fit --flavour {device.flavour})")
            continue
        try:
            models[device.flavour].at(device.w, device.l)
        except EstimateError as problem:
            found.append(f"{problem} (describe the cell where gileak sweep and gileak fit read it, e.g. with "
                         f"--cells, and run them again)")
    return list(dict.fromkeys(found))


@dataclass
class CellOutcome:
    cell: str
    corner: str
    extrapolated: bool = field(kw_only=True)         # the corner lies above the models' qualified range
    rows: list = field(default_factory=list)
    skipped: list = field(default_factory=list)     # why each left-out geometry is left out at this corner

    def _worst(self, errors):
        best = None
        for row in self.rows:
            for name, (estimate_, reference, share) in errors(row).items():
                if best is None or share > best[4]:
                    best = (name, row.when, estimate_, reference, share)
        return best

    def worst(self):
        """(figure, state, estimate, measured, share) of the largest error over its bound."""
        return self._worst(Row.errors)

    def worst_playback(self):
        """(figure, state, estimate, playback, share) of the largest difference from the playback."""
        return self._worst(Row.playback_errors)

    @property
    def passed(self):
        return bool(not self.skipped and self.rows and self.worst()[4] <= 1 and self.worst_playback()[4] <= 1)


def estimate_cell(kit, cell, corner, models, build):
    subckt = kit.subckt(cell.name)
    transistors = devices(subckt)
    outcome = CellOutcome(cell.name, corner.name, extrapolated=corner.extrapolated)
    outcome.skipped = unfit(models, transistors, corner.temperature)
    if outcome.skipped:
        return outcome
    measured = {row["state"]: row for row in leak.read_csv(Path(build) / "leak" / corner.name / f"{cell.name}.csv")}
    timed = leak.read_timings(leak.timing_path(Path(build) / "leak", corner.name, cell))
    for state in cell.states():
        if state.key not in measured:
            raise EstimateError(f"{cell.name} at {corner.name}: the leakage table has no state {state.key}")
        start = time.process_time()
        solution = estimate_state(models, transistors, cell, state, corner.temperature, corner.voltage)
        seconds = time.process_time() - start
        power, shares = split(transistors, solution.devices, solution.supplies, corner.voltage)
        row = measured[state.key]
        try:
            figures = {"VPWR": float(row["power_VPWR_W"]), "VPB": float(row["power_VPB_W"]),
                       "total": float(row["power_total_W"])}
        except (KeyError, ValueError) as problem:
            raise EstimateError(f"{cell.name} at {corner.name}: garbled leakage row {state.key}: {problem!r}") \
                from None
        parts_measured = {}
        for part, column in (("gidl", "power_gidl_W"), ("junction", "power_junction_W")):
            if column in row:
                parts_measured[part] = float(row[column])
        outcome.rows.append(Row(cell.name, corner.name, state.key, cell.when(state), power, shares, figures,
                                seconds, solution.iterations, parts_measured, solution.levels, solution.voltages,
                                op_seconds=timed.get(state.key, math.nan), devices=solution.devices))
    return outcome


def write_devices_csv(outcome, path):
    """Each state's per-device currents by part, in A, beside the state table."""
    extrapolated = "yes" if outcome.extrapolated else "no"

    def write(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["state", "when", "extrapolated", "device", "flavour", "w_um", "l_um"]
                            + [f"{part}_A" for part in PARTS])
            for row in outcome.rows:
                for part in row.devices:
                    writer.writerow([row.state, row.when, extrapolated, part["device"], part["flavour"],
                                     f"{part['w_um']:g}", f"{part['l_um']:g}"]
                                    + [f"{part[name]:.6e}" for name in PARTS])

    return write_atomically(path, write)


def write_csv(outcome, path):
    header = ["state", "when", "extrapolated", "estimate_VPWR_W", "estimate_VPB_W", "estimate_total_W",
              "leak_VPWR_W", "leak_VPB_W", "leak_total_W"]
    header += [f"{supply}_{part}_W" for supply in ("VPWR", "VPB") for part in PARTS]
    header += ["playback_VPWR_W", "playback_VPB_W", "newton_steps", "cpu_s", "leak_op_cpu_s"]
    extrapolated = "yes" if outcome.extrapolated else "no"

    def write(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            for row in outcome.rows:
                writer.writerow([row.state, row.when, extrapolated, f"{row.power['VPWR']:.6e}",
                                 f"{row.power['VPB']:.6e}", f"{row.total:.6e}", f"{row.measured['VPWR']:.6e}",
                                 f"{row.measured['VPB']:.6e}", f"{row.measured['total']:.6e}"]
                                + [f"{row.shares[supply][part]:.6e}" for supply in ("VPWR", "VPB") for part in PARTS]
                                + [f"{row.playback.get('VPWR', math.nan):.6e}",
                                   f"{row.playback.get('VPB', math.nan):.6e}", row.iterations, f"{row.seconds:.4f}",
                                   f"{row.op_seconds:.6f}"])

    return write_atomically(path, write)


# report

def report(outcomes, folder, label):
    """build/report/estimate.rst and estimate_errors.png: worst errors, part shares and time per state."""
    from .report import corner_label, note, rst_table
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = ("cell", "corner", "states", "total worst (%)", "VPWR worst (%)", "VPB worst (%)", "over bound",
              "channel (%)", "GIDL and GISL (%)", "junction (%)", "gate", "GIDL vs settle (%)",
              "junction vs settle (%)", "playback worst (%)", "estimator CPU per state (ms)",
              "ngspice op CPU per state (ms)")
    lines, errors = [], {"total": [], "VPWR": [], "VPB": []}
    for outcome in outcomes:
        name = outcome.cell.split("__")[-1]
        corner = corner_label(outcome.corner, outcome.extrapolated)
        if not outcome.rows:
            lines.append([name, corner, "0", "-", "-", "-", "left out"] + ["-"] * 10)
            continue
        worst = {key: 0.0 for key in errors}
        for row in outcome.rows:
            for key, (estimate_, measured, share) in row.errors().items():
                percent = 100 * (estimate_ - measured) / measured if measured else math.inf
                errors[key].append(percent)
                worst[key] = max(worst[key], abs(percent))
        total = sum(row.total for row in outcome.rows)
        part = {key: sum(sum(row.shares[supply][name_] for supply in ("VPWR", "VPB") for name_ in names)
                         for row in outcome.rows) / total * 100
                for key, names in (("channel", ("channel",)), ("gidl", ("gidl", "gisl")), ("junction", ("junction",)))}
        settle = {}
        for key, names in (("gidl", ("gidl", "gisl")), ("junction", ("junction",))):
            found = [(sum(row.shares[supply][n] for supply in ("VPWR", "VPB") for n in names), row.parts_measured[key])
                     for row in outcome.rows if key in row.parts_measured]
            settle[key] = (f"{max(abs(100 * (a - b) / b) for a, b in found if b > 0):.2f}"
                           if any(b > 0 for a, b in found) else "-")
        cpu = 1000 * sum(row.seconds for row in outcome.rows) / len(outcome.rows)
        spent = [row.op_seconds for row in outcome.rows if math.isfinite(row.op_seconds)]
        op = f"{1000 * sum(spent) / len(spent):.1f}" if len(spent) == len(outcome.rows) else "not timed"
        played = 100 * outcome.worst_playback()[4] * PLAYBACK_BOUND
        lines.append([name, corner, str(len(outcome.rows)), f"{worst['total']:.2f}", f"{worst['VPWR']:.2f}",
                      f"{worst['VPB']:.2f}", f"{outcome.worst()[4]:.3f}", f"{part['channel']:.1f}",
                      f"{part['gidl']:.1f}", f"{part['junction']:.1f}", "0", settle["gidl"], settle["junction"],
                      f"{played:.4f}", f"{cpu:.0f}", op])
    preamble = (f".. Written by gileak estimate ({label}).\n\nPer cell and corner: the worst error of the estimate "
                f"against the leak stage's operating point over the states, on the total and on each supply, in % "
                f"and as the largest share of the bound (5 % or 1 pW, whichever is larger); the share of each part in "
                f"the summed total; the largest difference of the GIDL and junction parts from the sums of the "
                f"settle's own per-device currents (igidl, igisl, ibd, ibs); the largest difference from the "
                f"ngspice playback of the same fitted devices (bound 1 %); and the CPU time per state of the estimator "
                f"and of the leak stage's ngspice operating point (the op alone, its share of the deck's states, "
                f"without the model load, from the timing file beside the leak table; 'not timed' where a state has "
                f"no time there). The gate part is zero: {GATE_REASON}. Left out: a geometry of the cell misses the "
                f"fit's gate at that corner or has no verdict there.\n")
    text = "\n".join([preamble, rst_table(header, lines), ""] + note(outcome.extrapolated for outcome in outcomes))
    write_atomically(folder / "estimate.rst", lambda temporary: temporary.write_text(text))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, panels = pyplot.subplots(1, 3, figsize=(12, 3.6))
    for panel, (key, values) in zip(panels, errors.items()):
        values = numpy.clip([v for v in values if math.isfinite(v)], -10, 10)
        panel.hist(values, bins=numpy.linspace(-10, 10, 81), color="tab:blue")
        panel.axvline(-5, color="black", linewidth=0.8)
        panel.axvline(5, color="black", linewidth=0.8)
        panel.set_title(f"{key}, {len(values)} states")
        panel.set_xlabel("estimate - leak stage (%), clipped at 10")
    panels[0].set_ylabel("states")
    figure.suptitle(f"Stack estimator against the leak stage ({label})")
    figure.tight_layout()
    figure.savefig(folder / "estimate_errors.png", dpi=100)
    pyplot.close(figure)
    return folder / "estimate.rst", folder / "estimate_errors.png"


# pending list

PENDING_PREFIX = "own:estimate:"


def pending_key(cell, corner):
    return f"{PENDING_PREFIX}{cell}:{corner}"


def missed(outcomes):
    rows = {}
    for outcome in outcomes:
        if outcome.passed:
            continue
        if outcome.skipped:
            reason = f"not estimated: {'; '.join(outcome.skipped)}"
        else:
            parts = []
            name, when, estimate_, measured, share = outcome.worst()
            if share > 1:
                parts.append(f"estimate misses: {name} of {when} {estimate_ * 1e12:.4g} pW against the leak "
                             f"stage's {measured * 1e12:.4g} pW, {share:.3g} times its bound (5 % or 1 pW)")
            name, when, estimate_, reference, share = outcome.worst_playback()
            if share > 1:
                parts.append(f"playback differs: {name} of {when} {estimate_ * 1e12:.4g} pW against ngspice's "
                             f"{reference * 1e12:.4g} pW with the fitted devices, {100 * share * PLAYBACK_BOUND:.3g} %")
            reason = "; ".join(parts)
        rows[pending_key(outcome.cell, outcome.corner)] = reason
    return rows


def check_pending(outcomes, rows):
    """Every cell and corner that misses or is left out needs its own:estimate row; a row of this run's
    cells and corners that passes must go."""
    run = {pending_key(outcome.cell, outcome.corner) for outcome in outcomes}
    return pending.disagreements(rows, PENDING_PREFIX, missed(outcomes), run.__contains__, stale="passes")


def play(kit, cells, outcomes, models, build):
    """Solves each estimated cell and corner in ngspice with the fitted devices; fills each row's playback."""
    by_name = {cell.name: cell for cell in cells}
    played = [outcome for outcome in outcomes if outcome.rows]
    jobs = []
    for outcome in played:
        cell = by_name[outcome.cell]
        corner = kit.corner(outcome.corner)
        states = {state.key: state for state in cell.states()}
        chosen = [states[row.state] for row in outcome.rows]
        text = playback.deck(models, devices(kit.subckt(cell.name)), cell, chosen, corner, corner.voltage,
                             [row.voltages for row in outcome.rows])
        jobs.append(spice.Job(f"{cell.name}.playback.{corner.name}", text, ["op"]))
    results = spice.run_jobs(jobs, kit, Path(build) / "run")
    for outcome, result in zip(played, results):
        vectors = result.plots[0]
        seconds = result.seconds or [math.nan]
        for k, row in enumerate(outcome.rows):
            row.playback = playback.supplies(vectors, k, kit.corner(outcome.corner).voltage)
            row.playback_seconds = seconds[0] / len(outcome.rows)


def confirm(kit, models, build, cell_dir=cells_module.CELL_DIR):
    """Refuses a fit record that was made from another device table than the present one, by its sweep
    job or by its contents; the table itself must be the one today's sweep would make."""
    from .devices import DeviceError, sweep
    from .devices.table import digest
    for flavour, model in models.items():
        try:
            table = sweep.confirm(kit, flavour, build, cell_dir)
        except DeviceError as problem:
            raise EstimateError(f"the fit record of {flavour} cannot be confirmed: {problem}") from None
        if not model.job_key or model.job_key != table.job_key:
            raise EstimateError(f"fit record {model.path} was made from another device table of {flavour} than "
                                f"the present one: run gileak fit --flavour {flavour} again")
        if not model.digest or model.digest != digest(table):
            raise EstimateError(f"fit record {model.path} was fitted to other contents of the {flavour} device "
                                f"table than the present ones: run gileak fit --flavour {flavour} again")
        del table


def run(kit, cells, corners, build, cell_dir=cells_module.CELL_DIR, fits=None):
    """Estimates every cell at every corner and plays each back; returns (outcomes, problems).

    Nothing is written here (see write()). A cell that the fit records cannot serve at all is left out
    and named in problems, and the rest go on. The device tables and fit records are read from the
    build folder `fits`, the build folder itself unless given."""
    build = Path(build)
    fitted = Path(fits) if fits is not None else build
    transistors = {cell.name: devices(kit.subckt(cell.name)) for cell in cells}
    flavours = sorted({device.flavour for found in transistors.values() for device in found})
    models, problems = {}, []
    for flavour in flavours:
        try:
            models[flavour] = read_model(kit, flavour, fitted / "fit")
        except EstimateError as problem:
            if not (fitted / "fit" / f"{flavour}.json").exists():
                continue
            raise problem from None
    confirm(kit, models, fitted, cell_dir)
    for cell in cells:
        for corner in corners:
            leak.confirm(kit, cell, build, corner.name)

    outcomes, chosen = [], []
    for cell in cells:
        reasons = not_estimable(models, transistors[cell.name])
        if reasons:
            problems.append(f"{cell.name} cannot be estimated: {'; '.join(reasons)}")
            continue
        chosen.append(cell)
        for corner in corners:
            outcomes.append(estimate_cell(kit, cell, corner, models, build))
    play(kit, chosen, outcomes, models, build)
    for outcome in outcomes:
        state = "left out" if outcome.skipped else ("passed" if outcome.passed else "missed")
        worst = outcome.worst()
        if worst:
            played = outcome.worst_playback()
            detail = (f"worst {worst[0]} {worst[4]:.3g} times its bound at {worst[1]}, playback within "
                      f"{100 * played[4] * PLAYBACK_BOUND:.3g} %")
        else:
            detail = f"not estimated: {'; '.join(outcome.skipped)}"
        cpu = sum(row.seconds for row in outcome.rows)
        print(f"estimate: {outcome.cell} at {outcome.corner} {state}, {len(outcome.rows)} states, {detail}, "
              f"{cpu:.2f} CPU-s", flush=True)
    return outcomes, problems


def write(outcomes, build):
    """The state and device tables of every estimated cell and corner."""
    written = []
    for outcome in outcomes:
        if outcome.rows:
            folder = Path(build) / "estimate" / outcome.corner
            written.append(write_csv(outcome, folder / f"{outcome.cell}.csv"))
            written.append(write_devices_csv(outcome, folder / f"{outcome.cell}.devices.csv"))
    return written


# test records

def trim(source, target, flavours):
    """Copies the parts of fit records that the estimator reads, for the tests' committed inputs."""
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour in flavours:
        record = json.loads((Path(source) / f"{flavour}.json").read_text())
        kept = {key: record[key] for key in ("flavour", "model", "ngspice", "job_key", "table_sha256", "form",
                                             "additions", "fit_temperatures_c")}
        kept["note"] = (f"Written by python -m gileak.estimate trim from {source}/{flavour}.json: the parts the "
                        f"estimator reads, a test input, not a result")
        kept["geometries"] = [{key: item[key] for key in ("w_um", "l_um", "parameters", "weff_m", "leff_m", "cell")}
                              for item in record["geometries"]]
        kept["gidl"] = {"absent": record["gidl"]["absent"],
                        "laws": [{key: value for key, value in law.items() if key not in ("evaluations",
                                                                                          "worst_over_bound")}
                                 for law in record["gidl"]["laws"]]}
        kept["gate"] = [{key: verdict[key] for key in ("w_um", "l_um", "temperature_c", "part", "passed",
                                                       "worst_over_bound")} for verdict in record["gate"]]
        kept["stability"] = {key: record["stability"][key] for key in ("seeds", "passed")}
        path = target / f"{flavour}.json"
        write_atomically(path, lambda temporary: temporary.write_text(json.dumps(kept, indent=1) + "\n"))
        written.append(path)
    return written


if __name__ == "__main__":
    import sys
    if len(sys.argv) < 5 or sys.argv[1] != "trim":
        print("usage: python -m gileak.estimate trim SOURCE_FOLDER TARGET_FOLDER FLAVOUR...", file=sys.stderr)
        sys.exit(2)
    for written in trim(sys.argv[2], sys.argv[3], sys.argv[4:]):
        print(written)
