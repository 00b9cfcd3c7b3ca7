`include "constants.vams"
`include "disciplines.vams"

module phr_channel_model(VDD, VSS, EN, FG_RST, PSI, VOUT, HD, HC);
    inout VDD, VSS, VOUT, HD, HC;
    input EN, FG_RST, PSI;
    electrical VDD, VSS, EN, FG_RST, PSI, VOUT, HD, HC;
    electrical started, settled;

    // transfer, from block runs
    parameter real gain = 3.72 from (0:inf);
    parameter real offset = 0.0;
    parameter real cm_gain = 0.0;
    parameter real curvature = 0.0;

    // wake settling: start-up of the bias and followers, then the closed loop
    parameter real tau = 1.5e-6 from (0:inf);
    parameter real tau_start = 1e-6 from (0:inf);
    parameter real sleep_level = 0.0;
    parameter real r_out = 1e3 from (0:inf);

    // held gates: HD carries the surface potential stored at calibration and HC the
    // common-mode move of the gates, each on a netlist capacitor of c_hold
    parameter real c_hold = 1e-12 from (0:inf);
    parameter real t_reset = 1e-6 from (0:inf);
    parameter real drift_differential = 0.0;
    parameter real drift_common = 0.0;

    // logic threshold width
    parameter real v_edge = 0.05 from (0:inf);

    real supply, enabled, resetting, asleep, signal, target;

    analog begin
        supply = V(VDD, VSS);
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / v_edge));
        resetting = enabled * 0.5 * (1 + tanh((V(FG_RST, VSS) - 0.5 * supply) / v_edge));
        asleep = 1 - enabled;

        // reset pulls the stored potential to the surface and clears the common-mode move
        I(HD, VSS) <+ c_hold / t_reset * resetting * (V(HD, VSS) - V(PSI, VSS));
        I(HC, VSS) <+ c_hold / t_reset * resetting * V(HC, VSS);

        // Loss in sleep only, as the hold bench measures it per second of sleep. A positive
        // drift_differential raises HD, so the read falls by gain times the rate.
        I(HD, VSS) <+ -asleep * c_hold * drift_differential;
        I(HC, VSS) <+ -asleep * c_hold * drift_common;

        // transfer
        signal = V(PSI, VSS) - V(HD, VSS);
        target = 0.5 * supply + offset + gain * (signal + curvature * signal * signal) + cm_gain * V(HC, VSS);

        // two first-order lags and the output resistance
        I(started, VSS) <+ (V(started, VSS) - enabled * target - asleep * sleep_level) / r_out;
        I(started, VSS) <+ ddt(tau_start / r_out * V(started, VSS));
        I(settled, VSS) <+ (V(settled, VSS) - V(started, VSS)) / r_out;
        I(settled, VSS) <+ ddt(tau / r_out * V(settled, VSS));
        I(VOUT, VSS) <+ (V(VOUT, VSS) - V(settled, VSS)) / r_out;
    end
endmodule
