`include "constants.vams"
`include "disciplines.vams"

module phr_channel_model(VDD, VSS, EN, FG_RST, PSI, VOUT, HD, HC);
    inout VDD, VSS, VOUT, HD, HC;
    input EN, FG_RST, PSI;
    electrical VDD, VSS, EN, FG_RST, PSI, VOUT, HD, HC;
    electrical settled;

    // transfer, from block runs
    parameter real gain = 3.72 from (0:inf);
    parameter real offset = 0.0;
    parameter real cm_gain = 0.0;

    // wake settling, first order
    parameter real tau = 1.5e-6 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // held gates: HD carries the surface potential stored at calibration and HC the
    // common-mode move of the gates, each on a netlist capacitor of c_hold
    parameter real c_hold = 1e-12 from (0:inf);
    parameter real t_reset = 1e-6 from (0:inf);
    parameter real drift_differential = 0.0;
    parameter real drift_common = 0.0;

    // logic threshold width
    parameter real v_edge = 0.05 from (0:inf);

    real supply, enabled, resetting, target;

    analog begin
        supply = V(VDD, VSS);
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / v_edge));
        resetting = enabled * 0.5 * (1 + tanh((V(FG_RST, VSS) - 0.5 * supply) / v_edge));

        // reset pulls the stored potential to the surface and clears the common-mode move
        I(HD, VSS) <+ c_hold / t_reset * resetting * (V(HD, VSS) - V(PSI, VSS));
        I(HC, VSS) <+ c_hold / t_reset * resetting * V(HC, VSS);

        // hold loss
        I(HD, VSS) <+ -(1 - resetting) * c_hold * drift_differential;
        I(HC, VSS) <+ -(1 - resetting) * c_hold * drift_common;

        // output
        target = 0.5 * supply + offset + gain * (V(PSI, VSS) - V(HD, VSS)) + cm_gain * V(HC, VSS);
        I(settled, VSS) <+ (V(settled, VSS) - enabled * target) / r_out;
        I(settled, VSS) <+ ddt(tau / r_out * V(settled, VSS));
        I(VOUT, VSS) <+ (V(VOUT, VSS) - V(settled, VSS)) / r_out;
    end
endmodule
