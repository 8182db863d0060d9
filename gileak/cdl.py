"""CDL subcircuits of a cell kit written as ngspice netlists of the kit's sky130_fd_pr__ devices."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .devices import PREFIX, DeviceError, geometry
from .files import write_atomically

# CDL-only parameters, which ngspice's subcircuits do not take
DROPPED = ("topography", "area", "perim")
KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd")

# The hd netlist draws special_nfet_01v8 where an nfet_01v8 is narrower than every nfet_01v8 bin
# (W 0.36 um), so the same device is drawn here.
NARROW = {"nfet_01v8": "special_nfet_01v8"}


class ConversionError(DeviceError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    flavour: str
    w: float      # um
    l: float      # um
    m: int
    mult: int
    sa: float     # um
    sb: float     # um
    sd: float     # um
    mapped_from: str = ""


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ConversionError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def read(path, names):
    """{cell: (ports, [(line number, device line)])} of the named subcircuits of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"CDL file missing: {path}")
    found, current = {}, None
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1] if words[1] in names else None
            if current:
                found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current:
            found[current][1].append((number, line))
    missing = [name for name in names if name not in found]
    if missing:
        raise ConversionError(f"{path} has no subcircuit {', '.join(missing)}")
    return found


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ConversionError(f"{where}: '{text}' is no number") from None
    return value


def _count(text, where):
    value = _number(text, where)
    if value != int(value) or value < 1:
        raise ConversionError(f"{where}: '{text}' is no whole count of at least 1")
    return int(value)


def parse_device(line, where):
    """One M element of the CDL: four nets, a bare model name and its parameters."""
    words = line.split()
    if not words[0][0] in "Mm":
        raise ConversionError(f"{where}: '{words[0]}' is no transistor, and only M elements are converted")
    plain = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ConversionError(f"{where}: '{word}' is no parameter")
            params[key.lower()] = value
    if len(plain) != 5:
        raise ConversionError(f"{where}: expected four nets and a model, found '{' '.join(plain)}'")
    unknown = sorted(set(params) - set(KEPT) - set(DROPPED))
    if unknown:
        raise ConversionError(f"{where}: parameter {', '.join(unknown)} is neither converted nor dropped")
    for key in ("w", "l"):
        if key not in params:
            raise ConversionError(f"{where}: no {key}")
    model = plain[4]
    if model.lower().startswith(PREFIX):
        raise ConversionError(f"{where}: model {model} already names a kit subcircuit; the CDL names bare models")
    return Device(
        name=words[0], nets=tuple(plain[:4]), flavour=model.lower(),
        w=_number(params["w"], where), l=_number(params["l"], where),
        m=_count(params.get("m", "1"), where), mult=_count(params.get("mult", "1"), where),
        sa=_number(params.get("sa", "0"), where), sb=_number(params.get("sb", "0"), where),
        sd=_number(params.get("sd", "0"), where))


def place(device, records, where):
    """The device in a flavour whose bins hold it, mapped by NARROW where its own bins are too wide."""
    if device.flavour not in records:
        raise ConversionError(f"{where}: model {device.flavour} is no flavour the kit's models have "
                              f"({', '.join(sorted(records))})")
    if geometry.inside(records[device.flavour], device.w, device.l):
        return device
    other = NARROW.get(device.flavour)
    if other and other in records and geometry.inside(records[other], device.w, device.l):
        return Device(**{**device.__dict__, "flavour": other, "mapped_from": device.flavour})
    raise ConversionError(f"{where}: {device.flavour} W {device.w:g} um, L {device.l:g} um lies in no "
                          f"model bin" + (f", nor in those of {other}" if other else ""))


def _um(value):
    return f"{value * 1e6:.6g}u"


def bare(device):
    """The device without its stress distances, for the report's comparison."""
    return Device(**{**device.__dict__, "sa": 0.0, "sb": 0.0, "sd": 0.0})


def device_line(device):
    """The device in the hd netlist's form. The decks' scale of 1e-6 applies to sa, sb and sd as well as to w
    and l, so each is written in the same way."""
    return (f"X{device.name[1:]} {' '.join(device.nets)} {PREFIX}{device.flavour} w={_um(device.w)} "
            f"l={_um(device.l)} m={device.m} mult={device.mult} sa={_um(device.sa)} sb={_um(device.sb)} "
            f"sd={_um(device.sd)}")


def convert(path, names, kit, stress=True):
    """(netlist text, mapped devices) of the named cells; every device outside the bins is named at once.

    Without `stress` the devices lose sa, sb and sd, which only the report's comparison reads."""
    cells = read(path, names)
    lines = geometry.library_lines(kit.models, kit.section)
    flavours = sorted({parse_device(line, f"{path}:{number}").flavour
                       for ports, devices in cells.values() for number, line in devices})
    records = {}
    for flavour in sorted(set(flavours) | set(NARROW.values())):
        try:
            records[flavour] = geometry.flavour_bins(lines, flavour)
        except DeviceError:
            continue

    out, mapped, problems = [], [], []
    for name in names:
        ports, devices = cells[name]
        out.append(f".subckt {name} {' '.join(ports)}")
        for number, line in devices:
            where = f"{path}:{number} ({name} {line.split()[0]})"
            try:
                device = place(parse_device(line, where), records, where)
            except ConversionError as error:
                problems.append(str(error))
                continue
            if device.mapped_from:
                mapped.append((name, device))
            out.append(device_line(device if stress else bare(device)))
        out += [".ends", ""]
    if problems:
        raise ConversionError("; ".join(problems))
    return "\n".join(out), mapped


def write(path, names, kit, target, stress=True):
    text, mapped = convert(path, names, kit, stress)
    kept = "sizes and stress distances" if stress else "sizes, without the stress distances,"
    header = (f"* Written by gileak.cdl from {path}: each M element as the kit's {PREFIX} subcircuit,\n"
              f"* {kept} under the decks' scale of 1e-6, topography, area and perim dropped.\n")
    return write_atomically(target, lambda temporary: temporary.write_text(header + text)), mapped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m gileak.cdl CDL TARGET CELL...", file=sys.stderr)
        return 2
    from .kit import Kit
    try:
        path, mapped = write(argv[0], argv[2:], Kit(), Path(argv[1]))
    except (ConversionError, DeviceError) as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    print(f"cdl: {path}, {len(mapped)} devices mapped")
    for cell, device in mapped:
        print(f"  {cell} {device.name}: {device.mapped_from} W {device.w:g} um to {device.flavour}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
