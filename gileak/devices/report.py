"""Id-Vgs figure and summary table of each swept flavour."""

from pathlib import Path

import numpy

from ..files import write_atomically
from ..kit import MODEL_MAX_TEMP
from ..report import rst_table
from . import summary
from .table import VALIDATION, read

HEADER = ("W (um)", "L (um)", "cell", "T (C)", "Ioff (A)", "SS 0.05 V (mV/dec)", "SS 1.8 V (mV/dec)",
          "Vth 0.05 V (V)", "Vth 1.8 V (V)", "DIBL (mV/V)", "GIDL (A)")

FLOOR = 1e-21

DEFINITIONS = (
    f"Ioff is the drain terminal current at Vgs 0, Vds 1.8 V and Vsb 0. SS is the subthreshold swing "
    f"of id between Vgs {summary.SWING_GATES[0]:g} and {summary.SWING_GATES[1]:g} V at Vsb 0. Vth is "
    f"the gate voltage at which id reaches {summary.THRESHOLD_CURRENT * 1e9:g} nA times W/L, "
    f"interpolated in log id between the two table points around it, and DIBL is its shift from "
    f"Vds 0.05 to 1.8 V over 1.75 V. GIDL is igidl at Vgs 0, Vds 1.8 V and Vsb 0. Voltages are "
    f"magnitudes for both types. Temperatures above {MODEL_MAX_TEMP} C are extrapolated (marked *).")


def shown_geometry(table):
    """The first geometry drawn in the cells, else the first of the table."""
    drawn = numpy.flatnonzero(table.cell)
    return int(drawn[0]) if len(drawn) else 0


def figure(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    k = shown_geometry(table)
    drawn = "drawn in the cells" if table.cell[k] else "not drawn in the cells"
    temperatures = [(temperature, extrapolated) for temperature, label, extrapolated
                    in zip(table.temperature_c, table.temperature_set, table.extrapolated) if label == VALIDATION]
    colours = pyplot.get_cmap("coolwarm")(numpy.linspace(0, 1, len(temperatures)))
    gidl_index = table.quantity("igidl")
    no_gidl = not numpy.any(table.currents[k, :, :, :, :, gidl_index])

    figure_, panels = pyplot.subplots(1, 2, figsize=(11, 4.6), sharey=True)
    for panel, vds in zip(panels, (summary.LINEAR_VDS, summary.SUPPLY)):
        for colour, (temperature, extrapolated) in zip(colours, temperatures):
            mark = " *" if extrapolated else ""
            channel = table.curve(k, temperature, 0.0, vds, "id")
            gidl = table.curve(k, temperature, 0.0, vds, "igidl")
            panel.semilogy(table.vgs, numpy.where(channel > 0, channel, numpy.nan), color=colour,
                           label=f"id {temperature:g} C{mark}")
            if numpy.any(gidl > 0):
                panel.semilogy(table.vgs, numpy.where(gidl > 0, gidl, numpy.nan), color=colour, linestyle="--",
                               label=f"igidl {temperature:g} C{mark}")
        # Model values far below abstol would stretch the axis over 40 decades.
        panel.set_ylim(FLOOR, 1e-3)
        panel.set_title(f"|Vds| {vds:g} V, Vsb 0")
        panel.set_xlabel("|Vgs| (V)")
        panel.grid(True, which="major", alpha=0.3)
    panels[0].set_ylabel("current (A)")
    if no_gidl:
        panels[1].text(0.98, 0.02, "igidl is 0 at every point", transform=panels[1].transAxes,
                       ha="right", va="bottom", fontsize=8)
    panels[1].legend(fontsize=7, ncol=2, loc="lower right" if not no_gidl else "center right")
    figure_.suptitle(f"{table.model}, W {table.w_um[k]:g} um, L {table.l_um[k]:g} um ({drawn}), "
                     f"channel current solid, GIDL dashed")
    figure_.tight_layout()
    try:
        return write_atomically(path, lambda temporary: figure_.savefig(temporary, dpi=110))
    finally:
        pyplot.close(figure_)


def rst(table):
    """The summary rows of one flavour as an rst table, with the definitions above it."""
    lines = []
    for row in summary.rows(table):
        extrapolated = " *" if row["extrapolated"] == "yes" else ""
        lines.append([row["w_um"], row["l_um"], row["cell"], row["temperature_c"] + extrapolated,
                      row["off_current_A"], row["swing_linear_mV_dec"], row["swing_saturated_mV_dec"],
                      row["vth_linear_V"], row["vth_saturated_V"], row["dibl_mV_V"], row["gidl_A"]])
    title = f"{table.model} ({table.ngspice})"
    return "\n".join([title, "-" * len(title), "", DEFINITIONS, "", rst_table(HEADER, lines), ""])


def write(build, flavours):
    """Writes build/report/devices_FLAVOUR.png and .rst for each flavour from its table, and returns the paths."""
    build = Path(build)
    written = []
    for flavour in flavours:
        table = read(build / "devices" / f"{flavour}.npz")
        folder = build / "report"
        written.append(figure(table, folder / f"devices_{flavour}.png"))
        text = rst(table)
        path = folder / f"devices_{flavour}.rst"
        written.append(write_atomically(path, lambda temporary: temporary.write_text(text)))
    return written
