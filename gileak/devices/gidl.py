"""GIDL, GISL and junction parts of the kit's transistors."""

import ast
import math
import re
from dataclasses import dataclass

import lmfit
import numpy

from . import DeviceError, geometry, model_name
from . import table as tables
from .table import FIT, VALIDATION

# BSIM4v5 constants, as ngspice 45 compiles them
BOLTZMANN_OVER_CHARGE = 8.617087e-5     # V/K
KELVIN = 273.15
GIDL_EXP_FLOOR = 3.720075976e-44        # replaces exp(-bgidl / field) once the exponent passes 100
MIN_EXP = 1.713908431e-15
EXP_THRESHOLD = 34.0

# A diffusion with neither area nor perimeter gets this saturation current, at every temperature.
SATURATION_FLOOR = 1e-14                # A

# gate of the GIDL part
RELATIVE_BOUND = 0.01
ABSOLUTE_BOUND = 0.01e-12               # A
OFF_REGION = (-0.4, 0.0)                # Vgs of the main array, V

FIT_EVALUATIONS = 2000

_GIDL_TERMS = ("agidl", "bgidl", "cgidl", "egidl")


# expressions of the model library

_ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)", re.I)
_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.I)
_SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
_FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
              "tanh": math.tanh, "cosh": math.cosh, "floor": math.floor,
              "pwr": lambda x, y: math.copysign(abs(x) ** y, x)}


def assignments(text):
    """name = value pairs of a .param, .subckt or .model line, names in lower case."""
    depth, depths = 0, []
    for char in text:
        depths.append(depth)
        depth += (char in "{(") - (char in "})")
    found = [match for match in _ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    pairs = {}
    for this, following in zip(found, found[1:] + [None]):
        value = text[this.end():following.start() if following else len(text)]
        # an inline comment runs to the next assignment once continuation lines are joined
        pairs[this.group(1).lower()] = value.split(";")[0].strip()
    return pairs


def _number(match):
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix.startswith("mil"):
        scale = 25.4e-6
    else:
        scale = _SCALES.get(suffix[:1], 1.0)
    return repr(float(match.group(1)) * scale)


class Scope:
    """Parameter texts of one level of the library, evaluated on demand."""

    def __init__(self, texts, parent=None, where="the model library"):
        self.texts = texts
        self.parent = parent
        self.where = where
        self._values = {}
        self._open = set()

    def value(self, name, shifted=False):
        if name not in self.texts:
            if self.parent is None:
                raise DeviceError(f"{self.where}: parameter {name} is not defined")
            return self.parent.value(name, shifted)
        if self.texts[name] is None:
            raise DeviceError(f"{self.where}: parameter {name} is defined more than once with different values")
        key = (name, shifted)
        if key not in self._values:
            if key in self._open:
                raise DeviceError(f"{self.where}: parameter {name} refers to itself")
            self._open.add(key)
            try:
                self._values[key] = self.evaluate(self.texts[name], shifted)
            finally:
                self._open.discard(key)
        return self._values[key]

    def evaluate(self, text, shifted=False):
        source = _NUMBER.sub(_number, text).replace("{", "(").replace("}", ")").replace("^", "**")
        try:
            tree = ast.parse(source.strip(), mode="eval")
        except SyntaxError:
            raise DeviceError(f"{self.where}: cannot read the expression '{text}'") from None
        return float(self._node(tree.body, text, shifted))

    def fixed(self, text, name):
        """The value of a text that must not depend on a Monte Carlo term."""
        nominal, shifted = self.evaluate(text), self.evaluate(text, shifted=True)
        if nominal != shifted:
            raise DeviceError(f"{self.where}: {name} = {text} depends on a Monte Carlo term")
        return nominal

    def _node(self, node, text, shifted):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id.lower(), shifted)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = self._node(node.operand, text, shifted)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](self._node(node.left, text, shifted),
                                              self._node(node.right, text, shifted))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id.lower()
            arguments = [self._node(argument, text, shifted) for argument in node.args]
            # We take a Monte Carlo term at its nominal value and evaluate once more with it moved by its
            # deviation, so that a parameter that the tt section leaves random is refused, never averaged.
            if function in ("agauss", "gauss") and len(arguments) == 3:
                nominal, deviation = arguments[0], arguments[1]
                if not shifted:
                    return nominal
                return nominal + deviation if function == "agauss" else nominal * (1 + deviation)
            if function in _FUNCTIONS:
                return _FUNCTIONS[function](*arguments)
        raise DeviceError(f"{self.where}: cannot evaluate '{ast.unparse(node)}' in '{text}'")


def library_scopes(lines, model):
    """The global parameters of the library and the parameters of one subcircuit, as texts."""
    global_texts, subckt_texts, depth, inside = {}, {}, 0, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = len(words) > 1 and words[1].lower() == model
            if inside:
                subckt_texts.update(assignments(line))
        elif keyword == ".ends":
            depth -= 1
            inside = False
        elif keyword == ".param" and depth == 0:
            # a name given two different values is kept as None and refused where it is used
            for name, text in assignments(line).items():
                global_texts[name] = text if global_texts.get(name, text) == text else None
        elif keyword == ".param" and inside:
            subckt_texts.update(assignments(line))
    return global_texts, subckt_texts


def option_scale(lines):
    """Metres per unit of an instance's W and L, from the library's .option scale."""
    scales = {assignments(line)["scale"] for line in lines
              if line.split()[0].lower() in (".option", ".options") and "scale" in assignments(line)}
    if len(scales) != 1:
        raise DeviceError(f"the model library sets scale {len(scales)} ways ({', '.join(sorted(scales))}), "
                          f"expected one")
    return Scope({}).evaluate(scales.pop())


def card_texts(lines, cards):
    """name = value texts of each named model card."""
    found = {card: [] for card in cards}
    for line in lines:
        words = line.split(maxsplit=2)
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() in found:
            found[words[1].lower()].append(line)
    for card, matches in found.items():
        if len(matches) != 1:
            raise DeviceError(f"model card {card}: found {len(matches)} times in the model library, expected once")
    return {card: assignments(matches[0]) for card, matches in found.items()}


# the card's own law

@dataclass(frozen=True)
class Edge:
    """BSIM4v5 GIDL law of one diffusion edge.

    agidl in A/V, bgidl in V/m, cgidl in V^3, egidl in V, toxe and width in m. Voltages are in the
    device's own frame, the magnitudes of the device table (a pfet mirrored).

    The law takes the terminal voltages, while ngspice applies it behind the drain and source
    resistance and with the poly-depleted gate voltage. In the off region and on the slice of the
    last full run this moves igidl by at most 2.3e-4 of its value (pfet_01v8, W 1 um, L 0.15 um at
    175 C, with 0.14 uA of channel current). Above Vgs 0 the gap grows to 6 %."""
    agidl: float
    bgidl: float
    cgidl: float
    egidl: float
    toxe: float
    width: float

    def current(self, v_gate, v_bulk):
        """Edge current in A, v_gate the diffusion above the gate and v_bulk the diffusion above the bulk."""
        v_gate, v_bulk = numpy.broadcast_arrays(numpy.asarray(v_gate, dtype=float),
                                                numpy.asarray(v_bulk, dtype=float))
        if self.agidl <= 0 or self.bgidl <= 0 or self.cgidl <= 0:
            return numpy.zeros(v_gate.shape)
        field = (v_gate - self.egidl) / (3 * self.toxe)
        on = (field > 0) & (v_bulk > 0)
        safe = numpy.where(on, field, 1.0)
        exponent = self.bgidl / safe
        tunnel = numpy.where(exponent < 100, numpy.exp(-numpy.minimum(exponent, 100)), GIDL_EXP_FLOOR)
        cube = numpy.where(on, v_bulk, 0.0) ** 3
        return numpy.where(on, self.agidl * self.width * safe * tunnel * cube / (self.cgidl + cube), 0.0)

    def drain(self, vgs, vds, vsb):
        """igidl in A at the table's bias magnitudes."""
        vgs, vds, vsb = (numpy.asarray(v, dtype=float) for v in (vgs, vds, vsb))
        return self.current(vds - vgs, vds + vsb)

    def source(self, vgs, vds, vsb):
        """igisl in A at the table's bias magnitudes. The source edge sees Vsg and Vsb, whatever Vds is."""
        vgs, vds, vsb = numpy.broadcast_arrays(*(numpy.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        return self.current(-vgs, vsb)


@dataclass(frozen=True)
class Card:
    """Effective parameters of the bin that holds one geometry, one finger."""
    flavour: str
    card: str
    w: float            # um, drawn
    l: float            # um, drawn
    leff: float         # m
    weff: float         # m
    weff_cj: float      # m
    edge: object        # Edge, or None where the card turns GIDL off
    diomod: int
    njs: float
    njd: float
    ijthsfwd: float     # A
    ijthdfwd: float     # A
    tunnelling: float   # largest trap-assisted tunnelling density, jtss to jtsswgd

    def label(self):
        return f"W {self.w:g} um, L {self.l:g} um"


class Cards:
    """The model cards of one flavour, read once from the kit's library."""

    def __init__(self, kit, flavour):
        lines = geometry.library_lines(kit.models, kit.section)
        self.flavour = flavour
        self.record = geometry.flavour_bins(lines, flavour)
        self.scale = option_scale(lines)
        global_texts, self._subckt_texts = library_scopes(lines, model_name(flavour))
        self._library = Scope(global_texts)
        self._texts = card_texts(lines, [found.card for found in self.record.bins])
        for card, texts in self._texts.items():
            version = texts.get("version", "")
            if not re.fullmatch(r"4\.50*", version):
                raise DeviceError(f"{flavour}: card {card} has version {version or 'unset'}, but this code "
                                  f"follows ngspice's BSIM4v5, which evaluates version 4.5")
        # every bin with agidl = 0 and no size term of it makes GIDL exactly zero
        self.absent = all(self._raw(found, name, 0.0) == 0
                          for found in self.record.bins for name in ("agidl", "lagidl", "wagidl", "pagidl"))

    def _scope(self, found, w, l):
        texts = dict(self._subckt_texts, w=repr(float(w)), l=repr(float(l)))
        return Scope(texts, parent=self._library, where=f"{self.flavour} card {found.card}")

    def _raw(self, found, name, default, w=None, l=None):
        text = self._texts[found.card].get(name)
        if text is None:
            return default
        scope = self._scope(found, found.wmin if w is None else w, found.lmin if l is None else l)
        return scope.fixed(text, name)

    def holding(self, w, l):
        """The bin that holds W and L in um."""
        geometry.check(self.record, [geometry.Geometry(w, l, cell=False)])
        held = [found for found in self.record.bins if found.holds(w, l)]
        if len(held) != 1:
            raise DeviceError(f"{self.flavour}: W {w:g} um, L {l:g} um lies in {len(held)} bins")
        return held[0]

    def raw(self, w, l, name, default=0.0):
        """One card value of the bin that holds W and L, before binning."""
        return self._raw(self.holding(w, l), name, default, w, l)

    def at(self, w, l):
        """The card of one geometry, W and L in um."""
        found = self.holding(w, l)

        def value(name, default):
            return self._raw(found, name, default, w, l)

        nf = self._scope(found, w, l).fixed("nf", "nf") if "nf" in self._subckt_texts else 1.0
        l_new = l * self.scale + value("xl", 0.0)
        w_new = w * self.scale / nf + value("xw", 0.0)
        length_l, length_w = l_new ** value("lln", 1.0), w_new ** value("lwn", 1.0)
        width_l, width_w = l_new ** value("wln", 1.0), w_new ** value("wwn", 1.0)
        dl = value("lint", 0.0) + value("ll", 0.0) / length_l + value("lw", 0.0) / length_w \
            + value("lwl", 0.0) / (length_l * length_w)
        dw = value("wint", 0.0) + value("wl", 0.0) / width_l + value("ww", 0.0) / width_w \
            + value("wwl", 0.0) / (width_l * width_w)
        dwc = value("dwc", value("wint", 0.0))
        dwj = value("dwj", dwc) + value("wlc", 0.0) / width_l + value("wwc", 0.0) / width_w \
            + value("wwlc", 0.0) / (width_l * width_w)
        leff, weff, weff_cj = l_new - 2 * dl, w_new - 2 * dw, w_new - 2 * dwj
        if min(leff, weff, weff_cj) <= 0:
            raise DeviceError(f"{self.flavour} {found.card}: W {w:g} um, L {l:g} um gives no positive "
                              f"effective size")

        edge = None
        if not self.absent:
            # binunit 1 takes the size terms per micron, any other value per metre
            if int(value("binunit", 1.0)) == 1:
                inverse = (1e-6 / leff, 1e-6 / weff, 1e-12 / (leff * weff))
            else:
                inverse = (1 / leff, 1 / weff, 1 / (leff * weff))
            binned = {name: value(name, default) + sum(value(prefix + name, 0.0) * factor
                                                       for prefix, factor in zip("lwp", inverse))
                      for name, default in zip(_GIDL_TERMS, (0.0, 2.3e9, 0.5, 0.8))}
            if binned["agidl"] > 0 and binned["bgidl"] > 0 and binned["cgidl"] > 0:
                edge = Edge(**binned, toxe=value("toxe", 30e-10), width=weff_cj)

        njs, ijthsfwd = value("njs", 1.0), value("ijthsfwd", 0.1)
        ijthdfwd = value("ijthdfwd", ijthsfwd)
        tunnelling = max(abs(value(name, 0.0))
                         for name in ("jtss", "jtsd", "jtssws", "jtsswd", "jtsswgs", "jtsswgd"))
        return Card(flavour=self.flavour, card=found.card, w=w, l=l, leff=leff, weff=weff, weff_cj=weff_cj,
                    edge=edge, diomod=int(value("diomod", 1.0)), njs=njs, njd=value("njd", njs),
                    ijthsfwd=ijthsfwd if ijthsfwd > 0 else 0.1, ijthdfwd=ijthdfwd if ijthdfwd > 0 else 0.1,
                    tunnelling=tunnelling)


def read(kit, flavour):
    return Cards(kit, flavour)


def junction(card, v_bulk, temperature, side="drain", gmin=0.0):
    """Current in A from the bulk into one diffusion of zero area, as ngspice reports ibd or ibs.

    v_bulk is the bulk above the diffusion in the device's own frame (negative in reverse), temperature
    in C. The law is dioMod 1 with the saturation floor, the emission coefficient njs (njd) and the
    forward knee ijthsfwd (ijthdfwd). gmin is the simulator's shunt that ngspice adds to the same value."""
    if card.diomod != 1:
        raise DeviceError(f"{card.flavour} {card.card}: diomod {card.diomod}, only diomod 1 is modelled")
    if card.tunnelling != 0:
        raise DeviceError(f"{card.flavour} {card.card}: the card gives trap-assisted tunnelling, which is not "
                          f"modelled")
    if side not in ("drain", "source"):
        raise DeviceError(f"junction side '{side}' is neither drain nor source")
    emission, knee = (card.njd, card.ijthdfwd) if side == "drain" else (card.njs, card.ijthsfwd)
    v_bulk = numpy.asarray(v_bulk, dtype=float)
    thermal = emission * BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
    limit = thermal * math.log(knee / SATURATION_FLOOR + 1)
    at_limit = SATURATION_FLOOR * math.exp(limit / thermal)
    ratio = numpy.minimum(v_bulk, limit) / thermal
    diode = numpy.where(ratio < -EXP_THRESHOLD, SATURATION_FLOOR * (MIN_EXP - 1),
                        SATURATION_FLOOR * (numpy.exp(numpy.maximum(ratio, -EXP_THRESHOLD)) - 1))
    linear = at_limit - SATURATION_FLOOR + at_limit / thermal * (v_bulk - limit)
    return numpy.where(v_bulk <= limit, diode, linear) + gmin * v_bulk


# fitted edge law

@dataclass(frozen=True)
class Law:
    """The edge law fitted to one geometry's igidl, or its absence."""
    flavour: str
    w: float                # um
    l: float                # um
    edge: object            # fitted Edge, or None where the card has no GIDL
    start: object           # the card's Edge, the fit's starting point
    evaluations: int
    points: int
    temperatures: tuple     # C, the fit set
    worst: float            # largest |law - table| over its bound on the fit points

    @property
    def absent(self):
        return self.edge is None

    def drain(self, vgs, vds, vsb):
        if self.edge is None:
            return numpy.zeros(numpy.broadcast(vgs, vds, vsb).shape)
        return self.edge.drain(vgs, vds, vsb)

    def source(self, vgs, vds, vsb):
        if self.edge is None:
            return numpy.zeros(numpy.broadcast(vgs, vds, vsb).shape)
        return self.edge.source(vgs, vds, vsb)

    def label(self):
        return f"W {self.w:g} um, L {self.l:g} um"


@dataclass(frozen=True)
class Fit:
    flavour: str
    absent: bool            # every bin of the card has agidl = 0
    laws: tuple

    def law(self, w, l):
        found = [law for law in self.laws if math.isclose(law.w, w, abs_tol=1e-9)
                 and math.isclose(law.l, l, abs_tol=1e-9)]
        if len(found) != 1:
            raise DeviceError(f"{self.flavour}: no GIDL law for W {w:g} um, L {l:g} um")
        return found[0]


def allowed(current):
    """The gate's bound in A for a table current in A."""
    return numpy.maximum(RELATIVE_BOUND * numpy.abs(current), ABSOLUTE_BOUND)


def _off_gates(data):
    low, high = OFF_REGION
    return numpy.flatnonzero((data.vgs >= low - 1e-9) & (data.vgs <= high + 1e-9))


def _main_bias(data, gates):
    vsb, vds, vgs = numpy.meshgrid(data.vsb, data.vds, data.vgs[gates], indexing="ij")
    return vgs, vds, vsb


def fit_geometry(data, card, evaluations=FIT_EVALUATIONS):
    """The edge law of one geometry from igidl of the main array's off region at the fit temperatures."""
    data = data.only(FIT)
    where = f"{data.flavour} {card.label()}"
    index = data.geometry_index(card.w, card.l)
    gates = _off_gates(data)
    vgs, vds, vsb = _main_bias(data, gates)
    measured = data.currents[index][:, :, :, gates, data.quantity("igidl")]
    temperatures = tuple(float(t) for t in data.temperature_c)

    if card.edge is None:
        if numpy.any(measured != 0):
            raise DeviceError(f"{where}: the card has no GIDL here, but the table's igidl reaches "
                              f"{numpy.max(numpy.abs(measured)):.4g} A")
        return Law(data.flavour, card.w, card.l, None, None, 0, measured.size, temperatures, 0.0)

    start = card.edge
    scale = allowed(measured)
    v_gate, v_bulk = vds - vgs, vds + vsb

    def trial(parameters):
        return Edge(agidl=start.agidl * parameters["agidl"].value, bgidl=start.bgidl * parameters["bgidl"].value,
                    cgidl=start.cgidl * parameters["cgidl"].value, egidl=start.egidl + parameters["egidl"].value,
                    toxe=start.toxe, width=start.width)

    # each point weighs by its gate bound, so the fit minimises the gate's own measure
    def residual(parameters):
        return ((trial(parameters).current(v_gate, v_bulk) - measured) / scale).ravel()

    # The fit moves the card's agidl, bgidl and cgidl by factors and egidl by volts, all starting from
    # the card, so that the four unknowns are of one size for the solver.
    parameters = lmfit.Parameters()
    for name, value in (("agidl", 1.0), ("bgidl", 1.0), ("cgidl", 1.0), ("egidl", 0.0)):
        parameters.add(name, value=value)
    result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=evaluations)
    if not result.success:
        raise DeviceError(f"{where}: the GIDL fit did not converge within {evaluations} evaluations "
                          f"({result.message})")
    edge = trial(result.params)
    worst = float(numpy.max(numpy.abs(residual(result.params))))
    return Law(data.flavour, card.w, card.l, edge, start, int(result.nfev), measured.size, temperatures, worst)


def fit(data, cards, evaluations=FIT_EVALUATIONS):
    """One law a geometry of the table, or the flavour's GIDL recorded as absent from its card."""
    if data.flavour != cards.flavour:
        raise DeviceError(f"the device table is of {data.flavour}, the cards of {cards.flavour}")
    fit_set = data.only(FIT)
    if cards.absent:
        carried = numpy.abs(fit_set.currents[..., [fit_set.quantity("igidl"), fit_set.quantity("igisl")]])
        if numpy.any(carried != 0):
            raise DeviceError(f"{data.flavour}: every card has agidl = 0, but the table's GIDL reaches "
                              f"{carried.max():.4g} A")
        return Fit(data.flavour, True, ())
    laws = tuple(fit_geometry(fit_set, cards.at(float(w), float(l)), evaluations)
                 for w, l in zip(fit_set.w_um, fit_set.l_um))
    return Fit(data.flavour, False, laws)


# gate

@dataclass(frozen=True)
class Miss:
    """One judged point of an edge."""
    quantity: str       # igidl on the main array, igisl on the off-gate slice
    vsb: float          # V
    vds: float          # V
    vgs: float          # V, the slice's gate as -off_gate
    law: float          # A
    table: float        # A

    @property
    def error(self):
        return self.law - self.table

    @property
    def bound(self):
        return float(allowed(self.table))

    @property
    def ratio(self):
        return abs(self.error) / self.bound

    def describe(self):
        return (f"{self.quantity} at Vsb {self.vsb:g} V, Vds {self.vds:g} V, Vgs {self.vgs:g} V: law "
                f"{self.law:.5g} A, table {self.table:.5g} A, {self.ratio:.3g} times the bound")


@dataclass(frozen=True)
class Verdict:
    """Worst point of each edge for one geometry at one validation temperature."""
    flavour: str
    w: float
    l: float
    temperature: float
    drain: Miss
    source: Miss

    @property
    def worst(self):
        return self.source if self.source.ratio > self.drain.ratio else self.drain

    @property
    def passed(self):
        return self.worst.ratio <= 1

    def describe(self):
        return f"{self.flavour} W {self.w:g} um, L {self.l:g} um at {self.temperature:g} C: {self.worst.describe()}"


def worst_point(quantity, law, measured, vgs, vds, vsb):
    """The point of the largest error over its bound, the first of equals."""
    ratios = numpy.abs(law - measured) / allowed(measured)
    k = numpy.unravel_index(int(numpy.argmax(ratios)), ratios.shape)
    return Miss(quantity, float(vsb[k]), float(vds[k]), float(vgs[k]), float(law[k]), float(measured[k]))


def gate(fitted, data):
    """Every off point of both edges at the validation temperatures, one Verdict a geometry and temperature."""
    if fitted.flavour != data.flavour:
        raise DeviceError(f"the GIDL fit is of {fitted.flavour}, the device table of {data.flavour}")
    data = data.only(VALIDATION)
    gates = _off_gates(data)
    vgs, vds, vsb = _main_bias(data, gates)
    slice_vsb, slice_gate = numpy.meshgrid(data.vsb, data.off_gate, indexing="ij")
    slice_vgs, slice_vds = -slice_gate, numpy.zeros(slice_gate.shape)
    drain_index, source_index = data.quantity("igidl"), data.quantity("igisl")

    verdicts = []
    for index, (w, l) in enumerate(zip(data.w_um, data.l_um)):
        if fitted.absent:
            law = Law(data.flavour, float(w), float(l), None, None, 0, 0, (), 0.0)
        else:
            law = fitted.law(float(w), float(l))
        drain_law = law.drain(vgs, vds, vsb)
        source_law = law.source(slice_vgs, slice_vds, slice_vsb)
        for t, temperature in enumerate(data.temperature_c):
            drain = worst_point("igidl", drain_law, data.currents[index, t][:, :, gates, drain_index], vgs, vds, vsb)
            source = worst_point("igisl", source_law, data.slice[index, t][:, :, source_index],
                                 slice_vgs, slice_vds, slice_vsb)
            verdicts.append(Verdict(data.flavour, law.w, law.l, float(temperature), drain, source))
    return verdicts


def validate(kit, path, evaluations=FIT_EVALUATIONS):
    """Fits and gates one flavour's device table, and returns the fit and its verdicts."""
    data = tables.read(path)
    fitted = fit(data, read(kit, data.flavour), evaluations)
    return fitted, gate(fitted, data)
