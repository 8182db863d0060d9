"""Per-state leakage: a clocked write in a transient, then DC operating points at each corner."""

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .files import write_atomically
from .kit import RETURNS, SUPPLIES
from .stimulus import Instance, instance_block, write_end, write_sequence

RAIL_TOLERANCE = 0.10     # share of the supply
BALANCE_TOLERANCE = 0.01  # supplies against returns
WRITE_TEMPERATURE = 25.0
SETTLE_STATES = 12


class StateError(Exception):
    pass


@dataclass
class Settings:
    gmin: float = spice.GMIN
    abstol: float = spice.ABSTOL

    @property
    def ladder(self):
        return [self.abstol * 10.0 ** step for step in range(3)]


def _common(kit, cell, settings, temperature):
    return dict(cell=cell.name, models=kit.models, section=kit.section, netlist=kit.netlist,
                options=spice.options_line(settings.gmin, settings.abstol),
                temperature=f"{temperature:g}")


def write_job(kit, cell, instances, vdd, settings):
    subckt = kit.subckt(cell.name)
    body = "\n\n".join(instance_block(cell, subckt, i, vdd) for i in instances)
    deck = spice.render("leak_write.sp", body=body,
                        **_common(kit, cell, settings, WRITE_TEMPERATURE))
    stop = write_end(instances)
    return spice.Job(f"{cell.name}.write", deck, [f"tran 10p {stop:.6g} 0 50p uic"])


def settle_job(kit, cell, instances, vdd, written, corners, settings):
    subckt = kit.subckt(cell.name)
    body = "\n\n".join(instance_block(cell, subckt, i, vdd, dc=True) for i in instances)
    nodesets = []
    for instance in instances:
        for node in held_nets(cell, subckt, instance).values():
            nodesets.append(f".nodeset v({node})={written[node.lower()][-1]:.6g}")
    saves = ["all"]
    for instance in instances:
        saves += [f"{vector}" for vector in device_vectors(subckt, instance).values()]
    save_lines = "\n".join(".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8))
    deck = spice.render("leak_settle.sp", body=body, nodesets="\n".join(nodesets), saves=save_lines,
                        **_common(kit, cell, settings, corners[0].temperature))
    commands = []
    for corner in corners:
        if corner is not corners[0]:
            commands.append(f"option temp={corner.temperature:g}")
        commands.append("op")
    return spice.Job(f"{cell.name}.settle", deck, commands, ladder=settings.ladder)


# BSIM4 currents that are no channel current
DEVICE_PARTS = {"gidl": ("igidl", "igisl"), "junction": ("ibd", "ibs")}


def device_vectors(subckt, instance):
    """(device, parameter) to the ngspice vector of every transistor in the instance."""
    vectors = {}
    for device in subckt.devices:
        if "fet" not in device["model"]:
            continue
        element = f"@m.{instance.name}.{device['name']}.m{device['model']}".lower()
        for parameters in DEVICE_PARTS.values():
            for parameter in parameters:
                vectors[(device["name"], parameter)] = f"{element}[{parameter}]"
    return vectors


def device_split(subckt, instance, vectors, vdd):
    """GIDL and junction power of the state's transistors; each such current spans the full supply."""
    split = {}
    for part, parameters in DEVICE_PARTS.items():
        amps = sum(abs(float(vectors[vector][0])) for (device, parameter), vector
                   in device_vectors(subckt, instance).items() if parameter in parameters)
        split[f"power_{part}_W"] = f"{vdd * amps:.6e}"
    return split


def held_nets(cell, subckt, instance):
    """Cell net name to the instance's node, for every net that no source drives."""
    nets = {net: f"{instance.name}.{net}" for net in subckt.internal_nets}
    nets.update({pin: instance.node(pin) for pin in cell.outputs})
    return nets


def instances_for(cell, states=None):
    states = states if states is not None else cell.states()
    return [Instance(k, state, write_sequence(cell, state)) for k, state in enumerate(states)]


def check_levels(cell, instance, vectors, vdd, where):
    """Output and storage net must sit within 10 % of the rail the state gives."""
    state = instance.state
    expected = {f"output {pin}": (instance.node(pin), level)
                for pin, level in cell.output_levels(state).items()}
    expected["storage net"] = (f"{instance.name}.{cell.storage_net}", cell.storage_level(state))
    levels = {}
    for label, (node, level) in expected.items():
        node = node.lower()
        if node not in vectors:
            raise StateError(f"{cell.name} {state.key} {where}: no vector for {node}")
        volts = float(vectors[node][-1])
        if not abs(volts - level * vdd) <= RAIL_TOLERANCE * vdd:
            raise StateError(f"{cell.name} state {cell.when(state)} {where}: {label} at {volts:.3f} V, "
                             f"expected {level * vdd:.2f} V")
        levels[label] = volts
    return levels


def state_row(cell, corner, instance, vectors, vdd, abstol=spice.ABSTOL):
    k = instance.index
    current = {}
    for pin in SUPPLIES + RETURNS:
        current[pin] = float(vectors[f"v{pin.lower()}_{k}#branch"][0])
    for pin in cell.inputs:
        current[pin] = float(vectors[f"vin_{pin.lower()}_{k}#branch"][0])
    power = {pin: -vdd * current[pin] for pin in SUPPLIES}
    drawn = -sum(current[pin] for pin in SUPPLIES)
    returned = sum(current[pin] for pin in RETURNS)
    if not drawn > 0 or not math.isfinite(drawn) or not math.isfinite(returned):
        raise StateError(f"{cell.name} state {cell.when(instance.state)} at {corner.name}: supplies draw "
                         f"{drawn:.4g} A, which is no leakage")
    imbalance = abs(drawn - returned) / drawn
    if not imbalance <= BALANCE_TOLERANCE:
        raise StateError(f"{cell.name} state {cell.when(instance.state)} at {corner.name}: supplies draw "
                         f"{drawn:.4g} A but VGND and VNB return {returned:.4g} A")
    levels = check_levels(cell, instance, vectors, vdd, f"at {corner.name}")
    row = {"cell": cell.name, "corner": corner.name, "temperature_c": f"{corner.temperature:g}",
           "extrapolated": "yes" if corner.extrapolated else "no",
           "state": instance.state.key, "when": cell.when(instance.state)}
    for pin in cell.inputs:
        row[pin] = instance.state.inputs[pin]
    row["IQ"] = instance.state.stored
    row["power_VPWR_W"] = f"{power['VPWR']:.6e}"
    row["power_VPB_W"] = f"{power['VPB']:.6e}"
    row["power_total_W"] = f"{power['VPWR'] + power['VPB']:.6e}"
    for pin in SUPPLIES + RETURNS:
        row[f"current_{pin}_A"] = f"{current[pin]:.6e}"
    for pin in cell.inputs:
        row[f"current_{pin}_A"] = f"{current[pin]:.6e}"
    row["balance_pct"] = f"{100 * imbalance:.4f}"
    row["abstol_A"] = f"{abstol:g}"
    for label, volts in levels.items():
        row["v_" + label.replace("output ", "").replace(" ", "_")] = f"{volts:.4f}"
    return row


def settle_jobs(kit, cell, instances, written, corners, settings):
    """Settle decks of at most SETTLE_STATES instances, so that large cells spread over the workers."""
    vdd = corners[0].voltage
    jobs = []
    for first in range(0, len(instances), SETTLE_STATES):
        chunk = instances[first:first + SETTLE_STATES]
        job = settle_job(kit, cell, chunk, vdd, written, corners, settings)
        job.name = f"{cell.name}.settle{first // SETTLE_STATES}"
        jobs.append((chunk, job))
    return jobs


def measure(kit, cells, corners, settings=None, states=None, run_root="build/run", manifests=None, timings=None,
            write_kit=None):
    """Rows of per-state leakage for each cell and corner: {cell name: {corner name: [rows]}}.

    `manifests`, where given, receives for each cell the keys of the jobs that made its rows, and
    `timings` the CPU time of each state's operating point in the same layout as the rows. The times
    stay out of the rows, so that a rerun that moves no figure leaves the table as it was."""
    settings = settings or Settings()
    vdd = corners[0].voltage
    plans = {cell.name: instances_for(cell, states) for cell in cells}
    # A run on another netlist of the same cells may settle from the states that `write_kit`'s netlist
    # wrote, whose write jobs the cache then serves.
    writer = write_kit or kit
    writes = spice.run_jobs([write_job(writer, cell, plans[cell.name], vdd, settings) for cell in cells],
                            writer, run_root)
    settles = []
    for cell, result in zip(cells, writes):
        written = result.plots[0]
        for instance in plans[cell.name]:
            check_levels(cell, instance, written, vdd, "after the write")
        settles += [(cell, chunk, job) for chunk, job in
                    settle_jobs(kit, cell, plans[cell.name], written, corners, settings)]
    results = spice.run_jobs([job for cell, chunk, job in settles], kit, run_root)

    table = {cell.name: {corner.name: [] for corner in corners} for cell in cells}
    spent_table = {cell.name: {corner.name: [] for corner in corners} for cell in cells}
    for (cell, chunk, job), result in zip(settles, results):
        # the CPU time of each corner's operating point in its worker, shared over the deck's states;
        # a result from the cache made before the time was kept has none
        seconds = result.seconds or [math.nan] * len(result.plots)
        for corner, vectors, abstol, spent in zip(corners, result.plots, result.abstols, seconds):
            for instance in chunk:
                row = state_row(cell, corner, instance, vectors, vdd, abstol)
                row.update(device_split(kit.subckt(cell.name), instance, vectors, vdd))
                table[cell.name][corner.name].append(row)
                spent_table[cell.name][corner.name].append({"state": row["state"],
                                                            "op_cpu_s": f"{spent / len(chunk):.6f}"})
    if timings is not None:
        timings.update(spent_table)
    if manifests is not None:
        for cell, write in zip(cells, writes):
            keys = [write.key] + [result.key for (owner, chunk, job), result in zip(settles, results)
                                  if owner is cell]
            manifests[cell.name] = manifest("leak", corners, keys)
    return table


def manifest(stage, corners, keys):
    return {"stage": stage, "corners": [corner.name for corner in corners], "keys": keys}


def confirm(kit, cell, build, corner_name):
    """Refuses a leakage table whose jobs would not be the same today.

    The write job's key is recomputed from the description and the kit, and the settle jobs'
    keys from the write's result in the cache, which decides their nodesets."""
    recorded = read_manifest(manifest_path(Path(build) / "leak", corner_name, cell), "leak")
    corners = [kit.corner(name) for name in recorded["corners"]]
    settings = Settings()
    instances = instances_for(cell)
    write = write_job(kit, cell, instances, corners[0].voltage, settings)

    def recompute(written):
        return [spice.job_key(job, kit) for chunk, job in
                settle_jobs(kit, cell, instances, written, corners, settings)]

    confirm_keys(kit, cell, build, "leak", recorded, write, recompute)
    return recorded


_confirmed = set()


def confirm_keys(kit, cell, build, stage, recorded, write, recompute):
    """Recomputes a table's job keys: the write's from its deck, the rest from the write's cached result."""
    done = (stage, cell.name, str(Path(build).resolve()), json.dumps(recorded, sort_keys=True))
    if done in _confirmed:
        return
    again = f"run gileak {stage} --cell {cell.name.split('__')[-1]} again"
    key = spice.job_key(write, kit)
    if key != recorded["keys"][0]:
        raise StateError(f"the {stage} table of {cell.name} is stale, its write deck changed since: {again}")
    written = spice.Cache(Path(build) / "cache").load(key)
    if written is None:
        raise StateError(f"the {stage} table of {cell.name} cannot be confirmed, its write run is not in "
                         f"{Path(build) / 'cache'}: {again}")
    if [key] + recompute(written.plots[0]) != recorded["keys"]:
        raise StateError(f"the {stage} table of {cell.name} is stale, its decks changed since: {again}")
    _confirmed.add(done)


def timing_path(folder, corner_name, cell):
    return Path(folder) / corner_name / f"{cell.name}.timing.csv"


def read_timings(path):
    """{state: CPU seconds of its operating point}, empty where no timing file was kept."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        with path.open(newline="") as handle:
            return {row["state"]: float(row["op_cpu_s"]) for row in csv.DictReader(handle)}
    except (KeyError, ValueError, TypeError) as problem:
        raise StateError(f"timing file {path} cannot be read ({problem!r}): run gileak leak again") from None


def manifest_path(folder, corner_name, cell):
    return Path(folder) / corner_name / f"{cell.name}.jobs.json"


def write_manifest(record, path):
    return write_atomically(path, lambda temporary: temporary.write_text(json.dumps(record, indent=1) + "\n"))


def read_manifest(path, stage):
    """The record of the jobs that made the table beside it."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"no job record {path}: run gileak {stage} again")
    try:
        record = json.loads(path.read_text())
        if record["stage"] != stage or not record["keys"] or not record["corners"]:
            raise ValueError("incomplete")
        if not all(isinstance(key, str) and len(key) == 64 for key in record["keys"]):
            raise ValueError("a key is no SHA-256")
    except (ValueError, KeyError, TypeError) as error:
        raise StateError(f"{path} cannot be read ({error}): run gileak {stage} again") from None
    return record


def write_csv(rows, path):
    def write(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)

    return write_atomically(path, write)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise StateError(f"leakage table missing: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise StateError(f"leakage table empty: {path}")
    return rows
