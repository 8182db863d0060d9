Method
======

The channel part of the device fit follows Chapter 2 of *An Improved Subthreshold Region Model for
Short Channel MOSFETs* (S. B. Thakare, M.Tech. thesis, Indian Institute of Technology Kanpur,
1998), called the thesis below. ``gileak/devices/thesis.py`` holds the model as functions of numpy
arrays in SI units (V, A, m, m^-3, K). Bias and temperature broadcast against each other, so one
call of ``channel_current`` serves a whole device table and an lmfit residual can call it directly.
Before using any step of the chapter we derived it again from the thesis's own assumptions. Our
copy of the thesis has lost equations 2.23 to 2.25 (the fudge-factor law, the closed form of the
minimum-potential point and the coupling capacitances that use it), so this page writes those
derivations out.

A pfet is computed with the same equations on the magnitudes of its voltages and current, as the
device table stores them.

Channel current
---------------

The current is eq. 2.41 of Section 2.7, limited by the saturation term of eqs. 2.40 and 2.42::

    Isub   = (W / Leff) mu Vt^2 sqrt(2 q eps_si Nsub (2 phiF + Vsb)) / (2 psi0)
             * (1 - exp(-Vds / Vt)) * exp((Vgs - VTs) / (eta Vt))
    Ilimit = Isub at Vgs = VTs
    Id     = Isub Ilimit / (Isub + Ilimit)

The fitting factor M of eq. 2.41 only ever multiplies the mobility, so the two form one parameter.
At Vds = 0 both Isub and Ilimit vanish, and the current is set to exactly zero instead of 0/0.

The threshold is eq. 2.3 with the DIBL parameter of eq. 2.8, and psi0 of eq. 2.28 uses the
long-channel threshold of eq. 2.21 with the depletion depth of eq. 2.18::

    VTs   = VFB + 2 phiF + gamma sqrt(2 phiF + Vsb) - Gamma (2 phiF + Vsb) - sigma Vds
    sigma = s sqrt(2 phiF + Vsb) - S (2 phiF + Vsb)
    Xdep  = sqrt(2 eps_si (2 phiF + Vsb) / (q Nsub))
    Vth0  = VFB + q Nsub Xdep Tox / eps_ox + 2 phiF
    psi0  = Vgs - Vth0 + 2 phiF + Vsb

The text of eq. 2.3 in our copy reads gamma sqrt(2 phiF + Vsb - Gamma (2 phiF + Vsb)). Eq. 2.4
only follows from the BSIM form above, with the Gamma term outside the root, so we use that form.

Temperature enters in four places, so that one parameter set per geometry covers every
temperature:

================================  ==========================================================
Quantity                          Law
================================  ==========================================================
Thermal voltage                   Vt = kT / q
Intrinsic density                 ni = 1.45e16 m^-3 (T / 300.15)^1.5
                                  exp(Eg(300.15) / 2Vt(300.15) - Eg(T) / 2Vt(T)),
                                  Eg = 1.16 - 7.02e-4 T^2 / (T + 1108) eV, the law of BSIM4
Bulk potential                    phiF = Vt ln(Nsub / ni)
Flat-band voltage                 VFB + threshold_tc (T / Tnom - 1), Tnom = 298.15 K
Mobility                          mu (T / Tnom)^BEX
================================  ==========================================================

The kit's cards are BSIM4 version 4.5, whose temperature update computes ni and the surface
potential at TNOM only. The kit's slope factor therefore does not move with temperature. From the
device table of nfet_01v8 (W 0.42 um, L 0.15 um, Vds 0.05 V, Vsb 0, at 1 pA, from a ``make lib`` run
of commit 5d2839c) we read 1.375, 1.373
and 1.372 at -55, 25 and 175 C. The thesis's phiF(T) moves the classical ideality factor instead.
With gamma 0.5 and Nsub 1.7e23 m^-3, eta - 1 grows from 0.296 at -55 C to 0.368 at 175 C.

Ideality forms
--------------

The fit carries four forms of the ideality factor eta. Each is the classical factor of Section
2.2.1 times a DIBL multiplier:

==========  ====================================  ======================================================
Form        Source in the thesis                  eta
==========  ====================================  ======================================================
classical   Section 2.2.1, eq. 2.5                1 + gamma / (2 sqrt(1.5 phiF + Vsb)) - Gamma
coupling    Sections 2.2.2 and 2.2.3, eq. 2.16    classical (1 + 2.7 sigma)
improved    Section 2.2.4, eq. 2.26               classical (1 + 4 (1 - xo / Leff) sigma)
capacitive  derived below from eqs. 2.6, 2.7,     classical (1 + (2/3) sigma Leff^2 / (xo (Leff - xo)))
            2.10 and 2.12
==========  ====================================  ======================================================

The classical factor is the derivative of eq. 2.3 with respect to the surface potential, taken at
1.5 phiF + Vsb, the middle of the subthreshold region where eq. 2.9 is expanded. This step holds
as written (eqs. 2.4 and 2.5).

Coupling capacitances
~~~~~~~~~~~~~~~~~~~~~

The source and drain couple to the channel through (eqs. 2.6 and 2.7)::

    CSC = eps_si k / xo
    CDC = eps_si k / (Leff - xo)

Eq. 2.10, before its approximation, gives the slope, and eq. 2.12 gives the DIBL parameter::

    eta   = 1 + (CB + CSC + CDC) / Cox
    sigma = CDC / (CB + Cox)

The thesis extracts sigma from threshold shifts between Vds 0.1 V and 3.0 V (eq. 3.1), where eq. 2.13
places the minimum at xo = Leff / 3. That fixes the unknown coupling constant::

    eps_si k = (2/3) sigma Leff (CB + Cox)

and with CSC + CDC = eps_si k Leff / (xo (Leff - xo)) the slope at any bias becomes::

    eta = (1 + CB / Cox) (1 + (2/3) sigma Leff^2 / (xo (Leff - xo)))

This is the capacitive form. At Vds = 0 the minimum sits at the middle of the channel and the
multiplier is 1 + (8/3) sigma, which is eq. 2.16. The thesis prints 8/3 as 2.7, 1.25 % high on the
sigma term. The coupling form keeps the printed 2.7.

Eq. 2.26 can be reproduced only by mixing two bias points. If the xo of eq. 2.13 is taken at the
applied bias while the capacitances of the slope stay at their Vds = 0 values of eq. 2.11, then
CDC(0) = 2 (1 - xo / Leff) sigma (CB + Cox) and::

    eta = (1 + CB / Cox) (1 + 4 (1 - xo / Leff) sigma)

Sigma is then the coupling at the bias, which contradicts its extraction at large Vds, and the
slope still uses the capacitances of Vds = 0. The two forms part where it matters most:

==============  ==================  ==================
Form            Multiplier - 1      Multiplier - 1
                at xo = Leff / 3    at xo = Leff / 2
==============  ==================  ==================
coupling        2.70 sigma          2.70 sigma
improved        2.67 sigma          2.00 sigma
capacitive      3.00 sigma          2.67 sigma
==============  ==================  ==================

Eq. 2.26 reproduces the number of eq. 2.16 at xo = Leff / 3, but eq. 2.16 was derived at Vds = 0,
where xo = Leff / 2. As Vds falls to zero, eq. 2.26 gives 0.67 sigma less than eq. 2.16 at the very
bias where eq. 2.16 was derived. The fit carries both forms and lets the kit's data choose.

Minimum-potential point
~~~~~~~~~~~~~~~~~~~~~~~

Eq. 2.19 gives the surface potential along the channel. We raise both of its ends by Vsb and count
psiL from the body, so that with A = Vbi + Vsb + Vds - psiL and B = Vbi + Vsb - psiL::

    psi(x) = psiL + (A sinh(x / l) + B sinh((Leff - x) / l)) / sinh(Leff / l)

Setting dpsi/dx to zero gives A cosh(xo / l) = B cosh((Leff - xo) / l), which has two equal closed
forms::

    tanh(xo / l) = (B cosh(Leff / l) - A) / (B sinh(Leff / l))
    xo = (l / 2) (Leff / l + ln((B - A exp(-Leff / l)) / (A - B exp(-Leff / l))))

The code uses the second. The first needs tanh(xo / l) close to 1 for a long channel, and in
double precision tanh rounds to exactly 1 once its argument passes about 19. The nfet_01v8 ladder
reaches Leff / l = 32 at L 1 um. At Vds = 0 both give xo = Leff / 2, in line with eq. 2.11.

The inputs are the thesis's own, with one choice of ours:

* l is eq. 2.22, sqrt(eps_si Tox Xdep / (eps_ox etaf)), with Xdep of eq. 2.18 at the applied Vsb.
  Section 3.1.2 takes Vsb = 0 for Xdep, but only for curves drawn at Vsb = 0.
* Vbi is eq. 2.17, Vt ln(Nsub ND / ni^2), with ND from the card (nsd, 1e20 cm^-3).
* psiL of eq. 2.20 depends on Vgs. We take it at 1.5 phiF + Vsb, the middle of the subthreshold
  region, so that xo and eta do not depend on Vgs and the current stays exponential in Vgs. The
  thesis does not say at which gate voltage its xo curves were drawn.

The minimum lies inside the channel for 0 <= Vds < B (cosh(Leff / l) - 1). With the nfet_01v8 card
(Ndep 1.7e17 cm^-3, toxe 4.148 nm, nsd 1e20 cm^-3), etaf = 1 and 300.15 K we get phiF = 0.421 V,
Vbi = 1.007 V and l = 31.6 nm at Vsb = 0 (42.0 nm at Vsb = 1.8 V). The table gives xo / Leff:

=========  ========  ========  ==========  ==========  ==========
L (um)     Vsb (V)   Vds 0     Vds 0.1 V   Vds 0.8 V   Vds 1.8 V
=========  ========  ========  ==========  ==========  ==========
0.15       0         0.500     0.475       0.377       0.310
0.15       1.8       0.500     0.465       0.329       0.230
0.5        0         0.500     0.493       0.464       0.445
1.0        0         0.500     0.496       0.482       0.472
=========  ========  ========  ==========  ==========  ==========

Section 3.1.2 finds xo / Leff above 1/3 in every case for its devices. For the kit's shortest
device at large Vds and Vsb, the closed form goes below 1/3, so that statement does not carry over.

Fudge factor
~~~~~~~~~~~~

Section 3.1.2 models the fudge factor of eq. 2.22 as an exponentially decreasing function of Vsb,
with a length-dependent etaf0 (1.09 to 2.92 in Table 3.2) and a coefficient k' near 0.75 V^-1 for
every length::

    etaf = etaf0 exp(-k' Vsb)

The law itself (eq. 2.23) is lost, and we take this plain exponential. Section 4.2 says that etaf
tends to 1 for long channels, which this law meets through etaf0 at Vsb = 0. A law that decays
towards 1 instead, 1 + (etaf0 - 1) exp(-k' Vsb), would fit the words as well.

With k' = 0.75 V^-1 the characteristic length grows quickly with Vsb. For the nfet_01v8 card at
L 0.15 um, etaf0 = 1 and Vsb = 1.8 V, l grows from 42.0 to 82.5 nm, and the minimum reaches the
source at Vds = 0.81 V, well inside the sweep. A fit that starts from the thesis's k' therefore
starts outside the domain of xo at high Vds and Vsb.

Domain
------

The functions raise ``thesis.DomainError`` (a ``DeviceError``) when an input lies outside the
range where its formula means anything. The message names the condition, the count of failing
points and the first failing value, for example
``xo outside 0 < xo < Leff: 2 of 3 points, first at 0``.

=====================================  ===================================================
Condition                              Where
=====================================  ===================================================
T > 0                                  thermal voltage, ni
Nsub > ni, Nsub ND > ni^2              phiF, Vbi
1.5 phiF + Vsb > 0                     classical eta
2 phiF + Vsb > 0                       sigma, Xdep, VTs
etaf0, Tox, Xdep, etaf > 0             l
Vds >= 0                               xo, Isub
B > 0 (a barrier at the source)        xo
0 < xo < Leff                          xo, improved and capacitive forms
psi0 > 0                               eq. 2.28
eta > 0, W > 0, Leff > 0               Isub
=====================================  ===================================================

The psi0 condition deserves a note. Eq. 2.28 lowers psi0 by a full volt for each volt of gate,
where the surface potential in subthreshold moves by only 1/eta. It reaches zero at
Vgs = Vth0 - 2 phiF - Vsb, which lies inside the off region (Vgs down to -0.4 V) whenever
Vth0 > 2 phiF + Vsb - 0.4 V. For the kit's thresholds this is the normal case, so eq. 2.41 as
written cannot cover the whole off region. ``surface_potential`` raises there. A fit that needs the
whole region must replace psi0, and the natural choice is the thesis's own expansion point,
1.5 phiF + Vsb.

Parameters
----------

``channel_current(form, parameters, vgs, vds, vsb, temperature, width, length)`` and
``ideality(form, parameters, vds, vsb, length, temperature)`` take the parameters as a mapping,
so an lmfit residual passes ``params.valuesdict()``. Fixed values such as Tox sit in the same
mapping with ``vary=False``.

====================  ==========  =========  ==============================================
Name                  Symbol      Unit       Role
====================  ==========  =========  ==============================================
vfb                   VFB         V          flat-band voltage at Tnom, eqs. 2.3 and 2.21
threshold_tc          (none)      V          flat-band shift per T / Tnom - 1
nsub                  Nsub        m^-3       substrate doping
gamma                 gamma       V^0.5      body effect, eqs. 2.3 and 2.5
nonuniform            Gamma       (none)     non-uniform doping, eqs. 2.3 and 2.5
dibl_root             s           V^-0.5     eq. 2.8
dibl_linear           S           V^-1       eq. 2.8
mobility              M mu        m^2/Vs     at Tnom, eq. 2.41
mobility_exponent     BEX         (none)     mobility temperature exponent
tox                   Tox         m          oxide thickness, from the card
ndiff                 ND          m^-3       source and drain doping, eq. 2.17
fudge                 etaf0       (none)     fudge factor at Vsb = 0
fudge_slope           k'          V^-1       fudge factor decay with Vsb
====================  ==========  =========  ==============================================

The classical and coupling forms need neither ndiff nor the fudge factor.

Parts outside the thesis
------------------------

GIDL and the junction floor are the project's addition to the thesis, in
``gileak/devices/gidl.py``. Both follow the kit's own cards, which are BSIM4 version 4.5, and both
were checked against the device tables of the same run.

GIDL at the drain edge is the BSIM4v5 law, with no temperature term and the width WeffCJ (the
drawn width, since dwj defaults to dwc = 0)::

    T1    = (Vds - Vgs - egidl) / (3 toxe)
    Igidl = agidl WeffCJ T1 exp(-bgidl / T1) Vdb^3 / (cgidl + Vdb^3),   Vdb = Vds + Vsb

It is zero where T1 <= 0 or Vdb <= 0. The size terms of agidl, bgidl, cgidl and egidl bin with
binunit 2, so they divide by metres. At the source edge T1 reduces to (-Vgs - egidl) / (3 toxe) with
Vsb as the cube voltage, so GISL does not depend on Vds. The table's ``igisl`` on the off-gate slice
matches this to 3e-8 relative. The fitted edge law has this form with factors on agidl, bgidl and
cgidl and a shift on egidl, fitted per geometry to ``igidl`` at the fit-set temperatures, and
applied at each edge with that edge's voltages. For pfet_01v8_hvt W 0.42 um, L 0.15 um at 25 C,
|Vds| 1.8 V and Vgs 0 the law gives 2.2486 pA, as ngspice does. The nfet cards have agidl = 0 in
every bin, so their GIDL is recorded as absent and never fitted.

A junction of zero area, as every diffusion of the plain hd netlist is, has the saturation floor of
1e-14 A, independent of temperature, and the diode law of diomod 1 (``ibd`` -1.00018e-14 A at a
1.8 V reverse bias, gmin included, against the table within 1.5e-7 relative).

Additions the kit's devices need
--------------------------------

The recomputed forms alone do not follow the kit's devices, whose cards are BSIM4 version 4.5.
Each form is fitted with thirteen additions, each written in ``gileak/devices/thesis.py`` with a test
against its written-out formula (``tests/test_thesis.py``), and each the project's, not the thesis's:

=====================  ==================================================================  ==========================
Addition               What it does                                                        Kit behaviour it follows
=====================  ==================================================================  ==========================
slope_body             body terms of eq. 2.5 free of the threshold's gamma and Gamma       the card's nfactor
nominal_potentials     phiF and Vbi held at TNOM, while Vt, VFB and mu follow T            BSIM4's temperature update
joining                EKV-type joining, prefactor (F^2 - R^2), in place of Ilimit         moderate inversion
output                 current times 1 + a (1 + b Vsb) Vds / Vt                            pdiblc1, pdiblc2
dibl_square            VTs lowered by a Vds^2 term                                         (none named)
held_potential         psi0 held at 1.5 phiF + Vsb                                         psi0 of eq. 2.28 reaches 0
threshold_body_tc      threshold_tc + threshold_tc_body Vsb                                kt2
drain_saturation       F^2 x (2 - x), x = Abulk Vdseff / 2Vt, output over Vds - Vdseff      Vdseff, delta
degradation            joined current over 1 + theta1 Vov + theta2 Vov^2                   ua, ub, vsat
threshold_curvature    VFB plus a (T / Tnom - 1)^2 term                                    ua1, ub1 through Vth
body_coupling          eta plus Cb Vsb sqrt(1 + Vsb / 2 phiF) (1 + d2 Vsb)^2                cdscb, dvt2 through Theta0
drain_coupling         eta plus Cd Vds sqrt(1 + Vsb / 2 phiF) (1 + dd Vsb)^2                cdscd, dvt2 through Theta0
bulk_charge_body       Abulk = 1 + (Abulk0 - 1) sqrt(2 phiF / (2 phiF + Vsb))              K1ox term of Abulk
=====================  ==================================================================  ==========================

body_coupling is BSIM4's cdscb term of the slope factor, Cb Vsb Theta0 / Coxe, with Theta0's growth
with Vsb written as sqrt(1 + Vsb / 2 phiF) (1 + d2 Vsb)^2, the depletion depth's root and dvt2; it
is added to eta, and Cb and d2 are fitted per geometry. BSIM4 multiplies cdscb
by Vbseff, which is -Vsb for both types, so the term raises n with Vsb only where cdscb is negative,
as in every bin of nfet_01v8_lvt (-1.148e-4), and only there does the flavour fit Cb and d2.
nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 set cdscb = 0, and pfet_01v8 sets +7.8e-4, which
lowers n with Vsb as the body terms of the slope already do; their two parameters stay at zero.
With the term fitted for pfet_01v8 as well, its fits on the trimmed sample table stopped converging
in a pattern that moved with a change of one part in a million (the coupling and capacitive forms
on the committed table, the classical form on the moved one), so the choice of form moved too. A probe of BSIM4's n from the binned card of nfet_01v8_lvt (W 1 um, L 0.15 um,
Vds 0.8 V, with the cdsc, cdscd and nfactor terms as well) gave 1.5313 at Vsb 0 and 1.5103 at 1.8 V,
where ngspice's swing gave 1.5314 and 1.5112. The form of the term and its bounds (Cb from -0.2 to
0.5 V^-1, d2 from -0.5 to 0.5 V^-1) were written from the cards' equations before any fit ran; the
stage runs that tried it printed the corner verdicts of each flavour.

drain_coupling is the cdscd term of the same slope factor, cdscd Vds Theta0 / Coxe, written Cd Vds
sqrt(1 + Vsb / 2 phiF), with Theta0 growing with the depletion depth alone. It replaces the earlier
drain_slope addition, which multiplied eta by 1 + sd Vds. BSIM4 adds the term, and because Theta0
grows with Vsb, so does the Vds slope of n. In the table of nfet_01v8 (W 0.42 um, L 0.15 um, 25 C,
Vgs -0.2 to 0 V) n rises from Vds 0.01 to 1.8 V by 0.068 at Vsb 0 and by 0.161 at Vsb 1.8 V. A
product with eta, which falls with Vsb, gives the opposite trend, and the fit traded one end against
the other. It then read n as 1.453 at Vds 1.8 V and Vsb 0, against 1.437 in the table, and that slope
error is the off-current bias described below. Cd runs from -0.2 to 0.5 V^-1, the bound of Cb, and
is fitted for every flavour.

Four other shapes of the term were tried in stage runs, each followed by the stability check:

* drain_slope and drain_coupling together. The improved form of nfet_01v8 and of nfet_01v8_lvt did
  not converge on the cells' geometry within 4000 evaluations, and the capacitive form of pfet_01v8
  took 2638.
* A depth term dd of its own, (1 + dd Vsb)^2 as in body_coupling, from -0.5 to 0.5 V^-1. The fitted n
  of nfet_01v8 then followed the table within 0.004 at every Vds and Vsb of the window above, and the
  bias at -40 C fell to 4.5 %. But pfet_01v8 and nfet_01v8_lvt failed the stability check: dd of
  pfet_01v8 W 1 um, L 0.25 um went from 0.5 to -0.36 at one seed, and d2 of nfet_01v8_lvt W 1 um,
  L 0.15 um moved by 0.054, which moved an error by 0.032 of its bound. Pulling dd to 0 left the
  pfet_01v8 jump in place.
* One depth shared with body_coupling, pulled to 0. The improved form of nfet_01v8_lvt took 3911
  evaluations in one fold; unpulled, the shared depth of pfet_01v8 W 0.42 um, L 1 um went from -0.44
  to 0.5 at one seed.
* dd held between 0 and 0.5 V^-1. Every flavour held, with the same bias as the free depth, but dd
  sat on a bound in 32 of the 46 geometries, which says that the data do not fix it.

The root alone held under the stability check for every flavour with every fit inside half its
limit, and it is the one taken. The Vds slope of n then grows with Vsb by the root's factor (about
1.7 at Vsb 1.8 V) where the table's grows by 2.4. In the window above the fitted n of nfet_01v8 is
within 0.016 of the table (1.447 against 1.437 at Vds 1.8 V and Vsb 0), and the remaining bias comes
from that difference.

bulk_charge_body gives Abulk of drain_saturation its body term. BSIM4's Abulk is 1 plus a term in
K1ox / (2 sqrt(phi + Vsb)), so it falls with Vsb, and with it the drain voltage at which the
subthreshold current saturates, 2 Vt / Abulk. A single Abulk per geometry could not follow this.
For nfet_01v8_lvt W 0.42 um, L 1 um at 150 C the fit read 7 % low at Vds 0.01 V and 3 to 5 % high
at Vds 0.1 and 0.2 V at Vsb 0, and the signs turned over at Vsb 1.8 V (+12 % at 0.01 V, -2 % at
0.1 V). This is the miss of that geometry at 150 C (1.22 times its bound at Vds 0.01 V), and with
the body term it meets the gate. The addition has no parameter of its own. abulk is its value at
Vsb 0, and the root follows the K1ox term with phi = 2 phiF.

BSIM4 moves the mobility with ua1, ub1 and uc1 through a field that holds Vth, which itself moves
with temperature, so the current's temperature law is not a pure power times an exponential of a
linear threshold; threshold_curvature gives the threshold a quadratic term in place of that.

The slope factor of nfet_01v8 (W 0.42 um, L 0.15 um) read off its table between Vgs -0.1 and 0 V
at Vsb 0 is 1.371 at Vds 0.05 V and 1.437 at 1.8 V, and changes by less than 0.002 from -55 to
175 C. So the slope moves with Vds, as cdscd of the card makes it, and not with temperature. The
drain_saturation addition is BSIM4's smoothed drain voltage below its subthreshold saturation
voltage 2 Vt / Abulk::

    Vdseff = Vdsat - (Vdsat - Vds - d + sqrt((Vdsat - Vds - d)^2 + 4 d Vdsat)) / 2
    x      = Abulk Vdseff / (2 Vt),   drain factor x (2 - x)

which is 0 at Vds 0 and tends to 1 past Vdsat, with the slope Vdsat / (Vdsat + d) at Vds 0
(``test_effective_drain_runs_from_zero_to_its_saturation_voltage``). It replaces (1 - exp(-Vds /
Vt)) of eq. 2.41, which at 175 C puts the current too high at Vds 0.1 and 0.2 V against the table.
Vov of the degradation addition is 2 eta Vt ln(1 + exp(u / 2)), u = (Vgs - VTs) / (eta Vt): 0 below
threshold and Vgs - VTs above it, so that addition acts in the conducting region alone. Abulk,
the smoothing voltage d, theta1 and theta2 are fitted per geometry.

What the thesis form lacks
--------------------------

Two named flavours missed the gate at the corners, and the nfet_01v8 fit carried a bias at its off
current. A probe re-implemented BSIM4 version 4.5's channel current from ngspice's b4v5temp.c and
b4v5ld.c, took the binned card values from ngspice's own ``showmod`` output, and matched ngspice's
``id`` within 0.1 % for pfet_01v8, 0.01 % for nfet_01v8_lvt and 0.05 % for nfet_01v8 (0.25 % at
one strongly conducting point at 150 C). It then rebuilt device tables from that evaluation, switched
one BSIM4 term off at a time and refitted with the project's ``fit_channel``. The decks and scripts
of that probe are not part of the project, so its figures stand here as what it showed.

pfet_01v8, the change of slope. The cards set minv = 0, so BSIM4's effective gate overdrive is two
exponentials in series in the subthreshold region, 1 / Vgsteff = 1 / Ib + 1 / Ia, with Ib =
(Vt / kc) exp((Vgst - voff) / (n Vt)) of slope n and Ia = (n Vt / m) exp(m Vgst / (n Vt)) of slope
n / m, where m = 1/2 + atan(minv) / pi = 0.5 and kc = Coxe / Cdep0 = 6.22. The swing therefore rises
from 2.3 n Vt towards twice that around Vgst = 2 voff + 2 n Vt ln(2 n kc). voff is -0.3815 V (W 0.42
um) and -0.3859 V (W 1 um) at L 0.15 um, and n is 1.490 and 1.446 at Vsb 0, so at 25 C the corner
sits at Vgst -0.557 V. For W 1 um at Vds 1.8 V, where Vth is 0.515 V after 0.229 V of DIBL, that is
Vgs -0.042 V, inside the off region; ngspice's swing there grows from 85.9 mV a decade at Vgs -0.4 V
to 94.5 at -0.15 V and 125.6 at 0. At the worst point of the gate (W 1 um, 25 C, Vgs -0.15 V, Vds
1.8 V, Vsb 0) the series form gives 11.018 pA against ngspice's 11.017 pA, where one exponential of
the same n gives 13.61 pA. For W 0.42 um at -40 C the corner lies at Vgs +0.21 V, on the conducting
side. With m = 1 in the probe's tables, pfet_01v8 W 0.42 um met the gate at 0.62 of its bound at
most; for W 1 um the misses at 125 and 150 C stayed (1.37 and 1.69 times the bound), so a second
cause acts there, which the probe did not identify (moderate inversion and the mobility denominator,
0.31 to 0.75 because ua is negative, are candidates).

nfet_01v8_lvt, the high-Vsb miss. BSIM4's slope factor is n = 1 + (nfactor Cdep0 sqrt(phi / (phi +
Vsb)) + (cdsc + cdscb Vbseff + cdscd Vds) Theta0 + cit) / Coxe. Theta0 grows with Vsb, through the
depletion depth and dvt2 = -0.0564, from 3.87 to 8.48 at Vsb 1.8 V, so the cdscb term (cdscb =
-1.148e-4) rises from 0 to 0.211 while the nfactor term falls from 0.528 to 0.295 (W 1 um). n is
therefore not monotonic in Vsb: 1.530, 1.443 and 1.508 at Vsb 0, 0.8 and 1.8 V from ngspice's swing,
at -40 and 150 C alike. The thesis's eta falls monotonically with Vsb, and the fitted one stopped at
1.465 at Vsb 1.8 V, about 3 % low, which shows at the corners only at 125 and 150 C, where the
currents at Vsb 1.8 V pass the 0.56 pA floor. With cdscb = 0 in the probe's tables the flavour met
the gate (0.61 and 0.71 times the bound for W 1 um at 125 and 150 C, from 1.19 and 1.31). kt2, uc,
keta, etab and dwb left the miss in place.

nfet_01v8_lvt, the long-channel miss. With body_coupling in place, one geometry still missed: W 0.42
um, L 1 um at 150 C, 1.22 times its bound at Vds 0.01 V, Vsb 0 and Vgs 0. The fit's error there was
nearly the same at every gate voltage and turned over with Vds and Vsb, so it lay in the drain
factor, not in the slope. That factor is BSIM4's own, x (2 - x) with x = Abulk Vdseff / 2 Vt, and
BSIM4's Abulk falls with Vsb through its K1ox term, most at long L, where the A0 term is largest.
The fit held one Abulk per geometry. The bulk_charge_body addition gives it the body term, and the
geometry then meets the gate (0.93 times its bound at 150 C).

nfet_01v8, the bias. cdscd (0.002052) makes n linear in Vds, 1.369 + 0.0376 Vds at W 0.42 um, with
almost no threshold shift at Vsb 0 (eta0 = 1e-5). The fit's drain_slope addition multiplied eta by
1 + sd Vds, which cannot follow a Vds slope of n that grows with Vsb, as cdscd Theta0 does. At the
cold corners only the conducting points carry weight in the fit, and the slope error over those
0.3 V, divided by Vt, put the off current about 14 % high at -40 C and 1.5 % at 150 C; with cdscd = 0
in the probe's tables the bias fell to 0.2 to 1.4 %. The same family of terms, the cdsc terms of n,
causes the nfet_01v8_lvt high-Vsb miss, not the voff corner of pfet_01v8. The drain_coupling
addition, in place of drain_slope, halves the bias (Bias of the off current, below).

The project adds the cdscb term as body_coupling, fitted for nfet_01v8_lvt, the cdscd term as
drain_coupling, and Abulk's body term as bulk_charge_body. The corner of pfet_01v8 is not added.
In the earlier probe a series-exponential addition took pfet_01v8 W 0.42 um only from 2.24, 1.59
and 1.83 to 1.22, 0.75 and 1.05 times the bound at 25, 125 and 150 C, because the joining,
drain-saturation and degradation additions are centred at VTs, which lies voff below the card's
threshold. We tried it once more, with bulk_charge_body and an earlier shape of drain_coupling (with
a depth term of its own) in place, as a factor 1 / (1 + F exp(-c1 -
c0 / (2 eta Vt))) on the joined current, which is the series sum of the two exponentials with c0
for voff and c1 for ln(2 n kc), fitted for every flavour. The stage run of that probe printed the
gate. pfet_01v8 then missed at three geometries instead of five (W 0.42 um, L 0.15 um at 1.55, 1.05
and 1.58 times its bound at 25, 125 and 150 C, W 1 um, L 0.15 um at 3.83, 2.21 and 1.99, W 1 um,
L 0.18 um at 1.00 at 125 C), but nfet_01v8 and pfet_01v8_hvt took a fit past half its limit,
nfet_01v8_lvt two, and the improved form of special_nfet_01v8 did not converge. The term is not
added, and reworking the joining around it is left open.

The misses of pfet_01v8 W 1 um at 125 and 150 C have a second cause. Deep in the off region (Vgs -0.4 to -0.25 V,
25 C, Vds 0.01 V) the table's n falls from 1.447 at Vsb 0 to 1.163 at Vsb 1.8 V, where the fit's
falls only to 1.267, and the misses at 125 and 150 C sit at Vsb 0.4 and 0.8 V. The card's cdscb is
+7.8e-4, which lowers n with Vsb. A probe fitted body_coupling on this geometry alone (classical
form), and the worst shares stayed at 0.83, 4.44, 3.42 and 4.14 times the bound at the four
corners, with Cb at +0.064, the sign that raises n. So the fit is held by the region near the
series corner, and this term alone does not take it there. With body_coupling fitted for pfet_01v8
in the stage, the improved and capacitive candidates took 2762 and 2040 evaluations, past half the
limit.

A last probe changed the card itself. It swept pfet_01v8 W 1 um, L 0.15 um through ngspice with a
copy of the kit's pfet_01v8 subcircuit in which one or more card parameters were set in every bin,
their size terms zeroed, and fitted the classical form with ``fit_channel``. The scripts of this
probe are not part of the project either. The unchanged copy gave the stage's own figures (5.06,
2.92 and 3.39 times the bound at 25, 125 and 150 C).

=======================================  =====  =====  =====
Card change (besides the copy)           25 C   125 C  150 C
=======================================  =====  =====  =====
minv = 1e6 (m = 1, no series corner)     0.05   1.26   1.67
minv = 1e6, ua = ub = uc = 0             0.02   0.96   1.45
minv = 1e6, ua = ub = uc = 0, cdscb = 0  0.02   1.04   1.39
minv = 1e6, dvt2 = 0                     0.05   1.28   1.74
minv = 1e6, etab = 0                     0.05   1.26   1.67
minv = 1e6, kt2 = 0                      0.05   1.33   1.82
minv = 1e6, kt1 = 0                      0.03   0.10   0.10
minv = 1e6, kt1 = kt2 = 0                0.03   0.20   0.10
kt1 = kt2 = 0 (minv as in the card)      4.55   2.78   2.73
=======================================  =====  =====  =====

With cdscb = 0 or k2 = 0 beside minv alone, the fit did not converge within 4000 evaluations. So the
series corner is the whole miss at 25 C, and the second cause at 125 and 150 C is kt1, the
threshold's temperature coefficient (0.0713 V in the card's bin, before its size terms). In the
subthreshold exponent a threshold that moves linearly with T / Tnom only shifts VTs and the
prefactor's constant, so the thesis form takes kt1 there without error; BSIM4 also carries Vth into
its mobility field and its joining to strong inversion, where the fit's temperature law has only the
mobility exponent, and that exponent sits on a bound in each of these fits (+2 in the stage's fit,
-4 in the probe with minv = 1e6). Which of these carries kt1's effect into the off region was not
separated. pfet_01v8's geometries stay in ``signoff/pending`` with both causes named.

The fit and its gate
--------------------

``gileak fit`` (``gileak/devices/fit.py``) runs after ``gileak sweep`` in ``make lib``. It reads
only the fit-set temperatures of ``build/devices/`` (-55, 0, 50, 100 and 175 C), and writes
``build/fit/FLAVOUR.json`` (parameters per geometry, the form, the fit's own residuals, the
comparison of the forms and every verdict of the gate), ``build/fit/FLAVOUR_validation.csv`` (every
validation point with its measured and fitted current and its result), the histogram
``build/report/fit_errors_FLAVOUR.png`` and ``build/report/fit_summary.rst``.

Points. The channel part is fitted to ``id`` above 1e-16 A at Vgs -0.4 to 0.6 V on a 0.05 V grid,
every Vds and every Vsb of the table. No point above threshold is taken: the joining addition
stands in place of the Ilimit term, and with Vgs 0.8 and 1.0 V in the fit, strong inversion pulled
the off region of pfet_01v8_hvt (W 0.42 um, L 0.15 um) from 0.47 to 1.12 times its bound at 125 C.

Residual. A conducting point (Vgs above 0) contributes its ln error. An off point contributes
10 (fitted - table) / max(table, 11.2 pA), the gate's measure over 20 times a weight of 10, so that
points under the gate's floor count in proportion to the floor and the off region, which the gate
judges point by point, leads. In ln error alone, the many off points of the cold temperatures, all
far under the floor, held the fit, and the conducting region pulled the hot off points past their
bound: nfet_01v8 W 0.42 um, L 0.15 um missed at 1.69 times its bound at 175 C, a fit temperature.

Form choice. Each of the four forms is fitted to the cells' geometry of each flavour (W 0.42 um, L
0.15 um; special_nfet_01v8 has only W 0.36 um, L 0.15 um), then five times more, each time with one
fit temperature left out and starting from the fit to all five. Each fold is scored by the gate's
own measure, the worst off-region error over the channel bound at the left-out temperature, and each
form gets the mean of its five folds. The forms are taken in the order classical, coupling, improved,
capacitive, and a later form replaces the choice so far only when its mean is lower by at least
10 %. The mean rests mostly on the warmest fold, where the left-out temperature lies outside the
other four: in the run named under State of the fit, 175 C gives 1.04 of the 1.17 that the classical
form of nfet_01v8 sums over its five folds. A few percent between two forms is then the error of one
point at one temperature, not a better form, and a choice made on it moved between machines whose
device tables differ in the seventh digit. A table moved by one part in a million moves a mean score
by at most 0.5 % (``tests/test_fit.py::test_one_part_in_a_million_moves_neither_the_form_nor_a_verdict``),
twenty times less than the margin. nfet_01v8 and special_nfet_01v8 take the classical form, whose
means (0.234 and 0.235) no other form beats. nfet_01v8_lvt takes the improved form at 0.259 against
the classical form's 0.336. With the margin pfet_01v8_hvt keeps the classical form at 0.704 against
the capacitive form's 0.677. The corner temperatures play no part in this choice. A
form that does not converge within its evaluation limit leaves the choice undecided, and the stage
stops with the form and the geometry named, because choosing among the rest would change the form
without a word wherever a table moves in its seventh digit. The
chosen form is fitted to every other geometry of the flavour, as described under Convergence; a fit
that does not converge stops the stage with the flavour and geometry named.

Convergence. A fit must give the same answer on every machine, so each must end well inside its
limit of 4000 evaluations, of which each trust-region step of up to 22 free parameters costs 23
with its finite-difference Jacobian. The stage fails when a fit that converged used more than half
of its limit, because a table that moves in its seventh digit could push such a fit over. It prints
the largest count of any fit with its flavour and geometry, and the record keeps the count of every
fit, fold and first stage (``evaluations``, ``fold_evaluations``, ``first_stage_evaluations`` and
``largest_evaluations``). Under the earlier settings the capacitive form of pfet_01v8 W 1 um,
L 0.25 um did not converge within 3000 evaluations on one machine, and in a probe of all 284 fits
of the five flavours 25 needed more than 1500 and 7 more than 3000 (up to 12935, the improved form
of special_nfet_01v8). Three causes were found and removed:

* Scaling. lmfit passed ``x_scale="jac"``, which scales each parameter by the inverse norm of its
  Jacobian column. A parameter that hardly moves the current, such as output_body while output sits
  at 0, or k' while etaf0 sits at its bound, then gets a huge scale, and the trust region wandered
  along such directions: between 2000 and 5478 evaluations the cost of pfet_01v8_hvt W 0.42 um,
  L 0.5 um fell by 0.15 % while output_body slid from -0.29 to its bound of -0.5. The parameters are
  in volts, decades and plain numbers, so each now takes its own unit as its scale.
* The process parameters. At long L the minimum of the potential sits near Leff / 2 whatever the
  characteristic length is, so etaf0 and k' of the capacitive and improved forms cannot be found
  there (the smallest singular value of the scaled Jacobian belonged to k'). Section 3.1.2 of the
  thesis takes the fudge factor as a process factor, so both are fitted on the cells' geometry and
  held for the flavour's other geometries. This raised the fit-set cost of some short nfet_01v8 and
  nfet_01v8_lvt geometries by 3 to 22 % in the capacitive form and left the long ones within 1 %.
* Starting values. From the fixed starting values every parameter at once took the classical form
  of pfet_01v8 7076 evaluations along a curved valley in which vfb, Nsub and the mobility move
  together. A fit from the fixed values now first moves the threshold, slope, DIBL, drain slope and
  mobility parameters with their temperature terms alone, in the order of a hand extraction, and
  then every parameter from there (817 evaluations after a first stage of 187). The other geometries are fitted
  outward from the cells' geometry, nearest first in L and then in W, each starting from the nearest
  geometry already fitted, because from the cells' geometry pfet_01v8 W 1 um, L 0.5 um started at a
  cost of 6e8.

Holding Nsub at the cards' ndep (1.7e17 cm^-3 in every bin) was tried as well and rejected: the
median fit-set cost rose by 13 %, and more fits needed over 1500 evaluations. The remaining counts
are those of an ordinary trust-region descent of up to 83 steps, and the limit was raised from 3000
to 4000 so that half of it clears them. The largest count in the run named under State of the fit is
1574 of 4000 (the capacitive form of nfet_01v8_lvt on the cells' geometry, whose two body_coupling
parameters are free), and the flavours that the cells draw stay under 1400. Of the three trimmed
tables that the tests refit (``tests/cases/devices``), those of pfet_01v8 and pfet_01v8_hvt converge
within half the limit in every fit. On nfet_01v8's, a fit of the improved form ends near its limit,
and the processor decides on which table. On an Intel Xeon the fold without -55 C of the committed
table takes 3495 of 4000 evaluations. On an AMD EPYC every fit of the committed table ends within
1401, but one fit of the improved form on the table moved by one part in a million does not
converge within 4000, which leaves that table's form choice undecided (``pytest tests/test_fit.py``
at commit 661d65b). The headroom tests of both tables and the perturbation test of this sample
stand as listed misses (``own:test:fit-sample-nfet_01v8``). The full tables' fits end within half
the limit on both processors. No form follows pfet_01v8's change of slope inside the off region.

Gate. At each corner temperature (-40, 25, 125 and 150 C) every off-region point (Vgs -0.4 to 0 V,
every Vds and Vsb) must agree with the table within 5 % or 0.56 pA, whichever is larger, for the
channel, and within 1 % or 0.01 pA for GIDL on ``igidl`` and on ``igisl`` of the off-gate slice.
The conducting region is reported, worst and median, and judged through the estimator's gate. A
geometry that misses at any corner stands in ``signoff/pending`` under
``own:fit:FLAVOUR:WW_LL`` with its worst point at each missed corner, and the estimator does not use
it at those corners. The stage fails when a missed geometry has no row, or when a row of a fitted
flavour has nothing under it.

What was not tuned on the corners. The form is chosen on the fit set alone. The convergence settings and the
margin were settled on evaluation counts and fit-set costs of probe fits, but the stage runs in between
printed how many corner verdicts each flavour missed. The region, the off
weight of 10 and the four newest additions (threshold_body_tc, drain_saturation, degradation and
threshold_curvature) were settled in probes that fitted one geometry a flavour and printed the
off-region error at all nine temperatures, corners included, so those settings are not independent
of the corner temperatures. threshold_curvature was added after the first fit stage, at commit
f6c45d4, left pfet_01v8_hvt W 0.64 um, L 0.15 um at 1.01 times its bound at 125 C: that geometry was
0.58 times its bound low at 100 C and 0.86 times high at 175 C, both fit temperatures, a curvature
in temperature that the linear threshold law cannot follow. With the addition the flavour's worst
corner error fell from 1.01 to 0.23 at 125 C and from 0.79 to 0.51 at 150 C in a probe on the same
tables; nfet_01v8, nfet_01v8_lvt and special_nfet_01v8 moved by less than 0.07. Weights of 3, 10, 30 and 100 were tried; 10 was kept, though 30 or 100 gave smaller
corner errors for nfet_01v8_lvt (0.67 and 0.82 against 0.83 and 1.01 at 125 and 150 C), and 10
gave smaller ones for pfet_01v8_hvt (0.47 and 0.56 against 0.80 and 0.67).
drain_coupling and bulk_charge_body were found by reading the slope factor off the table and the
fit's validation errors at the corner temperatures, and the stage runs that tried them printed the
gate and the bias table. These two additions, the choice to let drain_coupling replace drain_slope
and the choice among its four shapes were therefore made with corner figures in view, though the
shape was settled by the stability check. Their forms are BSIM4's, and the bound of Cd is that of
Cb. The forms are still chosen on the fold scores alone.

Bounds. Each fitted parameter has a box bound that came with it. In the run at 3e77c18 every fitted
geometry held log10 Nsub at its upper bound of 24.5 (Nsub 3.2e24 m^-3, where the cards give ndep
1.7e23 m^-3), theta1 of the degradation addition sat at its lower bound of -5 in 29 of the 46
geometries, and the mobility exponent sat at +2, the wrong sign for a mobility, in 19, nine of them
pfet_01v8. A parameter that the data pin at a bound is a finding about the model, so each bound was
widened in turn and the fits, their fold scores, their gate and their stability (next section) run
again on the device tables of this sweep. These probes printed the corner errors as well, so the
choice below was made with them in view, though it rests on the fold scores and the stability check.

* theta1, widened to -20. No geometry reaches the new bound (theta1 lies between -7.6 and -2.9), and
  the fold score of the chosen form falls for every flavour the cells draw: nfet_01v8 from 0.353
  (classical) to 0.255 (capacitive, which now beats the classical form's 0.307 past the margin),
  pfet_01v8_hvt from 0.822 to 0.729 (classical) and special_nfet_01v8 from 0.316 to 0.260
  (capacitive). Every flavour held under the stability check. This bound is taken. The forms
  changed again with drain_coupling and bulk_charge_body (Form choice, above).
* The mobility exponent, widened to -4 and +4. The fits move to the new bounds instead of inside
  them: eight of the ten pfet_01v8 geometries sit at +4, three of nfet_01v8_lvt at -4. The fold
  score of pfet_01v8_hvt falls from 0.82 to 0.41, but together with the wider theta1 the capacitive
  fit of nfet_01v8_lvt on the cells' geometry took 2048 evaluations, past half its limit (with theta1
  at -10 instead, 1916 and 1967 in the two refits, too close to it to hold on another machine). The
  exponent is standing in for a temperature term of the prefactor that the thesis's form lacks,
  which a wider bound does not supply, so the bound stays at +2 and the finding stays open.
* log10 Nsub, widened to 26. Nsub then sits at the new bound in 6 of the 12 nfet_01v8 geometries
  and in every one of nfet_01v8_lvt, and the refits of both flavours went past half the limit
  (3121 and 2876 evaluations for nfet_01v8). At 25 the improved form of nfet_01v8 and of
  pfet_01v8_hvt did not converge at all. Nsub is used as a shape parameter with no optimum inside
  any range, so its bound stays at 24.5 and the finding stays open.

Stability of the fit
--------------------

A fit must give the same answer on every machine, and a fit that the data do not pin down moves
with the seventh digit of the table. ``gileak stability`` (``gileak/devices/stability.py``) runs
after ``gileak fit`` in ``make lib``. It multiplies every current of a flavour's full table by
1 + 1e-6 u, with u uniform in [-1, 1] from numpy's ``default_rng`` at each of the project's two
seeds (20270101 and 20270102, set before the check first ran), and fits the moved table again with
the fit's own code, one refit a worker. A flavour holds when, at both seeds, the form is the same,
every verdict of the gate is the same, every fit ends within half its limit, and no gated validation
point (the off region of ``id``, ``igidl`` and ``igisl``) moves by more than 1 % of its bound. A
candidate or geometry that stops converging in a refit is that flavour's failure. In the nominal fit
the same event is the stage's error, which names the form and the geometry, because choosing the
best of the candidates that did converge would change the form silently. A flavour that fails stands
in ``signoff/pending`` as ``own:stability:FLAVOUR`` with its measured change, and the estimator
leaves out every cell that draws it. The figures of each refit go into the record's ``stability``
section and ``build/report/fit_stability.rst``.

The stage also measures the conditioning of every geometry's recorded fit: the Jacobian of the
fit's own objective, in the parameters' own units, by central differences at the recorded values.
The record keeps its condition number and the parameter that leads its weakest direction, and a
parameter whose column is exactly zero is named with an infinite number.

output_body. With the settings of 818ccd7 four flavours held at both seeds, their validation errors
moving by at most 1.1e-4 of the bound, and pfet_01v8 failed both. At seed 20270101 the coupling form
on the cells' geometry did not converge within 4000 evaluations, and at 20270102 the capacitive form
without 175 C took 3432, a validation error moved by 0.0175 of its bound, and output_body at W
0.42 um, L 0.25 um went from -0.41 to its bound of 5. The output factor is 1 + output (1 +
output_body Vsb) Vds / Vt, and where ``output`` sits at its lower bound of 0 (4 of the 10 pfet_01v8
geometries) output_body moves nothing: its Jacobian column is exactly zero and it drifts wherever
the optimiser's path takes it. Two cures were compared on the fit set's own stability and fold
scores. Holding output_body at 0 made pfet_01v8 hold, but raised nfet_01v8's classical fold score
from 0.353 to 0.367 and took the capacitive fit of nfet_01v8_lvt to 2018 evaluations, past half its
limit. A pull, one more residual 0.01 (output_body - 0), left every fit in which output_body is
determined as it was (the off-current bias of nfet_01v8 and pfet_01v8_hvt unchanged to 0.01 %), and
pfet_01v8 held at both seeds with 1138 and 1114 evaluations at most. Weights of 0.001 and 0.1 held
as well (1862 and 1091 evaluations). The pull is taken at 0.01, whose cost across the whole range of
output_body is at most 0.0025, far below any geometry's fit-set cost. The record names each pulled
parameter and its weight under ``pulled_to_start``. The same structure stands in body_coupling, where coupling_depth moves nothing
while coupling_body is 0, but nfet_01v8_lvt, the one flavour that fits it, keeps coupling_body away
from 0.

etaf0. The first run of the check on special_pfet_01v8_hvt, a flavour that only a latch of a folder
of its own draws (dlrtp_1), failed at both seeds: its improved candidate on the cells' geometry
took 678 evaluations on the table and 2109 and 2975 on the moved ones. Its etaf0 sat at 19.95 against
the bound of 20, with a condition number of 1.9e7 whose weakest direction was etaf0 alone. A large
etaf0 makes the characteristic length so short that the minimum point, and with it the improved
and capacitive multipliers, no longer move with it, and the improved and capacitive candidates of
nfet_01v8_lvt and pfet_01v8_hvt end at the same bound. etaf0 is pulled towards its start of 1 with
the same weight of 0.01. With the pull, all six flavours held, special_pfet_01v8_hvt with 678
evaluations at both seeds, and the chosen form, the fold scores of the chosen forms and the gate's
figures of the other five moved by 0.002 % at most, and their bias table not at all.

The optimiser's settings were looked at as well. The parameter scales stay at each parameter's own
unit, the tolerances at the solver's defaults (1e-8 on the cost, the step and the gradient), and each
geometry still starts from its nearest fitted neighbour. The validation errors of the flavours that
hold move by about 1e-4 of their bound or less, a hundred times inside the 1 % rule, so none of these
needed to change.

Bias of the off current
-----------------------

The fit gates the off region on 5 % or 0.56 pA, and the floor hides a bias at the cold corners,
where the off current of a single device is far below it. ``gileak fit`` writes the signed error of
the off current (Vgs 0, Vds 1.8 V, Vsb 0) of every geometry that a cell draws into each record and
into ``build/report/fit_bias.rst``. From the run named under State of the fit:

=================  ======  ======  =========  ========  =========  =========
Flavour            W (um)  L (um)  -40 C (%)  25 C (%)  125 C (%)  150 C (%)
=================  ======  ======  =========  ========  =========  =========
nfet_01v8          0.42    0.15    +7.46      +4.25     +2.01      +1.53
nfet_01v8          0.64    0.15    +6.90      +3.12     +1.29      +1.02
nfet_01v8          0.65    0.15    +6.86      +3.08     +1.26      +1.00
pfet_01v8_hvt      0.42    0.15    +2.55      +1.26     +0.67      -0.03
pfet_01v8_hvt      0.64    0.15    -4.34      -3.66     -0.98      -1.06
pfet_01v8_hvt      0.75    0.15    -4.75      -4.26     -1.19      -1.07
pfet_01v8_hvt      0.84    0.15    -4.86      -4.50     -1.24      -1.03
pfet_01v8_hvt      1       0.15    -5.09      -4.85     -1.31      -0.96
special_nfet_01v8  0.36    0.15    +6.43      +3.82     +1.93      +1.47
=================  ======  ======  =========  ========  =========  =========

With drain_slope (the run at 3463881) nfet_01v8 W 0.42 um read +14.05 % and +8.01 % at -40 and 25 C,
and special_nfet_01v8 +12.37 % and +7.08 %. The finding under What the thesis form lacks explains
that bias: cdscd makes the Vds slope of n grow with Vsb, which a product with eta cannot follow, and
the cold temperatures weigh only the conducting points, so the slope error over 0.3 V of gate,
divided by Vt, lifts the off current most where Vt is smallest. drain_coupling removes about half of
it. The rest stays because the term's Vds slope grows with Vsb by the root alone, where the table's
grows faster (Additions the kit's devices need). A depth term of its own took the bias to 4.5 % at
-40 C but failed the stability check. The estimator's VPWR at 25 C, where this bias shows, is now
2.6 to 2.7 % high at each cell's worst state (``doc/results.rst``, Stack estimator), against 5.9 to
6.7 % before. The bias stays inside the gate, whose floor it is below at -40 and 25 C. pfet_01v8_hvt
reads 1 to 5 % low at W 0.64 um and above at the cold corners, as before.

State of the fit
----------------

From the clean-clone ``make check`` at commit 7f8de00 (``doc/results.rst`` names the run), on an
8-core Intel Xeon at 2.00 GHz with AVX-512: 184 fits in 3.3 CPU-minutes with one BLAS thread, the
largest of them 1416 of 4000 evaluations (the capacitive form of nfet_01v8_lvt on its cells'
geometry), and every flavour held under the stability check. The worst off-region error over all
geometries, as a share of its bound (above 1 misses), and the largest condition number of the
chosen form's fits:

==================  ===========  =====  ====  =====  =====  =================  =================  ================
Flavour             Form chosen  -40 C  25 C  125 C  150 C  GIDL, worst share  Geometries missed  Condition number
==================  ===========  =====  ====  =====  =====  =================  =================  ================
nfet_01v8           classical    0.00   0.01  0.42   0.64   absent from card   0 of 12            1.5e+05
pfet_01v8           classical    0.85   5.06  2.92   3.39   0.01               5 of 10            1.4e+06
nfet_01v8_lvt       capacitive   0.00   0.08  0.78   0.93   absent from card   0 of 10            1.3e+05
pfet_01v8_hvt       classical    0.00   0.00  0.26   0.47   below 0.001        0 of 13            8.5e+04
special_nfet_01v8   classical    0.00   0.00  0.39   0.45   absent from card   0 of 1             7.1e+04
==================  ===========  =====  ====  =====  =====  =================  =================  ================

The cells draw nfet_01v8, pfet_01v8_hvt and special_nfet_01v8, and every geometry of these three
flavours meets the gate at every corner. nfet_01v8_lvt, which no cell draws, now meets it at every
geometry as well, with bulk_charge_body. pfet_01v8, which no cell draws either, misses at five
geometries and stands in ``signoff/pending`` by name; it is not followed even at 25 C. Each
geometry's figures are in ``doc/results.rst`` (Device fit). Every form of every flavour converged in
this run, the largest condition numbers lie between 7e4 and 1.4e6, and pfet_01v8's weakest direction
is still output_body, held by its pull. special_pfet_01v8_hvt, which only dlrtp_1 of the clear and
preset folder draws, is not part of this run. In the folder's own run (``doc/results.rst``, Cells
described in a folder of their own) it takes the classical form and meets the gate at every corner
(W 0.36 um, L 0.15 um, 0.52 of its bound at 150 C).

Stack estimator
---------------

``gileak estimate`` (``gileak/estimate.py``) runs after ``gileak leak`` in ``make lib``. For each
state of each cell at each corner it predicts the VPWR and VPB power from the fitted devices and
the kit netlist alone, and holds the prediction to the leak stage's operating point.

Levels. A switch-level evaluation replays the cell's write sequence for the state (the same input
vectors that the leak stage's write deck drives, derived from the description, not from any
voltage): an nfet with its gate at 1 and a pfet with its gate at 0 join their nets, a group takes
the level of the supplies and inputs in it, keeps its charge where none drives it and its nets
agree, and is unknown otherwise. The storage net and the outputs must end at the state's levels,
or the stage stops.

Solve. Every net that no source holds is solved by Kirchhoff's current law with every device of
the cell, by Newton's method from those levels (1 or 0 times the supply, half the supply where the
level is unknown), with a finite-difference Jacobian, at most 0.2 V a step and 200 steps. A device
is oriented by its terminal voltages: the higher diffusion of an nfet and the lower of a pfet is
its drain, whatever the pin order. Its channel current is the fitted form at its own Vgs, Vds and
Vsb, with Vgs taken at most at 0.6 V, the top of the fitted region (a device further on only has to
pass a node's leakage). GIDL is the fitted edge law at each diffusion with that diffusion's own
gate and bulk voltages, and the junction is the card's diode law at each diffusion of zero area.
Because every device enters the solve with its fitted model, a node reached from a rail only
through an nfet passing a high sits where its devices put it: for the series stack of finding S1
the solve gives 1.4924 V and 21.74 pA at 150 C against ngspice's 1.4929 V and 21.31 pA
(``tests/test_estimate.py::test_series_stack_against_a_fresh_ngspice_deck``).

Parts. VPB carries the GIDL, GISL and junction currents of the devices in the n-well; VPWR
carries the rest, with the junction part of the devices on VNB and the channel part as what remains.
The gate part is zero, because the cards set igcmod = igbmod = 0. GIDL and GISL are named by the
edge as the terminal voltages orient the device.

Gate. The estimate of every state must agree with the leak stage within 5 % or 1 pW, whichever is
larger, on the total and on VPWR and VPB. A cell and corner where a device's geometry misses the
fit's gate is not estimated; it and every cell and corner that misses stand in ``signoff/pending``
as ``own:estimate:CELL:CORNER``, and the stage fails when such a row is missing or a listed one
passes.

Playback. ``gileak/playback.py`` writes each fitted geometry at each corner temperature as an
ngspice subcircuit with the transistor's four pins: the temperature terms are numbers, and the
channel current, the GIDL at each edge and each junction are behavioural current sources over the
pins' voltages, the same equations as the estimator's with the device mirrored for a pfet and
oriented by ``min``, ``abs`` and ``sgn`` of its diffusion voltages. Square roots and the logarithm
of the minimum-potential point hold their arguments above 0, because Newton's method in ngspice may
try a bias outside their domain on its way. The cell's netlist is written again with these
subcircuits in place of the kit's devices, one instance a state with its own supply sources, and
ngspice solves every state of the cell and corner in one deck (``option rshunt=1e18`` keeps the
matrix regular at -40 C, where a floating net's conductances reach 1e-25 S; it adds 1.8e-18 A at
most). Each state starts from the node voltages the estimator solved, as nodesets: from the switch
levels alone ngspice carried dlxtn_1 ``!D&GATE_N&Q`` at 150 C into the other latch state, so the
playback checks that the estimator's solution solves ngspice's equations with the same devices,
and the leak-stage gate checks that the state is the intended one. VPWR, VPB and the total of each
state must agree with the playback within 1 %. ``tests/test_estimate.py::
test_playback_devices_against_the_estimator`` holds each subcircuit to the estimator's device
currents at six biases of each pin order, within 1e-5.

Time. The leak stage keeps the CPU time of each operating point in its worker (the ``op``
alone, after the model load, shared over the states of the deck) in a timing file beside its table
(``build/leak/CORNER/CELL.timing.csv``), so that a rerun which moves no figure leaves the table, and
with it the compare verdict, as it was. The report sets the time beside the estimator's CPU time per
state. A cell without a timing file shows 'not timed'.

Threshold-voltage sigma
-----------------------

``gileak sigma`` (``gileak/devices/sigma.py``) infers the threshold-voltage sigma of every
geometry of the device sweep from the spread of its subthreshold current, following Chapter 4 of
the subthreshold mismatch thesis (Sections 4.1 and 4.2). A tt library gives the nominal device,
while a chip's standby current sums millions of mismatched instances, so this is the first figure
of a statistical leakage budget.

Samples. One deck a geometry holds 400 instances of the kit's subcircuit from the ``tt_mm``
section, where every instance draws its own mismatch when the deck is parsed, each with its own
0 V drain source. The deck sets ``.option seed`` from ``gileak/devices/sigma_seeds.toml``, one seed
a flavour and geometry. With one seed a flavour every geometry would repeat the same normalised
draws, so all would share one sampling error. A seed is derived from SHA-256 of the flavour and
the geometry by ``python -m gileak.devices.sigma seeds``, which adds the seeds of new geometries and
never changes a written one, so no seed was chosen by its outcome. The gate is swept from -1.0 to
1.0 V (magnitudes, in steps of 20 mV) at Vds 0.05 and 1.8 V and the four corner temperatures, and
each instance's channel current ``id`` is saved. The terminal current is never used, because the
junction floor of the plain netlist dilutes the spread.

Log form. In subthreshold a threshold shift moves the current by exp(-dVth / (n Vt)), so

    sigma(Vth) = sigma(ln id) / (d ln id_median / d Vgs) = n Vt sigma(ln id),

where the slope is that of the median curve at each gate voltage. We read it pointwise over a
window and report its median. Eq. 28 of the thesis, n Vt sigma(Id) / Id, is the first-order form of
the same relation and holds only for a narrow spread: for a lognormal current it reads
sqrt(exp(s^2) - 1) / s times too high, with s = sigma(ln id), which is 5 % at s = 0.44 and 2.2
times at s = 1.6, and a sample's long tail adds to that. The report gives it beside the log form
(Results, Threshold-voltage sigma).

Read window. A gate voltage is read where the median current lies a decade or more below the
threshold current, every instance carries more than 1e-16 A and the median curve rises. The
threshold current is the thesis's constant current, 1e-7 A times W / L. The figures of this and
the next two paragraphs come from probes of 400 instances at commit d179013 (seed 12345, and seeds 1,
2 and 3 for special_nfet_01v8). In sky130 it lies above the
subthreshold stretch (nfet_01v8 at W 0.42 um, L 0.15 um reaches it at Vgs 0.71 V at 25 C), and the
cards' minv = 0 bends the curves well below it (What the thesis form lacks): n of pfet_01v8_hvt at
W 0.42 um, L 0.15 um rises from 1.31 at Vgs 0.1 V to 2.4 at 0.7 V. So the window is further held to
the run of such points about the least slope factor where n stays within 2 % of it. A window of
fewer than three points, like an instance whose current is not positive, stops the stage.

Card reference. The card's own sigma is the rms sum of the threshold shifts of all its draws. The
stage copies the flavour's subcircuit from the ``tt_mm`` section under a new name and replaces each
``AGAUSS(0,1.0,1)`` by a parameter of its own, named after the assignment that holds it. The copy is
placed in the same deck at zero draws and at plus and minus one for each draw, and the shift of a
draw at a gate voltage is

    dV = (ln id(+1) - ln id(-1)) / 2 / (d ln id(0) / d Vgs).

The draws are ``swx_vth`` for nfet_01v8 (the ``sw_mm_vth0`` term inside the bin's size factors of
``delvto``), ``delvto`` for nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt, and ``toxe``, ``vth0`` and
``voff`` for special_nfet_01v8. Simulating the copy rather than evaluating the expressions by hand
carries each draw's whole effect on the subthreshold current. For ``toxe`` that is mostly the
threshold, through K1ox = K1 toxe / toxm, rather than the slope factor: at W 0.36 um, L 0.15 um
``toxe`` shifts it by 12 to 14 mV over the window, close to the 12.6 mV of
K1 sqrt(Phi) (sqrt(1 + lpe0 / Leff) + sqrt(1 + lpeb / Leff) - 1) times the relative draw, while
vth0 and voff alone give 33.4 mV against the 35.3 to 38.3 mV that four seeds inferred. The shift of
a ``delvto`` draw is 1.5 % larger than the expression for nfet_01v8 and 4 % smaller for
pfet_01v8_hvt, because mobmod 0 makes the mobility depend on Vth as well. The inferred sigma is a
sample of the population value, so it must agree with the card within three standard errors of a
sample sigma, 3 / sqrt(2 (N - 1)) = 10.62 % at N = 400, a 0.3 % chance of a false failure.

Paired reference. Each instance's threshold is also read by the constant-current method on the
same curves: its gate voltage at the median current of the window's middle point, by linear
interpolation of ln id. The thesis's constant current of 1e-7 A W / L would put this point above
the subthreshold stretch, where the ``voff`` draw no longer acts (special_nfet_01v8 gave 27.4 mV
there against 36.1 mV in the window, at 25 C). Both sigmas come from the same instances, so their
sampling errors cancel. The bound is three bootstrap standard errors of their ratio (200
resamples of the instances, seed 4242, both sigmas recomputed on each) plus a method allowance of
2 %. The allowance is the window's own rule: the log form divides by the slope at one gate voltage
while an instance shifted by dV reads its current at Vgs - dV, and within the window the slope
changes by at most 2 %.

Gates. A geometry passes when both references agree at all eight temperatures and drain voltages.
A geometry that misses either is left out of ``build/sigma/FLAVOUR.json`` (its figures go under
``missed``) and out of the CSV, and must stand in ``signoff/pending`` as
``own:sigma:FLAVOUR:W0.42_L0.15`` with its worst ratio; the stage writes nothing when its misses
and the list disagree. ``make sigma-gate`` then fails ``make check`` while any record holds a miss.
The draws of two geometries of a flavour must also be independent: ln id at the window's middle at
25 C and Vds 0.05 V may not correlate between any two geometries beyond z / sqrt(N - 3), with z for
a 0.27 % chance of a false alarm over all pairs of the flavour, otherwise the stage stops. A deck of
the ``tt`` section, without mismatch, shows no spread (``tests/test_sigma.py``).

Pelgrom fit. sigma(Vth) at 25 C and Vds 0.05 V against 1 / sqrt(W L) gives A_VT by least squares
through the origin and its scatter as the rms share by which the geometries leave the line. The
same fit of the card references stands beside it, so that a flavour whose card is not a pure
Pelgrom law (nfet_01v8, whose size factors grow at short L and narrow W) shows the same scatter in
both.
