"""Threshold-voltage sigma of each flavour, inferred from the spread of its subthreshold channel current."""

import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import cells, pending, spice
from ..files import write_atomically
from ..report import rst_table
from . import DeviceError, geometry, model_name, thesis

INSTANCES = 400
VDS = (0.05, 1.8)
GATE = (-1.0, 1.0, 0.02)        # start, stop, step of the gate sweep, magnitudes in V
FLOOR = 1e-16                   # A, the sweep's accuracy level

# The constant current of the subthreshold mismatch thesis (Section 2.2), per unit W/L. In sky130 it
# lies above the subthreshold stretch, so it only caps the read window, a decade below it.
THRESHOLD_CURRENT = 1e-7        # A

# The read window keeps the slope factor within this share of its least value.
SWING_SPAN = 0.02
MINIMUM_POINTS = 3

STANDARD_ERRORS = 3
METHOD_ALLOWANCE = 0.02
RESAMPLES = 200
RESAMPLE_SEED = 4242

# chance of a false alarm over all pairs of a flavour's geometries in the draw correlation check
CORRELATION_ALARM = 0.0027

SEED_TABLE = Path(__file__).with_name("sigma_seeds.toml")
SEED_LIMIT = 2 ** 31 - 1

PENDING_PREFIX = "own:sigma:"

_DRAW = re.compile(r"agauss\(\s*0(?:\.0*)?\s*,\s*1(?:\.0*)?\s*,\s*1(?:\.0*)?\s*\)", re.I)
_RANDOM = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.I)
_ASSIGNED = re.compile(r"(\w+)(\s*=\s*)\{([^{}]*)\}")
_GEOMETRY_KEY = re.compile(r"W(\d+(?:\.\d+)?)_L(\d+(?:\.\d+)?)")


def card_bound(count=INSTANCES):
    """Three standard errors of a sample sigma, as a share of it."""
    return STANDARD_ERRORS / math.sqrt(2 * (count - 1))


def geometry_key(w, l):
    return f"W{w:g}_L{l:g}"


def parse_geometry(text):
    """FLAVOUR:W0.42_L0.15 into (flavour, w, l)."""
    flavour, _, key = text.partition(":")
    found = _GEOMETRY_KEY.fullmatch(key)
    if not flavour or not found:
        raise DeviceError(f"'{text}' names no geometry: write FLAVOUR:W0.42_L0.15, W and L in um")
    model_name(flavour)
    return flavour, float(found.group(1)), float(found.group(2))


# seed table

def new_seed(flavour, w, l):
    """A seed fixed by the flavour and geometry alone, so that each geometry draws its own sample."""
    digest = hashlib.sha256(f"{flavour} {geometry_key(w, l)}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % (SEED_LIMIT - 1) + 1


def read_seeds(path=SEED_TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DeviceError(f"seed table missing: {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: not a seed table ({error})") from None
    problems = []
    for flavour, entries in table.items():
        if not isinstance(entries, dict):
            problems.append(f"{flavour} is no table of geometries")
            continue
        for key, seed in entries.items():
            if not _GEOMETRY_KEY.fullmatch(key):
                problems.append(f"{flavour}.{key} names no geometry (W0.42_L0.15)")
            elif isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= SEED_LIMIT:
                problems.append(f"{flavour}.{key} = {seed!r} is no seed from 1 to {SEED_LIMIT}")
        seeds = list(entries.values())
        if len(set(map(repr, seeds))) != len(seeds):
            problems.append(f"{flavour} gives two geometries one seed, so they would share their draws")
    if problems:
        raise DeviceError(f"{path}: " + "; ".join(problems))
    return table


def seeds_for(table, plans, path=SEED_TABLE):
    """{(flavour, w, l): seed} of every planned geometry; a geometry without a seed stops the stage by name."""
    found, missing = {}, []
    for flavour, geometries in plans.items():
        for g in geometries:
            seed = table.get(flavour, {}).get(geometry_key(g.w, g.l))
            if seed is None:
                missing.append(f"{flavour} {geometry_key(g.w, g.l)}")
            else:
                found[(flavour, g.w, g.l)] = seed
    if missing:
        raise DeviceError(f"{path} has no seed for {', '.join(missing)}: add them with "
                          f"python -m gileak.devices.sigma seeds")
    return found


def seed_table_text(table):
    lines = ["# Written by python -m gileak.devices.sigma seeds. Each seed comes from SHA-256 of the flavour and",
             "# geometry, and an entry is never changed once written.", ""]
    for flavour in sorted(table):
        lines.append(f"[{flavour}]")
        ordered = sorted(table[flavour].items(), key=lambda item: tuple(map(float, _GEOMETRY_KEY.fullmatch(
            item[0]).groups()))[::-1])
        lines += [f"\"{key}\" = {seed}" for key, seed in ordered]
        lines.append("")
    return "\n".join(lines)


def add_seeds(table, plans):
    """The table with a new seed for every planned geometry it lacks; existing entries stay."""
    grown = {flavour: dict(entries) for flavour, entries in table.items()}
    for flavour, geometries in plans.items():
        for g in geometries:
            grown.setdefault(flavour, {}).setdefault(geometry_key(g.w, g.l), new_seed(flavour, g.w, g.l))
    return grown


# card copy

@dataclass(frozen=True)
class Card:
    """The flavour's subcircuit from the mismatch section, renamed, with each draw set by a parameter."""
    flavour: str
    name: str
    element: str
    draws: tuple
    text: str


def card_copy(lines, flavour):
    model = model_name(flavour)
    blocks, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == model:
            inside = True
            blocks.append([])
        if inside:
            blocks[-1].append(line)
            if keyword == ".ends":
                inside = False
    if len(blocks) != 1:
        raise DeviceError(f"the mismatch section holds {len(blocks)} subcircuits {model}, expected one")
    block = blocks[0]

    draws, text = [], []
    for line in block:
        def replace(found):
            name, body = found.group(1).lower(), found.group(3)
            if len(_DRAW.findall(body)) > 1:
                raise DeviceError(f"{model}: {found.group(1)} holds two draws in one expression")
            if _DRAW.search(body):
                if name not in draws:
                    draws.append(name)
                body = _DRAW.sub(f"gileak_draw_{name}", body)
            return f"{found.group(1)}{found.group(2)}{{{body}}}"

        copied = _ASSIGNED.sub(replace, line)
        left = _RANDOM.search(copied)
        if left:
            raise DeviceError(f"{model}: a draw the sigma stage cannot set ({left.group(0)}...) in '{line[:120]}'")
        text.append(copied)
    if not draws:
        raise DeviceError(f"{model} draws no mismatch in the mismatch section")

    elements = [line.split()[0] for line in block[1:] if line.split()[0][0].lower() == "m"]
    if len(elements) != 1:
        raise DeviceError(f"{model}: expected one transistor in its subcircuit, found {len(elements)}")
    name = f"gileak_card_{flavour}"
    words = text[0].split()
    words[1] = name
    text[0] = " ".join(words + [f"gileak_draw_{draw}=0" for draw in draws])
    return Card(flavour, name, elements[0].lower(), tuple(draws), "\n".join(text))


def card_instances(card):
    """(label, {draw: value}) of the nominal copy and of each draw at plus and minus one."""
    listed = [("nominal", {})]
    for draw in card.draws:
        listed += [(f"{draw}+", {draw: 1}), (f"{draw}-", {draw: -1})]
    return listed


# deck

def _volts(value):
    return f"{value + 0.0:.9g}"


def vector(instance, element):
    return f"@m.{instance}.{element}[id]"


def deck(kit, record, card, w, l, seed, count=INSTANCES, section=None, temperature=-40.0):
    """The deck of one geometry and the vectors of its instances and of the card copies."""
    element = f"m{record.model}"
    body, instances = [], []
    for k in range(count):
        body += [f"x{k} d{k} g 0 0 {record.model} w={w:.9g} l={l:.9g}", f"vd{k} d d{k} 0"]
        instances.append(vector(f"x{k}", element))
    copies = {}
    for j, (label, values) in enumerate(card_instances(card)):
        settings = " ".join(f"gileak_draw_{draw}={value}" for draw, value in values.items())
        body += [f"xc{j} dc{j} g 0 0 {card.name} w={w:.9g} l={l:.9g} {settings}".rstrip(), f"vdc{j} d dc{j} 0"]
        copies[label] = vector(f"xc{j}", card.element)
    names = instances + list(copies.values())
    saves = [".save " + " ".join(names[k:k + 20]) for k in range(0, len(names), 20)]
    text = spice.render("sigma.sp", count=count, model=record.model, models=kit.models,
                        section=section or kit.mismatch_section, seed=seed, options=spice.options_line(),
                        temperature=f"{temperature:g}", gate="0", drain=_volts(record.polarity * VDS[0]),
                        card=card.text, body="\n".join(body), saves="\n".join(saves))
    return text, instances, copies


def gate_values():
    from .sweep import grid
    return grid(*GATE)


def temperatures(kit):
    return sorted(corner.temperature for corner in kit.corners())


def commands(record, kit):
    """The commands of one load and the (temperature, Vds) of each dc sweep."""
    t = record.polarity
    start, stop, step = GATE
    listed, places = [], []
    for temperature in temperatures(kit):
        listed.append(f"option temp={temperature:g}")
        for vds in VDS:
            listed.append(f"alter vds dc={_volts(t * vds)}")
            listed.append(f"dc vgs {_volts(t * start)} {_volts(t * stop)} {_volts(t * step)}")
            places.append((temperature, vds))
    return listed, places


def job(kit, record, card, w, l, seed, count=INSTANCES, section=None):
    first = temperatures(kit)[0]
    text, instances, copies = deck(kit, record, card, w, l, seed, count, section, first)
    listed, places = commands(record, kit)
    return spice.Job(f"sigma.{record.name}.{geometry_key(w, l)}", text, listed), instances, copies, places


# curves from a result

@dataclass
class Curves:
    temperature: float
    vds: float
    vgs: numpy.ndarray          # gate magnitudes, V
    currents: numpy.ndarray     # channel current magnitudes of the instances, A, (instance, gate)
    card: dict                  # label: channel current magnitudes of a card copy, A


def _vector(plot, name, length, where):
    data = plot.get(name.lower())
    if data is None:
        raise DeviceError(f"{where}: ngspice gave no vector {name}")
    data = numpy.asarray(data, dtype=float)
    if data.shape != (length,):
        raise DeviceError(f"{where}: {name} has {data.size} points, expected {length}")
    return data


def assemble(record, plots, instances, copies, places, label):
    """The curves of each temperature and Vds; a missing, short or wrongly signed vector stops the geometry."""
    if len(plots) != len(places):
        raise DeviceError(f"{label}: {len(plots)} sweeps came back, expected {len(places)}")
    gates = gate_values()
    t = record.polarity
    found = []
    for plot, (temperature, vds) in zip(plots, places):
        where = f"{label} at {temperature:g} C, Vds {vds:g} V"
        swept = plot.get("v-sweep")
        if swept is None or len(swept) != len(gates) or not numpy.allclose(t * numpy.asarray(swept), gates,
                                                                         rtol=0, atol=1e-9):
            raise DeviceError(f"{where}: the gate sweep does not match the axis")
        # BSIM4's id runs from drain to source in the device's own sense, positive for either polarity
        currents = numpy.array([_vector(plot, name, len(gates), where) for name in instances])
        card = {name: _vector(plot, vector_name, len(gates), where) for name, vector_name in copies.items()}
        for what, values in [("instance", currents)] + [(f"card copy {name}", values) for name, values in card.items()]:
            bad = numpy.argwhere(~(values > 0))
            if bad.size:
                spot = bad[0]
                where_in = f"{what} {spot[0]}" if values.ndim == 2 else what
                raise DeviceError(f"{where}: the channel current of {where_in} is not positive at Vgs "
                                  f"{gates[spot[-1]]:g} V, so its log is undefined")
        found.append(Curves(temperature, vds, gates, currents, card))
    return found


# the read window

def slope_factor(vgs, log_current, temperature):
    """n of a curve from its slope, d ln id / d Vgs = 1 / (n Vt)."""
    slope = numpy.gradient(log_current, vgs)
    return slope, 1.0 / (slope * thermal(temperature))


def thermal(temperature):
    return float(thesis.thermal_voltage(thesis.kelvin(temperature)))


def read_window(vgs, median, least, threshold, temperature):
    """(first, last) gate index of the read window, both included.

    A point qualifies where the median current is a decade or more below the threshold current, every
    instance lies above the floor and the curve rises."""
    slope, n = slope_factor(vgs, median, temperature)
    qualifies = (numpy.exp(median) <= threshold / 10) & (least >= FLOOR) & (slope > 0)
    if not qualifies.any():
        raise DeviceError("no gate voltage lies a decade below the threshold current with every instance "
                          f"above {FLOOR:g} A")
    return swing_window(n, qualifies)


def swing_window(n, qualifies):
    """The run of qualifying points about the least slope factor where n stays within SWING_SPAN of it."""
    candidates = numpy.flatnonzero(qualifies)
    centre = candidates[numpy.argmin(n[candidates])]
    inside = qualifies & (n <= n[centre] * (1 + SWING_SPAN))
    first = last = centre
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(n) - 1 and inside[last + 1]:
        last += 1
    if last - first + 1 < MINIMUM_POINTS:
        raise DeviceError(f"the read window holds {last - first + 1} gate points, fewer than {MINIMUM_POINTS}")
    return int(first), int(last)


# the two forms and the two references

def log_form(log_currents, vgs, first, last):
    """Pointwise sigma(Vth) = sigma(ln id) / (d ln median / d Vgs) over the window, and sigma(ln id)."""
    median = numpy.median(log_currents, axis=0)
    slope = numpy.gradient(median, vgs)
    spread = log_currents[:, first:last + 1].std(axis=0, ddof=1)
    return spread / slope[first:last + 1], spread


def first_order_form(currents, vgs, first, last):
    """Eq. 28 of the subthreshold mismatch thesis, n Vt sigma(Id) / Id, pointwise over the window."""
    median = numpy.median(numpy.log(currents), axis=0)
    slope = numpy.gradient(median, vgs)
    window = currents[:, first:last + 1]
    return window.std(axis=0, ddof=1) / window.mean(axis=0) / slope[first:last + 1]


def constant_current_thresholds(log_currents, vgs, level):
    """Each instance's gate voltage at the current exp(level), by linear interpolation of ln id."""
    rising = numpy.diff(log_currents, axis=1) > 0
    if not rising.all():
        k = int(numpy.argwhere(~rising)[0][0])
        raise DeviceError(f"instance {k}: its channel current does not rise over the whole gate sweep")
    below, above = log_currents[:, 0] >= level, log_currents[:, -1] < level
    if below.any() or above.any():
        k = int(numpy.flatnonzero(below | above)[0])
        raise DeviceError(f"instance {k}: its curve does not cross the constant current {math.exp(level):.3g} A "
                          f"inside the gate sweep")
    thresholds = numpy.empty(len(log_currents))
    for k, curve in enumerate(log_currents):
        thresholds[k] = numpy.interp(level, curve, vgs)
    return thresholds


def card_parts(card, vgs, first, last):
    """{draw: threshold shift of one card sigma, V} pointwise over the window, from the copies at +-1."""
    nominal = numpy.log(card["nominal"])
    slope = numpy.gradient(nominal, vgs)[first:last + 1]
    parts = {}
    for label in card:
        if label.endswith("+"):
            draw = label[:-1]
            if f"{draw}-" not in card:
                raise DeviceError(f"card copy {draw}- is missing")
            shift = (numpy.log(card[label]) - numpy.log(card[f"{draw}-"]))[first:last + 1] / 2
            parts[draw] = numpy.abs(shift / slope)
    if not parts:
        raise DeviceError("no card copy with a draw came back")
    return parts


def resampled_ratio(log_currents, vgs, first, last, thresholds, resamples=RESAMPLES, seed=RESAMPLE_SEED):
    """Bootstrap standard error of sigma(Vth) of the log form over sigma of the constant-current thresholds,
    both taken on the same resampled instances."""
    generator = numpy.random.default_rng(seed)
    count = len(log_currents)
    low, high = max(first - 1, 0), min(last + 2, log_currents.shape[1])
    near = log_currents[:, low:high]
    ratios = numpy.empty(resamples)
    for b in range(resamples):
        chosen = generator.integers(0, count, count)
        pointwise, _ = log_form(near[chosen], vgs[low:high], first - low, last - low)
        ratios[b] = numpy.median(pointwise) / thresholds[chosen].std(ddof=1)
    return float(ratios.std(ddof=1))


@dataclass
class SetResult:
    temperature: float
    vds: float
    window: tuple                 # first and last gate voltage, V
    points: int
    n_least: float
    n_most: float
    threshold_current: float      # A
    middle: int                   # gate index of the constant current
    constant_current: float       # A
    sigma_ln: float               # median over the window
    sigma_vth: float              # V, the log form, median over the window
    sigma_vth_span: tuple         # V, least and most over the window
    first_order: float            # V, eq. 28, median over the window
    card: float                   # V
    card_parts: dict              # V
    constant_current_sigma: float  # V
    paired_se: float
    card_bound: float
    paired_bound: float
    rows: list = field(default_factory=list, repr=False)

    @property
    def card_ratio(self):
        return self.sigma_vth / self.card

    @property
    def paired_ratio(self):
        return self.sigma_vth / self.constant_current_sigma

    @property
    def card_pass(self):
        return abs(self.card_ratio - 1) <= self.card_bound

    @property
    def paired_pass(self):
        return abs(self.paired_ratio - 1) <= self.paired_bound


def analyse(curves, w, l, resamples=RESAMPLES):
    """The inferred sigma and both references of one temperature and Vds."""
    vgs = curves.vgs
    logs = numpy.log(curves.currents)
    median = numpy.median(logs, axis=0)
    threshold = THRESHOLD_CURRENT * w / l
    first, last = read_window(vgs, median, curves.currents.min(axis=0), threshold, curves.temperature)
    _, n = slope_factor(vgs, median, curves.temperature)
    pointwise, spread = log_form(logs, vgs, first, last)
    first_order = first_order_form(curves.currents, vgs, first, last)
    parts = card_parts(curves.card, vgs, first, last)
    card = numpy.sqrt(sum(part ** 2 for part in parts.values()))

    # the constant current sits at the middle of the window, so both methods read the same stretch
    middle = (first + last) // 2
    level = median[middle]
    thresholds = constant_current_thresholds(logs, vgs, level)
    se = resampled_ratio(logs, vgs, first, last, thresholds, resamples)
    rows = [{"vgs": vgs[k], "median_id": math.exp(median[k]), "n": n[k], "sigma_ln_id": spread[k - first],
             "sigma_vth_mv": 1e3 * pointwise[k - first], "first_order_mv": 1e3 * first_order[k - first],
             "card_mv": 1e3 * card[k - first]} for k in range(first, last + 1)]
    return SetResult(
        temperature=curves.temperature, vds=curves.vds, window=(float(vgs[first]), float(vgs[last])),
        points=last - first + 1, n_least=float(n[first:last + 1].min()), n_most=float(n[first:last + 1].max()),
        threshold_current=threshold, middle=middle, constant_current=math.exp(level), sigma_ln=float(numpy.median(spread)),
        sigma_vth=float(numpy.median(pointwise)),
        sigma_vth_span=(float(pointwise.min()), float(pointwise.max())),
        first_order=float(numpy.median(first_order)), card=float(numpy.median(card)),
        card_parts={draw: float(numpy.median(part)) for draw, part in parts.items()},
        constant_current_sigma=float(thresholds.std(ddof=1)), paired_se=se,
        card_bound=card_bound(len(logs)), paired_bound=STANDARD_ERRORS * se + METHOD_ALLOWANCE, rows=rows)


# one geometry

HEADLINE = (25.0, 0.05)


@dataclass
class GeometryResult:
    flavour: str
    w: float
    l: float
    cell: bool
    seed: int
    instances: int
    sets: list
    middle: dict = field(default_factory=dict, repr=False)   # (temperature, vds): ln id at the window middle

    @property
    def passed(self):
        return all(s.card_pass and s.paired_pass for s in self.sets)

    def headline(self):
        for s in self.sets:
            if (s.temperature, s.vds) == HEADLINE:
                return s
        raise DeviceError(f"{self.flavour} {geometry_key(self.w, self.l)}: no set at 25 C and Vds 0.05 V")


def analyse_geometry(flavour, g, seed, curves, resamples=RESAMPLES):
    sets, middle = [], {}
    for one in curves:
        where = f"{flavour} {geometry_key(g.w, g.l)} at {one.temperature:g} C, Vds {one.vds:g} V"
        try:
            found = analyse(one, g.w, g.l, resamples)
        except DeviceError as error:
            raise DeviceError(f"{where}: {error}") from None
        sets.append(found)
        middle[(one.temperature, one.vds)] = (float(one.vgs[found.middle]), numpy.log(one.currents[:, found.middle]))
    return GeometryResult(flavour, g.w, g.l, g.cell, seed, len(curves[0].currents), sets, middle)


def _ratio(ratio, bound):
    # a ratio just past its bound would read as the bound itself in four decimals
    return f"{ratio:.4f}" if abs(abs(ratio - 1) - bound) >= 5e-4 else f"{ratio:.6f}"


def worst(sets, reference):
    """The set that misses its bound by the largest share of it, for 'card' or 'paired'."""
    def share(s):
        ratio, bound = (s.card_ratio, s.card_bound) if reference == "card" else (s.paired_ratio, s.paired_bound)
        return abs(ratio - 1) / bound
    return max(sets, key=share)


def miss_reason(result):
    parts = []
    failed_card = [s for s in result.sets if not s.card_pass]
    if failed_card:
        s = worst(failed_card, "card")
        parts.append(f"card reference missed in {len(failed_card)} of {len(result.sets)} sets, worst at "
                     f"{s.temperature:g} C, Vds {s.vds:g} V: inferred {1e3 * s.sigma_vth:.2f} mV against the "
                     f"card's {1e3 * s.card:.2f} mV, ratio {_ratio(s.card_ratio, s.card_bound)} outside 1 +- "
                     f"{s.card_bound:.4f}")
    failed_paired = [s for s in result.sets if not s.paired_pass]
    if failed_paired:
        s = worst(failed_paired, "paired")
        parts.append(f"paired reference missed in {len(failed_paired)} of {len(result.sets)} sets, worst at "
                     f"{s.temperature:g} C, Vds {s.vds:g} V: inferred {1e3 * s.sigma_vth:.2f} mV against "
                     f"{1e3 * s.constant_current_sigma:.2f} mV by the constant-current method, ratio "
                     f"{_ratio(s.paired_ratio, s.paired_bound)} outside 1 +- {s.paired_bound:.4f}")
    return "left out of the sigma results: " + "; ".join(parts)


def pending_key(flavour, w, l):
    return f"{PENDING_PREFIX}{flavour}:{geometry_key(w, l)}"


# draws of two geometries

def correlation_bound(count, pairs):
    """|r| two independent samples of `count` exceed with chance CORRELATION_ALARM over `pairs` pairs."""
    from scipy.stats import norm
    z = norm.isf(CORRELATION_ALARM / (2 * max(pairs, 1)))
    return float(z / math.sqrt(count - 3))


def correlation_check(samples):
    """The largest |r| between the instances of two geometries, and each pair past the bound.

    samples maps a geometry label to ln id of its instances at one bias; with a seed shared between
    geometries every instance repeats its draw and r is 1."""
    labels = list(samples)
    pairs = [(a, b) for i, a in enumerate(labels) for b in labels[i + 1:]]
    if not pairs:
        return {"pairs": 0, "largest": None, "bound": None, "problems": []}
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1:
        raise DeviceError("the geometries' samples differ in size, so their draws cannot be paired")
    count = counts.pop()
    bound = correlation_bound(count, len(pairs))
    largest, problems = 0.0, []
    for a, b in pairs:
        r = float(numpy.corrcoef(samples[a], samples[b])[0, 1])
        if not math.isfinite(r):
            raise DeviceError(f"{a} and {b}: the correlation of their draws is undefined")
        largest = max(largest, abs(r))
        if abs(r) > bound:
            problems.append(f"{a} and {b} correlate at r = {r:.4f}, past {bound:.4f}")
    return {"pairs": len(pairs), "largest": largest, "bound": bound, "problems": problems}


# Pelgrom fit

def pelgrom(points):
    """A_VT in V um of sigma = A_VT / sqrt(W L) by least squares through the origin, and the rms share
    by which the points leave the line; points are (w, l, sigma)."""
    if not points:
        return {"a_vt": None, "scatter": None, "points": 0}
    x = numpy.array([1 / math.sqrt(w * l) for w, l, _ in points])
    y = numpy.array([sigma for _, _, sigma in points])
    a = float((x * y).sum() / (x * x).sum())
    scatter = float(numpy.sqrt(numpy.mean((y / (a * x) - 1) ** 2))) if len(points) > 1 else None
    return {"a_vt": a, "scatter": scatter, "points": len(points)}


# stage

@dataclass
class Outcome:
    flavour: str
    model: str
    section: str
    draws: tuple
    results: list
    correlation: dict
    misses: dict = field(default_factory=dict)

    def passed(self):
        return [result for result in self.results if result.passed]


def plans_for(kit, flavours, chosen, cell_dir):
    records = geometry.flavours(kit, flavours)
    plans = {flavour: geometry.plan(kit, records[flavour], cell_dir) for flavour in flavours}
    if chosen:
        picked = {}
        for flavour, w, l in chosen:
            if flavour not in plans:
                raise DeviceError(f"{flavour} {geometry_key(w, l)}: the flavour is not among those run "
                                  f"({', '.join(plans)})")
            found = [g for g in plans[flavour] if (g.w, g.l) == (w, l)]
            if not found:
                raise DeviceError(f"{flavour} {geometry_key(w, l)} is no geometry of the device sweep")
            picked.setdefault(flavour, []).append(found[0])
        plans = picked
    return records, plans


def run(kit, flavours, build, run_root, cell_dir=cells.CELL_DIR, chosen=None, seed_table=SEED_TABLE,
        count=INSTANCES, resamples=RESAMPLES):
    """Simulates, infers and gates every planned geometry and returns {flavour: Outcome}; nothing is written."""
    records, plans = plans_for(kit, flavours, chosen, cell_dir)
    seeds = seeds_for(read_seeds(seed_table), plans, seed_table)
    lines = geometry.library_lines(kit.models, kit.mismatch_section)
    cards = {flavour: card_copy(lines, flavour) for flavour in plans}

    jobs, places = [], []
    for flavour, geometries in plans.items():
        for g in geometries:
            made = job(kit, records[flavour], cards[flavour], g.w, g.l, seeds[(flavour, g.w, g.l)], count)
            jobs.append(made[0])
            places.append((flavour, g, made[1], made[2], made[3]))
    print(f"sigma: {len(jobs)} decks of {count} instances over {len(plans)} flavours", flush=True)
    results = spice.run_jobs(jobs, kit, Path(run_root) / "sigma", cache=Path(build) / "cache")

    outcomes = {}
    for result, (flavour, g, instances, copies, sets) in zip(results, places):
        label = f"{flavour} {geometry_key(g.w, g.l)}"
        curves = assemble(records[flavour], result.plots, instances, copies, sets, label)
        found = analyse_geometry(flavour, g, seeds[(flavour, g.w, g.l)], curves, resamples)
        if flavour not in outcomes:
            outcomes[flavour] = Outcome(flavour, records[flavour].model, kit.mismatch_section,
                                        cards[flavour].draws, [], {})
        outcomes[flavour].results.append(found)

    for outcome in outcomes.values():
        samples = {geometry_key(r.w, r.l): r.middle[HEADLINE][1] for r in outcome.results}
        outcome.correlation = correlation_check(samples)
        if outcome.correlation["problems"]:
            raise DeviceError(f"{outcome.flavour}: the draws of two geometries are not independent, so the "
                              f"seed table repeats a sample: " + "; ".join(outcome.correlation["problems"]))
        outcome.misses = {pending_key(r.flavour, r.w, r.l): miss_reason(r) for r in outcome.results
                          if not r.passed}
    return outcomes


def missed(outcomes):
    return {key: reason for outcome in outcomes.values() for key, reason in outcome.misses.items()}


def check_pending(outcomes, rows):
    """Problems between the misses and the pending list's own:sigma rows of the geometries run."""
    judged = {pending_key(r.flavour, r.w, r.l) for outcome in outcomes.values() for r in outcome.results}
    return pending.disagreements(rows, PENDING_PREFIX, missed(outcomes), lambda key: key in judged)


# records and reports

def _mv(volts):
    return None if volts is None else round(1e3 * volts, 4)


def set_record(s):
    return {
        "temperature_c": s.temperature, "vds": s.vds, "window_vgs": list(s.window), "points": s.points,
        "n_least": round(s.n_least, 5), "n_most": round(s.n_most, 5),
        "threshold_current_a": s.threshold_current, "constant_current_a": s.constant_current,
        "sigma_ln_id": round(s.sigma_ln, 5), "sigma_vth_mv": _mv(s.sigma_vth),
        "sigma_vth_span_mv": [_mv(v) for v in s.sigma_vth_span], "first_order_mv": _mv(s.first_order),
        "card_mv": _mv(s.card), "card_parts_mv": {draw: _mv(v) for draw, v in s.card_parts.items()},
        "card_ratio": round(s.card_ratio, 5), "card_bound": round(s.card_bound, 5), "card_pass": s.card_pass,
        "constant_current_mv": _mv(s.constant_current_sigma), "paired_ratio": round(s.paired_ratio, 5),
        "paired_se": s.paired_se, "paired_bound": round(s.paired_bound, 5), "paired_pass": s.paired_pass,
    }


def geometry_record(result):
    return {"w_um": result.w, "l_um": result.l, "cell": result.cell, "seed": result.seed,
            "instances": result.instances, "sigma_vth_mv": _mv(result.headline().sigma_vth),
            "sets": [set_record(s) for s in result.sets]}


def flavour_record(outcome, label):
    kept = outcome.passed()
    fit = pelgrom([(r.w, r.l, r.headline().sigma_vth) for r in kept])
    card = pelgrom([(r.w, r.l, r.headline().card) for r in kept])
    return {
        "flavour": outcome.flavour, "model": outcome.model, "section": outcome.section, "run": label,
        "ngspice": spice.ngspice_version(), "draws": list(outcome.draws),
        "gate_sweep_v": list(GATE), "vds_v": list(VDS), "floor_a": FLOOR,
        "threshold_current_per_square_a": THRESHOLD_CURRENT, "swing_span": SWING_SPAN,
        "resamples": RESAMPLES, "resample_seed": RESAMPLE_SEED, "method_allowance": METHOD_ALLOWANCE,
        "geometries": [geometry_record(r) for r in kept],
        "missed": [dict(geometry_record(r), reason=outcome.misses[pending_key(r.flavour, r.w, r.l)])
                   for r in outcome.results if not r.passed],
        "pelgrom": {"a_vt_mv_um": _mv(fit["a_vt"]), "scatter": fit["scatter"], "points": fit["points"],
                    "card_a_vt_mv_um": _mv(card["a_vt"]), "card_scatter": card["scatter"]},
        "correlation": {key: outcome.correlation[key] for key in ("pairs", "largest", "bound")},
    }


CSV_FIELDS = ("w_um", "l_um", "temperature_c", "vds", "vgs", "median_id", "n", "sigma_ln_id", "sigma_vth_mv",
              "first_order_mv", "card_mv")


def csv_text(outcome):
    from io import StringIO
    out = StringIO()
    writer = csv.DictWriter(out, fieldnames=CSV_FIELDS, lineterminator="\n")
    writer.writeheader()
    for result in outcome.passed():
        for s in result.sets:
            for row in s.rows:
                writer.writerow({"w_um": f"{result.w:g}", "l_um": f"{result.l:g}",
                                 "temperature_c": f"{s.temperature:g}", "vds": f"{s.vds:g}",
                                 **{key: f"{value:.6g}" for key, value in row.items()}})
    return out.getvalue()


def read_record(path):
    """A flavour's sigma record; a missing or garbled file stops the reader by name."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DeviceError(f"sigma record missing: {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: not a sigma record ({error})") from None
    if not isinstance(record, dict) or not all(key in record for key in ("flavour", "geometries", "missed")):
        raise DeviceError(f"{path}: not a sigma record (no flavour, geometries and missed)")
    return record


TABLE_NOTE = (
    "sigma(Vth) is the log form at 25 C and Vds 0.05 V, the median over the read window. The card "
    "reference is the rms sum of each draw's threshold shift, simulated on a copy of the card, and must "
    "agree within three standard errors of a sample sigma. The paired reference is the sigma of each "
    "instance's constant-current threshold, and must agree within three bootstrap standard errors of the "
    "paired ratio plus 2 %. Each reference is shown as its value in mV, the worst ratio over the eight "
    "temperature and Vds sets and that set's bound.")


def _worst_ratio(sets, reference):
    s = worst(sets, reference)
    if reference == "card":
        return f"{1e3 * s.card:.2f}", f"{s.card_ratio:.4f}", f"{s.card_bound:.4f}"
    return f"{1e3 * s.constant_current_sigma:.2f}", f"{s.paired_ratio:.4f}", f"{s.paired_bound:.4f}"


def report_rst(outcomes, build, label, count=INSTANCES):
    corners = sorted({s.temperature for o in outcomes.values() for r in o.results for s in r.sets})
    lines = [f".. Written by gileak sigma from {build}/ ({label}).", "", TABLE_NOTE, ""]
    for outcome in outcomes.values():
        title = f"{outcome.flavour}, draws {', '.join(outcome.draws)}"
        lines += [title, "-" * len(title), ""]
        header = ["W (um)", "L (um)", "cell", "seed", "sigma(Vth) mV", "card mV", "card ratio", "card bound",
                  "paired mV", "paired ratio", "paired bound"] + [f"sigma(ln id) {t:g} C" for t in corners]
        rows = []
        for r in outcome.results:
            head = r.headline()
            by_corner = {s.temperature: s.sigma_ln for s in r.sets if s.vds == HEADLINE[1]}
            rows.append([f"{r.w:g}", f"{r.l:g}", "yes" if r.cell else "no", str(r.seed),
                         f"{1e3 * head.sigma_vth:.2f}" + ("" if r.passed else " (missed)"),
                         *_worst_ratio(r.sets, "card"), *_worst_ratio(r.sets, "paired")]
                        + [f"{by_corner[t]:.3f}" if t in by_corner else "-" for t in corners])
        lines += [rst_table(header, rows), ""]

        header = ["W (um)", "L (um)", "T (C)", "Vds (V)", "window Vgs (V)", "n", "sigma(Vth) mV",
                  "eq. 28 mV", "card mV", "constant current mV"]
        rows = [[f"{r.w:g}", f"{r.l:g}", f"{s.temperature:g}", f"{s.vds:g}",
                 f"{s.window[0]:.2f} to {s.window[1]:.2f}", f"{s.n_least:.3f} to {s.n_most:.3f}",
                 f"{1e3 * s.sigma_vth:.2f}", f"{1e3 * s.first_order:.2f}", f"{1e3 * s.card:.2f}",
                 f"{1e3 * s.constant_current_sigma:.2f}"] for r in outcome.results for s in r.sets]
        lines += [rst_table(header, rows), ""]

        kept = outcome.passed()
        fit = pelgrom([(r.w, r.l, r.headline().sigma_vth) for r in kept])
        card = pelgrom([(r.w, r.l, r.headline().card) for r in kept])
        scatter = "-" if fit["scatter"] is None else f"{100 * fit['scatter']:.1f} %"
        card_scatter = "-" if card["scatter"] is None else f"{100 * card['scatter']:.1f} %"
        a_vt = "-" if fit["a_vt"] is None else f"{1e3 * fit['a_vt']:.3f}"
        card_a_vt = "-" if card["a_vt"] is None else f"{1e3 * card['a_vt']:.3f}"
        largest = outcome.correlation["largest"]
        largest = "-" if largest is None else f"{largest:.3f}"
        lines += [f"Pelgrom fit over {fit['points']} geometries: A_VT {a_vt} mV um, scatter {scatter}; "
                  f"the card references give {card_a_vt} mV um, scatter {card_scatter}. Draw correlation "
                  f"between geometries: largest |r| {largest} over {outcome.correlation['pairs']} pairs.", ""]
    misses = missed(outcomes)
    if misses:
        lines += ["Missed", "------", ""] + [f"* {key}: {reason}" for key, reason in misses.items()] + [""]
    return "\n".join(lines)


def histograms(outcomes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    shown = [r for o in outcomes.values() for r in o.results if r.cell and r.passed]
    if not shown:
        return None
    columns = min(4, len(shown))
    rows = math.ceil(len(shown) / columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=(3.6 * columns, 3.0 * rows), squeeze=False)
    for panel, r in zip(panels.flat, shown):
        vgs, values = r.middle[HEADLINE]
        mean, sigma = values.mean(), values.std(ddof=1)
        panel.hist(values, bins=30, density=True, color="tab:blue", alpha=0.7)
        grid = numpy.linspace(values.min(), values.max(), 200)
        panel.plot(grid, numpy.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
                   color="black", linewidth=0.8)
        panel.set_title(f"{r.flavour} W {r.w:g} L {r.l:g}\nVgs {vgs:.2f} V, sigma {sigma:.3f}", fontsize=8)
        panel.set_xlabel("ln id")
    for panel in list(panels.flat)[len(shown):]:
        panel.axis("off")
    figure.suptitle("ln id of the instances at 25 C, Vds 0.05 V, the middle of the read window")
    figure.tight_layout()
    return _save(figure, path, pyplot)


def pelgrom_plot(outcomes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    shown = [o for o in outcomes.values() if o.passed()]
    if not shown:
        return None
    figure, panels = pyplot.subplots(1, len(shown), figsize=(3.8 * len(shown), 3.4), squeeze=False)
    for panel, outcome in zip(panels[0], shown):
        kept = outcome.passed()
        x = numpy.array([1 / math.sqrt(r.w * r.l) for r in kept])
        y = numpy.array([1e3 * r.headline().sigma_vth for r in kept])
        error = y * card_bound(kept[0].instances) / STANDARD_ERRORS
        panel.errorbar(x, y, yerr=error, fmt="o", markersize=3, label="inferred")
        panel.plot(x, [1e3 * r.headline().card for r in kept], "x", color="tab:red", label="card")
        fit = pelgrom([(r.w, r.l, r.headline().sigma_vth) for r in kept])
        line = numpy.linspace(0, x.max() * 1.05, 20)
        panel.plot(line, 1e3 * fit["a_vt"] * line, color="black", linewidth=0.8,
                   label=f"A_VT {1e3 * fit['a_vt']:.2f} mV um")
        panel.set_title(outcome.flavour, fontsize=9)
        panel.set_xlabel("1 / sqrt(W L) (1/um)")
        panel.legend(fontsize=7)
    panels[0][0].set_ylabel("sigma(Vth) at 25 C (mV)")
    figure.tight_layout()
    return _save(figure, path, pyplot)


def _save(figure, path, pyplot):
    try:
        return write_atomically(path, lambda temporary: figure.savefig(temporary, dpi=100))
    finally:
        pyplot.close(figure)


def write(outcomes, build, label):
    """Every flavour's record and table, the report and its plots; returns the paths."""
    build = Path(build)
    texts = {}
    for outcome in outcomes.values():
        record = flavour_record(outcome, label)
        texts[build / "sigma" / f"{outcome.flavour}.json"] = json.dumps(record, indent=1) + "\n"
        texts[build / "sigma" / f"{outcome.flavour}.csv"] = csv_text(outcome)
    texts[build / "report" / "sigma.rst"] = report_rst(outcomes, build, label)
    paths = [write_atomically(path, lambda temporary, text=text: temporary.write_text(text))
             for path, text in texts.items()]
    for made in (histograms(outcomes, build / "report" / "sigma_histograms.png"),
                 pelgrom_plot(outcomes, build / "report" / "sigma_pelgrom.png")):
        if made is not None:
            paths.append(made)
    return paths


# the gate of make check

def gate(build):
    """Problems of the written sigma records: a missed geometry, or no record at all."""
    folder = Path(build) / "sigma"
    paths = sorted(folder.glob("*.json"))
    if not paths:
        return [f"no sigma record in {folder}: run gileak sigma"]
    problems = []
    for path in paths:
        record = read_record(path)
        if not record["geometries"] and not record["missed"]:
            problems.append(f"{path}: no geometry was judged")
        for entry in record["missed"]:
            problems.append(f"{record['flavour']} {geometry_key(entry['w_um'], entry['l_um'])}: {entry['reason']}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "gate":
        try:
            problems = gate(argv[1])
        except DeviceError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"sigma gate: {problem}", file=sys.stderr)
        if not problems:
            print(f"sigma gate: every geometry of {argv[1]}/sigma meets both references")
        return 1 if problems else 0
    if len(argv) in (1, 2) and argv[0] == "seeds":
        from ..kit import Kit
        kit = Kit()
        path = Path(argv[1]) if len(argv) == 2 else SEED_TABLE
        flavours = geometry.stage_flavours(kit)
        _, plans = plans_for(kit, flavours, None, cells.CELL_DIR)
        table = read_seeds(path) if path.is_file() else {}
        grown = add_seeds(table, plans)
        write_atomically(path, lambda temporary: temporary.write_text(seed_table_text(grown)))
        added = sum(len(v) for v in grown.values()) - sum(len(v) for v in table.values())
        print(f"sigma seeds: {path}, {added} added")
        return 0
    print("usage: python -m gileak.devices.sigma gate BUILD | seeds [TABLE]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
