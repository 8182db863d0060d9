"""Write sequences and instance blocks shared by the leakage and capacitance decks."""

import itertools
from dataclasses import dataclass

from .cells import CellError, Expression

STEP = 2e-9       # time between input events
EDGE = 100e-12    # ramp of a write event


@dataclass
class Instance:
    index: int
    state: object
    levels: list      # input levels after each event, the first being the start

    @property
    def name(self):
        return f"xs{self.index}"

    def node(self, pin):
        return f"{pin.lower()}_{self.index}"


def _data_for(cell, stored, base):
    """Data-pin levels closest to `base` that write `stored` whatever the cell held."""
    pins = cell.data_pins
    choices = sorted(itertools.product((0, 1), repeat=len(pins)),
                     key=lambda combo: sum(a != base[p] for a, p in zip(combo, pins)))
    for combo in choices:
        inputs = dict(base)
        inputs.update(zip(pins, combo))
        if all(cell.next_state(inputs, held) == stored for held in (0, 1)):
            return dict(zip(pins, combo))
    raise CellError(f"{cell.name}: no data levels write {stored}")


def _released(cell, levels):
    """Levels nearest to `levels` with neither clear nor preset asserted."""
    pins = cell.async_pins
    choices = sorted(itertools.product((0, 1), repeat=len(pins)),
                     key=lambda combo: sum(a != levels[p] for a, p in zip(combo, pins)))
    for combo in choices:
        trial = dict(levels, **dict(zip(pins, combo)))
        if cell.asserted(trial) is None:
            return trial
    raise CellError(f"{cell.name}: no levels of {', '.join(pins)} release the stored value")


def _asserting_order(cell):
    """The asynchronous pins, those of the dominant input first.

    The dominant input is asserted before the other one, so that a cell in which the input
    asserted last wins fails the write check on the state with both asserted."""
    if not cell.dominant:
        return cell.async_pins
    first = Expression(cell.group[cell.dominant]).names
    return first + [pin for pin in cell.async_pins if pin not in first]


def write_sequence(cell, state):
    """Input levels for a clocked write of the stored value, then each input to its final level.

    Clear and preset move last, because an asserted one forces the stored value whatever the
    clock or the enable does."""
    final = dict(state.inputs)
    control = cell.control_pin
    start = _released(cell, final)

    if cell.kind == "ff":
        start[control] = 0
        start.update(_data_for(cell, state.stored, start))
        events = [dict(start, **{control: 1})]
        order = [control] + cell.data_pins + _asserting_order(cell)
    else:
        open_level = 1 if Expression(cell.latch["enable"])({control: 1}) else 0
        start[control] = open_level
        start.update(_data_for(cell, state.stored, start))
        events = [dict(start, **{control: 1 - open_level})]
        order = cell.data_pins + [control] + _asserting_order(cell)

    levels = [start] + events
    for pin in order:
        current = dict(levels[-1])
        if current[pin] != final[pin]:
            current[pin] = final[pin]
            levels.append(current)
    if levels[-1] != final:
        raise CellError(f"{cell.name}: write sequence for {state.key} ends off its state")
    return levels


def pwl(values, times, vdd, edge=None):
    """A PWL source through the event levels; `edge` = (start, ramp) toggles the last level."""
    points = [(0.0, values[0] * vdd)]
    for time, before, after in zip(times, values, values[1:]):
        if before != after:
            points.append((time, before * vdd))
            points.append((time + EDGE, after * vdd))
    if edge:
        start, ramp = edge
        points.append((start, values[-1] * vdd))
        points.append((start + ramp, (1 - values[-1]) * vdd))
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def instance_block(cell, subckt, instance, vdd, dc=False, edge=None):
    """SPICE lines for one cell instance with its own supplies and input sources.

    `edge` = (pin, start, ramp) adds one input edge after the write."""
    k = instance.index
    lines = [f"* state {instance.state.key}: {cell.when(instance.state)}"]
    supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    for pin, volts in supplies.items():
        lines.append(f"V{pin.lower()}_{k} {pin.lower()}_{k} 0 {volts:g}")
    times = [STEP * (n + 1) for n in range(len(instance.levels) - 1)]
    for pin in cell.inputs:
        values = [levels[pin] for levels in instance.levels]
        if dc:
            source = f"{values[-1] * vdd:g}"
        else:
            toggle = edge[1:] if edge and edge[0] == pin else None
            source = pwl(values, times, vdd, toggle)
        lines.append(f"Vin_{pin.lower()}_{k} {instance.node(pin)} 0 {source}")
    ports = []
    for port in subckt.ports:
        if port in supplies:
            ports.append(f"{port.lower()}_{k}")
        else:
            ports.append(instance.node(port))
    lines.append(f"{instance.name} {' '.join(ports)} {subckt.name}")
    return "\n".join(lines)


def write_end(instances):
    return STEP * (max(len(i.levels) for i in instances) + 1)
