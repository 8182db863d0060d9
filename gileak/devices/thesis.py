"""Subthreshold channel current of the 1998 short-channel thesis, in SI units (V, A, m, m^-3, K)."""

from collections.abc import Mapping
from types import SimpleNamespace

import numpy

from . import DeviceError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM = 8.8541878128e-12
SILICON = 11.7 * VACUUM
OXIDE = 3.9 * VACUUM
KELVIN = 273.15

# reference of the threshold temperature coefficient and the mobility exponent
NOMINAL = 298.15

# ni law of BSIM4 (ngspice b4temp.c and b4v5temp.c): 1.45e10 cm^-3 at 300.15 K, band gap
# 1.16 - 7.02e-4 T^2 / (T + 1108) eV
NI_REFERENCE = 1.45e16
NI_KELVIN = 300.15

FORMS = ("classical", "coupling", "improved", "capacitive")

# Eq. 2.16 prints 2.7. Its own derivation gives 8/3, and we keep the printed value so that the
# coupling form is the thesis's form.
COUPLING = 2.7

PARAMETERS = ("vfb", "threshold_tc", "nsub", "gamma", "nonuniform", "dibl_root", "dibl_linear",
              "mobility", "mobility_exponent", "tox")
POINT_PARAMETERS = ("ndiff", "fudge", "fudge_slope")

# Additions outside the thesis that the device fit needs, each with the parameters it brings. held_potential
# replaces psi0 of eq. 2.28 by 1.5 phiF + Vsb, the others are described in channel_current.
ADDITIONS = {
    "slope_body": ("slope_gamma", "slope_nonuniform"),
    "nominal_potentials": (),
    "joining": (),
    "output": ("output", "output_body"),
    "dibl_square": ("dibl_square",),
    "held_potential": (),
    "threshold_body_tc": ("threshold_tc_body",),
    "drain_saturation": ("abulk", "smoothing"),
    "degradation": ("theta_linear", "theta_square"),
    "threshold_curvature": ("threshold_tc_square",),
    "body_coupling": ("coupling_body", "coupling_depth"),
    "bulk_charge_body": (),
    "drain_coupling": ("coupling_drain",),
}

NEEDS_JOINING = ("drain_saturation", "degradation")
NEEDS_DRAIN_SATURATION = ("bulk_charge_body",)


class DomainError(DeviceError):
    pass


def _require(ok, message, values):
    ok = numpy.asarray(ok)
    if ok.all():
        return
    bad = numpy.broadcast_to(numpy.asarray(values, dtype=float), ok.shape)[~ok]
    raise DomainError(f"{message}: {bad.size} of {ok.size} points, first at {bad[0]:.6g}")


def _positive(name, value):
    _require(numpy.asarray(value, dtype=float) > 0, f"{name} must be positive", value)


# temperature

def kelvin(celsius):
    return numpy.asarray(celsius, dtype=float) + KELVIN


def thermal_voltage(temperature):
    """kT/q in V, temperature in K."""
    _positive("temperature", temperature)
    return BOLTZMANN * numpy.asarray(temperature, dtype=float) / CHARGE


def band_gap(temperature):
    temperature = numpy.asarray(temperature, dtype=float)
    _positive("temperature", temperature)
    return 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108.0)


def intrinsic_density(temperature):
    """ni in m^-3."""
    temperature = numpy.asarray(temperature, dtype=float)
    exponent = (band_gap(NI_KELVIN) / (2 * thermal_voltage(NI_KELVIN))
                - band_gap(temperature) / (2 * thermal_voltage(temperature)))
    return NI_REFERENCE * (temperature / NI_KELVIN) ** 1.5 * numpy.exp(exponent)


def fermi_potential(nsub, temperature):
    """phiF = Vt ln(Nsub / ni) in V."""
    ni = intrinsic_density(temperature)
    _require(numpy.asarray(nsub, dtype=float) > ni, "substrate doping must exceed ni", nsub)
    return thermal_voltage(temperature) * numpy.log(nsub / ni)


def built_in_potential(nsub, ndiff, temperature):
    """Eq. 2.17, Vt ln(Nsub ND / ni^2) in V."""
    _positive("diffusion doping", ndiff)
    ni = intrinsic_density(temperature)
    _require(numpy.asarray(nsub, dtype=float) * ndiff > ni ** 2, "Nsub ND must exceed ni^2", nsub)
    return thermal_voltage(temperature) * numpy.log(nsub * ndiff / ni ** 2)


# depletion and coupling

def depletion_depth(nsub, phi_f, vsb):
    """Eq. 2.18, in m."""
    _positive("substrate doping", nsub)
    band = 2 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(band > 0, "2 phiF + Vsb under the square root must be positive", band)
    return numpy.sqrt(2 * SILICON * band / (CHARGE * nsub))


def fudge_factor(fudge, fudge_slope, vsb):
    """Section 3.1.2, etaf = etaf0 exp(-k' Vsb)."""
    _positive("fudge factor etaf0", fudge)
    return fudge * numpy.exp(-fudge_slope * numpy.asarray(vsb, dtype=float))


def characteristic_length(tox, depletion, fudge):
    """Eq. 2.22, in m."""
    _positive("oxide thickness", tox)
    _positive("depletion depth", depletion)
    _positive("fudge factor", fudge)
    return numpy.sqrt(SILICON * tox * depletion / (OXIDE * fudge))


def dibl(dibl_root, dibl_linear, phi_f, vsb):
    """Eq. 2.8, sigma = s sqrt(2 phiF + Vsb) - S (2 phiF + Vsb)."""
    band = 2 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(band > 0, "2 phiF + Vsb under the square root must be positive", band)
    return dibl_root * numpy.sqrt(band) - dibl_linear * band


# minimum-potential point

def _barriers(vbi, vds, vsb, psi_long):
    vds = numpy.asarray(vds, dtype=float)
    _require(vds >= 0, "Vds must not be negative", vds)
    source = numpy.asarray(vbi, dtype=float) + vsb - psi_long
    _require(source > 0, "no barrier at the source (psiL reaches Vbi + Vsb)", source)
    return source + vds, source


def channel_potential(x, length, characteristic, vbi, vds, vsb, psi_long):
    """Eq. 2.19 with both ends raised by Vsb, surface potential against the body in V."""
    drain, source = _barriers(vbi, vds, vsb, psi_long)
    ratio = numpy.asarray(length, dtype=float) / characteristic
    return psi_long + (drain * numpy.sinh(x / characteristic)
                       + source * numpy.sinh((length - x) / characteristic)) / numpy.sinh(ratio)


def minimum_point(length, characteristic, vbi, vds, vsb, psi_long):
    """xo in m, where eq. 2.19 has zero slope.

    The tanh form of the derivation rounds to 1 in double precision once L/l passes about 19, so
    we use the equal form xo = (l/2) (L/l + ln((B - A e^-L/l) / (A - B e^-L/l))).
    """
    _positive("channel length", length)
    _positive("characteristic length", characteristic)
    drain, source = _barriers(vbi, vds, vsb, psi_long)
    decay = numpy.exp(-numpy.asarray(length, dtype=float) / characteristic)
    inner = (source - drain * decay) / (drain - source * decay)
    _require(inner > 0, "no stationary point of eq. 2.19 (Vds too large for the barrier)", vds)
    xo = characteristic / 2 * (length / characteristic + numpy.log(inner))
    _require((xo > 0) & (xo < length), "xo outside 0 < xo < Leff", xo)
    return xo


def long_channel_potential(phi_f, vsb):
    """psiL of eq. 2.19 taken at the middle of the subthreshold region, 1.5 phiF + Vsb in V."""
    return 1.5 * numpy.asarray(phi_f, dtype=float) + vsb


# ideality forms

def classical_ideality(gamma, nonuniform, phi_f, vsb):
    """Eq. 2.5."""
    band = 1.5 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(band > 0, "1.5 phiF + Vsb under the square root must be positive", band)
    return 1 + gamma / (2 * numpy.sqrt(band)) - nonuniform


def _inside(xo, length):
    xo = numpy.asarray(xo, dtype=float)
    _require((xo > 0) & (xo < length), "xo outside 0 < xo < Leff", xo)
    return xo


def coupling_multiplier(sigma):
    """Eq. 2.16, 1 + 2.7 sigma."""
    return 1 + COUPLING * numpy.asarray(sigma, dtype=float)


def improved_multiplier(sigma, xo, length):
    """Eq. 2.26, 1 + 4 (1 - xo / Leff) sigma."""
    xo = _inside(xo, length)
    return 1 + 4 * (1 - xo / length) * sigma


def capacitive_multiplier(sigma, xo, length):
    """Recomputed from eqs. 2.6, 2.7, 2.10 and 2.12, 1 + (2/3) sigma Leff^2 / (xo (Leff - xo))."""
    xo = _inside(xo, length)
    return 1 + 2 / 3 * sigma * length ** 2 / (xo * (length - xo))


def depletion_growth(phi_f, vsb):
    """Theta0's growth with the depletion depth, sqrt(1 + Vsb / 2 phiF)."""
    return numpy.sqrt(1 + numpy.asarray(vsb, dtype=float) / (2 * numpy.asarray(phi_f, dtype=float)))


def body_coupling(coupling_body, coupling_depth, phi_f, vsb):
    """BSIM4's cdscb term of the slope factor, Cb Vsb Theta(Vsb), with Theta = sqrt(1 + Vsb / 2 phiF)
    (1 + d2 Vsb)^2 standing for Theta0's growth with the depletion depth and dvt2."""
    vsb = numpy.asarray(vsb, dtype=float)
    return coupling_body * vsb * (depletion_growth(phi_f, vsb) * (1 + coupling_depth * vsb) ** 2)


def drain_coupling(coupling_drain, phi_f, vds, vsb):
    """BSIM4's cdscd term of the slope factor, Cd Vds Theta(Vsb), Theta0 growing with the depletion depth
    alone."""
    return coupling_drain * numpy.asarray(vds, dtype=float) * depletion_growth(phi_f, vsb)


def bulk_charge(abulk, phi_f, vsb):
    """BSIM4's Abulk with its body term 1 / sqrt(2 phiF + Vsb), abulk being its value at Vsb 0."""
    band = 2 * numpy.asarray(phi_f, dtype=float)
    return 1 + (abulk - 1) * numpy.sqrt(band / (band + numpy.asarray(vsb, dtype=float)))


def _values(parameters, form, additions=()):
    if form not in FORMS:
        raise DeviceError(f"unknown ideality form '{form}' (known: {', '.join(FORMS)})")
    if not isinstance(parameters, Mapping):
        raise DeviceError(f"parameters must be a mapping of names to values, not {type(parameters).__name__}")
    unknown = [name for name in additions if name not in ADDITIONS]
    if unknown:
        raise DeviceError(f"unknown addition '{unknown[0]}' (known: {', '.join(ADDITIONS)})")
    lone = [name for name in additions if name in NEEDS_JOINING and "joining" not in additions]
    if lone:
        raise DeviceError(f"the {lone[0]} addition acts on the joined current and needs the joining addition")
    lone = [name for name in additions if name in NEEDS_DRAIN_SATURATION and "drain_saturation" not in additions]
    if lone:
        raise DeviceError(f"the {lone[0]} addition acts on Abulk and needs the drain_saturation addition")
    names = PARAMETERS + (POINT_PARAMETERS if form in ("improved", "capacitive") else ())
    names += tuple(name for addition in additions for name in ADDITIONS[addition])
    missing = [name for name in names if name not in parameters]
    if missing:
        raise DeviceError(f"{form} form: no parameter {', '.join(missing)}")
    values = {}
    for name in names:
        value = numpy.asarray(parameters[name], dtype=float)
        _require(numpy.isfinite(value), f"parameter {name} must be finite", value)
        values[name] = value
    return SimpleNamespace(**values)


def check_parameters(parameters, form, additions=()):
    """Raises DeviceError where the parameters do not serve the form and additions (one missing or not
    finite)."""
    _values(parameters, form, additions)


def _ideality(form, p, phi_f, vds, vsb, length, temperature, slope_body=False):
    if slope_body:
        classical = classical_ideality(p.slope_gamma, p.slope_nonuniform, phi_f, vsb)
    else:
        classical = classical_ideality(p.gamma, p.nonuniform, phi_f, vsb)
    if form == "classical":
        return classical
    sigma = dibl(p.dibl_root, p.dibl_linear, phi_f, vsb)
    if form == "coupling":
        return classical * coupling_multiplier(sigma)

    depletion = depletion_depth(p.nsub, phi_f, vsb)
    characteristic = characteristic_length(p.tox, depletion, fudge_factor(p.fudge, p.fudge_slope, vsb))
    vbi = built_in_potential(p.nsub, p.ndiff, temperature)
    xo = minimum_point(length, characteristic, vbi, vds, vsb, long_channel_potential(phi_f, vsb))
    if form == "improved":
        return classical * improved_multiplier(sigma, xo, length)
    return classical * capacitive_multiplier(sigma, xo, length)


def ideality(form, parameters, vds, vsb, length, temperature):
    """eta of one form at Vds and Vsb in V, Leff in m and temperature in K."""
    p = _values(parameters, form)
    _positive("channel length", length)
    phi_f = fermi_potential(p.nsub, temperature)
    return _ideality(form, p, phi_f, vds, vsb, length, temperature)


# current

def threshold(vfb, phi_f, gamma, nonuniform, sigma, vsb, vds):
    """Eq. 2.3, VTs in V."""
    band = 2 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(band > 0, "2 phiF + Vsb under the square root must be positive", band)
    return vfb + 2 * phi_f + gamma * numpy.sqrt(band) - nonuniform * band - sigma * vds


def long_threshold(vfb, nsub, phi_f, vsb, tox):
    """Eq. 2.21 with the depletion depth of eq. 2.18, Vth0 in V."""
    depletion = depletion_depth(nsub, phi_f, vsb)
    return vfb + CHARGE * nsub * depletion * tox / OXIDE + 2 * phi_f


def surface_potential(vgs, vth0, phi_f, vsb):
    """Eq. 2.28, psi0 = Vgs - Vth0 + 2 phiF + Vsb in V."""
    psi0 = vgs - vth0 + 2 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(psi0 > 0, "psi0 of eq. 2.28 must be positive (gate too far below Vth0)", psi0)
    return psi0


def subthreshold_current(width, length, mobility, temperature, nsub, phi_f, vsb, psi0, vds, vgs,
                         vts, eta):
    """Eq. 2.41 in A, with M folded into the mobility (m^2/Vs)."""
    _positive("channel width", width)
    _positive("channel length", length)
    _positive("ideality factor", eta)
    vds = numpy.asarray(vds, dtype=float)
    _require(vds >= 0, "Vds must not be negative", vds)
    vt = thermal_voltage(temperature)
    band = 2 * numpy.asarray(phi_f, dtype=float) + vsb
    _require(band > 0, "2 phiF + Vsb under the square root must be positive", band)
    depletion_charge = numpy.sqrt(2 * CHARGE * SILICON * nsub * band)
    return (width / length * mobility * vt ** 2 * depletion_charge / (2 * psi0)
            * -numpy.expm1(-vds / vt) * numpy.exp((vgs - vts) / (eta * vt)))


def saturated(isub, ilimit):
    """Eq. 2.40, Isub Ilimit / (Isub + Ilimit), zero where both are zero (Vds = 0)."""
    isub = numpy.asarray(isub, dtype=float)
    ilimit = numpy.asarray(ilimit, dtype=float)
    _require((isub >= 0) & (ilimit >= 0), "currents must not be negative", numpy.minimum(isub, ilimit))
    total = isub + ilimit
    return numpy.where(total > 0, isub * ilimit / numpy.where(total > 0, total, 1.0), 0.0)


def joined_current(prefactor, vgs, vts, eta, vds, temperature):
    """EKV-type joining of the regions, prefactor (F^2 - R^2) in A.

    F = ln(1 + exp(u / 2)) and R = ln(1 + exp((u - Vds / Vt) / 2)) with u = (Vgs - VTs) / (eta Vt). Below
    threshold this is prefactor exp(u) (1 - exp(-Vds / Vt)), the Isub of eq. 2.41 with the prefactor of its
    psi0, and it is exactly zero at Vds = 0."""
    vds = numpy.asarray(vds, dtype=float)
    _require(vds >= 0, "Vds must not be negative", vds)
    _positive("ideality factor", eta)
    vt = thermal_voltage(temperature)
    u = (vgs - vts) / (eta * vt)
    forward = numpy.logaddexp(0, u / 2)
    reverse = numpy.logaddexp(0, (u - vds / vt) / 2)
    return prefactor * (forward - reverse) * (forward + reverse)


def output_factor(output, output_body, vds, vsb, temperature):
    """1 + a (1 + b Vsb) Vds / Vt."""
    return 1 + output * (1 + output_body * numpy.asarray(vsb, dtype=float)) * vds / thermal_voltage(temperature)


def effective_drain(vds, temperature, abulk, smoothing):
    """BSIM4's smoothed drain voltage below its subthreshold saturation voltage 2 Vt / Abulk, in V.

    Vdseff = Vdsat - (Vdsat - Vds - d + sqrt((Vdsat - Vds - d)^2 + 4 d Vdsat)) / 2, which is 0 at Vds 0 and
    tends to Vdsat from below (BSIM4 manual, section 3.7)."""
    _positive("Abulk", abulk)
    _positive("smoothing voltage", smoothing)
    vds = numpy.asarray(vds, dtype=float)
    _require(vds >= 0, "Vds must not be negative", vds)
    vdsat = 2 * thermal_voltage(temperature) / abulk
    gap = vdsat - vds - smoothing
    return vdsat - 0.5 * (gap + numpy.sqrt(gap * gap + 4 * smoothing * vdsat))


def drain_saturation(vds, temperature, abulk, smoothing):
    """x (2 - x) with x = Abulk Vdseff / (2 Vt): BSIM4's subthreshold drain factor, 0 at Vds 0 and 1 past Vdsat.

    It takes the place of (1 - exp(-Vds / Vt)) of eq. 2.41."""
    x = abulk * effective_drain(vds, temperature, abulk, smoothing) / (2 * thermal_voltage(temperature))
    return x * (2 - x)


def channel_current(form, parameters, vgs, vds, vsb, temperature, width, length, additions=()):
    """Channel current magnitude in A, eqs. 2.40 to 2.42.

    Bias in V (magnitudes for a pfet), temperature in K, width and Leff in m. The flat-band
    voltage moves by threshold_tc (T / NOMINAL - 1) and the mobility by (T / NOMINAL)^mobility_exponent.

    additions names options outside the thesis (see ADDITIONS). slope_body takes the body terms of
    eq. 2.5 from slope_gamma and slope_nonuniform instead of the threshold's gamma and Gamma.
    nominal_potentials holds phiF and Vbi at NOMINAL (298.15 K) while Vt, the flat-band voltage and the
    mobility still follow the temperature; the kit's BSIM4 cards hold theirs at their own tnom of 30 C.
    joining replaces the Ilimit term of eq. 2.40 by joined_current. dibl_square lowers VTs by dibl_square
    Vds^2, and output multiplies the current by output_factor. body_coupling and drain_coupling add
    BSIM4's cdscb and cdscd terms to eta.
    threshold_body_tc adds threshold_tc_body Vsb to the threshold temperature coefficient (BSIM4's kt2),
    and threshold_curvature adds threshold_tc_square (T / NOMINAL - 1)^2 to the flat-band voltage.
    drain_saturation replaces the drain factor of the joined current by drain_saturation and takes the
    output factor over Vds - Vdseff. degradation divides the joined current by 1 + theta_linear Vov +
    theta_square Vov^2, Vov = 2 eta Vt ln(1 + exp(u / 2)) being the joining's gate overdrive, which is 0
    below threshold and Vgs - VTs above it. The last two need joining. bulk_charge_body gives Abulk of
    drain_saturation its body term.
    """
    p = _values(parameters, form, additions)
    _positive("channel length", length)
    temperature = numpy.asarray(temperature, dtype=float)
    potential_temperature = numpy.full(temperature.shape, NOMINAL) if "nominal_potentials" in additions \
        else temperature
    phi_f = fermi_potential(p.nsub, potential_temperature)
    eta = _ideality(form, p, phi_f, vds, vsb, length, potential_temperature, "slope_body" in additions)
    if "body_coupling" in additions:
        eta = eta + body_coupling(p.coupling_body, p.coupling_depth, phi_f, vsb)
    if "drain_coupling" in additions:
        eta = eta + drain_coupling(p.coupling_drain, phi_f, vds, vsb)

    threshold_tc = p.threshold_tc
    if "threshold_body_tc" in additions:
        threshold_tc = threshold_tc + p.threshold_tc_body * numpy.asarray(vsb, dtype=float)
    vfb = p.vfb + threshold_tc * (temperature / NOMINAL - 1)
    if "threshold_curvature" in additions:
        vfb = vfb + p.threshold_tc_square * (temperature / NOMINAL - 1) ** 2
    sigma = dibl(p.dibl_root, p.dibl_linear, phi_f, vsb)
    vts = threshold(vfb, phi_f, p.gamma, p.nonuniform, sigma, vsb, vds)
    if "dibl_square" in additions:
        vts = vts - p.dibl_square * numpy.asarray(vds, dtype=float) ** 2
    vth0 = long_threshold(vfb, p.nsub, phi_f, vsb, p.tox)
    mobility = p.mobility * (temperature / NOMINAL) ** p.mobility_exponent
    beyond = vds
    if "drain_saturation" in additions:
        abulk = bulk_charge(p.abulk, phi_f, vsb) if "bulk_charge_body" in additions else p.abulk
        beyond = numpy.asarray(vds, dtype=float) - effective_drain(vds, temperature, abulk, p.smoothing)
    factor = output_factor(p.output, p.output_body, beyond, vsb, temperature) if "output" in additions else 1.0

    def psi0(gate):
        if "held_potential" in additions:
            return long_channel_potential(phi_f, vsb)
        return surface_potential(gate, vth0, phi_f, vsb)

    # eq. 2.41 with psi0 taken at one gate voltage and the exponent at another
    def current(gate, drain, potential_gate):
        return subthreshold_current(width, length, mobility, temperature, p.nsub, phi_f, vsb, psi0(potential_gate),
                                    drain, gate, vts, eta)

    vgs = numpy.asarray(vgs, dtype=float)
    if "joining" in additions:
        # the prefactor of eq. 2.41 alone: its drain term at Vds -> infinity and its exponent at VTs
        prefactor = current(vts, numpy.inf, vgs)
        if "drain_saturation" in additions:
            vt = thermal_voltage(temperature)
            forward = numpy.logaddexp(0, (vgs - vts) / (2 * eta * vt))
            joined = prefactor * forward ** 2 * drain_saturation(vds, temperature, abulk, p.smoothing)
        else:
            forward = None
            joined = joined_current(prefactor, vgs, vts, eta, vds, temperature)
        if "degradation" in additions:
            if forward is None:
                forward = numpy.logaddexp(0, (vgs - vts) / (2 * eta * thermal_voltage(temperature)))
            overdrive = 2 * eta * thermal_voltage(temperature) * forward
            joined = joined / (1 + p.theta_linear * overdrive + p.theta_square * overdrive ** 2)
        return factor * joined
    return factor * saturated(current(vgs, vds, vgs), current(vts, vds, vts))
