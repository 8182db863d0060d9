"""Reading the process kit: netlists, models, the shipped Liberty header and the LEF."""

import gzip
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


# kits this project knows, by library name
KITS = {
    "sky130_fd_sc_hd": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "spinit": "libs.tech/combined/spinit",
        "section": "tt",
        "mismatch_section": "tt_mm",
        "netlist": "libs.ref/{lib}/spice/{lib}.spice",
        "header": "libs.ref/{lib}/lib/{lib}__tt_025C_1v80.lib",
        "lef": "libs.ref/{lib}/lef/{lib}.lef",
    },
    # no SPICE netlist: the cells are converted from the CDL (gileak/cdl.py) into the build folder
    "sky130_fd_sc_hdll": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "spinit": "libs.tech/combined/spinit",
        "section": "tt",
        "mismatch_section": "tt_mm",
        "cdl": "../{lib}/cdl/{lib}.cdl",
        "header": "../{lib}/nldm/{lib}__tt_025C_1v80.lib.gz",
        "lef": "../{lib}/lef/{lib}_merged.lef",
        "folder": "hdll",
    },
}

DEFAULT_KIT = "sky130_fd_sc_hd"

TEMPERATURES = (-40, 25, 125, 150)

# the device models are qualified up to this temperature
MODEL_MAX_TEMP = 125

SUPPLIES = ("VPWR", "VPB")
RETURNS = ("VGND", "VNB")


@dataclass
class Header:
    library: str
    corner: str
    units: dict
    scale: dict
    thresholds: dict
    voltage_map: dict
    nom_voltage: float
    nom_temperature: float
    process: str
    temp_width: int
    voltage_label: str
    text: str = field(repr=False, default="")

    def corner_name(self, temperature):
        sign = "n" if temperature < 0 else ""
        label = sign + str(abs(int(temperature))).rjust(self.temp_width - len(sign), "0")
        return f"{self.process}_{label}C_{self.voltage_label}"

    def library_name(self, corner):
        return self.library.replace(self.corner, corner)


@dataclass
class Corner:
    name: str
    temperature: float
    voltage: float
    process: str

    @property
    def extrapolated(self):
        return self.temperature > MODEL_MAX_TEMP


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    @property
    def nets(self):
        names = []
        for device in self.devices:
            for net in device["nets"]:
                if net not in names:
                    names.append(net)
        return names

    @property
    def internal_nets(self):
        return [net for net in self.nets if net not in self.ports]


class Kit:
    def __init__(self, name=DEFAULT_KIT, pdk_root=None, build="build", bare=False):
        if name not in KITS:
            known = ", ".join(sorted(KITS))
            raise KitError(f"unknown kit '{name}' (known: {known})")
        self.name = name
        spec = KITS[name]
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
        self.root = Path(root) / spec["pdk"]
        self.section = spec["section"]
        self.mismatch_section = spec["mismatch_section"]
        self.models = self._path(spec["models"])
        self.spinit = self._path(spec["spinit"])
        # a kit's cell products go to a folder of their own below the build folder
        self.folder = spec.get("folder", "")
        self.cdl = self._path(spec["cdl"]) if "cdl" in spec else None
        if bare and self.cdl is None:
            raise KitError(f"{name} has a netlist of its own, with no converted variant without stress distances")
        self.bare = bare
        if self.cdl is None:
            self.netlist = self._path(spec["netlist"])
        else:
            self.netlist = (Path(build) / "kit" / f"{name}{'.bare' if bare else ''}.spice").resolve()
        self.header_path = self._path(spec["header"])
        self.lef = self._path(spec["lef"])
        self._header = None
        self._subckts = None
        self._areas = None

    def _path(self, pattern):
        path = Path(os.path.normpath(self.root / pattern.format(lib=self.name)))
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def header(self):
        if self._header is None:
            self._header = read_header(self.header_path)
        return self._header

    def corners(self, temperatures=TEMPERATURES):
        header = self.header
        return [Corner(header.corner_name(t), float(t), header.nom_voltage, header.process)
                for t in temperatures]

    def corner(self, name):
        for corner in self.corners():
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners())
        raise KitError(f"unknown corner '{name}' (known: {known})")

    def subckt(self, cell):
        if self.cdl is not None:
            return self._converted(cell)
        if self._subckts is None:
            self._subckts = read_subckts(self.netlist)
        if cell not in self._subckts:
            raise KitError(f"cell {cell} not found in {self.netlist}")
        return self._subckts[cell]

    def _converted(self, cell):
        """A cell of a CDL kit, converted as the netlist in the build folder holds it."""
        from .cdl import ConversionError, convert
        if self._subckts is None:
            self._subckts = {}
        if cell not in self._subckts:
            try:
                text, mapped = convert(self.cdl, [cell], self)
            except ConversionError as error:
                raise KitError(str(error)) from None
            self._subckts.update(parse_subckts(text, self.cdl))
        return self._subckts[cell]

    def area(self, cell):
        if self._areas is None:
            self._areas = read_lef_areas(self.lef)
        if cell not in self._areas:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        return self._areas[cell]


# shipped Liberty header

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

# the values that Liberty allows for each unit attribute
LIBERTY_UNITS = {
    "time_unit": ("1ps", "10ps", "100ps", "1ns"),
    "voltage_unit": ("1mV", "10mV", "100mV", "1V"),
    "leakage_power_unit": ("1pW", "10pW", "100pW", "1nW", "10nW", "100nW", "1uW", "10uW", "100uW", "1mW"),
    "current_unit": ("1uA", "10uA", "100uA", "1mA", "1A"),
    "pulling_resistance_unit": ("1ohm", "10ohm", "100ohm", "1kohm"),
}
_UNIT = re.compile(r"(1|10|100)(f|p|n|u|m|k|)([a-zA-Z]+)")


def unit_scale(name, text):
    """The SI value of one Liberty unit, e.g. leakage_power_unit "1nW" is 1e-9 W."""
    if name not in LIBERTY_UNITS:
        raise KitError(f"{name} is no Liberty unit attribute")
    if text not in LIBERTY_UNITS[name]:
        raise KitError(f"{name} '{text}' is not one of Liberty's values ({', '.join(LIBERTY_UNITS[name])})")
    number, prefix, base = _UNIT.fullmatch(text).groups()
    return int(number) * _PREFIX[prefix]


def capacitive_scale(number, unit):
    """capacitive_load_unit (1, "pf") in farads."""
    if unit not in ("ff", "pf"):
        raise KitError(f"capacitive_load_unit '{unit}' is neither ff nor pf")
    try:
        value = float(number)
    except (TypeError, ValueError):
        raise KitError(f"capacitive_load_unit value '{number}' is not a number") from None
    if not value > 0 or value == float("inf"):
        raise KitError(f"capacitive_load_unit value '{number}' is not a positive number")
    return value * _PREFIX[unit[0]]


def _attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    if not match:
        raise KitError(f"header has no {name}")
    return match.group(1).strip()


def liberty_text(path):
    """A Liberty file's text, gzip-compressed or plain."""
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt", errors="replace") as handle:
            return handle.read()
    return path.read_text(errors="replace")


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty header missing: {path}")
    text = liberty_text(path)
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not cut:
        raise KitError(f"no cell group after the header in {path}")
    text = text[: cut.start()]

    match = re.match(r"\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{", text)
    if not match:
        raise KitError(f"no library group in {path}")
    library = match.group(1)

    units, scale = {}, {}
    for name in LIBERTY_UNITS:
        units[name] = _attribute(text, name)
        scale[name] = unit_scale(name, units[name])
    match = re.search(r"capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not match:
        raise KitError(f"header has no capacitive_load_unit in {path}")
    scale["capacitive_load_unit"] = capacitive_scale(match.group(1), match.group(2))
    units["capacitive_load_unit"] = (float(match.group(1)), match.group(2))

    thresholds = {}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thresholds[name] = _number(_attribute(text, name), name)

    voltage_map = {name: float(value) for name, value in
                   re.findall(r"voltage_map\s*\(\s*\"?(\w+)\"?\s*,\s*([-0-9.eE+]+)\s*\)", text)}
    for pin in SUPPLIES + RETURNS:
        if pin not in voltage_map:
            raise KitError(f"header has no voltage_map for {pin}")

    corner = _attribute(text, "default_operating_conditions")
    match = re.fullmatch(r"([a-z]+)_(n?\d+)C_(\d+v\d+)", corner)
    if not match or corner not in library:
        raise KitError(f"operating condition name '{corner}' does not follow the kit pattern")
    process, temp_label, voltage_label = match.groups()
    group = re.search(rf"operating_conditions\s*\(\s*\"?{corner}\"?\s*\)\s*\{{([^}}]*)\}}", text)
    if not group:
        raise KitError(f"no operating_conditions group for {corner}")
    voltage = _number(_attribute(group.group(1), "voltage"), "voltage")
    temperature = _number(_attribute(group.group(1), "temperature"), "temperature")
    named_temperature = -int(temp_label[1:]) if temp_label.startswith("n") else int(temp_label)
    if named_temperature != temperature or voltage_label != f"{voltage:.2f}".replace(".", "v"):
        raise KitError(f"operating condition {corner} disagrees with its group")

    return Header(library=library, corner=corner, units=units, scale=scale,
                  thresholds=thresholds, voltage_map=voltage_map,
                  nom_voltage=voltage, nom_temperature=temperature, process=process,
                  temp_width=len(temp_label), voltage_label=voltage_label, text=text)


def _number(text, name):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"header value of {name} is not a number: '{text}'") from None


# netlist and LEF

def read_subckts(path):
    return parse_subckts(Path(path).read_text(), path)


def parse_subckts(text, path):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subckt(words[1], words[2:], [])
        elif keyword == ".ends" and current is not None:
            subckts[current.name] = current
            current = None
        elif current is not None and words[0][0] in "XxMm":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.devices.append({"name": words[0], "nets": plain[:-1], "model": plain[-1],
                                    "w": _spice_number(params.get("w", "0")),
                                    "l": _spice_number(params.get("l", "0")),
                                    "params": {key.lower(): value for key, value in params.items()}})
    if not subckts:
        raise KitError(f"no subcircuit in {path}")
    return subckts


_SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise KitError(f"cannot read SPICE number '{text}'")
    value = float(match.group(1))
    return value * _SPICE_SUFFIX.get(match.group(2) or "", 1.0)


def read_lef_areas(path):
    areas = {}
    macro = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = round(float(words[1]) * float(words[3]), 6)
            macro = None
    return areas
