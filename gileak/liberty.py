"""Liberty writer: one library per cell and corner, and one per corner with every cell."""

from pathlib import Path

from .files import write_atomically
from .kit import LIBERTY_UNITS, MODEL_MAX_TEMP, RETURNS, SUPPLIES, KitError, capacitive_scale, unit_scale

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
PG_PINS = ("VPWR", "VPB", "VGND", "VNB")
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}
EXTRAPOLATED_ATTRIBUTE = "gileak_models_extrapolated"


class LibertyError(Exception):
    pass


def _number(value):
    return f"{value:.7g}"


def checked_units(header):
    """The header's units, each one that Liberty allows, so that every reader of ours reads it back."""
    units = header.units
    try:
        for name in LIBERTY_UNITS:
            unit_scale(name, units[name])
        capacitive_scale(*units["capacitive_load_unit"])
    except (KeyError, KitError) as error:
        raise LibertyError(f"header unit refused: {error}") from None
    return units


def header_lines(header, corner, library):
    scale = checked_units(header)
    cap_value, cap_unit = scale["capacitive_load_unit"]
    extrapolated = corner.temperature > MODEL_MAX_TEMP
    lines = [
        "/* Written by gileak lib from the project's ngspice runs; do not edit. */",
    ]
    if extrapolated:
        lines.append(f"/* {corner.name}: the device models are qualified up to {MODEL_MAX_TEMP} C, "
                     f"so every figure here is extrapolated from them. */")
    lines += [
        f'library ("{library}") {{',
        f"  define ({EXTRAPOLATED_ATTRIBUTE}, library, string);",
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
    ]
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit"):
        lines.append(f'  {name} : "{scale[name]}";')
    lines.append(f'  capacitive_load_unit ({cap_value:g}, "{cap_unit}");')
    for name, value in header.thresholds.items():
        lines.append(f"  {name} : {value:g};")
    lines += [
        f"  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.voltage:g};",
        f'  default_operating_conditions : "{corner.name}";',
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : 1;",
        f"    temperature : {corner.temperature:g};",
        f"    voltage : {corner.voltage:g};",
        "  }",
    ]
    for pin in SUPPLIES + RETURNS:
        volts = corner.voltage if header.voltage_map[pin] > 0 else 0.0
        lines.append(f'  voltage_map ("{pin}", {volts:g});')
    lines.append(f'  {EXTRAPOLATED_ATTRIBUTE} : "{"true" if extrapolated else "false"}";')
    return lines


def cell_lines(cell, area, leakage_rows, capacitance, header):
    """leakage_rows: the rows of one corner; capacitance: {pin: {"rise": F, "fall": F}}."""
    power_scale = header.scale["leakage_power_unit"]
    cap_scale = header.scale["capacitive_load_unit"]
    states = {cell.when(state): state for state in cell.states()}
    rows = {row["when"]: row for row in leakage_rows}
    if set(rows) != set(states):
        missing = sorted(set(states) - set(rows))
        extra = sorted(set(rows) - set(states))
        raise LibertyError(f"{cell.name}: leakage rows do not match the states (missing {missing}, extra {extra})")

    # One leakage_power group a state holds its total under the primary power pin, the one that
    # OpenSTA sums; VPB follows VPWR through the tap cells of an hd row. The current of every
    # pg_pin stands apart in a leakage_current group (positive into the cell).
    current_scale = header.scale["current_unit"]
    totals, powers, currents = [], [], []
    for when in states:
        row = rows[when]
        total = sum(float(row[f"power_{pin}_W"]) for pin in SUPPLIES)
        totals.append(total)
        powers += [
            "    leakage_power () {",
            f'      when : "{when}";',
            '      related_pg_pin : "VPWR";',
            f"      value : {_number(total / power_scale)};",
            "    }",
        ]
        currents += ["    leakage_current () {", f'      when : "{when}";']
        for pin in PG_PINS:
            amps = -float(row[f"current_{pin}_A"])
            currents += [f'      pg_current ("{pin}") {{', f"        value : {_number(amps / current_scale)};",
                         "      }"]
        currents.append("    }")
    groups = powers + currents
    mean = sum(totals) / len(totals)

    lines = [
        f'  cell ("{cell.name}") {{',
        f"    area : {area:g};",
        f"    cell_leakage_power : {_number(mean / power_scale)};",
    ]
    if cell.clock_gate:
        lines.append(f'    clock_gating_integrated_cell : "{cell.clock_gate["integrated"]}";')
    for pin in ("VPWR", "VGND", "VPB", "VNB"):
        lines.append(f'    pg_pin ("{pin}") {{')
        lines.append(f'      pg_type : "{PG_TYPES[pin]}";')
        lines.append(f'      voltage_name : "{pin}";')
        if pin in BIAS_PINS:
            lines.append(f'      related_bias_pin : "{BIAS_PINS[pin]}";')
        else:
            lines.append('      physical_connection : "device_layer";')
        lines.append("    }")
    lines += group_lines(cell)
    lines += groups

    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{cell.name}: no capacitance for pin {pin}")
        rise = capacitance[pin]["rise"] / cap_scale
        fall = capacitance[pin]["fall"] / cap_scale
        lines += [
            f'    pin ("{pin}") {{',
            "      direction : input;",
            f'      related_power_pin : "VPWR";',
            f'      related_ground_pin : "VGND";',
            f"      capacitance : {_number(max(rise, fall))};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
        ]
        if pin == cell.control_pin:
            lines.append("      clock : true;")
        for attribute in _clock_gate_pin_attributes(cell, pin):
            lines.append(f"      {attribute} : true;")
        lines.append("    }")
    for pin, function in cell.outputs.items():
        lines += [
            f'    pin ("{pin}") {{',
            "      direction : output;",
            f'      related_power_pin : "VPWR";',
            f'      related_ground_pin : "VGND";',
            f'      function : "{function.text}";',
        ]
        for attribute in _clock_gate_pin_attributes(cell, pin):
            lines.append(f"      {attribute} : true;")
        lines.append("    }")
    lines.append("  }")
    return lines


def group_lines(cell):
    """The ff or latch group. Liberty has no dominant attribute, so the winner of clear and preset
    goes into clear_preset_var1 and clear_preset_var2."""
    lines = [f'    {cell.kind} ("IQ", "IQ_N") {{']
    for key, value in cell.group.items():
        if key != "dominant":
            lines.append(f'      {key} : "{value}";')
    if cell.clear_preset_vars:
        first, second = cell.clear_preset_vars
        lines += [f'      clear_preset_var1 : "{first}";', f'      clear_preset_var2 : "{second}";']
    lines.append("    }")
    return lines


def _clock_gate_pin_attributes(cell, pin):
    if not cell.clock_gate:
        return []
    names = []
    for role in ("clock", "enable", "test", "out"):
        if cell.clock_gate.get(role) == pin:
            names.append(f"clock_gate_{role}_pin")
    return names


def library_text(header, corner, library, entries):
    """entries: (cell, area, leakage rows of this corner, capacitance summary) for each cell."""
    lines = header_lines(header, corner, library)
    for cell, area, rows, capacitance in entries:
        lines += cell_lines(cell, area, rows, capacitance, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_text(path, text):
    return write_atomically(path, lambda temporary: temporary.write_text(text))


def write_library(path, header, corner, library, entries):
    return write_text(path, library_text(header, corner, library, entries))
