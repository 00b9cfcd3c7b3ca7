`include "constants.vams"
`include "disciplines.vams"

module phr_isfet(REFE, FG, SHLD, PH, PSI);
    inout REFE, FG, SHLD;
    input PH;
    output PSI;
    electrical REFE, FG, SHLD, PH, PSI;
    electrical psi0;

    // site binding, double site si3n4
    parameter real ka = 63.1e-9 from (0:inf);
    parameter real kb = 15.8 from (0:inf);
    parameter real kn = 1e-10 from (0:inf);
    parameter real nsil = 6.195e17 from [0:inf);
    parameter real nnit = 4.13e17 from [0:inf);

    // double layer
    parameter real ionic_strength = 0.1 from (0:inf);
    parameter real epsilon_water = 78.5 from (0:inf);
    parameter real temperature_water = 25 from (-273.15:inf);
    parameter real epsilon_stern = 32 from (0:inf);
    parameter real inner_plane = 0.1e-9 from (0:inf);
    parameter real outer_plane = 0.3e-9 from (0:inf);

    // sensing stack and plate
    parameter real area = 6.4e-9 from (0:inf);
    parameter real epsilon_dielectric = 7.5 from (0:inf);
    parameter real thickness_dielectric = 10e-9 from (0:inf);
    parameter real c_pass = 201e-15 from (0:inf);
    parameter real c_shield = 74.5e-15 from [0:inf);
    parameter real c_shield_substrate = 253e-15 from [0:inf);
    parameter real c_residual = 2e-15 from [0:inf);

    // floating-gate leakage
    parameter real r_leak = 1e16 from (0:inf);
    parameter real i_leak = 10e-18;

    localparam real avogadro = 6.02214076e23;

    // exponent arguments beyond this only saturate the site charge
    localparam real limit = 200;

    // the residual is in volts, so 1 mS keeps it near the scale of the circuit currents
    localparam real g_residual = 1e-3;

    analog function real water;
        input t;
        real t;
        water = 87.740 - 0.40008 * t + 9.398e-4 * t * t - 1.410e-6 * t * t * t;
    endfunction

    real vt, celsius, epsilon_bulk, c_dielectric, c_series, c_stern, sq;
    real ln_h, w, u, sigma_sil, sigma_nit, sigma_surface, psi_h, residual;

    analog begin
        vt = $vt;

        // water permittivity scaled with its measured temperature dependence
        celsius = $temperature - `P_CELSIUS0;
        epsilon_bulk = epsilon_water * water(celsius) / water(temperature_water);

        // capacitances
        c_dielectric = `P_EPS0 * epsilon_dielectric * area / thickness_dielectric;
        c_series = c_dielectric * c_pass / (c_dielectric + c_pass);
        c_stern = `P_EPS0 * epsilon_stern / (inner_plane + outer_plane);
        sq = sqrt(8 * `P_EPS0 * epsilon_bulk * avogadro * `P_K * $temperature * 1000 * ionic_strength);

        // surface proton activity from the boltzmann factor
        ln_h = -ln(10) * V(PH) - V(psi0) / vt;

        // amphoteric silanol sites, centred on the point of zero charge
        w = min(max(ln_h - 0.5 * ln(ka * kb), -limit), limit);
        sigma_sil = `P_Q * nsil * 2 * sinh(w) / (2 * cosh(w) + sqrt(kb / ka));

        // basic amine sites
        u = min(max(ln(kn) - ln_h, -limit), limit);
        sigma_nit = `P_Q * nnit / (1 + exp(u));

        // charge of the surface plane, sites plus the plate coupling through the stack
        sigma_surface = sigma_sil + sigma_nit + c_series * (V(REFE) + V(psi0) - V(FG)) / area;

        // gouy-chapman and stern
        psi_h = 2 * vt * asinh(sigma_surface / sq);
        residual = V(psi0) - psi_h - sigma_surface / c_stern;
        I(psi0) <+ g_residual * residual;

        V(PSI) <+ V(psi0);

        // stack, shield and residual plate capacitance
        I(FG, REFE) <+ ddt(c_series * (V(FG, REFE) - V(psi0)));
        I(FG, SHLD) <+ ddt(c_shield * V(FG, SHLD));
        I(FG) <+ ddt(c_residual * V(FG));
        I(SHLD) <+ ddt(c_shield_substrate * V(SHLD));

        // leakage
        I(FG, REFE) <+ V(FG, REFE) / r_leak + white_noise(4 * `P_K * $temperature / r_leak, "r_leak");
        I(FG) <+ -i_leak;
    end
endmodule
