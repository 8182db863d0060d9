"""Model bins of each flavour and the geometries that the sweep covers."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells
from . import FLAVOURS, PREFIX, DeviceError, flavour_of, model_name

LADDER_LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
LADDER_WIDTHS = (0.42, 1.0)


@dataclass(frozen=True)
class Bin:
    """One binned model card, its edges in um, holding lmin <= L < lmax and wmin <= W < wmax."""
    card: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        return (_picometres(self.lmin) <= _picometres(l) < _picometres(self.lmax)
                and _picometres(self.wmin) <= _picometres(w) < _picometres(self.wmax))


@dataclass(frozen=True)
class Geometry:
    w: float    # um
    l: float    # um
    cell: bool  # drawn in at least one described cell

    def label(self):
        return f"W {self.w:g} um, L {self.l:g} um"


@dataclass(frozen=True)
class Flavour:
    name: str
    model: str
    polarity: int   # +1 for nmos cards, -1 for pmos
    bins: tuple


# Edges compare as whole picometres, so that an edge written as 4.2e-7 m and a width of 0.42 um
# meet exactly and the half-open rule holds at the edge.
def _picometres(um):
    return round(um * 1e6)


# model library

def _logical_lines(path):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def _unquote(word):
    return word.strip("\"'")


def library_lines(models, section):
    """Logical lines of one section of a model library, with every .include and .lib followed."""
    models = Path(models)
    if not models.is_file():
        raise DeviceError(f"model file missing: {models}")
    collected = []
    _collect(models, section, collected, [])
    return collected


def _section(path, lines, section):
    words = [line.lower().split() for line in lines]
    start = next((n for n, found in enumerate(words) if found == [".lib", section.lower()]), None)
    if start is None:
        raise DeviceError(f"{path}: no section '{section}'")
    end = next((n for n in range(start + 1, len(lines)) if words[n][0] == ".endl"), None)
    if end is None:
        raise DeviceError(f"{path}: section '{section}' has no .endl")
    return lines[start + 1:end]


def _collect(path, section, collected, trail):
    key = (path.resolve(), section)
    if key in trail:
        raise DeviceError(f"{path}: the model files include each other in a loop")
    trail = trail + [key]
    lines = _logical_lines(path)
    if section is not None:
        lines = _section(path, lines, section)

    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        # a section definition inside an included file is read only where a .lib names it
        if keyword == ".lib" and len(words) == 2:
            skipping = True
            continue
        if keyword == ".endl":
            skipping = False
            continue
        if skipping:
            continue
        if keyword in (".include", ".inc") and len(words) >= 2:
            _collect(_included(path, words[1]), None, collected, trail)
        elif keyword == ".lib" and len(words) >= 3:
            _collect(_included(path, words[1]), words[2], collected, trail)
        else:
            collected.append(line)


def _included(parent, word):
    path = (parent.parent / _unquote(word))
    if not path.is_file():
        raise DeviceError(f"{parent}: included model file missing: {path}")
    return path


_EDGE = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)(?![\w.])", re.I)


def flavour_bins(lines, flavour):
    """The model cards of the flavour's subcircuit in a library's logical lines."""
    model = model_name(flavour)
    inner = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == model
            if inside:
                inner.append([])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "m" and len(words) > 5:
            inner[-1].append(words[5].lower())
    if not inner:
        raise DeviceError(f"the kit's models have no device flavour {flavour} (no subcircuit {model})")
    if len(inner) != 1 or len(inner[0]) != 1:
        raise DeviceError(f"{model}: expected one subcircuit with one transistor in the models, "
                          f"found {len(inner)} subcircuits with {sum(len(x) for x in inner)} transistors")
    card_name = inner[0][0]

    bins, types = [], set()
    card = re.compile(rf"{re.escape(card_name)}\.\d+")
    for line in lines:
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 3 or not card.fullmatch(words[1].lower()):
            continue
        types.add(words[2].lower())
        edges = {}
        for key, value in _EDGE.findall(line):
            if key.lower() in edges:
                raise DeviceError(f"{model}: card {words[1]} gives {key} twice")
            edges[key.lower()] = float(value) * 1e6
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in edges]
        if missing:
            raise DeviceError(f"{model}: card {words[1]} has no numeric {', '.join(missing)}")
        bins.append(Bin(words[1].lower(), edges["lmin"], edges["lmax"], edges["wmin"], edges["wmax"]))
    if not bins:
        raise DeviceError(f"{model}: no binned card {card_name}.N in the models")
    if len(types) != 1 or types - {"nmos", "pmos"}:
        raise DeviceError(f"{model}: cards of type {', '.join(sorted(types))}, expected one of nmos, pmos")
    polarity = 1 if types == {"nmos"} else -1
    return Flavour(flavour, model, polarity, tuple(bins))


def flavours(kit, names):
    """Flavour records with their bins, from one read of the kit's model library."""
    for name in names:
        model_name(name)
    lines = library_lines(kit.models, kit.section)
    return {name: flavour_bins(lines, name) for name in names}


# geometries

def inside(flavour, w, l):
    return any(card.holds(w, l) for card in flavour.bins)


def check(flavour, geometries):
    """Refuses every geometry outside the flavour's bins, all of them in one error."""
    refused = [g for g in geometries if not inside(flavour, g.w, g.l)]
    if refused:
        spans = "; ".join(f"L {b.lmin:g}-{b.lmax:g}, W {b.wmin:g}-{b.wmax:g}" for b in flavour.bins[:4])
        more = f" and {len(flavour.bins) - 4} more" if len(flavour.bins) > 4 else ""
        raise DeviceError("; ".join(f"{flavour.name}: {g.label()} lies in no model bin" for g in refused)
                          + f" (bins lmin <= L < lmax, wmin <= W < wmax in um: {spans}{more})")
    return geometries


def drawn(kit, cell_dir=cells.CELL_DIR):
    """The flavours that the described cells draw, in name order."""
    found = set()
    for name in cells.available(cell_dir):
        for device in kit.subckt(name).devices:
            try:
                found.add(flavour_of(device["model"]))
            except DeviceError:
                raise DeviceError(f"{name} {device['name']}: {device['model']} is no {PREFIX} transistor, "
                                  f"which the device sweep cannot cover") from None
    return sorted(found)


def stage_flavours(kit, named=None, cell_dir=cells.CELL_DIR):
    """The flavours a device stage covers: those named, or the specification's and every flavour that a
    described cell draws. Each is checked against the kit's models, so one it lacks stops the stage by name."""
    chosen = list(dict.fromkeys(named or (*FLAVOURS, *drawn(kit, cell_dir))))
    flavours(kit, chosen)
    return chosen


def cell_geometries(kit, flavour, cell_dir=cells.CELL_DIR):
    """(W, L) in um of every transistor of the flavour in the described cells."""
    model = model_name(flavour)
    found = set()
    for name in cells.available(cell_dir):
        for device in kit.subckt(name).devices:
            if device["model"] == model:
                found.add((round(device["w"], 6), round(device["l"], 6)))
    return sorted(found, key=lambda pair: (pair[1], pair[0]))


def plan(kit, flavour, cell_dir=cells.CELL_DIR):
    """The cell geometries of the flavour and the length ladder points inside its bins.

    A cell geometry outside the bins is refused, and a ladder point outside them is left out."""
    drawn = cell_geometries(kit, flavour.name, cell_dir)
    geometries = {pair: Geometry(*pair, cell=True) for pair in drawn}
    check(flavour, list(geometries.values()))
    for l in LADDER_LENGTHS:
        for w in LADDER_WIDTHS:
            if (w, l) not in geometries and inside(flavour, w, l):
                geometries[(w, l)] = Geometry(w, l, cell=False)
    return sorted(geometries.values(), key=lambda g: (g.l, g.w))


def requested(kit, flavour, pairs, cell_dir=cells.CELL_DIR):
    """Geometries given as (W, L) pairs in um, each checked against the bins."""
    drawn = set(cell_geometries(kit, flavour.name, cell_dir))
    geometries = [Geometry(round(w, 6), round(l, 6), cell=(round(w, 6), round(l, 6)) in drawn)
                  for w, l in pairs]
    if not geometries:
        raise DeviceError(f"{flavour.name}: no geometry requested")
    if len({(g.w, g.l) for g in geometries}) != len(geometries):
        raise DeviceError(f"{flavour.name}: a geometry is requested twice")
    return check(flavour, geometries)
