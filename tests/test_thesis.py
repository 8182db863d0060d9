"""The subthreshold model of the 1998 short-channel thesis against its own formulas and a search."""

import math

import numpy
import pytest
from scipy.optimize import minimize_scalar

from gileak.devices import DeviceError, thesis

EPS_SI = 11.7 * 8.8541878128e-12
EPS_OX = 3.9 * 8.8541878128e-12
Q = 1.602176634e-19
VT_REFERENCE = 1.380649e-23 * 300.15 / Q

PARAMETERS = {
    "vfb": -0.45, "threshold_tc": -0.3, "nsub": 1e23, "gamma": 0.6, "nonuniform": 0.02,
    "dibl_root": 0.08, "dibl_linear": 0.01, "mobility": 0.03, "mobility_exponent": -1.5,
    "tox": 4e-9, "ndiff": 1e26, "fudge": 1.5, "fudge_slope": 0.75,
}
LENGTH = 0.15e-6


def _phi_f():
    # ni is 1.45e16 m^-3 at 300.15 K by construction of the law
    return VT_REFERENCE * math.log(1e23 / 1.45e16)


def _xo_tanh(length, l, vbi, vds, vsb, psi_long):
    drain = vbi + vds + vsb - psi_long
    source = vbi + vsb - psi_long
    r = length / l
    return l * math.atanh((source * math.cosh(r) - drain) / (source * math.sinh(r)))


# temperature

def test_intrinsic_density_and_fermi_potential():
    # Eg(400) = 1.16 - 7.02e-4 * 400^2 / 1508, Eg(300.15) = 1.16 - 7.02e-4 * 300.15^2 / 1408.15
    vt400 = 1.380649e-23 * 400 / Q
    eg400 = 1.16 - 7.02e-4 * 400 ** 2 / 1508
    eg300 = 1.16 - 7.02e-4 * 300.15 ** 2 / 1408.15
    ni400 = 1.45e16 * (400 / 300.15) ** 1.5 * math.exp(eg300 / (2 * VT_REFERENCE) - eg400 / (2 * vt400))
    assert thesis.intrinsic_density(400.0) == pytest.approx(ni400, rel=1e-12, abs=0)
    assert thesis.fermi_potential(1e23, 300.15) == pytest.approx(_phi_f(), rel=1e-12, abs=0)
    assert thesis.fermi_potential(1e23, 400.0) == pytest.approx(vt400 * math.log(1e23 / ni400), rel=1e-12, abs=0)
    assert thesis.kelvin(25) == 298.15


# ideality forms

@pytest.mark.parametrize("form, fraction, per_sigma", [
    ("coupling", 1 / 3, 2.7), ("coupling", 1 / 2, 2.7),
    ("improved", 1 / 3, 8 / 3), ("improved", 1 / 2, 2.0),
    ("capacitive", 1 / 3, 3.0), ("capacitive", 1 / 2, 8 / 3)])
def test_dibl_multiplier_at_a_third_and_a_half(form, fraction, per_sigma):
    if form == "coupling":
        multiplier = thesis.coupling_multiplier(0.1)
    else:
        multiplier = getattr(thesis, f"{form}_multiplier")(0.1, fraction * LENGTH, LENGTH)
    assert multiplier == pytest.approx(1 + 0.1 * per_sigma, rel=1e-12)


def test_ideality_forms_against_their_formulas():
    vds, vsb = 0.8, 0.2
    phi_f = _phi_f()
    classical = 1 + 0.6 / (2 * math.sqrt(1.5 * phi_f + vsb)) - 0.02
    sigma = 0.08 * math.sqrt(2 * phi_f + vsb) - 0.01 * (2 * phi_f + vsb)
    depletion = math.sqrt(2 * EPS_SI * (2 * phi_f + vsb) / (Q * 1e23))
    l = math.sqrt(EPS_SI * 4e-9 * depletion / (EPS_OX * 1.5 * math.exp(-0.75 * vsb)))
    vbi = VT_REFERENCE * math.log(1e23 * 1e26 / 1.45e16 ** 2)
    xo = _xo_tanh(LENGTH, l, vbi, vds, vsb, 1.5 * phi_f + vsb)
    expected = {
        "classical": classical,
        "coupling": classical * (1 + 2.7 * sigma),
        "improved": classical * (1 + 4 * (1 - xo / LENGTH) * sigma),
        "capacitive": classical * (1 + 2 / 3 * sigma * LENGTH ** 2 / (xo * (LENGTH - xo))),
    }
    assert 0.3 < xo / LENGTH < 0.45 and 0.05 < sigma < 0.1
    for form, value in expected.items():
        assert thesis.ideality(form, PARAMETERS, vds, vsb, LENGTH, 300.15) == pytest.approx(value, rel=1e-9), form
    # swapped bias moves every form by far more than the tolerance
    for form, value in expected.items():
        assert thesis.ideality(form, PARAMETERS, vsb, vds, LENGTH, 300.15) != pytest.approx(value, rel=1e-3), form


# minimum-potential point

@pytest.mark.parametrize("length", [0.15e-6, 0.5e-6])
def test_minimum_point_against_a_search(length):
    l, vbi, vds, vsb, psi_long = 30e-9, 1.0, 1.2, 0.4, 0.95
    drain, source = vbi + vds + vsb - psi_long, vbi + vsb - psi_long

    # eq. 2.19 less its constant psiL, so the search resolves the flat middle of a long channel
    def excess(x):
        return (drain * math.sinh(x / l) + source * math.sinh((length - x) / l)) / math.sinh(length / l)

    found = minimize_scalar(excess, bounds=(0, length), method="bounded", options={"xatol": 1e-9 * length})
    xo = thesis.minimum_point(length, l, vbi, vds, vsb, psi_long)
    assert found.success
    assert xo == pytest.approx(found.x, abs=1e-6 * length)
    assert xo == pytest.approx(_xo_tanh(length, l, vbi, vds, vsb, psi_long), rel=1e-9, abs=0)
    assert thesis.channel_potential(xo, length, l, vbi, vds, vsb, psi_long) == pytest.approx(
        psi_long + excess(xo), rel=1e-12)


def test_minimum_point_is_the_middle_at_zero_drain_voltage():
    assert thesis.minimum_point(LENGTH, 30e-9, 1.0, 0.0, 0.0, 0.6) == pytest.approx(LENGTH / 2, rel=1e-12, abs=0)


def test_minimum_point_of_a_long_channel_stays_finite():
    # L/l = 40, where tanh(L/l) rounds to 1 and the tanh form gives no answer
    xo = thesis.minimum_point(1.2e-6, 30e-9, 1.0, 1.8, 0.0, 0.6)
    assert xo == pytest.approx(15e-9 * (40 + math.log(0.4 / 2.2)), rel=1e-9, abs=0)


# current

@pytest.mark.parametrize("vgs, vds, saturation", [(-0.1, 0.02, False), (0.8, 1.8, True)],
                         ids=["small Vds, deep off", "large Vds, near threshold"])
def test_current_against_a_second_computation(vgs, vds, saturation):
    vsb, temperature, width = 0.2, 300.15, 0.42e-6
    vt = VT_REFERENCE
    phi_f = _phi_f()
    vfb = -0.45 - 0.3 * (300.15 / 298.15 - 1)
    sigma = 0.08 * math.sqrt(2 * phi_f + vsb) - 0.01 * (2 * phi_f + vsb)
    eta = 1 + 0.6 / (2 * math.sqrt(1.5 * phi_f + vsb)) - 0.02
    vts = vfb + 2 * phi_f + 0.6 * math.sqrt(2 * phi_f + vsb) - 0.02 * (2 * phi_f + vsb) - sigma * vds
    depletion = math.sqrt(2 * EPS_SI * (2 * phi_f + vsb) / (Q * 1e23))
    vth0 = vfb + Q * 1e23 * depletion * 4e-9 / EPS_OX + 2 * phi_f
    mobility = 0.03 * (300.15 / 298.15) ** -1.5
    charge = math.sqrt(2 * Q * EPS_SI * 1e23 * (2 * phi_f + vsb))

    def isub(gate):
        psi0 = gate - vth0 + 2 * phi_f + vsb
        return (width / LENGTH * mobility * vt ** 2 * charge / (2 * psi0) * (1 - math.exp(-vds / vt))
                * math.exp((gate - vts) / (eta * vt)))

    below, limit = isub(vgs), isub(vts)
    expected = below * limit / (below + limit)
    assert (below / expected - 1 > 0.05) is saturation
    assert (1 - math.exp(-vds / vt) < 0.6) is not saturation
    current = thesis.channel_current("classical", PARAMETERS, vgs, vds, vsb, temperature, width, LENGTH)
    assert current == pytest.approx(expected, rel=1e-9, abs=0)


def test_current_is_zero_at_zero_drain_voltage():
    currents = thesis.channel_current("improved", PARAMETERS, numpy.array([-0.2, 0.3]), 0.0, 0.0, 300.0,
                                      0.42e-6, LENGTH)
    assert numpy.array_equal(currents, [0.0, 0.0])


def test_current_broadcasts_over_bias_and_temperature():
    temperatures = thesis.kelvin(numpy.array([-55.0, 50.0, 175.0]))[:, None, None]
    vds = numpy.array([0.1, 1.8])[:, None]
    vgs = numpy.linspace(-0.4, 0.3, 5)
    currents = thesis.channel_current("capacitive", PARAMETERS, vgs, vds, 0.4, temperatures, 0.42e-6, LENGTH)
    single = thesis.channel_current("capacitive", PARAMETERS, vgs[3], 1.8, 0.4, temperatures[2, 0, 0],
                                    0.42e-6, LENGTH)
    assert currents.shape == (3, 2, 5)
    assert currents[2, 1, 3] == pytest.approx(single, rel=1e-12, abs=0)
    assert numpy.all(numpy.diff(currents, axis=0) > 0) and numpy.all(numpy.diff(currents, axis=2) > 0)


# domains

def _at_the_source():
    # drain voltage that moves the minimum onto the source, B (cosh(L/l) - 1)
    return 0.4 * (math.cosh(LENGTH / 30e-9) - 1)


def _no_stationary_point():
    # drain voltage past which eq. 2.19 has no zero slope at any x, B (e^(L/l) - 1)
    return 0.4 * math.expm1(LENGTH / 30e-9)


@pytest.mark.parametrize("call, message", [
    (lambda: thesis.improved_multiplier(0.1, LENGTH, LENGTH), "xo outside 0 < xo < Leff"),
    (lambda: thesis.capacitive_multiplier(0.1, 0.0, LENGTH), "xo outside 0 < xo < Leff"),
    (lambda: thesis.minimum_point(LENGTH, 30e-9, 1.0, _at_the_source() * 1.001, 0.0, 0.6), "xo outside"),
    (lambda: thesis.minimum_point(LENGTH, 30e-9, 1.0, _no_stationary_point() * 1.001, 0.0, 0.6),
     "no stationary point"),
    (lambda: thesis.minimum_point(LENGTH, 30e-9, 1.0, 0.5, 0.0, 1.0), "no barrier at the source"),
    (lambda: thesis.minimum_point(LENGTH, 30e-9, 1.0, -0.01, 0.0, 0.6), "Vds must not be negative"),
    (lambda: thesis.classical_ideality(0.6, 0.0, 0.4, -0.6001), "1.5 phiF \\+ Vsb"),
    (lambda: thesis.dibl(0.08, 0.01, 0.4, -0.8), "2 phiF \\+ Vsb"),
    (lambda: thesis.surface_potential(-0.4, 0.5, 0.4, 0.0), "psi0 of eq. 2.28"),
    (lambda: thesis.fermi_potential(1.4e16, 300.15), "substrate doping must exceed ni"),
    (lambda: thesis.thermal_voltage(0.0), "temperature must be positive"),
    (lambda: thesis.characteristic_length(4e-9, 80e-9, 0.0), "fudge factor must be positive"),
    (lambda: thesis.channel_current("classical", PARAMETERS, 0.0, -0.1, 0.0, 300.0, 0.42e-6, LENGTH),
     "Vds must not be negative"),
], ids=["xo at Leff", "xo at 0", "minimum past the source", "Vds past the barrier", "psiL above Vbi", "negative Vds", "classical root",
        "sigma root", "psi0", "doping below ni", "zero kelvin", "zero fudge", "negative Vds in the current"])
def test_outside_the_domain_fails(call, message):
    with pytest.raises(thesis.DomainError, match=message):
        call()


def test_just_inside_the_limits_passes():
    assert thesis.improved_multiplier(0.1, LENGTH * (1 - 1e-9), LENGTH) > 1
    assert thesis.capacitive_multiplier(0.1, LENGTH * 1e-9, LENGTH) > 1
    assert 0 < thesis.minimum_point(LENGTH, 30e-9, 1.0, _at_the_source() * 0.999, 0.0, 0.6) < 1e-9
    assert thesis.surface_potential(-0.299, 0.5, 0.4, 0.0) > 0


def test_domain_error_names_the_count_and_first_point():
    with pytest.raises(thesis.DomainError, match=r"xo outside 0 < xo < Leff: 2 of 3 points, first at 0\b"):
        thesis.improved_multiplier(0.1, numpy.array([0.0, 0.05e-6, LENGTH]), LENGTH)


@pytest.mark.parametrize("parameters, form, message", [
    ({name: value for name, value in PARAMETERS.items() if name != "fudge"}, "improved",
     "improved form: no parameter fudge"),
    ({**PARAMETERS, "gamma": float("nan")}, "classical", "parameter gamma must be finite"),
    (PARAMETERS, "kang", "unknown ideality form 'kang'"),
    ([0.6, 0.02], "classical", "parameters must be a mapping"),
], ids=["missing", "not a number", "unknown form", "not a mapping"])
def test_missing_or_garbled_parameters_fail(parameters, form, message):
    with pytest.raises(DeviceError, match=message):
        thesis.channel_current(form, parameters, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH)


def test_classical_form_needs_no_fudge_factor():
    kept = {name: value for name, value in PARAMETERS.items() if name not in thesis.POINT_PARAMETERS}
    assert thesis.channel_current("classical", kept, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH) > 0


# additions outside the thesis

ADDED = {**PARAMETERS, "vfb": -1.0, "slope_gamma": 0.9, "slope_nonuniform": -0.05, "coupling_drain": 0.2,
         "output": 0.01, "output_body": 0.5, "dibl_square": 0.03, "threshold_tc_body": 0.15, "abulk": 1.3,
         "smoothing": 0.02, "theta_linear": 2.0, "theta_square": 5.0, "threshold_tc_square": 0.4,
         "coupling_body": 0.12, "coupling_depth": -0.2}


def _ni(temperature):
    vt = 1.380649e-23 * temperature / Q
    gap = 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108)
    gap_reference = 1.16 - 7.02e-4 * 300.15 ** 2 / (300.15 + 1108)
    return 1.45e16 * (temperature / 300.15) ** 1.5 * math.exp(gap_reference / (2 * VT_REFERENCE) - gap / (2 * vt))


def _added_current(vgs, vds, vsb, temperature, additions, mutation=None):
    """The classical form with the named additions, written out; mutation breaks one addition's formula."""
    p = ADDED
    width = 0.42e-6
    vt = 1.380649e-23 * temperature / Q
    frozen = "nominal_potentials" in additions and mutation != "nominal_potentials"
    potential_temperature = 298.15 if frozen else temperature
    phi_f = 1.380649e-23 * potential_temperature / Q * math.log(p["nsub"] / _ni(potential_temperature))
    gamma, nonuniform = p["gamma"], p["nonuniform"]
    if "slope_body" in additions:
        gamma, nonuniform = p["slope_gamma"], p["slope_nonuniform"]
        if mutation == "slope_body":
            gamma, nonuniform = nonuniform, gamma
    eta = 1 + gamma / (2 * math.sqrt(1.5 * phi_f + vsb)) - nonuniform
    if "body_coupling" in additions:
        # BSIM4's cdscb Vbs Theta0 term, Theta0 growing with sqrt(1 + Vsb / 2 phiF) and (1 + dvt2 Vsb)^2
        depth = p["coupling_depth"] * (-1 if mutation == "body_coupling" else 1)
        eta += p["coupling_body"] * vsb * math.sqrt(1 + vsb / (2 * phi_f)) * (1 + depth * vsb) ** 2
    if "drain_coupling" in additions:
        # BSIM4's cdscd Vds Theta0 term, Theta0 growing with sqrt(1 + Vsb / 2 phiF)
        drain, body = (vsb, vds) if mutation == "drain_coupling" else (vds, vsb)
        eta += p["coupling_drain"] * drain * math.sqrt(1 + body / (2 * phi_f))
    threshold_tc = p["threshold_tc"]
    if "threshold_body_tc" in additions:
        threshold_tc += p["threshold_tc_body"] * (vds if mutation == "threshold_body_tc" else vsb)
    vfb = p["vfb"] + threshold_tc * (temperature / 298.15 - 1)
    if "threshold_curvature" in additions:
        vfb += p["threshold_tc_square"] * (temperature / 298.15 - 1) ** (1 if mutation == "threshold_curvature" else 2)
    band = 2 * phi_f + vsb
    sigma = p["dibl_root"] * math.sqrt(band) - p["dibl_linear"] * band
    vts = vfb + 2 * phi_f + p["gamma"] * math.sqrt(band) - p["nonuniform"] * band - sigma * vds
    if "dibl_square" in additions:
        vts -= (2 if mutation == "dibl_square" else 1) * p["dibl_square"] * vds ** 2
    depletion = math.sqrt(2 * EPS_SI * band / (Q * p["nsub"]))
    vth0 = vfb + Q * p["nsub"] * depletion * p["tox"] / EPS_OX + 2 * phi_f
    mobility = p["mobility"] * (temperature / 298.15) ** p["mobility_exponent"]

    def prefactor(gate):
        if "held_potential" in additions:
            psi0 = (1.5 * phi_f + vsb) * (2 if mutation == "held_potential" else 1)
        else:
            psi0 = gate - vth0 + 2 * phi_f + vsb
        return width / LENGTH * mobility * vt ** 2 * math.sqrt(2 * Q * EPS_SI * p["nsub"] * band) / (2 * psi0)

    vdseff = None
    if "joining" in additions:
        half = 1 if mutation == "joining" else 2
        u = (vgs - vts) / (eta * vt)
        forward = math.log1p(math.exp(u / half))
        reverse = math.log1p(math.exp((u - vds / vt) / half))
        current = prefactor(vgs) * (forward ** 2 - reverse ** 2)
        if "drain_saturation" in additions:
            # BSIM4's smoothed Vdseff below Vdsat = 2 Vt / Abulk, and x (2 - x) with x = Abulk Vdseff / (2 Vt)
            abulk = p["abulk"]
            if "bulk_charge_body" in additions:
                # BSIM4's K1ox / (2 sqrt(phi + Vsb)) term of Abulk, abulk being its value at Vsb 0
                root = 1 if mutation == "bulk_charge_body" else 0.5
                abulk = 1 + (p["abulk"] - 1) * (2 * phi_f / (2 * phi_f + vsb)) ** root
            vdsat = (1 if mutation == "drain_saturation" else 2) * vt / abulk
            gap = vdsat - vds - p["smoothing"]
            vdseff = vdsat - (gap + math.sqrt(gap ** 2 + 4 * p["smoothing"] * vdsat)) / 2
            x = abulk * vdseff / (2 * vt)
            current = prefactor(vgs) * forward ** 2 * x * (2 - x)
        if "degradation" in additions:
            first, second = ((p["theta_square"], p["theta_linear"]) if mutation == "degradation"
                             else (p["theta_linear"], p["theta_square"]))
            overdrive = 2 * eta * vt * forward
            current /= 1 + first * overdrive + second * overdrive ** 2
    else:
        drain = 1 - math.exp(-vds / vt)
        below = prefactor(vgs) * drain * math.exp((vgs - vts) / (eta * vt))
        limit = prefactor(vts) * drain
        current = below * limit / (below + limit)
    if "output" in additions:
        beyond = vds if vdseff is None else vds - vdseff
        first, second = (beyond, vsb) if mutation == "output" else (vsb, beyond)
        current *= 1 + p["output"] * (1 + p["output_body"] * first) * second / vt
    return current


@pytest.mark.parametrize("addition", list(thesis.ADDITIONS))
def test_each_addition_at_one_point_against_its_formula(addition):
    # near threshold, so that the joining and the limit term part; psi0 of eq. 2.28 stays positive there
    vgs, vds, vsb, temperature = 0.35, 0.4, 1.2, 400.0
    base = ("joining",) if addition in thesis.NEEDS_JOINING else ()
    if addition in thesis.NEEDS_DRAIN_SATURATION:
        base = ("joining", "drain_saturation")
    additions = base + (addition,)
    if addition in ("drain_saturation", "bulk_charge_body"):
        # where the saturation factor still differs from 1 - exp(-Vds / Vt)
        vds = 0.05
    expected = _added_current(vgs, vds, vsb, temperature, additions)
    current = thesis.channel_current("classical", ADDED, vgs, vds, vsb, temperature, 0.42e-6, LENGTH, additions)
    assert current == pytest.approx(expected, rel=1e-9, abs=0)
    # a factor of 2 or swapped arguments in the addition, or its absence, moves the current by more than 1 %
    assert current != pytest.approx(_added_current(vgs, vds, vsb, temperature, additions, addition), rel=1e-2, abs=0)
    assert current != pytest.approx(_added_current(vgs, vds, vsb, temperature, base), rel=1e-2, abs=0)


def test_drain_saturation_and_output_together_against_their_formulas():
    additions = ("joining", "drain_saturation", "output")
    for vds in (0.01, 0.05, 0.2, 1.8):
        expected = _added_current(-0.1, vds, 0.4, 420.0, additions)
        current = thesis.channel_current("classical", ADDED, -0.1, vds, 0.4, 420.0, 0.42e-6, LENGTH, additions)
        assert current == pytest.approx(expected, rel=1e-9, abs=0)


def test_effective_drain_runs_from_zero_to_its_saturation_voltage():
    vt = thesis.thermal_voltage(300.0)
    values = thesis.effective_drain(numpy.array([0.0, 1e-6, 0.1, 10.0]), 300.0, 1.25, 0.01)
    assert values[0] == pytest.approx(0.0, abs=1e-15)
    # slope at 0 from the formula: Vdsat / (Vdsat + d)
    vdsat = 2 * vt / 1.25
    assert values[1] / 1e-6 == pytest.approx(vdsat / (vdsat + 0.01), rel=1e-3)
    assert numpy.all(numpy.diff(values) > 0)
    # far past Vdsat, to first order: Vdsat (1 - d / (Vds - Vdsat + d))
    assert values[-1] == pytest.approx(vdsat * (1 - 0.01 / (10.0 - vdsat + 0.01)), rel=1e-6)
    x = 1 - 0.01 / (10.0 - vdsat + 0.01)
    assert thesis.drain_saturation(10.0, 300.0, 1.25, 0.01) == pytest.approx(x * (2 - x), rel=1e-9)


def test_additions_on_the_joined_current_need_the_joining():
    for addition in thesis.NEEDS_JOINING:
        with pytest.raises(DeviceError, match=f"the {addition} addition acts on the joined current"):
            thesis.channel_current("classical", ADDED, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH, (addition,))


def test_abulks_body_term_needs_the_drain_saturation():
    for addition in thesis.NEEDS_DRAIN_SATURATION:
        with pytest.raises(DeviceError, match=f"the {addition} addition acts on Abulk and needs the drain_saturation"):
            thesis.channel_current("classical", ADDED, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH, ("joining", addition))


def test_all_additions_together_and_in_the_off_region():
    additions = tuple(thesis.ADDITIONS)
    for vgs, vds, vsb, temperature in ((0.35, 0.4, 1.2, 400.0), (-0.4, 1.8, 0.0, 218.15), (0.0, 0.01, 1.8, 448.15)):
        expected = _added_current(vgs, vds, vsb, temperature, additions)
        current = thesis.channel_current("classical", ADDED, vgs, vds, vsb, temperature, 0.42e-6, LENGTH, additions)
        assert current == pytest.approx(expected, rel=1e-9, abs=0)


def test_joining_is_zero_at_zero_drain_voltage_and_needs_its_parameters():
    currents = thesis.channel_current("coupling", ADDED, numpy.array([-0.2, 1.0]), 0.0, 0.0, 300.0, 0.42e-6, LENGTH,
                                      ("joining", "held_potential"))
    assert numpy.array_equal(currents, [0.0, 0.0])
    with pytest.raises(DeviceError, match="classical form: no parameter output_body"):
        thesis.channel_current("classical", {**PARAMETERS, "output": 0.1}, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH,
                               ("output",))
    with pytest.raises(DeviceError, match="unknown addition 'ekv'"):
        thesis.channel_current("classical", ADDED, 0.0, 0.1, 0.0, 300.0, 0.42e-6, LENGTH, ("ekv",))
