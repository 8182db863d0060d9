"""Off current, subthreshold swing, DIBL and GIDL of each geometry at each corner."""

import csv
import math
from pathlib import Path

import numpy

from ..files import write_atomically
from . import DeviceError
from .table import VALIDATION

SUPPLY = 1.8
LINEAR_VDS = 0.05

# Swing from the channel current at these two gate voltages, 100 mV apart. The lowest threshold at a
# corner in the full sweep is 0.32 V (nfet_01v8_lvt, L 1 um, 150 C, Vds 1.8 V), so both points lie at
# least 0.2 V below every threshold. swing() refuses a curve whose threshold is not above them.
SWING_GATES = (0.0, 0.1)

# constant-current threshold, per square of W/L
THRESHOLD_CURRENT = 100e-9


def off_current(table, geometry, temperature):
    """Drain terminal current at Vgs 0, Vds 1.8 V and Vsb 0, as a magnitude in A."""
    value = table.polarity * table.value(geometry, temperature, 0.0, SUPPLY, 0.0, "i_drain")
    if not value > 0:
        raise DeviceError(f"{table.flavour}: drain current {value:g} A at Vgs 0 flows against the bias")
    return value


def gidl(table, geometry, temperature):
    """igidl at Vgs 0, Vds 1.8 V and Vsb 0 in A."""
    return table.value(geometry, temperature, 0.0, SUPPLY, 0.0, "igidl")


def swing(table, geometry, temperature, vds):
    """Subthreshold swing in mV per decade of id between the two SWING_GATES points."""
    low, high = SWING_GATES
    currents = [table.value(geometry, temperature, 0.0, vds, gate, "id") for gate in SWING_GATES]
    where = (f"{table.flavour} W {table.w_um[geometry]:g} L {table.l_um[geometry]:g} at {temperature:g} C, "
             f"Vds {vds:g} V")
    if not (0 < currents[0] < currents[1]):
        raise DeviceError(f"{where}: id {currents[0]:g} A at Vgs {low:g} V and {currents[1]:g} A at {high:g} V "
                          f"do not rise")
    if not threshold(table, geometry, temperature, vds) > high:
        raise DeviceError(f"{where}: the threshold is not above Vgs {high:g} V, so the swing points are not "
                          f"subthreshold")
    return 1000 * (high - low) / math.log10(currents[1] / currents[0])


def threshold_current(table, geometry):
    return THRESHOLD_CURRENT * table.w_um[geometry] / table.l_um[geometry]


def threshold(table, geometry, temperature, vds):
    """Gate voltage at which id first reaches THRESHOLD_CURRENT W/L, from log id between table points."""
    target = threshold_current(table, geometry)
    currents = table.curve(geometry, temperature, 0.0, vds, "id")
    gates = table.vgs
    where = (f"{table.flavour} W {table.w_um[geometry]:g} L {table.l_um[geometry]:g} at {temperature:g} C, "
             f"Vds {vds:g} V")
    reached = numpy.flatnonzero(currents >= target)
    if not len(reached):
        raise DeviceError(f"{where}: id stays below {target:.3g} A up to Vgs {gates[-1]:g} V")
    k = int(reached[0])
    if k == 0:
        raise DeviceError(f"{where}: id is already {currents[0]:.3g} A at Vgs {gates[0]:g} V, "
                          f"above the threshold current {target:.3g} A")
    if not currents[k - 1] > 0:
        raise DeviceError(f"{where}: id {currents[k - 1]:g} A at Vgs {gates[k - 1]:g} V is not positive")
    below, above = math.log10(currents[k - 1]), math.log10(currents[k])
    return gates[k - 1] + (gates[k] - gates[k - 1]) * (math.log10(target) - below) / (above - below)


def dibl(table, geometry, temperature):
    """Threshold shift from Vds 0.05 to 1.8 V in mV per V."""
    shift = threshold(table, geometry, temperature, LINEAR_VDS) - threshold(table, geometry, temperature, SUPPLY)
    return 1000 * shift / (SUPPLY - LINEAR_VDS)


COLUMNS = ("flavour", "w_um", "l_um", "cell", "temperature_c", "extrapolated", "off_current_A",
           "swing_linear_mV_dec", "swing_saturated_mV_dec", "vth_linear_V", "vth_saturated_V", "dibl_mV_V",
           "gidl_A")


def rows(table):
    """One row a geometry and corner (the validation temperatures)."""
    out = []
    for k in range(len(table.w_um)):
        for temperature, label, extrapolated in zip(table.temperature_c, table.temperature_set, table.extrapolated):
            if label != VALIDATION:
                continue
            out.append({
                "flavour": table.flavour, "w_um": f"{table.w_um[k]:g}", "l_um": f"{table.l_um[k]:g}",
                "cell": "yes" if table.cell[k] else "no", "temperature_c": f"{temperature:g}",
                "extrapolated": "yes" if extrapolated else "no",
                "off_current_A": f"{off_current(table, k, temperature):.4e}",
                "swing_linear_mV_dec": f"{swing(table, k, temperature, LINEAR_VDS):.2f}",
                "swing_saturated_mV_dec": f"{swing(table, k, temperature, SUPPLY):.2f}",
                "vth_linear_V": f"{threshold(table, k, temperature, LINEAR_VDS):.4f}",
                "vth_saturated_V": f"{threshold(table, k, temperature, SUPPLY):.4f}",
                "dibl_mV_V": f"{dibl(table, k, temperature):.2f}",
                "gidl_A": f"{gidl(table, k, temperature):.4e}",
            })
    return out


def write_csv(table, path):
    found = rows(table)

    def write(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            writer.writerows(found)

    return write_atomically(path, write)
