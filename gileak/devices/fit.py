"""Device fit: the channel current of each flavour on the thesis's forms, the GIDL law, and their gate."""

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy

from .. import cells, pending
from ..files import write_atomically
from ..report import rst_table
from . import FLAVOURS, DeviceError, gidl, sweep, table, thesis
from .table import FIT, VALIDATION

# every addition of thesis.py, psi0 held at 1.5 phiF + Vsb among them
ADDITIONS = tuple(thesis.ADDITIONS)

# regions of the main array, Vgs in V
VALIDATED = (-0.4, 0.6)
OFF_REGION = (-0.4, 0.0)

# The fit takes the validated range on a 0.05 V grid, every fifth point of the table's 0.01 V sweep.
# The joining addition takes the place of the Ilimit term, so no gate voltage above threshold is needed;
# with Vgs 0.8 and 1.0 V as well, strong inversion, which the thesis does not model, pulled the off
# region of pfet_01v8_hvt W 0.42 um, L 0.15 um past its gate at 125 C (doc/method.rst, The fit and its
# gate, Points).
FIT_GATE_STEP = 0.05
ABOVE_THRESHOLD = ()
FLOOR = 1e-16                   # A, smallest id the fit takes, where its log still means anything

# gate of the channel part
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 0.56e-12       # A

# The residual of a conducting point is its ln error. That of an off point is its error over
# max(id, ABSOLUTE_BOUND / RELATIVE_BOUND), the gate's own measure divided by 20, times OFF_WEIGHT, so
# that the off region, which the gate judges point by point, leads, and currents under the gate's
# floor count in proportion to the floor. Weights of 3, 10, 30 and 100 were tried in probes that printed
# the corner errors (doc/method.rst, What was not tuned on the corners).
OFF_WEIGHT = 10.0

# Each trust-region step of up to 22 free parameters costs 23 evaluations with its finite-difference
# Jacobian, so 4000 evaluations are about 170 steps.
EVALUATIONS = 4000

# Every fit must finish within this share of its limit, so that a table that moves in its seventh digit
# on another processor cannot push a fit over the limit and change the outcome.
HEADROOM = 0.5

# A form replaces a simpler one (FORMS order) only when its mean fold score is lower by this share.
# The doc's Form choice section gives the reason for its size.
MARGIN = 0.1

# residual of a point where the trial parameters leave the model's domain
PENALTY = 50.0

# the cells' own geometry, where a flavour has it
COMPARED = (0.42, 0.15)

# etaf0 and k' of the fudge factor are fitted on the cells' geometry alone and held for the flavour's
# other geometries. Section 3.1.2 of the thesis takes the fudge factor as a process factor, and at long
# L the minimum sits near Leff / 2 whatever l is, so the fit cannot find them there (pfet_01v8_hvt W
# 0.42 um, L 0.5 um took 5478 evaluations, most of them moving k').
PROCESS_PARAMETERS = ("fudge", "fudge_slope")

# A fit from the fixed starting values first moves these alone, in the order of a hand extraction:
# threshold, slope, DIBL, drain slope and mobility with their temperature terms. From the fixed values
# every parameter at once took pfet_01v8's classical form 7076 evaluations along a curved valley of
# vfb, Nsub and mobility; from the first stage's values it takes under 1200.
FIRST_STAGE = ("vfb", "threshold_tc", "gamma", "slope_gamma", "slope_nonuniform", "dibl_root", "dibl_linear",
               "coupling_drain", "log_mobility", "mobility_exponent")

GIDL_PARTS = ("igidl", "igisl")

# Parameters pulled towards their fixed starting values by one more residual, weight times the distance in
# the parameter's own unit, because the data leave them free in some fits and a table moved by one part
# in a million then moved them far (doc/method.rst, Stability of the fit). output_body moves nothing where
# output sits at its bound of 0. etaf0 runs towards its bound of 20 in some candidates, where the
# characteristic length is so short that the minimum point no longer moves with it.
PULLED = {"output_body": 0.01, "fudge": 0.01}


class ConvergenceError(DeviceError):
    pass


# points and parameters

@dataclass(frozen=True)
class Device:
    """Fixed values of one geometry from the flavour's card, in m and m^-3."""
    w: float                # um, drawn
    l: float                # um, drawn
    width: float            # Weff
    length: float           # Leff
    tox: float
    ndiff: float
    body_coupling: bool = True      # the card's cdscb makes the slope factor rise with Vsb

    def label(self):
        return f"W {self.w:g} um, L {self.l:g} um"


def devices(cards, data):
    """The Device of each geometry of the table, in table order."""
    found = []
    for w, l in zip(data.w_um, data.l_um):
        card = cards.at(float(w), float(l))
        tox = cards.raw(float(w), float(l), "toxe", 30e-10)
        ndiff = cards.raw(float(w), float(l), "nsd", 1e20) * 1e6
        # cdscb Vbseff, with Vbseff = -Vsb for both types, raises n with Vsb only where cdscb < 0
        coupling = cards.raw(float(w), float(l), "cdscb", 0.0) < 0
        found.append(Device(float(w), float(l), card.weff, card.leff, tox, ndiff, coupling))
    return found


def _between(values, low, high):
    return (values >= low - 1e-9) & (values <= high + 1e-9)


def fit_gates(vgs):
    """Indices of the Vgs axis that the channel fit takes."""
    steps = vgs / FIT_GATE_STEP
    on_grid = numpy.isclose(steps, numpy.round(steps), rtol=0, atol=1e-6) & _between(vgs, *VALIDATED)
    above = numpy.zeros(len(vgs), dtype=bool)
    for gate in ABOVE_THRESHOLD:   # empty while the joining addition stands
        found = numpy.flatnonzero(numpy.isclose(vgs, gate, rtol=0, atol=1e-9))
        if len(found) != 1:
            raise DeviceError(f"the device table has no Vgs {gate:g} V, which the channel fit needs")
        above[found] = True
    return numpy.flatnonzero(on_grid | above)


def region_gates(vgs):
    return numpy.flatnonzero(_between(vgs, *VALIDATED))


@dataclass(frozen=True)
class Points:
    """Bias, temperature and id of one geometry, flattened."""
    celsius: numpy.ndarray
    vsb: numpy.ndarray
    vds: numpy.ndarray
    vgs: numpy.ndarray
    measured: numpy.ndarray

    def where(self, keep):
        return Points(*(getattr(self, name)[keep] for name in ("celsius", "vsb", "vds", "vgs", "measured")))


def points(data, index, gates):
    celsius, vsb, vds, vgs = numpy.meshgrid(data.temperature_c, data.vsb, data.vds, data.vgs[gates], indexing="ij")
    measured = data.currents[index][:, :, :, gates, data.quantity("id")]
    return Points(celsius.ravel(), vsb.ravel(), vds.ravel(), vgs.ravel(), measured.ravel())


def used(form, additions=None):
    """Names of the model parameters that one form with the fit's additions reads."""
    additions = ADDITIONS if additions is None else additions
    names = set(thesis.PARAMETERS) | {name for addition in additions for name in thesis.ADDITIONS[addition]}
    if form in ("improved", "capacitive"):
        names |= set(thesis.POINT_PARAMETERS)
    return names


def parameters(form, device, polarity, start=None, held=()):
    """Fixed starting values and bounds of one form's parameters; only those the form reads vary.

    start, a dict of model values (as model_values gives), replaces the starting values, each clipped
    to its bounds. The parameters named in held keep their start values and do not vary."""
    # The bounds came with each parameter. theta_linear's lower bound was -5, which held 29 of 46
    # geometries; at -20 none reaches it. Which bounds the fits reach is in doc/method.rst (Bounds).
    p = lmfit.Parameters()
    p.add("vfb", -0.5 if polarity > 0 else -0.25, min=-3, max=2)
    p.add("threshold_tc", -0.3, min=-2, max=1)
    p.add("log_nsub", 23.23, min=21.5, max=24.5)
    p.add("gamma", 0.3, min=0, max=3)
    p.add("nonuniform", 0.0, min=-0.5, max=0.5)
    p.add("dibl_root", 0.05, min=0, max=1)
    p.add("dibl_linear", 0.0, min=-0.5, max=0.5)
    p.add("log_mobility", -1.5, min=-5, max=1)
    p.add("mobility_exponent", -1.5, min=-4, max=2)
    p.add("tox", device.tox, vary=False)
    p.add("ndiff", device.ndiff, vary=False)
    if form in ("improved", "capacitive"):
        p.add("fudge", 1.0, min=0.05, max=20)
        p.add("fudge_slope", 0.0, min=-3, max=3)
    p.add("slope_gamma", 0.3, min=-3, max=3)
    p.add("slope_nonuniform", 0.0, min=-1, max=1)
    p.add("dibl_square", 0.0, min=-0.5, max=0.5)
    p.add("output", 0.0, min=0, max=2)
    p.add("output_body", 0.0, min=-0.5, max=5)
    p.add("threshold_tc_body", 0.0, min=-1, max=1)
    p.add("abulk", 1.2, min=0.7, max=3)
    p.add("smoothing", 0.01, min=0.001, max=0.1)
    p.add("theta_linear", 0.0, min=-20, max=50)
    p.add("theta_square", 0.0, min=-5, max=50)
    p.add("threshold_tc_square", 0.0, min=-2, max=2)
    p.add("coupling_body", 0.0, min=-0.2, max=0.5)
    p.add("coupling_depth", 0.0, min=-0.5, max=0.5)
    p.add("coupling_drain", 0.0, min=-0.2, max=0.5)
    reads = used(form) | {"log_nsub", "log_mobility"}
    if not device.body_coupling:
        # where cdscb does not raise n with Vsb the body terms already follow it, and these stay at zero
        reads -= set(thesis.ADDITIONS["body_coupling"])
    for name in p:
        if name not in reads:
            p[name].set(vary=False)
        if start is not None and p[name].vary:
            value = start.get(name)
            if name in ("log_nsub", "log_mobility"):
                value = math.log10(start[name[4:]]) if name[4:] in start else None
            if value is not None:
                p[name].set(value=min(max(float(value), p[name].min), p[name].max))
        if name in held and start is not None:
            p[name].set(vary=False)
    return p


def model_values(p):
    """The model's parameters from the fit's, whose doping and mobility are decades."""
    values = {name: float(value) for name, value in p.valuesdict().items()}
    values["nsub"] = 10 ** values.pop("log_nsub")
    values["mobility"] = 10 ** values.pop("log_mobility")
    return values


def current(form, values, device, at):
    return thesis.channel_current(form, values, at.vgs, at.vds, at.vsb, thesis.kelvin(at.celsius), device.width,
                                  device.length, ADDITIONS)


# channel fit

@dataclass
class ChannelFit:
    flavour: str
    device: Device
    form: str
    values: dict
    evaluations: int
    points: int
    temperatures: tuple     # C
    rms_log: float          # of ln(model / table) on the fit points
    worst_log: float
    objective: float = math.nan     # sum of the squared residuals the fit minimised
    first_stage: int = 0            # evaluations of the first stage, 0 for a fit from given values

    def summary(self):
        return {"w_um": self.device.w, "l_um": self.device.l, "form": self.form, "parameters": self.values,
                "evaluations": self.evaluations, "first_stage_evaluations": self.first_stage,
                "points": self.points, "temperatures_c": list(self.temperatures),
                "rms_ln_error": self.rms_log, "worst_ln_error": self.worst_log,
                "objective": self.objective, "weff_m": self.device.width, "leff_m": self.device.length}


def _off(at):
    return at.vgs <= OFF_REGION[1] + 1e-9


def residuals(form, values, device, at):
    """The fit's residual at each point of `at`: ln error where conducting, weighted share of the gate's
    scale in the off region (see OFF_WEIGHT)."""
    model = current(form, values, device, at)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        log_error = numpy.log(model) - numpy.log(at.measured)
        off_error = OFF_WEIGHT * (model - at.measured) / numpy.maximum(at.measured, ABSOLUTE_BOUND / RELATIVE_BOUND)
    return numpy.where(_off(at), off_error, log_error)


def objective(form, device, polarity, at, p):
    """The residual vector that the fit minimises, as a function of Parameters shaped like p: the points'
    residuals, PENALTY where the model leaves its domain, and one row for each pulled parameter that varies."""
    pulled = [name for name in PULLED if name in p and p[name].vary]
    fixed = parameters(form, device, polarity)
    anchors = numpy.array([fixed[name].value for name in pulled])
    weights = numpy.array([PULLED[name] for name in pulled])
    penalty = numpy.full(at.measured.size + len(pulled), PENALTY)

    def residual(p):
        try:
            error = residuals(form, model_values(p), device, at)
        except thesis.DomainError:
            return penalty
        pull = weights * (numpy.array([p[name].value for name in pulled]) - anchors)
        return numpy.concatenate([numpy.where(numpy.isfinite(error), error, PENALTY), pull])

    return residual


def fit_channel(flavour, polarity, form, device, at, evaluations=EVALUATIONS, start=None, held=()):
    """One form fitted to the points of `at` above FLOOR, from the fixed starting values or from `start`,
    with the parameters named in held kept at their start values.

    Where start does not give them, the FIRST_STAGE parameters are fitted alone first from the fixed
    starting values, and every parameter then starts from their result."""
    at = at.where(at.measured > FLOOR)
    if not at.measured.size:
        raise DeviceError(f"{flavour} {device.label()}: no channel current above {FLOOR:g} A to fit")
    p = parameters(form, device, polarity, start, held)
    residual = objective(form, device, polarity, at, p)

    def minimize(p, stage):
        # The parameters are in volts, decades and plain numbers, so each takes its own unit as its
        # scale. x_scale="jac" gave a parameter whose column had almost vanished a huge scale, and the
        # trust region then wandered along such flat directions for thousands of evaluations.
        result = lmfit.minimize(residual, p, method="least_squares", max_nfev=evaluations, x_scale=1.0)
        if not result.success:
            raise ConvergenceError(f"{flavour} {device.label()}: the channel fit of the {form} form{stage} did not "
                                   f"converge within {evaluations} evaluations ({result.message})")
        return result

    first = 0
    if not any(name in (start or {}) for name in FIRST_STAGE):
        staged = p.copy()
        for name in staged:
            if staged[name].vary and name not in FIRST_STAGE:
                staged[name].set(vary=False)
        found = minimize(staged, " (first stage)")
        first = int(found.nfev)
        for name in FIRST_STAGE:
            if name in p:
                p[name].set(value=found.params[name].value)
    result = minimize(p, "")
    values = model_values(result.params)
    try:
        error = numpy.log(current(form, values, device, at)) - numpy.log(at.measured)
    except thesis.DomainError as problem:
        raise DeviceError(f"{flavour} {device.label()}: the fitted {form} form leaves its domain on its own "
                          f"fit points: {problem}") from None
    return ChannelFit(flavour, device, form, values, int(result.nfev), int(at.measured.size),
                      tuple(float(t) for t in numpy.unique(at.celsius)),
                      float(numpy.sqrt(numpy.mean(error ** 2))), float(numpy.max(numpy.abs(error))),
                      float(result.chisqr), first)


def off_share(form, values, device, at):
    """Worst |fitted - table| over the channel bound on the off-region points of `at`."""
    at = at.where(_off(at))
    model = current(form, values, device, at)
    return float(numpy.max(numpy.abs(model - at.measured) / channel_bound(at.measured)))


# form choice

@dataclass
class Choice:
    device: Device
    form: str
    fits: dict              # form: ChannelFit on every fit temperature
    scores: dict            # form: {left-out temperature: worst off-region share there}
    count: int              # fits made
    folds: dict = field(default_factory=dict)       # form: {left-out temperature: evaluations of that fold}

    def mean(self, form):
        return float(numpy.mean(list(self.scores[form].values())))

    def summary(self):
        return {"w_um": self.device.w, "l_um": self.device.l, "chosen": self.form,
                "score": ("worst off-region |error| over the channel bound at the left-out fit temperature, mean "
                          "over the five folds"),
                "margin": MARGIN,
                "forms": {form: {**self.fits[form].summary(),
                                 "left_out": {f"{t:g}": s for t, s in self.scores[form].items()},
                                 "fold_evaluations": {f"{t:g}": n for t, n in self.folds.get(form, {}).items()},
                                 "mean_score": self.mean(form)} for form in self.fits}}


def compared_geometry(data):
    """The cells' W 0.42 um, L 0.15 um where the flavour has it, else its first geometry."""
    found = numpy.flatnonzero(numpy.isclose(data.w_um, COMPARED[0], rtol=0, atol=1e-9)
                              & numpy.isclose(data.l_um, COMPARED[1], rtol=0, atol=1e-9))
    return int(found[0]) if len(found) else 0


def pick(means, forms=thesis.FORMS, margin=MARGIN):
    """The simplest form that no later form of `forms` beats by more than `margin` of its mean score.

    Forms are taken in order, and a later one replaces the choice so far only when its mean is below
    (1 - margin) times the choice's."""
    chosen = None
    for form in forms:
        if form not in means or not math.isfinite(means[form]):
            continue
        if chosen is None or means[form] < (1 - margin) * means[chosen]:
            chosen = form
    return chosen


def choose_form(data, device, index, forms=thesis.FORMS, evaluations=EVALUATIONS):
    """Each form fitted to one geometry, and the form that pick() takes on the mean leave-one-out scores.

    A candidate that does not converge raises ConvergenceError, which names it. Only the fit set is read: each fit temperature in turn is left out, the form fitted on the other
    four (starting from its fit to all five) and scored on it by the gate's own measure, the worst
    off-region error over the channel bound."""
    data = data.only(FIT)
    at = points(data, index, fit_gates(data.vgs))
    temperatures = [float(t) for t in data.temperature_c]
    fits, scores, folds, count = {}, {}, {}, 0
    for form in forms:
        try:
            fits[form] = fit_channel(data.flavour, data.polarity, form, device, at, evaluations)
            count += 1
            scores[form], folds[form] = {}, {}
            for left in temperatures:
                trained = fit_channel(data.flavour, data.polarity, form, device, at.where(at.celsius != left),
                                      evaluations, start=fits[form].values)
                count += 1
                folds[form][left] = trained.evaluations
                try:
                    scores[form][left] = off_share(form, trained.values, device, at.where(at.celsius == left))
                except thesis.DomainError:
                    scores[form][left] = math.inf
        except ConvergenceError as problem:
            # Without every candidate's score the choice is undecided, and taking the best of the rest
            # would change the form silently where a table moves in its seventh digit.
            raise ConvergenceError(f"the form choice of {data.flavour} is undecided: {problem}") from None
    means = {form: float(numpy.mean(list(scores[form].values()))) for form in scores}
    chosen = pick(means, forms)
    if chosen is None:
        raise DeviceError(f"{data.flavour} {device.label()}: no form to choose (every form leaves its domain at a "
                          f"left-out temperature)")
    return Choice(device, chosen, fits, scores, count, folds)


def _distance(device, other):
    """How far apart two geometries are, length first, in decades."""
    return (abs(math.log10(device.l / other.l)), abs(math.log10(device.w / other.w)))


def fit_flavour(data, flavour_devices, forms=thesis.FORMS, evaluations=EVALUATIONS):
    """The form choice and the chosen form's fit to every geometry, from the fit set alone.

    The other geometries are fitted outward from the compared one, nearest first, each starting from
    the values of the nearest geometry fitted before it: from the cells' geometry a pfet_01v8 of W 1 um,
    L 0.5 um started at a cost of 6e8 and took 1616 evaluations."""
    data = data.only(FIT)
    compared = compared_geometry(data)
    choice = choose_form(data, flavour_devices[compared], compared, forms, evaluations)
    gates = fit_gates(data.vgs)
    fitted, count = {compared: choice.fits[choice.form]}, choice.count
    process = {name: choice.fits[choice.form].values[name] for name in PROCESS_PARAMETERS
               if name in choice.fits[choice.form].values}
    order = sorted((index for index in range(len(flavour_devices)) if index != compared),
                   key=lambda index: (_distance(flavour_devices[index], flavour_devices[compared]), index))
    for index in order:
        device = flavour_devices[index]
        nearest = min(fitted, key=lambda k: (_distance(device, flavour_devices[k]), k))
        start = dict(fitted[nearest].values, **process)
        at = points(data, index, gates)
        try:
            fitted[index] = fit_channel(data.flavour, data.polarity, choice.form, device, at, evaluations,
                                        start=start, held=PROCESS_PARAMETERS)
        except ConvergenceError:
            # from the nearest geometry's values it did not converge; once more from the fixed ones,
            # whose failure is the stage's error
            count += 1
            fitted[index] = fit_channel(data.flavour, data.polarity, choice.form, device, at, evaluations,
                                        start=process, held=PROCESS_PARAMETERS)
        count += 1
    return choice, [fitted[index] for index in range(len(flavour_devices))], count


# gate

@dataclass(frozen=True)
class Verdict:
    """Worst off-region point of one part, geometry and validation temperature."""
    flavour: str
    w: float
    l: float
    temperature: float
    part: str           # channel or gidl
    quantity: str       # id, igidl or igisl
    vsb: float
    vds: float
    vgs: float
    fitted: float       # A
    measured: float     # A
    bound: float        # A

    @property
    def ratio(self):
        return abs(self.fitted - self.measured) / self.bound

    @property
    def passed(self):
        return self.ratio <= 1

    def describe(self):
        state = "passed" if self.passed else "missed"
        return (f"{self.flavour} W {self.w:g} um, L {self.l:g} um at {self.temperature:g} C, {self.part} {state}: "
                f"{self.quantity} at Vsb {self.vsb:g} V, Vds {self.vds:g} V, Vgs {self.vgs:g} V, fitted "
                f"{self.fitted:.5g} A, table {self.measured:.5g} A, {self.ratio:.3g} times the bound")


def channel_bound(measured):
    return numpy.maximum(RELATIVE_BOUND * numpy.abs(measured), ABSOLUTE_BOUND)


def channel_verdicts(data, fitted):
    """One Verdict a geometry and validation temperature over the off region of id.

    fitted holds the model's id at [geometry, temperature, Vsb, Vds, Vgs of region_gates] of the
    validation set."""
    data = data.only(VALIDATION)
    gates = region_gates(data.vgs)
    if fitted.shape != data.currents.shape[:4] + (len(gates),):
        raise DeviceError(f"{data.flavour}: fitted currents {fitted.shape} do not match the table")
    off = numpy.flatnonzero(_between(data.vgs[gates], *OFF_REGION))
    vsb, vds, vgs = numpy.meshgrid(data.vsb, data.vds, data.vgs[gates][off], indexing="ij")
    verdicts = []
    for index, (w, l) in enumerate(zip(data.w_um, data.l_um)):
        for t, temperature in enumerate(data.temperature_c):
            measured = data.currents[index, t][:, :, gates[off], data.quantity("id")]
            model = fitted[index, t][:, :, off]
            ratios = numpy.abs(model - measured) / channel_bound(measured)
            k = numpy.unravel_index(int(numpy.argmax(ratios)), ratios.shape)
            verdicts.append(Verdict(data.flavour, float(w), float(l), float(temperature), "channel", "id",
                                    float(vsb[k]), float(vds[k]), float(vgs[k]), float(model[k]),
                                    float(measured[k]), float(channel_bound(measured[k]))))
    return verdicts


def gidl_verdicts(fitted, data):
    """gidl.gate's worst point of both edges, one Verdict a geometry and validation temperature."""
    verdicts = []
    for found in gidl.gate(fitted, data):
        worst = found.worst
        verdicts.append(Verdict(found.flavour, found.w, found.l, found.temperature, "gidl", worst.quantity,
                                worst.vsb, worst.vds, worst.vgs, worst.law, worst.table, worst.bound))
    return verdicts


# the off current whose signed error the bias table gives: Vgs, Vds and Vsb in V
OFF_POINT = (0.0, 1.8, 0.0)


def bias(data, fitted):
    """Signed error of the fitted off current at OFF_POINT, in %, for each geometry a cell draws and each
    validation temperature; fitted as predict() gives it."""
    data = data.only(VALIDATION)
    gates = region_gates(data.vgs)
    vgs, vds, vsb = OFF_POINT
    at = (data.index("vsb", vsb), data.index("vds", vds))
    g = int(numpy.flatnonzero(numpy.isclose(data.vgs[gates], vgs, rtol=0, atol=1e-9))[0])
    rows = []
    for index, (w, l, drawn) in enumerate(zip(data.w_um, data.l_um, data.cell)):
        if not drawn:
            continue
        for t, temperature in enumerate(data.temperature_c):
            measured = data.currents[index, t, at[0], at[1], gates[g], data.quantity("id")]
            model = fitted[index, t, at[0], at[1], g]
            rows.append({"w_um": float(w), "l_um": float(l), "temperature_c": float(temperature),
                         "table_A": float(measured), "fitted_A": float(model),
                         "error_pct": float(100 * (model - measured) / measured)})
    return rows


def read_record(build, flavour):
    """The fit record of one flavour in build/fit/, checked to be of that flavour."""
    path = Path(build) / "fit" / f"{flavour}.json"
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise DeviceError(f"fit record missing: {path} (run gileak fit --flavour {flavour})") from None
    except (OSError, ValueError) as problem:
        raise DeviceError(f"fit record {path} cannot be read: {problem}") from None
    if not isinstance(record, dict) or record.get("flavour") != flavour:
        raise DeviceError(f"fit record {path} is not of {flavour}")
    return record


def confirm_record(record, data, path):
    """Refuses a record that was fitted to other contents than the present table's."""
    digest = record.get("table_sha256")
    if not digest:
        raise DeviceError(f"fit record {path} holds no digest of its device table: run gileak fit --flavour "
                          f"{data.flavour} again")
    if digest != table.digest(data):
        raise DeviceError(f"fit record {path} was fitted to other contents of the {data.flavour} device table "
                          f"than the present ones: run gileak fit --flavour {data.flavour} again")


def read_confirmed(kit, flavour, build, cell_dir=cells.CELL_DIR):
    """A flavour's record, refused where its table is stale or is not the one it was fitted to."""
    record = read_record(build, flavour)
    data = sweep.confirm(kit, flavour, build, cell_dir)
    confirm_record(record, data, Path(build) / "fit" / f"{flavour}.json")
    return record


def bias_rst(records, build, label):
    """One table over the flavours' fit records: the signed off-current error of each drawn geometry."""
    temperatures = sorted({row["temperature_c"] for record in records for row in record.get("bias", [])})
    header = ["flavour", "W (um)", "L (um)"] + [f"{t:g} C (%)" for t in temperatures]
    lines = []
    for record in records:
        if "bias" not in record:
            flavour = record.get("flavour")
            raise DeviceError(f"fit record of {flavour} holds no bias rows: run gileak fit --flavour {flavour} again")
        for w, l in dict.fromkeys((row["w_um"], row["l_um"]) for row in record["bias"]):
            found = {row["temperature_c"]: row["error_pct"] for row in record["bias"]
                     if (row["w_um"], row["l_um"]) == (w, l)}
            lines.append([record["flavour"], f"{w:g}", f"{l:g}"]
                         + [f"{found[t]:+.2f}" if t in found else "-" for t in temperatures])
    vgs, vds, vsb = OFF_POINT
    note = (f"Signed error of the fitted channel current against the table, (fitted - table) / table, at Vgs "
            f"{vgs:g} V, Vds {vds:g} V, Vsb {vsb:g} V, for every geometry that a cell draws.")
    return "\n".join([f".. Written by gileak fit from {build}/ ({label}).", "", note, "",
                      rst_table(header, lines), ""])


def predict(data, fits):
    """The fitted id at every validation point of the region, [geometry, temperature, Vsb, Vds, Vgs]."""
    data = data.only(VALIDATION)
    gates = region_gates(data.vgs)
    celsius, vsb, vds, vgs = numpy.meshgrid(data.temperature_c, data.vsb, data.vds, data.vgs[gates], indexing="ij")
    at = Points(celsius, vsb, vds, vgs, None)
    fitted = []
    for fit in fits:
        try:
            fitted.append(current(fit.form, fit.values, fit.device, at))
        except thesis.DomainError as problem:
            raise DeviceError(f"{data.flavour} {fit.device.label()}: the fitted {fit.form} form leaves its domain "
                              f"at a validation point: {problem}") from None
    return numpy.array(fitted)


# outputs

@dataclass
class Part:
    """Validation points of one quantity, flattened, with the region each lies in."""
    quantity: str
    geometry: numpy.ndarray
    celsius: numpy.ndarray
    vsb: numpy.ndarray
    vds: numpy.ndarray
    vgs: numpy.ndarray
    measured: numpy.ndarray
    fitted: numpy.ndarray
    bound: numpy.ndarray
    gated: numpy.ndarray

    @property
    def share(self):
        return (self.fitted - self.measured) / self.bound


def _grid(data, fitted, quantity, gates, bound):
    g, t, s, d, v = numpy.meshgrid(numpy.arange(len(data.w_um)), data.temperature_c, data.vsb, data.vds,
                                   data.vgs[gates], indexing="ij")
    measured = data.currents[..., data.quantity(quantity)][..., gates]
    return Part(quantity, g.ravel(), t.ravel(), s.ravel(), d.ravel(), v.ravel(), measured.ravel(),
                fitted.ravel(), bound(measured).ravel(), _between(v, *OFF_REGION).ravel())


def validation_parts(data, fitted, gidl_fit):
    """id and igidl on the main array and igisl on the off-gate slice, as the gates judge them."""
    data = data.only(VALIDATION)
    gates = region_gates(data.vgs)
    parts = [_grid(data, fitted, "id", gates, channel_bound)]
    if gidl_fit.absent:
        return parts
    vsb, vds, vgs = numpy.meshgrid(data.vsb, data.vds, data.vgs[gates], indexing="ij")
    drain = numpy.array([gidl_fit.law(float(w), float(l)).drain(vgs, vds, vsb) for w, l in zip(data.w_um, data.l_um)])
    drain = numpy.broadcast_to(drain[:, None], data.currents.shape[:4] + (len(gates),))
    parts.append(_grid(data, drain, "igidl", gates, gidl.allowed))

    g, t, s, o = numpy.meshgrid(numpy.arange(len(data.w_um)), data.temperature_c, data.vsb, data.off_gate,
                                indexing="ij")
    slice_vsb, slice_gate = numpy.meshgrid(data.vsb, data.off_gate, indexing="ij")
    source = numpy.array([gidl_fit.law(float(w), float(l)).source(-slice_gate, 0.0, slice_vsb)
                          for w, l in zip(data.w_um, data.l_um)])
    source = numpy.broadcast_to(source[:, None], data.slice.shape[:4])
    measured = data.slice[..., data.quantity("igisl")]
    parts.append(Part("igisl", g.ravel(), t.ravel(), s.ravel(), numpy.zeros(o.size), -o.ravel(), measured.ravel(),
                      source.ravel(), gidl.allowed(measured).ravel(), numpy.ones(o.size, dtype=bool)))
    return parts


def write_csv(data, parts, path):
    header = "geometry,temperature_c,vsb_V,vds_V,vgs_V,part,measured_A,fitted_A,error_A,bound_A,result"
    labels = numpy.array([f"W {w:g} um L {l:g} um" for w, l in zip(data.w_um, data.l_um)])

    def write(temporary):
        with open(temporary, "w") as handle:
            handle.write(header + "\n")
            for part in parts:
                error = part.fitted - part.measured
                result = numpy.where(~part.gated, "not gated",
                                     numpy.where(numpy.abs(error) <= part.bound, "pass", "miss"))
                names = labels[part.geometry]
                handle.writelines(
                    f"{names[k]},{part.celsius[k]:g},{part.vsb[k]:g},{part.vds[k]:g},{part.vgs[k]:.9g},"
                    f"{part.quantity},{part.measured[k]:.6e},{part.fitted[k]:.6e},{error[k]:.6e},"
                    f"{part.bound[k]:.6e},{result[k]}\n" for k in range(part.measured.size))

    return write_atomically(path, write)


def statistics(data, parts):
    """Worst and median |error| over its bound, per geometry, temperature, quantity and region."""
    rows = []
    for index, (w, l) in enumerate(zip(data.w_um, data.l_um)):
        for temperature in numpy.unique(parts[0].celsius):
            for part in parts:
                at = (part.geometry == index) & (part.celsius == temperature)
                share = numpy.abs(part.share[at])
                gated, reported = share[part.gated[at]], share[~part.gated[at]]
                rows.append({"w_um": float(w), "l_um": float(l), "temperature_c": float(temperature),
                             "quantity": part.quantity,
                             "off_worst": float(gated.max()) if gated.size else None,
                             "off_median": float(numpy.median(gated)) if gated.size else None,
                             "on_worst": float(reported.max()) if reported.size else None,
                             "on_median": float(numpy.median(reported)) if reported.size else None})
    return rows


def _number(value):
    return "-" if value is None else f"{value:.3g}"


def rst(data, form, rows):
    title = f"{data.model}, channel form {form}"
    text = (f"Worst and median |fitted - table| over the bound at the validation temperatures. The bound is "
            f"{RELATIVE_BOUND:.0%} or {ABSOLUTE_BOUND * 1e12:g} pA for id and {gidl.RELATIVE_BOUND:.0%} or "
            f"{gidl.ABSOLUTE_BOUND * 1e12:g} pA for igidl and igisl, whichever is larger. The off region "
            f"(Vgs {OFF_REGION[0]:g} to {OFF_REGION[1]:g} V, igisl on the off-gate slice) is gated, the "
            f"conducting region (to Vgs {VALIDATED[1]:g} V) is reported only.")
    header = ("W (um)", "L (um)", "T (C)", "part", "off worst", "off median", "on worst", "on median")
    lines = [[f"{row['w_um']:g}", f"{row['l_um']:g}", f"{row['temperature_c']:g}", row["quantity"],
              _number(row["off_worst"]), _number(row["off_median"]), _number(row["on_worst"]),
              _number(row["on_median"])] for row in rows]
    return "\n".join([title, "-" * len(title), "", text, "", rst_table(header, lines), ""])


def figure(data, parts, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure_, panels = pyplot.subplots(1, len(parts), figsize=(4.6 * len(parts), 3.8), squeeze=False)
    for panel, part in zip(panels[0], parts):
        share = numpy.clip(part.share, -5, 5)
        bins = numpy.linspace(-5, 5, 101)
        panel.hist(share[part.gated], bins=bins, color="tab:blue", alpha=0.7, label="off region, gated")
        if (~part.gated).any():
            panel.hist(share[~part.gated], bins=bins, color="tab:orange", alpha=0.5, label="conducting, reported")
        panel.axvline(-1, color="black", linewidth=0.8)
        panel.axvline(1, color="black", linewidth=0.8)
        panel.set_yscale("log")
        panel.set_title(part.quantity)
        panel.set_xlabel("(fitted - table) / bound, clipped at 5")
        panel.legend(fontsize=7)
    panels[0][0].set_ylabel("points")
    corners = ", ".join(f"{t:g}" for t in data.temperatures(VALIDATION))
    figure_.suptitle(f"{data.model}: validation residuals at {corners} C")
    figure_.tight_layout()

    def write(temporary):
        figure_.savefig(temporary, dpi=100)

    try:
        return write_atomically(path, write)
    finally:
        pyplot.close(figure_)


# evaluation counts

@dataclass(frozen=True)
class Count:
    """Evaluations one converged fit used, against its limit."""
    label: str
    used: int
    limit: int

    @property
    def share(self):
        return self.used / self.limit

    def describe(self):
        return f"{self.used} of {self.limit} evaluations, {self.label}"


def counts(flavour, choice, fits, gidl_fit, evaluations=EVALUATIONS, gidl_evaluations=gidl.FIT_EVALUATIONS):
    """Every converged fit of one flavour with the evaluations it used."""
    found = []
    label = f"{flavour} {choice.device.label()}"
    for form, fitted in choice.fits.items():
        found.append(Count(f"{label}, {form} form on every fit temperature", fitted.evaluations, evaluations))
        if fitted.first_stage:
            found.append(Count(f"{label}, {form} form, first stage", fitted.first_stage, evaluations))
        for left, used in choice.folds.get(form, {}).items():
            found.append(Count(f"{label}, {form} form without {left:g} C", used, evaluations))
    for fitted in fits:
        if fitted is not choice.fits.get(choice.form):
            found.append(Count(f"{flavour} {fitted.device.label()}, {fitted.form} form", fitted.evaluations,
                               evaluations))
            if fitted.first_stage:
                found.append(Count(f"{flavour} {fitted.device.label()}, {fitted.form} form, first stage",
                                   fitted.first_stage, evaluations))
    for law in gidl_fit.laws:
        if not law.absent:
            found.append(Count(f"{flavour} W {law.w:g} um, L {law.l:g} um, GIDL law", law.evaluations,
                               gidl_evaluations))
    return found


def check_headroom(found, headroom=HEADROOM):
    """The largest count; an error names every fit past `headroom` of its limit."""
    if not found:
        raise DeviceError("no fit to count")
    over = [count for count in found if count.used > headroom * count.limit]
    if over:
        raise DeviceError(f"{len(over)} fit{'' if len(over) == 1 else 's'} converged only past {headroom:.0%} of "
                          "the limit, where a table that moves in its seventh digit can push them over: "
                          + "; ".join(count.describe() for count in over))
    return max(found, key=lambda count: (count.share, count.used))


# stage

@dataclass
class Outcome:
    flavour: str
    form: str
    fits: int
    cpu: float              # s
    verdicts: list
    paths: list = field(default_factory=list)
    largest: Count = None
    outputs: list = field(default_factory=list)     # callables that write the outputs, for write()
    record: dict = None

    @property
    def misses(self):
        return [verdict for verdict in self.verdicts if not verdict.passed]


@dataclass
class Fitted:
    """Everything one flavour's fit gives, before its gate is held against anything."""
    choice: Choice
    fits: list              # ChannelFit a geometry, in table order
    gidl: object            # gidl.Fit
    count: int              # fits made
    counts: list            # Count of every converged fit
    fitted: numpy.ndarray   # predict() on the validation set
    verdicts: list
    parts: list             # validation_parts()


def fit_table(data, flavour_devices, cards, evaluations=EVALUATIONS, gidl_evaluations=gidl.FIT_EVALUATIONS,
              forms=thesis.FORMS):
    """The form choice, the channel and GIDL fits and the gate's verdicts of one table."""
    choice, fits, count = fit_flavour(data, flavour_devices, forms, evaluations)
    gidl_fit = gidl.fit(data, cards, gidl_evaluations)
    count += sum(not law.absent for law in gidl_fit.laws)
    found = counts(data.flavour, choice, fits, gidl_fit, evaluations, gidl_evaluations)
    fitted = predict(data, fits)
    verdicts = channel_verdicts(data, fitted) + gidl_verdicts(gidl_fit, data)
    return Fitted(choice, fits, gidl_fit, count, found, fitted, verdicts, validation_parts(data, fitted, gidl_fit))


def law_record(law):
    """One geometry's GIDL law in the record; a bin whose card has no GIDL gives an absent law."""
    if law.absent:
        return {"w_um": law.w, "l_um": law.l, "absent": True, "evaluations": 0, "worst_over_bound": law.worst}
    return {"w_um": law.w, "l_um": law.l, "absent": False, "agidl": law.edge.agidl, "bgidl": law.edge.bgidl,
            "cgidl": law.edge.cgidl, "egidl": law.edge.egidl, "toxe": law.edge.toxe, "width": law.edge.width,
            "evaluations": law.evaluations, "worst_over_bound": law.worst}


def recorded_edge(law):
    """The Edge of one record law, None where it is absent."""
    if law.get("absent", False):
        return None
    return gidl.Edge(float(law["agidl"]), float(law["bgidl"]), float(law["cgidl"]), float(law["egidl"]),
                     float(law["toxe"]), float(law["width"]))


def make_record(data, found, largest, evaluations=EVALUATIONS, gidl_evaluations=gidl.FIT_EVALUATIONS):
    """The fit record of one flavour's Fitted."""
    choice, fits, gidl_fit, verdicts = found.choice, found.fits, found.gidl, found.verdicts
    return {
        "flavour": data.flavour, "model": data.model, "ngspice": data.ngspice, "job_key": data.job_key,
        "table_sha256": table.digest(data),
        "fit_temperatures_c": data.temperatures(FIT), "additions": list(ADDITIONS),
        "fit_points": (f"id above {FLOOR:g} A at Vgs {VALIDATED[0]:g} to {VALIDATED[1]:g} V in steps of "
                       f"{FIT_GATE_STEP:g} V and at {', '.join(f'{g:g}' for g in ABOVE_THRESHOLD)} V, every Vds "
                       f"and Vsb"),
        "pulled_to_start": dict(PULLED),
        "evaluation_limit": evaluations, "gidl_evaluation_limit": gidl_evaluations, "headroom": HEADROOM,
        "largest_evaluations": {"fit": largest.label, "used": largest.used, "limit": largest.limit},
        "form": choice.form, "comparison": choice.summary(),
        "geometries": [{**fit.summary(), "cell": bool(drawn)} for fit, drawn in zip(fits, data.cell)],
        "gidl": {"absent": gidl_fit.absent, "laws": [law_record(law) for law in gidl_fit.laws]},
        "gate": [{"w_um": v.w, "l_um": v.l, "temperature_c": v.temperature, "part": v.part,
                  "passed": v.passed, "worst_over_bound": v.ratio, "point": v.describe()} for v in verdicts],
        "validation": statistics(data.only(VALIDATION), found.parts),
        "bias": bias(data, found.fitted),
    }


def fit_one(kit, flavour, build, evaluations=EVALUATIONS, gidl_evaluations=gidl.FIT_EVALUATIONS,
            cell_dir=cells.CELL_DIR):
    """Fits, validates and gates one flavour; the Outcome's outputs are written by write()."""
    build = Path(build)
    data = sweep.confirm(kit, flavour, build, cell_dir)
    cards = gidl.read(kit, flavour)
    flavour_devices = devices(cards, data)
    compared = flavour_devices[compared_geometry(data)]
    print(f"fit: {flavour} started, {len(flavour_devices)} geometries, forms compared on {compared.label()}",
          flush=True)
    start, cpu = time.monotonic(), time.process_time()

    found = fit_table(data, flavour_devices, cards, evaluations, gidl_evaluations)
    largest = check_headroom(found.counts)
    record = make_record(data, found, largest, evaluations, gidl_evaluations)
    choice, verdicts, rows = found.choice, found.verdicts, record["validation"]
    parts = found.parts
    outputs = [
        lambda: write_record(build, flavour, record),
        lambda: write_csv(data, parts, build / "fit" / f"{flavour}_validation.csv"),
        lambda: figure(data, parts, build / "report" / f"fit_errors_{flavour}.png"),
        lambda: write_atomically(build / "report" / f"fit_{flavour}.rst",
                         lambda temporary: temporary.write_text(rst(data, choice.form, rows)))]

    outcome = Outcome(flavour, choice.form, found.count, time.process_time() - cpu, verdicts, [], largest, outputs,
                      record)
    print(f"fit: {flavour} done, {found.count} fits, {outcome.cpu:.1f} CPU-s, {time.monotonic() - start:.1f} s, "
          f"form {choice.form}, {len(outcome.misses)} of {len(verdicts)} verdicts missed, largest count "
          f"{largest.describe()}", flush=True)
    return outcome


def write_record(build, flavour, record):
    return write_atomically(Path(build) / "fit" / f"{flavour}.json",
                            lambda temporary: temporary.write_text(json.dumps(record, indent=1) + "\n"))


def write(outcome):
    """Writes one flavour's record, validation table, histogram and report, and returns their paths."""
    outcome.paths = [output() for output in outcome.outputs]
    return outcome.paths


def run(kit, flavours=FLAVOURS, build="build", evaluations=EVALUATIONS, gidl_evaluations=gidl.FIT_EVALUATIONS,
        cell_dir=cells.CELL_DIR):
    """Fits, validates and gates each flavour, and returns {flavour: Outcome}; nothing is written yet.

    A miss does not stop the stage: each Outcome lists its misses for the caller to hold against the
    pending list before write()."""
    flavours = list(dict.fromkeys(flavours))
    if not flavours:
        raise DeviceError("no device flavour named")
    return {flavour: fit_one(kit, flavour, build, evaluations, gidl_evaluations, cell_dir) for flavour in flavours}


# pending list

PENDING_PREFIX = "own:fit:"


def pending_key(flavour, w, l):
    return f"{PENDING_PREFIX}{flavour}:W{w:g}_L{l:g}"


def _times(ratio):
    # a miss just past the bound would read as "1 times" in three digits
    return f"{ratio:.3g}" if abs(ratio - 1) >= 0.005 else f"{ratio:.5f}"


def missed_geometries(outcomes):
    """{pending key: row reason} of every geometry with a missed verdict, worst first within it."""
    rows = {}
    for outcome in outcomes.values():
        grouped = {}
        for verdict in outcome.misses:
            grouped.setdefault((verdict.w, verdict.l), []).append(verdict)
        for (w, l), misses in grouped.items():
            misses.sort(key=lambda verdict: (verdict.temperature, verdict.part))
            parts = "; ".join(f"{v.part} {_times(v.ratio)} times its bound at {v.temperature:g} C ({v.quantity} at Vsb "
                              f"{v.vsb:g} V, Vds {v.vds:g} V, Vgs {v.vgs:g} V: fitted {v.fitted * 1e12:.4g} pA, "
                              f"table {v.measured * 1e12:.4g} pA)" for v in misses)
            rows[pending_key(outcome.flavour, w, l)] = f"left out of the estimator at the missed corners: {parts}"
    return rows


def check_pending(outcomes, rows):
    """Problems between the gate's misses and the pending list's own:fit rows of the fitted flavours.

    Every missed geometry must stand in the list under its key; a row of a fitted flavour under which
    nothing misses must go."""
    fitted = {outcome.flavour for outcome in outcomes.values()}
    return pending.disagreements(rows, PENDING_PREFIX, missed_geometries(outcomes),
                                 lambda key: key[len(PENDING_PREFIX):].split(":")[0] in fitted)


# summary of every fitted flavour

SUMMARY_NOTE = (
    "Each entry is the worst and the median |fitted - table| over the part's bound at one validation "
    "temperature, worst / median. The channel bound is 5 % or 0.56 pA over the off region (Vgs -0.4 to "
    "0 V, every Vds and Vsb), the gate; the GIDL bound is 1 % or 0.01 pA over igidl of the off region "
    "and igisl of the off-gate slice, the gate; the conducting region (Vgs 0 to 0.6 V) is reported on "
    "the channel bound and not gated. Above 1 misses.")


def _pair(rows, temperature, quantities, key):
    found = [row for row in rows if row["temperature_c"] == temperature and row["quantity"] in quantities
             and row[f"{key}_worst"] is not None]
    if not found:
        return "-"
    worst = max(row[f"{key}_worst"] for row in found)
    median = max(row[f"{key}_median"] for row in found)
    return f"{worst:.2f} / {median:.2f}"


def summary_rst(records, build, label):
    """One table over the flavours' fit records: form, channel, GIDL and conducting errors."""
    header = ["flavour", "W (um)", "L (um)", "cell", "form"]
    temperatures = sorted({row["temperature_c"] for record in records for row in record["validation"]})
    for part in ("channel", "GIDL", "conducting"):
        header += [f"{part} {t:g} C" for t in temperatures]
    lines = []
    for record in records:
        absent = record["gidl"]["absent"]
        for geometry in record["geometries"]:
            rows = [row for row in record["validation"]
                    if row["w_um"] == geometry["w_um"] and row["l_um"] == geometry["l_um"]]
            line = [record["flavour"], f"{geometry['w_um']:g}", f"{geometry['l_um']:g}",
                    "yes" if geometry.get("cell") else "no", record["form"]]
            line += [_pair(rows, t, ("id",), "off") for t in temperatures]
            line += ["absent" if absent else _pair(rows, t, ("igidl", "igisl"), "off") for t in temperatures]
            line += [_pair(rows, t, ("id",), "on") for t in temperatures]
            lines.append(line)
    return "\n".join([f".. Written by gileak fit from {build}/ ({label}).", "", SUMMARY_NOTE, "",
                      rst_table(header, lines), ""])
