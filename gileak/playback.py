"""ngspice playback of the fitted device model: behavioural subcircuits and the cell decks that use them.

Each fitted geometry becomes a subcircuit with the transistor's four pins, written for one
temperature: the temperature terms are numbers, and the bias terms are behavioural sources over the
pins' voltages, the same equations as gileak.devices.thesis.channel_current with the fit's
additions, the fitted GIDL edge law at each diffusion and the card's junction law. ngspice then
solves the cell's own netlist with those subcircuits in place of the kit's devices.
"""

import math

from . import spice
from .devices import gidl, thesis
from .devices.fit import VALIDATED

# the fitted region's top, as in the estimator
GATE_TOP = VALIDATED[1]

# the fit's additions, which this writer follows term by term
WRITTEN = frozenset(thesis.ADDITIONS)


class PlaybackError(Exception):
    pass


def _n(value):
    return f"{float(value):.17g}"


def subckt_name(flavour, w, l, celsius):
    return f"fit_{flavour}_w{round(w * 1000)}_l{round(l * 1000)}_t{round(celsius * 100)}".replace("-", "m")


def subckt(model, geometry, celsius):
    """One geometry of one flavour at one temperature as an ngspice subcircuit (d g s b)."""
    if set(model.additions) != WRITTEN:
        raise PlaybackError(f"{model.flavour}: the playback writes the fit's additions "
                            f"({', '.join(sorted(WRITTEN))}), not {', '.join(model.additions)}")
    p = thesis._values(geometry.values, model.form, model.additions)
    kelvin = float(thesis.kelvin(celsius))
    vt = float(thesis.thermal_voltage(kelvin))
    phi_f = float(thesis.fermi_potential(p.nsub, thesis.NOMINAL))
    vbi = float(thesis.built_in_potential(p.nsub, p.ndiff, thesis.NOMINAL)) if model.form in (
        "improved", "capacitive") else 0.0
    mobility = float(p.mobility * (kelvin / thesis.NOMINAL) ** p.mobility_exponent)
    scale = kelvin / thesis.NOMINAL - 1
    length, width = geometry.length, geometry.width
    sign = model.polarity
    q, eps_si, eps_ox = thesis.CHARGE, thesis.SILICON, thesis.OXIDE

    lines = [f".subckt {subckt_name(model.flavour, geometry.w, geometry.l, celsius)} d g s b",
             f"* {model.flavour} W {geometry.w:g} um, L {geometry.l:g} um at {celsius:g} C, form {model.form}",
             # the device's own frame: a pfet mirrored
             f"bxd xd 0 v={{{sign}*v(d)}}", f"bxs xs 0 v={{{sign}*v(s)}}",
             f"bxg xg 0 v={{{sign}*v(g)}}", f"bxb xb 0 v={{{sign}*v(b)}}",
             "blow low 0 v={min(v(xd),v(xs))}",
             "bvds vds 0 v={abs(v(xd)-v(xs))}",
             f"bvgs vgs 0 v={{min(v(xg)-v(low),{_n(GATE_TOP)})}}",
             "bvsb vsb 0 v={v(low)-v(xb)}"]
    # every other quantity is written out inside the current's own expression, so that no node of the
    # subcircuit starts from a value (0) where a later quantity divides by it
    vds, vsb, vgs = "v(vds)", "v(vsb)", "v(vgs)"
    band = f"({_n(2 * phi_f)}+{vsb})"
    sigma = f"({_n(p.dibl_root)}*sq({band})-{_n(p.dibl_linear)}*{band})"
    classical = f"(1+{_n(p.slope_gamma)}/(2*sq({_n(1.5 * phi_f)}+{vsb}))-{_n(p.slope_nonuniform)})"
    if model.form == "classical":
        multiplier = "1"
    elif model.form == "coupling":
        multiplier = f"(1+{_n(thesis.COUPLING)}*{sigma})"
    else:
        depletion = f"sq({_n(2 * eps_si / (q * p.nsub))}*{band})"
        fudge = f"({_n(p.fudge)}*exp(-{_n(p.fudge_slope)}*{vsb}))"
        lc = f"sq({_n(eps_si * p.tox / eps_ox)}*{depletion}/{fudge})"
        source = _n(vbi - 1.5 * phi_f)
        drain = f"({source}+{vds})"
        decay = f"exp(-{_n(length)}/{lc})"
        # the estimator stops outside the domain of eq. 2.19's minimum (thesis.DomainError); here the
        # logarithm is held above 0 on the way to a solution that lies inside it
        xo = f"({lc}/2*({_n(length)}/{lc}+ln(max(({source}-{drain}*{decay})/({drain}-{source}*{decay}),1e-30))))"
        if model.form == "improved":
            multiplier = f"(1+4*(1-{xo}/{_n(length)})*{sigma})"
        else:
            multiplier = f"(1+2/3*{sigma}*{_n(length ** 2)}/({xo}*({_n(length)}-{xo})))"
    root = f"sq(1+{vsb}/{_n(2 * phi_f)})"
    body = (f"{_n(p.coupling_body)}*{vsb}*{root}"
            f"*(1+{_n(p.coupling_depth)}*{vsb})*(1+{_n(p.coupling_depth)}*{vsb})")
    eta = f"({classical}*{multiplier}+{body}+{_n(p.coupling_drain)}*{vds}*{root})"
    vts = (f"({_n(p.vfb + p.threshold_tc_square * scale ** 2)}+({_n(p.threshold_tc)}+{_n(p.threshold_tc_body)}*{vsb})"
           f"*{_n(scale)}+{_n(2 * phi_f)}"
           f"+{_n(p.gamma)}*sq({band})-{_n(p.nonuniform)}*{band}-{sigma}*{vds}-{_n(p.dibl_square)}*{vds}*{vds})")
    half = f"(({vgs}-{vts})/(2*{eta}*{_n(vt)}))"
    # ln(1 + exp(x)) as numpy.logaddexp(0, x) takes it, without the loss of 1 + a tiny exp(x)
    forward = f"({half} < -30 ? exp({half}) : ({half} > 30 ? {half} : ln(1+exp({half}))))"
    abulk = f"(1+{_n(p.abulk - 1)}*sq({_n(2 * phi_f)}/({_n(2 * phi_f)}+{vsb})))"
    vdsat = f"({_n(2 * vt)}/{abulk})"
    gap = f"({vdsat}-{vds}-{_n(p.smoothing)})"
    vdseff = f"({vdsat}-({gap}+sq({gap}*{gap}+{_n(4 * p.smoothing)}*{vdsat}))/2)"
    x = f"({abulk}/{_n(2 * vt)}*{vdseff})"
    overdrive = f"(2*{eta}*{_n(vt)}*{forward})"
    prefactor = (f"({_n(width / length * mobility * vt ** 2 * math.sqrt(2 * q * eps_si * p.nsub) / 2)}"
                 f"*sq({band})/({_n(1.5 * phi_f)}+{vsb}))")
    lines.append(f"bch d s i={{{sign}*sgn(v(xd)-v(xs))*{prefactor}*{forward}*{forward}*{x}*(2-{x})"
                 f"/(1+{_n(p.theta_linear)}*{overdrive}+{_n(p.theta_square)}*{overdrive}*{overdrive})"
                 f"*(1+{_n(p.output)}*(1+{_n(p.output_body)}*{vsb})*({vds}-{vdseff})/{_n(vt)})}}")
    for pin, side in (("d", "drain"), ("s", "source")):
        edge = geometry.edge
        if edge is not None and edge.agidl > 0 and edge.bgidl > 0 and edge.cgidl > 0:
            field = f"((v(x{pin})-v(xg)-{_n(edge.egidl)})/{_n(3 * edge.toxe)})"
            cube = f"((v(x{pin})-v(xb))*(v(x{pin})-v(xb))*(v(x{pin})-v(xb)))"
            lines.append(f"bgidl{pin} {pin} b i={{({field} > 0 && v(x{pin})-v(xb) > 0) ? {sign}*{_n(edge.agidl * edge.width)}"
                         f"*{field}*exp(-{_n(edge.bgidl)}/max({field},1e-30))*{cube}/({_n(edge.cgidl)}+{cube}) : 0}}")
        card = geometry.card
        if card.diomod != 1 or card.tunnelling != 0:
            raise PlaybackError(f"{model.flavour} {card.card}: only diomod 1 without tunnelling is written")
        emission, knee = (card.njd, card.ijthdfwd) if side == "drain" else (card.njs, card.ijthsfwd)
        thermal = emission * gidl.BOLTZMANN_OVER_CHARGE * kelvin
        limit = thermal * math.log(knee / gidl.SATURATION_FLOOR + 1)
        at_limit = gidl.SATURATION_FLOOR * math.exp(limit / thermal)
        bias = f"(v(xb)-v(x{pin}))"
        lines.append(f"bjun{pin} b {pin} i={{{sign}*({bias} <= {_n(limit)} ? {_n(gidl.SATURATION_FLOOR)}"
                     f"*(exp(max({bias},{_n(-40 * thermal)})/{_n(thermal)})-1) : {_n(at_limit - gidl.SATURATION_FLOOR)}"
                     f"+{_n(at_limit / thermal)}*({bias}-{_n(limit)}))}}")
    lines.append(".ends")
    return "\n".join(_bare(_guarded(line)) for line in lines)


def _guarded(line):
    """sq(x) written as sqrt(max(x, 1e-30)): on its way to a solution inside the domain, Newton's method
    may try a bias where a square root's argument is negative, which ngspice reports as an error."""
    while "sq(" in line:
        start = line.index("sq(")
        depth, end = 0, start + 2
        for end in range(start + 2, len(line)):
            depth += {"(": 1, ")": -1}.get(line[end], 0)
            if depth == 0:
                break
        line = f"{line[:start]}sqrt(max({line[start + 3:end]},1e-30)){line[end + 1:]}"
    return line


def _bare(line):
    """A behavioural line without the braces that the writer above keeps for reading: ngspice's
    parameter pass would take a braced expression for a parameter expression."""
    for key in (" v={", " i={"):
        if key in line and line.endswith("}"):
            head, tail = line.split(key, 1)
            return f"{head} {key.strip()[:2]}{tail[:-1]}"
    return line


def deck(models, transistors, cell, states, corner, vdd, voltages):
    """One ngspice deck: the cell's netlist with fitted devices, one instance a state, each supply through
    its own source; `voltages` gives each state's node voltages for the nodesets.

    ngspice starts each state from the node voltages the estimator solved for it. From the switch levels
    alone, its Newton steps, which no junction limiting holds back in a behavioural source, carried
    dlxtn_1 !D&GATE_N&Q at 150 C into the other latch state."""
    used = {}
    for device in transistors:
        model = models[device.flavour]
        geometry = model.at(device.w, device.l)
        used[subckt_name(device.flavour, device.w, device.l, corner.temperature)] = (model, geometry)
    parts = [f"* gileak playback: {cell.name} at {corner.name} with the fitted devices", spice.options_line(),
             ".option reltol=1e-6 vntol=1e-9 rshunt=1e18", f".temp {corner.temperature:g}"]
    parts += [subckt(model, geometry, corner.temperature) for model, geometry in used.values()]
    pins = list(cell.inputs) + ["VPWR", "VPB", "VGND", "VNB"] + list(cell.outputs)
    parts.append(f".subckt played_{cell.name} {' '.join(pins)}")
    for device in transistors:
        parts.append(f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{subckt_name(device.flavour, device.w, device.l, corner.temperature)}")
    parts.append(".ends")
    nodesets = []
    for k, state in enumerate(states):
        nodes = []
        for pin in pins:
            if pin in cell.outputs:
                nodes.append(f"out{k}_{pin}")
            else:
                nodes.append(f"n{k}_{pin}")
        parts.append(f"xcell{k} {' '.join(nodes)} played_{cell.name}")
        for pin, level in (("VPWR", 1), ("VPB", 1), ("VGND", 0), ("VNB", 0)):
            parts.append(f"v{pin.lower()}_{k} n{k}_{pin} 0 {level * vdd:g}")
        for pin in cell.inputs:
            parts.append(f"vin_{pin.lower()}_{k} n{k}_{pin} 0 {state.inputs[pin] * vdd:g}")
        for net, volts in voltages[k].items():
            if net in pins:
                continue
            nodesets.append(f"v(xcell{k}.{net})={volts:.12g}")
        for pin in cell.outputs:
            nodesets.append(f"v(out{k}_{pin})={voltages[k][pin]:.12g}")
    if nodesets:
        parts.append(".nodeset " + " ".join(nodesets))
    parts.append(".end")
    return "\n".join(parts) + "\n"


def supplies(vectors, k, vdd):
    """Power drawn from VPWR and VPB by instance k, in W."""
    power = {}
    for pin in ("VPWR", "VPB"):
        name = f"v{pin.lower()}_{k}#branch"
        if name not in vectors:
            raise PlaybackError(f"playback: no vector {name}")
        power[pin] = -vdd * float(vectors[name][0])
    return power

