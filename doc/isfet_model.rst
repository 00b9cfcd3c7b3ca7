phr_isfet bench model
=====================

phr_isfet is the Verilog-A model of the pH-sensitive surface, its sensing stack and the met5 plate that forms the sensing floating gate.
It is used by the benches only and is never drawn.
The surface potential follows site-binding theory with silanol and amine sites on silicon nitride and a Gouy-Chapman-Stern double layer.
The plate carries its capacitance to the met1 shield below it, the shield's own capacitance to the substrate, the residual capacitance of the plate and the leakage of the floating gate.
The model is compiled by OpenVAF (``make osdi`` builds ``build/osdi/phr_isfet.osdi``) and is continuous-time only.

Terminals
---------

======== ========= ================================================================================
Terminal Direction Description
======== ========= ================================================================================
REFE     inout     reference electrode, the potential of the electrolyte bulk
FG       inout     floating gate, the met5 sensing plate under the passivation
SHLD     inout     met1 shield under the plate, 8 um beyond its edge
PH       input     a voltage equal to the pH of the solution, draws no current
PSI      output    a voltage to ground equal to the surface potential psi0 relative to the bulk
======== ========= ================================================================================

In ngspice the model is an OSDI device, instantiated as ``nsensor refe fgs shd ph psi sensor``, its shield driven from the sensing follower's shield drive SHD, with ``.model sensor phr_isfet``.
PSI is driven by the model as an ideal voltage, so a load on it does not change psi0.

Results
-------

``make isfet`` compiles the model and runs ``benches/isfet.sp`` from the project root.
The bench sweeps the pH from 4 to 10 at REFE = 0.9 V with the plate on its leakage path.
It reports the chord sensitivity from pH 4 to 10, alpha as that sensitivity over 2.303 kT/q, psi0 at pH 7, and the largest deviation of psi0 from the line through pH 4 and 10.
It then steps REFE by 10 mV and the pH by one unit at 37 C with the plate loaded only by the model, once with the shield grounded and once with the shield driven by an ideal unity-gain copy of the plate voltage, as a perfect bootstrap.
Last, an AC run at 1 MHz drives the shield of a plate held at ground and reports the shield's capacitance to the plate and in all.
The figures below are those printed by ``make isfet``.

=================================== ======== ======== ========
Figure                              0 C      37 C     70 C
=================================== ======== ======== ========
sensitivity, mV/pH                  34.67    38.01    40.96
alpha                               0.6397   0.6177   0.6015
psi0 at pH 7, mV                    19.51    21.82    23.89
nonlinearity over pH 4 to 10, mV    9.43     10.83    12.01
=================================== ======== ======== ========

================================== ======== ================================================
Coupling to FG at 37 C             Printed  Expected from the capacitances
================================== ======== ================================================
REFE step, shield grounded         0.7234   200.05 / (200.05 + 74.5 + 2) = 0.7234
REFE step, shield following FG     0.9901   200.05 / (200.05 + 2) = 0.9901
surface step, shield grounded      0.7234   0.7234, less the plate's feedback on psi0
surface step, shield following FG  0.9901   0.9901
================================== ======== ================================================

=================================== ======== ==========================
Shield at 1 MHz                     Printed  Expected
=================================== ======== ==========================
capacitance to the plate, fF        74.5     c_shield
capacitance in all, fF              327.5    c_shield + 253
=================================== ======== ==========================

The deck prints ``failed`` and exits with status 1 when a sweep returns the wrong number of points or a measurement is missing.

Structure
---------

The surface plane sits at V(REFE) + psi0.
Between the surface plane and FG lie the 10 nm sensing dielectric and the passivation, modelled as one linear capacitance C_series of the two in series.
FG has c_shield to SHLD and c_residual to ground, r_leak to REFE and i_leak flowing into it.
SHLD has c_shield_substrate to ground, which loads the sensing follower.
All capacitances are linear charges, so the charge on FG changes only through r_leak and i_leak.
The double layer is quasi-static and holds no charge of its own in the netlist, so the only current that the electrolyte supplies is the charge of C_series, which returns through REFE.

=========================== ============ ==========================================================
Element                     Value        Between
=========================== ============ ==========================================================
C_dielectric                42.50 pF     10 nm of Si3N4 (relative permittivity 7.5) over 80 x 80 um
c_pass                      201 fF       passivation
C_series                    200.05 fF    surface plane and FG
c_shield                    74.5 fF      FG and SHLD
c_shield_substrate          253 fF       SHLD and ground
c_residual                  2 fF         FG and ground
r_leak                      1e16 ohm     FG and REFE
i_leak                      10 aA        into FG
=========================== ============ ==========================================================

Equations
---------

The proton activity at the surface follows from the bulk pH by the Boltzmann factor.

.. math::

   a_{H_s} = 10^{-\mathrm{pH}} \exp\left(-\frac{\psi_0}{V_T}\right), \qquad V_T = \frac{kT}{q}

The silanol sites are amphoteric, with AOH to AO- + H+ (constant K_a) and AOH2+ to AOH + H+ (constant K_b).
The amine sites are basic, with NH3+ to NH2 + H+ (constant K_n).
Their charge per area is

.. math::

   \sigma_0 = q N_{sil} \frac{a_{H_s}^2 - K_a K_b}{K_a K_b + K_b a_{H_s} + a_{H_s}^2}
            + q N_{nit} \frac{a_{H_s}}{a_{H_s} + K_n}

The model evaluates the silanol term as 2 sinh(w) / (2 cosh(w) + sqrt(K_b / K_a)) with w = ln(a_Hs / sqrt(K_a K_b)), which is the same function.
Both exponent arguments are limited to 200, beyond which the site charge is saturated and only the Stern and diffuse terms change.

The surface plane also carries the charge of the sensing stack, so the charge that the double layer balances is

.. math::

   \sigma = \sigma_0 + \frac{C_{series}}{A} \left(V_{REFE} + \psi_0 - V_{FG}\right)

With the Stern layer of the inner and outer Helmholtz planes in series and the Gouy-Chapman diffuse layer, the potential of the outer plane and of the surface are

.. math::

   \psi_h = 2 V_T \,\mathrm{asinh}\left(\frac{\sigma}{\sqrt{8 \varepsilon_0 \varepsilon_w N_A k T c_0}}\right), \qquad
   \psi_0 = \psi_h + \sigma \frac{d_{inner} + d_{outer}}{\varepsilon_0 \varepsilon_{stern}}

Here c_0 is the ionic strength in mol/m3.
The water permittivity is the value at 25 C scaled with the fit of Malmberg and Maryott, Dielectric Constant of Water from 0 to 100 C, J. Res. NBS 56 (1956).

.. math::

   \varepsilon_w(t) = \varepsilon_{w,25} \frac{87.740 - 0.40008 t + 9.398 \cdot 10^{-4} t^2 - 1.410 \cdot 10^{-6} t^3}{87.740 - 0.40008 \cdot 25 + 9.398 \cdot 10^{-4} \cdot 25^2 - 1.410 \cdot 10^{-6} \cdot 25^3}

psi0 is the voltage of an internal node whose only contribution is the current 1 mS times the residual psi0 - psi_h - sigma (d_inner + d_outer) / (eps0 eps_stern).
The residual is in volts and rises monotonically with psi0, so the simulator's Newton loop solves the charge balance at every time point.
A DC sweep from pH 0 to 14 with REFE from -2 to 2 V, FG at 1.8 V and temperatures from -40 to 125 C converged at every point, and so did abrupt pH steps from 7 to 0 and 0 to 14 in a transient.

The sensitivity follows Savadjiev's thesis, appendix A, section A.0.4, with the intrinsic buffer capacity beta_int of the sites and the double-layer capacitance C_dl.

.. math::

   \frac{\partial \psi_0}{\partial \mathrm{pH}} = -2.303 \frac{kT}{q} \alpha, \qquad
   \alpha = \frac{1}{2.303 \frac{kT C_{dl}}{q^2 \beta_{int}} + 1}

Alpha falls from 0.640 at 0 C to 0.602 at 70 C because the buffer term q^2 beta_int / (2.303 kT) falls as 1/T while the Stern capacitance, which bounds C_dl, does not.
The sensitivity is therefore 40.96 mV/pH at 70 C, not the 42 mV/pH that a constant alpha would give.

Parameters
----------

==================== ============ ========= ===========================================================================================
Name                 Value        Unit      Source
==================== ============ ========= ===========================================================================================
ka                   63.1e-9      mol/L     AOH to AO- + H+, Savadjiev's thesis, table 3.1 and appendix C (listed there as K_b for Si3N4)
kb                   15.8         mol/L     AOH2+ to AOH + H+, Savadjiev's thesis, table 3.1 and appendix C (listed there as K_a for Si3N4)
kn                   1e-10        mol/L     amine sites, Savadjiev's thesis, appendix C
nsil                 6.195e17     1/m2      3.0e18 of Savadjiev's thesis, appendix C, scaled by 0.2065
nnit                 4.13e17      1/m2      2.0e18 of Savadjiev's thesis, appendix C, scaled by 0.2065
ionic_strength       0.1          mol/L     Savadjiev's thesis, table 3.1
epsilon_water        78.5                   at temperature_water, Savadjiev's thesis, table 3.1
temperature_water    25           C         temperature of epsilon_water
epsilon_stern        32                     Savadjiev's thesis, table 3.1 and appendix C
inner_plane          0.1e-9       m         inner Helmholtz plane, Savadjiev's thesis, appendix C
outer_plane          0.3e-9       m         outer Helmholtz plane, Savadjiev's thesis, appendix C
area                 6.4e-9       m2        80 x 80 um plate, Wrege et al., section II.A
epsilon_dielectric   7.5                    Si3N4, Savadjiev's thesis, table 3.1
thickness_dielectric 10e-9        m         Savadjiev's thesis, table 3.1
c_pass               201e-15      F         Wrege et al., section II.A, 201 fF over a 44 fF gate oxide
c_shield             74.5e-15     F         met5 over met1, kit extraction coefficients (below)
c_shield_substrate   253e-15      F         met1 to substrate, kit extraction coefficients (below)
c_residual           2e-15        F         architecture, the residual of the plate outside the shield
r_leak               1e16         ohm       architecture, ISFET bench model
i_leak               10e-18       A         architecture, ISFET bench model
==================== ============ ========= ===========================================================================================

Savadjiev's thesis is G. Savadjiev, Design and Fabrication of an Ion Sensitive Field Effect Transistor and Readout Circuit (master's thesis, 2020).
The double-site formulation of silanol and amine sites on Si3N4 is the one of Savadjiev's thesis, appendix C, and of Harrak and Naimi, Design and Simulation of an Ion Sensitive Field Effect Transistor (ISFET) Readout Circuit, with Low Thermal Sensitivity, section 2, equation (3).
The thesis names the constants by the charge of the site they release, so its K_a is the constant kb of appendix A's reaction (A.2) and its K_b is ka of reaction (A.1).
With the thesis's site densities the model gives 56 mV/pH at 37 C.
Both densities are scaled by one factor, which keeps their ratio, so that the chord sensitivity from pH 4 to 10 at 37 C is 38 mV/pH.
That is the sensitivity measured by Wrege et al., A CMOS Test Chip With Simple Post-Processing Steps for Dry Characterization of ISFET Arrays, section IV, on an n-ISFET whose sensing layer is the standard CMOS Si3N4 passivation.

The sensing area follows from the passivation of 201 fF, which Wrege et al. report for an 80 x 80 um top-metal plate (section II.A).
The shield is drawn on met1, far below the plate, so that little capacitance is bootstrapped.
Its capacitances use the extraction coefficients of the kit's Magic technology for sky130A, extract section, style ngspice, nominal variant.
The entries for metal5 over metal1 give 9.48 aF/um2 of area and 43.19 aF/um of fringe, which over the plate's 6400 um2 and 320 um of perimeter make 60.67 fF and 13.82 fF, 74.5 fF in all.
The shield overhangs the plate by 8 um, Magic's fringe halo, so that the plate's fringe ends on the shield and not on the substrate.
The shield is then 96 x 96 um, and the entries for metal1 to the substrate, 25.78 aF/um2 and 40.57 aF/um, give 237.6 fF and 15.6 fF, 253 fF in all.
The same style gives 6.32 aF/um2 and 38.85 aF/um from metal5 to the substrate, 52.9 fF for an unshielded plate, which the shield removes.

Hold
----

With nothing driving FG the gate drifts at (i_leak + (V_REFE - V_FG) / r_leak) / C_total, where C_total is 276.55 fF with the shield grounded.
A 1 s transient of the model alone at 37 C (REFE at 0.9 V, gmin 1e-18 S, abstol 1e-16 A, gear, maximum step 1 ms), which is not part of ``make isfet``, gave the drifts below.

=============================== ============= ============= ==========
Leakage                         FG at start   Drift in 1 s  Expected
=============================== ============= ============= ==========
r_leak = 1e30, i_leak = 0       0.9 V         0             0
r_leak = 1e30, i_leak = 0       0.45 V        0             0
defaults                        0.9 V         36.2 uV       36.16 uV
defaults                        0.45 V        198.8 uV      198.9 uV
=============================== ============= ============= ==========

From 0.45 V the sensor's leakage is 10 aA plus 45 aA through r_leak, the 55 aA of the drift budget.

Noise
-----

r_leak has thermal noise 4kT/r_leak, and nothing else in the model is noisy.
A noise bench that sets ``r_leak=1e30 i_leak=0`` removes it and needs its own stated path for the gate.
An AC run at pH 7 and 37 C gives a small-signal slope of 44.3 mV/pH, larger than the chord, so noise referred to the surface through an AC source on PH uses that local slope.

Limits
------

The site reactions and the double layer are in equilibrium at every instant, so the model has no response time, no hysteresis and no drift of the sensing film.
The electrolyte is a symmetric 1:1 salt, and the sensitivity falls with ionic strength (36.45 mV/pH at 37 C for 0.15 mol/L).
The equilibrium constants do not depend on temperature, and the water permittivity fit holds from 0 to 100 C.
The response is not linear in pH. At 37 C psi0 departs by up to 10.8 mV from the line through pH 4 and 10, and a DC sweep gives a local slope of 44.1 mV/pH between pH 6.5 and 7 that falls to 28 mV/pH at pH 4 and 22 mV/pH at pH 10.
The reference electrode is ideal, with no half-cell potential, junction potential or source resistance of its own.
The passivation is the value of Wrege et al. for their process, not an extraction of the SKY130 passivation, and the stack has no trapped charge.
The plate's coupling feeds back on psi0 through the surface charge by -2.5e-5 of the plate voltage at 37 C. It is kept for the charge balance and is far below any figure of the channel.
