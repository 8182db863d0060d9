"""Stability of the device fit: each flavour's table moved by one part in a million and fitted again."""

import math
import os
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from .. import cells, pending, spice
from ..files import write_atomically
from ..report import rst_table
from . import DeviceError, fit, gidl, sweep, table, thesis
from .table import FIT

# The project's own perturbation seeds, fixed before the check first ran.
SEEDS = (20270101, 20270102)
SCALE = 1e-6

# largest move of any gated validation error, as a share of its bound
ERROR_SHIFT = 0.01

# step of the conditioning Jacobian, in each parameter's own unit
STEP = 1e-6

PENDING_PREFIX = "own:stability:"


def moved(data, seed, scale=SCALE):
    """The table with every current times 1 + scale u, u uniform in [-1, 1] from numpy's default_rng(seed)."""
    random = numpy.random.default_rng(seed)
    return replace(data, currents=data.currents * (1 + scale * random.uniform(-1, 1, data.currents.shape)),
                   slice=data.slice * (1 + scale * random.uniform(-1, 1, data.slice.shape)))


# the fit as its record holds it

def fit_space(values, names):
    """Model values in the fit's own parameters, whose doping and mobility are decades."""
    found = {}
    for name in names:
        if name in ("log_nsub", "log_mobility"):
            if name[4:] in values:
                found[name] = math.log10(values[name[4:]])
        elif name in values:
            found[name] = values[name]
    return found


def recorded(record, data, flavour_devices, path="the fit record"):
    """The record's channel fits, GIDL laws, verdicts and compared forms, each checked by a prediction."""
    where = f"fit record {path}"
    by_place = {(round(device.w, 6), round(device.l, 6)): device for device in flavour_devices}
    fits = []
    try:
        items = {(round(float(item["w_um"]), 6), round(float(item["l_um"]), 6)): item for item in record["geometries"]}
        for device in flavour_devices:
            item = items[round(device.w, 6), round(device.l, 6)]
            values = {name: float(value) for name, value in item["parameters"].items()}
            bad = [name for name, value in values.items() if not math.isfinite(value)]
            if bad:
                raise ValueError(f"parameter {bad[0]} is not finite")
            fits.append(fit.ChannelFit(data.flavour, device, record["form"], values, int(item["evaluations"]),
                                       int(item["points"]), tuple(item["temperatures_c"]),
                                       float(item["rms_ln_error"]), float(item["worst_ln_error"])))
        if len(items) != len(by_place):
            raise ValueError(f"{len(items)} geometries against the table's {len(by_place)}")
        laws = []
        for law in record["gidl"]["laws"]:
            edge = fit.recorded_edge(law)
            laws.append(gidl.Law(data.flavour, float(law["w_um"]), float(law["l_um"]), edge, None,
                                 int(law["evaluations"]), 0, (), float(law["worst_over_bound"])))
        gidl_fit = gidl.Fit(data.flavour, bool(record["gidl"]["absent"]), tuple(laws))
        verdicts = {(round(float(v["w_um"]), 6), round(float(v["l_um"]), 6), float(v["temperature_c"]), v["part"]):
                    bool(v["passed"]) for v in record["gate"]}
        forms = tuple(form for form in thesis.FORMS if form in record["comparison"]["forms"])
        if record["form"] not in forms:
            raise ValueError(f"form {record['form']!r} is none of the compared forms")
        fit.predict(data, fits)
    except (KeyError, TypeError, ValueError, DeviceError) as problem:
        raise DeviceError(f"{where} cannot be read: {problem!r}") from None
    return fits, gidl_fit, verdicts, forms


def gated_shares(parts):
    """(fitted - table) / bound of every gated validation point, part by part."""
    return {part.quantity: part.share[part.gated] for part in parts}


def verdict_keys(verdicts):
    return {(round(v.w, 6), round(v.l, 6), float(v.temperature), v.part): v.passed for v in verdicts}


# one refit and its comparison

@dataclass
class Change:
    """The largest of one kind of change, with where it lies."""
    value: float
    where: str

    def describe(self, unit=""):
        return f"{self.value:.3g}{unit} ({self.where})"


def largest(changes):
    """The largest Change; on a tie the first."""
    found = None
    for change in changes:
        if found is None or change.value > found.value:
            found = change
    return found


@dataclass
class Check:
    """One perturbed refit of one flavour against its nominal fit."""
    flavour: str
    seed: int
    form: str               # nominal
    moved_form: str = None  # None where a candidate stopped converging
    failure: str = None
    flipped: list = field(default_factory=list)     # verdicts whose pass or miss changed
    over: list = field(default_factory=list)        # Count past the headroom
    count: fit.Count = None                         # largest count of the refit
    error: Change = None                            # largest move of a gated validation error over its bound
    parameter: Change = None                        # largest parameter move over its bound range
    cpu: float = 0.0

    def problems(self, limit=ERROR_SHIFT):
        found = []
        if self.failure:
            found.append(self.failure)
            return found
        if self.moved_form != self.form:
            found.append(f"form {self.moved_form} where the nominal fit chose {self.form}")
        if self.flipped:
            found.append(f"{len(self.flipped)} verdict{'' if len(self.flipped) == 1 else 's'} changed: "
                         + "; ".join(self.flipped))
        if self.over:
            found.append(f"{len(self.over)} fit{'' if len(self.over) == 1 else 's'} past {fit.HEADROOM:.0%} of "
                         f"the limit: " + "; ".join(count.describe() for count in self.over))
        if self.error is not None and self.error.value > limit:
            found.append(f"a validation error moved by {self.error.describe()} of its bound, past {limit:g}")
        return found

    @property
    def passed(self):
        return not self.problems()

    def summary(self):
        return {"seed": self.seed, "passed": self.passed, "problems": self.problems(), "form": self.moved_form,
                "largest_count": None if self.count is None else
                {"fit": self.count.label, "used": self.count.used, "limit": self.count.limit},
                "largest_error_shift": None if self.error is None else
                {"over_bound": self.error.value, "where": self.error.where},
                "largest_parameter_shift": None if self.parameter is None else
                {"over_range": self.parameter.value, "where": self.parameter.where},
                "cpu_s": self.cpu}


def error_change(nominal, other, labels=None):
    """The largest |change| of a gated validation error over its bound between two shares dicts."""
    changes = []
    for quantity, shares in nominal.items():
        if quantity not in other or other[quantity].shape != shares.shape:
            raise DeviceError(f"the refit's {quantity} validation points do not match the nominal fit's")
        if not shares.size:
            continue
        moved_by = numpy.abs(other[quantity] - shares)
        k = int(numpy.argmax(moved_by))
        where = quantity if labels is None else f"{quantity} at {labels[quantity](k)}"
        changes.append(Change(float(moved_by[k]), where))
    return largest(changes)


def parameter_change(nominal_fits, other_fits, polarity):
    """The largest |change| of a fitted parameter over its bound range, over every geometry."""
    changes = []
    for before, after in zip(nominal_fits, other_fits):
        bounds = fit.parameters(before.form, before.device, polarity)
        names = [name for name in bounds if math.isfinite(bounds[name].min) and math.isfinite(bounds[name].max)]
        old, new = fit_space(before.values, names), fit_space(after.values, names)
        for name in names:
            if name in old and name in new:
                span = bounds[name].max - bounds[name].min
                changes.append(Change(abs(new[name] - old[name]) / span,
                                      f"{name} at {before.device.label()}, {old[name]:.4g} to {new[name]:.4g}"))
    return largest(changes)


def flipped(nominal, other):
    """Verdict keys whose result differs, or that only one side holds."""
    found = []
    for key in sorted(set(nominal) | set(other)):
        if nominal.get(key) != other.get(key):
            w, l, temperature, part = key
            states = ["absent" if side.get(key) is None else ("passed" if side[key] else "missed")
                      for side in (nominal, other)]
            found.append(f"W {w:g} um, L {l:g} um at {temperature:g} C, {part} {states[0]} then {states[1]}")
    return found


def compare(flavour, seed, form, nominal_verdicts, nominal_shares, nominal_fits, polarity, found, labels=None,
            headroom=fit.HEADROOM):
    """A Check of a refit (fit.Fitted) against the nominal fit."""
    check = Check(flavour, seed, form, found.choice.form)
    check.flipped = flipped(nominal_verdicts, verdict_keys(found.verdicts))
    check.over = [count for count in found.counts if count.used > headroom * count.limit]
    check.count = max(found.counts, key=lambda count: (count.share, count.used)) if found.counts else None
    check.error = error_change(nominal_shares, gated_shares(found.parts), labels)
    check.parameter = parameter_change(nominal_fits, found.fits, polarity)
    return check


def point_labels(data, parts):
    """A describer of each gated point of each part, for the error figure."""
    labels = {}
    for part in parts:
        keep = numpy.flatnonzero(part.gated)

        def label(k, part=part, keep=keep):
            i = keep[k]
            return (f"W {data.w_um[part.geometry[i]]:g} um, L {data.l_um[part.geometry[i]]:g} um, "
                    f"{part.celsius[i]:g} C, Vsb {part.vsb[i]:g} V, Vds {part.vds[i]:g} V, Vgs {part.vgs[i]:.3g} V")
        labels[part.quantity] = label
    return labels


# conditioning

def jacobian(form, device, polarity, at, p, step=STEP):
    """d residual / d parameter of the fit's own objective at p, for its free parameters, by central
    differences (one-sided at a bound)."""
    residual = fit.objective(form, device, polarity, at, p)
    names = [name for name in p if p[name].vary]
    base = p.copy()
    columns = []
    for name in names:
        value, low, high = base[name].value, base[name].min, base[name].max
        up, down = min(value + step, high), max(value - step, low)
        ends = []
        for x in (up, down):
            trial = base.copy()
            trial[name].set(value=x)
            ends.append(residual(trial))
        columns.append((ends[0] - ends[1]) / (up - down))
    return names, numpy.array(columns).T


def condition(form, device, polarity, values, at, held=()):
    """Condition number of the fit's Jacobian at the recorded values and its weakest parameter."""
    at = at.where(at.measured > fit.FLOOR)
    p = fit.parameters(form, device, polarity, start=values, held=held)
    names, matrix = jacobian(form, device, polarity, at, p)
    if not numpy.all(numpy.isfinite(matrix)):
        raise DeviceError(f"{device.label()}: the Jacobian at the recorded values is not finite")
    # a parameter that moves no residual at all is named as such, whatever the rounding of the SVD gives
    dead = [name for name, column in zip(names, matrix.T) if not numpy.any(column)]
    if dead:
        return math.inf, dead[0]
    _, singular, directions = numpy.linalg.svd(matrix, full_matrices=False)
    number = math.inf if singular[-1] == 0 else float(singular[0] / singular[-1])
    return number, names[int(numpy.argmax(numpy.abs(directions[-1])))]


def conditioning(data, flavour_devices, fits):
    """Condition number and weakest parameter of each geometry's recorded fit on its fit points."""
    data = data.only(FIT)
    gates = fit.fit_gates(data.vgs)
    compared = fit.compared_geometry(data)
    rows = []
    for index, found in enumerate(fits):
        held = () if index == compared else fit.PROCESS_PARAMETERS
        number, weakest = condition(found.form, flavour_devices[index], data.polarity, found.values,
                                    fit.points(data, index, gates), held)
        rows.append({"w_um": found.device.w, "l_um": found.device.l,
                     "condition_number": number if math.isfinite(number) else "inf", "weakest": weakest})
    return rows


def _number(row):
    value = row["condition_number"]
    return math.inf if value == "inf" else float(value)


# worker jobs

def _load(kit_name, flavour, build, cell_dir, digest):
    from ..kit import Kit
    kit = Kit(kit_name)
    data = sweep.confirm(kit, flavour, build, cell_dir)
    if table.digest(data) != digest:
        raise DeviceError(f"the device table of {flavour} changed while the stability check ran")
    cards = gidl.read(kit, flavour)
    return data, cards, fit.devices(cards, data)


def refit(data, cards, flavour_devices, record, seed, path="the fit record"):
    """One seed's Check of one flavour: its table moved and fitted again, against its record."""
    cpu = time.process_time()
    fits, gidl_fit, verdicts, forms = recorded(record, data, flavour_devices, path)
    nominal = fit.validation_parts(data, fit.predict(data, fits), gidl_fit)
    try:
        found = fit.fit_table(moved(data, seed), flavour_devices, cards, forms=forms)
    except DeviceError as problem:
        # a candidate or geometry that stops converging here is this flavour's failure, not the stage's
        check = Check(data.flavour, seed, record["form"], None, f"the refit stopped: {problem}")
    else:
        check = compare(data.flavour, seed, record["form"], verdicts, gated_shares(nominal), fits, data.polarity,
                        found, point_labels(data, nominal))
    check.cpu = time.process_time() - cpu
    return check


def refit_job(kit_name, flavour, build, cell_dir, digest, record, seed):
    data, cards, flavour_devices = _load(kit_name, flavour, build, cell_dir, digest)
    return refit(data, cards, flavour_devices, record, seed, Path(build) / "fit" / f"{flavour}.json")


def conditioning_job(kit_name, flavour, build, cell_dir, digest, record):
    data, cards, flavour_devices = _load(kit_name, flavour, build, cell_dir, digest)
    fits = recorded(record, data, flavour_devices, Path(build) / "fit" / f"{flavour}.json")[0]
    return conditioning(data, flavour_devices, fits)


def _start(index):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"


def _pool_run(calls, workers):
    """Runs each (function, arguments) in a spawned worker process; results in the calls' order."""
    pool = spice.Workers(max(1, min(workers or spice.worker_count(), len(calls))), _start)
    results = [None] * len(calls)
    finished = False
    try:
        with spice.interruptible():
            pool.start()
            for number, result in pool.results(calls):
                results[number] = result
            finished = True
    except spice.WorkerLost:
        raise DeviceError("a worker of the stability check ended abruptly; see its error above, or the system "
                          "log for a kill or the out-of-memory killer, and run again") from None
    except (KeyboardInterrupt, spice.Interrupted) as error:
        name = getattr(error, "signal_name", "SIGINT")
        raise spice.Interrupted(f"interrupted by {name}: the refits stopped and their workers ended", name) from None
    finally:
        pool.end(at_once=not finished)
    return results


# stage

@dataclass
class Outcome:
    flavour: str
    record: dict
    checks: list
    conditioning: list

    @property
    def passed(self):
        return all(check.passed for check in self.checks)

    def condition(self):
        """The worst-conditioned geometry's row."""
        return max(self.conditioning, key=_number)

    def summary(self):
        worst = self.condition()
        return {"seeds": [check.seed for check in self.checks], "scale": SCALE, "error_shift_bound": ERROR_SHIFT,
                "passed": self.passed, "refits": [check.summary() for check in self.checks],
                "conditioning": self.conditioning,
                "largest_condition_number": {"value": worst["condition_number"], "w_um": worst["w_um"],
                                             "l_um": worst["l_um"], "weakest": worst["weakest"]}}


def run(kit, flavours, build="build", cell_dir=cells.CELL_DIR, seeds=SEEDS, workers=None):
    """Checks every named flavour; returns {flavour: Outcome} and writes nothing."""
    build = Path(build)
    flavours = list(dict.fromkeys(flavours))
    if not flavours:
        raise DeviceError("no device flavour named")
    calls, places = [], []
    records = {}
    for flavour in flavours:
        data = sweep.confirm(kit, flavour, build, cell_dir)
        record = fit.read_record(build, flavour)
        fit.confirm_record(record, data, build / "fit" / f"{flavour}.json")
        digest = record["table_sha256"]
        records[flavour] = record
        common = (kit.name, flavour, str(build), str(cell_dir), digest, record)
        for seed in seeds:
            calls.append((refit_job, (*common, seed)))
            places.append((flavour, seed))
        calls.append((conditioning_job, common))
        places.append((flavour, None))
        del data
    print(f"stability: {len(flavours)} flavours at seeds {', '.join(str(seed) for seed in seeds)}, "
          f"{len(calls)} jobs", flush=True)
    results = _pool_run(calls, workers)
    outcomes = {}
    for flavour in flavours:
        checks = [result for (name, seed), result in zip(places, results) if name == flavour and seed is not None]
        rows = next(result for (name, seed), result in zip(places, results) if name == flavour and seed is None)
        outcomes[flavour] = Outcome(flavour, records[flavour], checks, rows)
        for check in checks:
            state = "held" if check.passed else "failed: " + "; ".join(check.problems())
            figures = "" if check.failure else (
                f", largest count {check.count.describe()}, error shift {check.error.describe()}, "
                f"parameter shift {check.parameter.describe()}")
            print(f"stability: {flavour} seed {check.seed} {state}{figures}, {check.cpu:.1f} CPU-s", flush=True)
    return outcomes


# pending list

def pending_key(flavour):
    return f"{PENDING_PREFIX}{flavour}"


def failed(outcomes):
    """{pending key: row reason} of every flavour whose fit moved under the perturbation."""
    rows = {}
    for outcome in outcomes.values():
        if outcome.passed:
            continue
        parts = [f"seed {check.seed}: {'; '.join(check.problems())}" for check in outcome.checks if not check.passed]
        rows[pending_key(outcome.flavour)] = ("left out of the estimator: the fit moved when its table moved by one "
                                              "part in a million; " + " / ".join(parts))
    return rows


def check_pending(outcomes, rows):
    checked = set(outcomes)
    return pending.disagreements(rows, PENDING_PREFIX, failed(outcomes),
                                 lambda key: key[len(PENDING_PREFIX):] in checked, stale="its fit held")


# outputs

def _number_text(value):
    return value if isinstance(value, str) else f"{value:.3g}"


def rst(outcomes, label):
    header = ["flavour", "form", "seed", "result", "largest count", "error shift", "parameter shift",
              "worst condition number", "weakest parameter", "CPU (s)"]
    lines = []
    for outcome in outcomes.values():
        worst = outcome.condition()
        for check in outcome.checks:
            lines.append([outcome.flavour, outcome.record["form"], str(check.seed),
                          "held" if check.passed else "failed",
                          "-" if check.count is None else f"{check.count.used} of {check.count.limit}",
                          "-" if check.error is None else f"{check.error.value:.2e}",
                          "-" if check.parameter is None else f"{check.parameter.value:.2e}",
                          _number_text(worst["condition_number"]),
                          f"{worst['weakest']} (W {worst['w_um']:g}, L {worst['l_um']:g})", f"{check.cpu:.0f}"])
    note = (f"Each flavour's table, every current times 1 + {SCALE:g} u with u uniform in [-1, 1] at each seed, "
            f"fitted again by the same code. The form, every verdict and the headroom must hold, and no gated "
            f"validation error may move by more than {ERROR_SHIFT:g} of its bound (error shift). The parameter "
            f"shift is the largest move of a fitted parameter over its bound range. The condition number is that of "
            f"the nominal fit's Jacobian in the parameters' own units, the worst geometry's, with the parameter "
            f"that leads its weakest direction.")
    details = []
    for outcome in outcomes.values():
        for check in outcome.checks:
            for problem in check.problems():
                details.append(f"* {outcome.flavour}, seed {check.seed}: {problem}")
            if check.error is not None:
                details.append(f"* {outcome.flavour}, seed {check.seed}: largest error shift "
                               f"{check.error.describe()}; largest parameter shift {check.parameter.describe()}")
    return "\n".join([f".. Written by gileak stability from the fit records ({label}).", "", note, "",
                      rst_table(header, lines), "", *details, ""])


def write(outcomes, build, label):
    """The stability section of each fit record and build/report/fit_stability.rst."""
    build = Path(build)
    written = []
    for outcome in outcomes.values():
        record = dict(outcome.record, stability=outcome.summary())
        written.append(fit.write_record(build, outcome.flavour, record))
    text = rst(outcomes, label)
    written.append(write_atomically(build / "report" / "fit_stability.rst",
                                    lambda temporary: temporary.write_text(text)))
    return written
