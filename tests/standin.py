"""Stand-in tables for the plumbing between the stages; they are written here, not measured."""

from gileak import leak, report

CORNER = "tt_025C_1v80"


def tables(build, kit, cell, error, corners=(CORNER,), gidl_share=0.95):
    """Leakage and capacitance tables whose totals sit `error` off the shipped 25 C figures."""
    entries = report.kit_leakage(kit.header_path, cell.name)
    for corner in corners:
        rows = []
        for state in cell.states():
            total = (report.kit_value(cell, state, entries) or 10e-12) * (1 + error)
            amps = total / kit.header.nom_voltage
            rows.append({"state": state.key, "when": cell.when(state), "power_VPWR_W": f"{0.1 * total:.6e}",
                         "power_VPB_W": f"{0.9 * total:.6e}", "power_total_W": f"{total:.6e}",
                         "power_gidl_W": f"{gidl_share * total:.6e}", "current_VPWR_A": f"{-0.1 * amps:.6e}",
                         "current_VPB_A": f"{-0.9 * amps:.6e}", "current_VGND_A": f"{0.8 * amps:.6e}",
                         "current_VNB_A": f"{0.2 * amps:.6e}"})
        leak.write_csv(rows, build / "leak" / corner / f"{cell.name}.csv")
        edges = [{"pin": pin, "edge": edge, "capacitance_F": f"{farads:.6e}"}
                 for pin in cell.inputs for edge, farads in (("rise", 1.2e-15), ("fall", 1.0e-15))]
        leak.write_csv(edges, build / "cap" / corner / f"{cell.name}.csv")
