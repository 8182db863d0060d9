"""The device table of one flavour: currents over geometry, temperature and bias, in an npz file."""

import hashlib
import zipfile
import zlib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from ..files import write_atomically
from . import DeviceError

FORMAT = 1

# terminal currents first, then BSIM4's own parts
TERMINALS = ("i_drain", "i_gate", "i_source", "i_bulk")
PARTS = ("id", "igidl", "igisl", "ibd", "ibs", "isub")
QUANTITIES = TERMINALS + PARTS

FIT = "fit"
VALIDATION = "validation"

SIGN_CONVENTION = (
    "Currents are in A as ngspice reports them. i_drain, i_gate, i_source and i_bulk flow from the bias "
    "source into the device terminal. id, igidl, igisl, ibd, ibs and isub are the BSIM4 device's own "
    "values. With t = +1 for an nfet and -1 for a pfet, i_drain = t (id + igidl + isub - ibd), "
    "i_source = t (igisl - id - ibs) and i_bulk = t (ibd + ibs - igidl - igisl - isub), each to within "
    "a few abstol, and i_gate is 0 because the cards have no gate tunnelling. The bias axes are "
    "magnitudes. An nfet sits at +Vgs, +Vds and -Vsb on gate, drain and bulk against its source, a "
    "pfet at -Vgs, -Vds and +Vsb. The slice holds Vds at 0 and drives the gate off_gate volts past "
    "the source in the off direction.")

_ARRAYS = {
    "w_um": 1, "l_um": 1, "cell": 1, "temperature_c": 1, "temperature_set": 1, "extrapolated": 1,
    "vsb": 1, "vds": 1, "vgs": 1, "off_gate": 1, "quantities": 1, "currents": 6, "slice": 5,
}
_TEXTS = ("flavour", "model", "ngspice", "sign_convention", "job_key")
_NUMBERS = ("format", "polarity", "gmin", "abstol")


@dataclass
class DeviceTable:
    flavour: str
    model: str
    polarity: int
    w_um: numpy.ndarray
    l_um: numpy.ndarray
    cell: numpy.ndarray
    temperature_c: numpy.ndarray
    temperature_set: numpy.ndarray
    extrapolated: numpy.ndarray
    vsb: numpy.ndarray
    vds: numpy.ndarray
    vgs: numpy.ndarray
    off_gate: numpy.ndarray
    currents: numpy.ndarray       # [geometry, temperature, Vsb, Vds, Vgs, quantity]
    slice: numpy.ndarray          # [geometry, temperature, Vsb, off_gate, quantity] at Vds 0
    ngspice: str
    gmin: float
    abstol: float
    quantities: tuple = QUANTITIES
    sign_convention: str = field(default=SIGN_CONVENTION, repr=False)
    job_key: str = ""             # the cache key of the sweep job that made the table

    def quantity(self, name):
        if name not in self.quantities:
            raise DeviceError(f"{self.flavour}: no quantity {name} (table has {', '.join(self.quantities)})")
        return self.quantities.index(name)

    def temperatures(self, label):
        return [float(t) for t, s in zip(self.temperature_c, self.temperature_set) if s == label]

    def only(self, label):
        """The table restricted to one temperature set."""
        keep = numpy.flatnonzero(self.temperature_set == label)
        if not len(keep):
            raise DeviceError(f"{self.flavour}: no temperature in the {label} set")
        return replace(self, temperature_c=self.temperature_c[keep], temperature_set=self.temperature_set[keep],
                       extrapolated=self.extrapolated[keep], currents=self.currents[:, keep],
                       slice=self.slice[:, keep])

    def geometry_index(self, w, l):
        found = numpy.flatnonzero(numpy.isclose(self.w_um, w, rtol=0, atol=1e-9)
                                  & numpy.isclose(self.l_um, l, rtol=0, atol=1e-9))
        if len(found) != 1:
            raise DeviceError(f"{self.flavour}: no geometry W {w:g} um, L {l:g} um in the table")
        return int(found[0])

    def index(self, axis, value):
        values = getattr(self, axis)
        found = numpy.flatnonzero(numpy.isclose(values, value, rtol=0, atol=1e-9))
        if len(found) != 1:
            raise DeviceError(f"{self.flavour}: {axis} {value:g} is no point of the table")
        return int(found[0])

    def curve(self, geometry, temperature, vsb, vds, name):
        """One quantity over the Vgs axis."""
        return self.currents[geometry, self.index("temperature_c", temperature), self.index("vsb", vsb),
                             self.index("vds", vds), :, self.quantity(name)]

    def value(self, geometry, temperature, vsb, vds, vgs, name):
        return float(self.curve(geometry, temperature, vsb, vds, name)[self.index("vgs", vgs)])


def digest(table):
    """SHA-256 of the table's contents: its axes, currents and texts, each with its type and shape.

    A fit record keeps it, so a table whose currents changed after the fit is refused even where its
    job key still matches."""
    hashed = hashlib.sha256()
    for name in _ARRAYS:
        values = numpy.ascontiguousarray(numpy.asarray(getattr(table, name)))
        if values.dtype.kind == "U":
            values = numpy.char.encode(values, "utf-8").astype(bytes)
        hashed.update(f"{name} {values.dtype.str} {values.shape}\n".encode())
        hashed.update(values.tobytes())
    for name in (*_TEXTS, "polarity", "gmin", "abstol"):
        hashed.update(f"{name} {getattr(table, name)!r}\n".encode())
    return hashed.hexdigest()


def trim(table, geometries, vsb, vds, gate_step, off_step, quantities):
    """A smaller table: the given geometries, bias points, quantities and every temperature, with the gate
    axes thinned to multiples of their steps."""
    def keep(axis, values):
        return [table.index(axis, value) for value in values]

    def thinned(values, step):
        steps = values / step
        return numpy.flatnonzero(numpy.isclose(steps, numpy.round(steps), rtol=0, atol=1e-6))

    rows = [table.geometry_index(w, l) for w, l in geometries]
    s, d = keep("vsb", vsb), keep("vds", vds)
    g, o = thinned(table.vgs, gate_step), thinned(table.off_gate, off_step)
    q = [table.quantity(name) for name in quantities]
    currents = table.currents[rows][:, :, s][:, :, :, d][:, :, :, :, g][..., q]
    slices = table.slice[rows][:, :, s][:, :, :, o][..., q]
    return replace(table, w_um=table.w_um[rows], l_um=table.l_um[rows], cell=table.cell[rows],
                   vsb=table.vsb[s], vds=table.vds[d], vgs=table.vgs[g], off_gate=table.off_gate[o],
                   currents=numpy.ascontiguousarray(currents), slice=numpy.ascontiguousarray(slices),
                   quantities=tuple(quantities))


def write(table, path, note=None):
    """Writes through a temporary name and a rename, so a reader never sees half a table."""
    arrays = {name: getattr(table, name) for name in _ARRAYS if name != "quantities"}
    if note is not None:
        arrays["note"] = numpy.array(note)
    arrays["quantities"] = numpy.array(table.quantities)
    arrays["temperature_set"] = numpy.asarray(table.temperature_set, dtype=str)
    for name in _TEXTS:
        arrays[name] = numpy.array(getattr(table, name))
    arrays["format"] = numpy.array(FORMAT)
    arrays["polarity"] = numpy.array(table.polarity)
    arrays["gmin"] = numpy.array(table.gmin)
    arrays["abstol"] = numpy.array(table.abstol)

    def save(temporary):
        with open(temporary, "wb") as handle:
            numpy.savez_compressed(handle, **arrays)

    return write_atomically(path, save)


def read(path, temperature_set=None):
    """The table of one flavour, or only its "fit" or "validation" temperatures."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"device table missing: {path}")
    try:
        with numpy.load(path, allow_pickle=False) as data:
            missing = [name for name in (*_ARRAYS, *_TEXTS, *_NUMBERS) if name not in data.files]
            if missing:
                raise DeviceError(f"device table {path}: no {', '.join(missing)}")
            values = {name: data[name] for name in (*_ARRAYS, *_TEXTS, *_NUMBERS)}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise DeviceError(f"device table {path} cannot be read ({error}): run gileak sweep again "
                          f"for its flavour") from None

    if int(values["format"]) != FORMAT:
        raise DeviceError(f"device table {path}: format {values['format']}, expected {FORMAT}")
    for name, dimensions in _ARRAYS.items():
        if values[name].ndim != dimensions:
            raise DeviceError(f"device table {path}: {name} has {values[name].ndim} axes, expected {dimensions}")
    quantities = tuple(str(name) for name in values["quantities"])
    geometries = len(values["w_um"])
    temperatures = len(values["temperature_c"])
    shape = (geometries, temperatures, len(values["vsb"]), len(values["vds"]), len(values["vgs"]), len(quantities))
    slice_shape = (geometries, temperatures, len(values["vsb"]), len(values["off_gate"]), len(quantities))
    if values["currents"].shape != shape or values["slice"].shape != slice_shape:
        raise DeviceError(f"device table {path}: currents {values['currents'].shape} and slice "
                          f"{values['slice'].shape} do not match the axes {shape} and {slice_shape}")
    for name in ("l_um", "cell"):
        if len(values[name]) != geometries:
            raise DeviceError(f"device table {path}: {name} does not match w_um")
    for name in ("temperature_set", "extrapolated"):
        if len(values[name]) != temperatures:
            raise DeviceError(f"device table {path}: {name} does not match temperature_c")
    labels = set(str(label) for label in values["temperature_set"])
    if not labels <= {FIT, VALIDATION}:
        raise DeviceError(f"device table {path}: temperature sets {sorted(labels)}, expected {FIT} and {VALIDATION}")
    if not (numpy.all(numpy.isfinite(values["currents"])) and numpy.all(numpy.isfinite(values["slice"]))):
        raise DeviceError(f"device table {path}: a current is not finite")

    table = DeviceTable(
        flavour=str(values["flavour"]), model=str(values["model"]), polarity=int(values["polarity"]),
        w_um=values["w_um"], l_um=values["l_um"], cell=values["cell"].astype(bool),
        temperature_c=values["temperature_c"], temperature_set=values["temperature_set"].astype(str),
        extrapolated=values["extrapolated"].astype(bool), vsb=values["vsb"], vds=values["vds"],
        vgs=values["vgs"], off_gate=values["off_gate"], currents=values["currents"], slice=values["slice"],
        ngspice=str(values["ngspice"]), gmin=float(values["gmin"]), abstol=float(values["abstol"]),
        quantities=quantities, sign_convention=str(values["sign_convention"]), job_key=str(values["job_key"]))
    if temperature_set is None:
        return table
    if temperature_set not in (FIT, VALIDATION):
        raise DeviceError(f"temperature set '{temperature_set}' is neither {FIT} nor {VALIDATION}")
    return table.only(temperature_set)
