"""Rise and fall pin capacitance: charge up to the delay threshold over the voltage to it."""

import csv
from pathlib import Path

import numpy

from . import spice
from .leak import (Settings, check_levels, confirm_keys, held_nets, instances_for, manifest, manifest_path,
                   read_manifest, write_csv, write_job)
from .stimulus import Instance, instance_block, write_sequence

# input edge between the slew thresholds, the same for every pin and cell
REFERENCE_SLEW = 100e-12
MAX_STEP = 2e-12
EDGE_START = 100e-12

# A transient from an operating point stalls at its first step with abstol 1e-18 in ngspice 45.
# Edge currents are near 10 uA, so 1e-15 A costs nothing here; leakage operating points keep 1e-18.
EDGE_ABSTOL = 1e-15
SETTLE_AFTER_EDGE = 0.4e-9


class CapacitanceError(Exception):
    pass


def ramp_time(header, rising):
    sense = "rise" if rising else "fall"
    lower = header.thresholds[f"slew_lower_threshold_pct_{sense}"]
    upper = header.thresholds[f"slew_upper_threshold_pct_{sense}"]
    if not 0 <= lower < upper <= 100:
        raise CapacitanceError(f"slew thresholds {lower} and {upper} cannot define a ramp")
    return REFERENCE_SLEW / ((upper - lower) / 100.0)


def threshold_fraction(header, rising):
    pct = header.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"]
    if not 0 < pct < 100:
        raise CapacitanceError(f"input threshold {pct} % is not inside the swing")
    return pct / 100.0


def window_capacitance(time, volts, current, start, vdd, fraction, rising):
    """Charge drawn from the source between the edge start and the threshold crossing, over the swing to it.

    `current` is the source's branch current (ngspice sign: positive into the + node)."""
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if not (len(time) == len(volts) == len(current)) or len(time) < 3:
        raise CapacitanceError("waveforms of unequal or too short length")
    target = fraction * vdd
    after = time >= start
    if not after.any():
        raise CapacitanceError("no sample after the edge start")
    begin = int(numpy.argmax(after))
    crossed = (volts >= target) if rising else (volts <= target)
    crossed &= after
    if not crossed.any():
        raise CapacitanceError("input never crosses the threshold")
    stop = int(numpy.argmax(crossed))
    if stop <= begin:
        raise CapacitanceError("threshold crossed at the edge start")
    span = volts[stop] - volts[stop - 1]
    share = (target - volts[stop - 1]) / span if span else 1.0
    crossing = time[stop - 1] + share * (time[stop] - time[stop - 1])
    end_current = current[stop - 1] + share * (current[stop] - current[stop - 1])
    start_current = numpy.interp(start, time, current)
    start_volts = numpy.interp(start, time, volts)

    times = numpy.concatenate(([start], time[begin:stop], [crossing]))
    currents = numpy.concatenate(([start_current], current[begin:stop], [end_current]))
    keep = numpy.concatenate(([True], numpy.diff(times) > 0))
    charge = -numpy.trapezoid(currents[keep], times[keep])
    swing = target - start_volts
    if swing == 0:
        raise CapacitanceError("no voltage change up to the threshold")
    return charge / swing


def plan(cell):
    """(pin, state) pairs whose edge changes no output nor the stored value."""
    pairs = []
    for state in cell.states():
        for pin in cell.inputs:
            if not cell.edge_changes_output(state, pin):
                pairs.append((pin, state))
    return pairs


def edge_job(kit, cell, pairs, written, states, corners, settings):
    """Inputs held at the state's levels, internal nets set from the write, then one edge per corner.

    `states` maps a state key to its instance in the write deck."""
    header = kit.header
    vdd = header.nom_voltage
    subckt = kit.subckt(cell.name)
    instances = [Instance(k, state, write_sequence(cell, state)[-1:]) for k, (pin, state) in enumerate(pairs)]
    blocks, nodesets = [], []
    for instance, (pin, state) in zip(instances, pairs):
        rising = state.inputs[pin] == 0
        blocks.append(instance_block(cell, subckt, instance, vdd,
                                     edge=(pin, EDGE_START, ramp_time(header, rising))))
        written_nodes = held_nets(cell, subckt, Instance(states[state.key], state, []))
        for net, node in held_nets(cell, subckt, instance).items():
            nodesets.append(f".nodeset v({node})={written[written_nodes[net].lower()][-1]:.6g}")
    deck = spice.render("cap.sp", cell=cell.name, models=kit.models, section=kit.section,
                        netlist=kit.netlist, options=spice.options_line(settings.gmin, EDGE_ABSTOL),
                        temperature=f"{corners[0].temperature:g}", body="\n\n".join(blocks),
                        nodesets="\n".join(nodesets))
    stop = EDGE_START + max(ramp_time(header, True), ramp_time(header, False)) + SETTLE_AFTER_EDGE
    keep = []
    for instance, (pin, state) in zip(instances, pairs):
        keep += [instance.node(pin), f"vin_{pin.lower()}_{instance.index}#branch"]
    commands = []
    for corner in corners:
        commands += [f"option temp={corner.temperature:g}", f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g}"]
    return spice.Job(f"{cell.name}.cap", deck, commands, keep=keep), instances


def unique_states(pairs):
    found = {}
    for pin, state in pairs:
        found.setdefault(state.key, state)
    return list(found.values())


def edge_jobs(kit, cell, pairs, written, corners, settings):
    """One edge deck per pin, so that large cells spread over the workers."""
    states = {state.key: k for k, state in enumerate(unique_states(pairs))}
    jobs = []
    for pin in cell.inputs:
        chosen = [pair for pair in pairs if pair[0] == pin]
        job, instances = edge_job(kit, cell, chosen, written, states, corners, settings)
        job.name = f"{cell.name}.{pin}.cap"
        jobs.append((chosen, job, instances))
    return jobs


def cap_write_job(kit, cell, pairs, settings):
    return write_job(kit, cell, instances_for(cell, unique_states(pairs)), kit.header.nom_voltage, settings)


def measure(kit, cells, corners, settings=None, run_root="build/run", manifests=None):
    """{cell name: {corner name: rows}}, one row per pin, state and edge.

    `manifests`, where given, receives for each cell the keys of the jobs that made its rows."""
    settings = settings or Settings()
    header = kit.header
    vdd = header.nom_voltage
    plans = {cell.name: plan(cell) for cell in cells}
    writes = spice.run_jobs([cap_write_job(kit, cell, plans[cell.name], settings) for cell in cells],
                            kit, run_root)
    jobs = []
    for cell, result in zip(cells, writes):
        jobs += [(cell, pairs, job, instances) for pairs, job, instances in
                 edge_jobs(kit, cell, plans[cell.name], result.plots[0], corners, settings)]
    results = spice.run_jobs([job for cell, pairs, job, instances in jobs], kit, run_root)

    table = {cell.name: {corner.name: [] for corner in corners} for cell in cells}
    for (cell, pairs, job, instances), result in zip(jobs, results):
        for corner, vectors in zip(corners, result.plots):
            rows = table[cell.name][corner.name]
            start = {name: values[:1] for name, values in vectors.items()}
            for instance, (pin, state) in zip(instances, pairs):
                check_levels(cell, instance, start, vdd, f"before the {pin} edge at {corner.name}")
                check_levels(cell, instance, vectors, vdd, f"after the {pin} edge at {corner.name}")
                rising = state.inputs[pin] == 0
                farads = window_capacitance(vectors["time"], vectors[instance.node(pin)],
                                            vectors[f"vin_{pin.lower()}_{instance.index}#branch"],
                                            EDGE_START, vdd, threshold_fraction(header, rising), rising)
                if not 0 < farads < 1e-12:
                    raise CapacitanceError(f"{cell.name} {pin} {cell.when(state)} at {corner.name}: "
                                           f"{farads:.4g} F is not a pin load")
                rows.append(edge_row(cell, corner, pin, state, rising, farads))
    if manifests is not None:
        for cell, write in zip(cells, writes):
            keys = [write.key] + [result.key for (owner, pairs, job, instances), result in zip(jobs, results)
                                  if owner is cell]
            manifests[cell.name] = manifest("cap", corners, keys)
    return table


def edge_row(cell, corner, pin, state, rising, farads):
    return {"cell": cell.name, "corner": corner.name, "extrapolated": "yes" if corner.extrapolated else "no",
            "pin": pin, "edge": "rise" if rising else "fall", "state": state.key, "when": cell.when(state),
            "slew_s": f"{REFERENCE_SLEW:.4g}", "capacitance_F": f"{farads:.6e}"}


def confirm(kit, cell, build, corner_name):
    """Refuses a capacitance table whose jobs would not be the same today."""
    recorded = read_manifest(manifest_path(Path(build) / "cap", corner_name, cell), "cap")
    corners = [kit.corner(name) for name in recorded["corners"]]
    settings = Settings()
    pairs = plan(cell)

    def recompute(written):
        return [spice.job_key(job, kit) for chosen, job, instances in
                edge_jobs(kit, cell, pairs, written, corners, settings)]

    confirm_keys(kit, cell, build, "cap", recorded, cap_write_job(kit, cell, pairs, settings), recompute)
    return recorded


def summary(rows):
    """Largest rise and fall value of each pin: {pin: {"rise": F, "fall": F}}."""
    found = {}
    for row in rows:
        pin, edge, value = row["pin"], row["edge"], float(row["capacitance_F"])
        found.setdefault(pin, {})
        if edge not in found[pin] or value > found[pin][edge]:
            found[pin][edge] = value
    for pin, edges in found.items():
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise CapacitanceError(f"pin {pin} has no {edge} edge that leaves the outputs alone")
    return found


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"capacitance table missing: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CapacitanceError(f"capacitance table empty: {path}")
    return rows
