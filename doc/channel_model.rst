phr_channel_model channel model
===============================

phr_channel_model is the Verilog-A model of the whole readout channel, from the surface potential to VOUT.
It stands in for the transistors in the records that are too long for CI and in the sequencer's co-simulation.
It holds the calibrated surface potential and the common-mode move of the held gates on two netlist capacitors, so that it stays continuous-time (only ddt is used).
The model is compiled by OpenVAF (``make osdi`` builds ``build/osdi/phr_channel_model.osdi``).

Terminals
---------

======== ========= ==========================================================================
Terminal Direction Description
======== ========= ==========================================================================
VDD, VSS supply    VOUT is referred to VDD/2, the logic thresholds to VDD/2
EN       input     analog enable, 1.8 V logic
FG_RST   input     floating-gate reset, acts only while EN is high
PSI      input     surface potential, the PSI output of phr_isfet
VOUT     inout     output, behind r_out
HD       inout     surface potential stored at calibration, on a netlist capacitor of c_hold
HC       inout     common-mode move of the held gates since calibration, on a capacitor of c_hold
======== ========= ==========================================================================

Both hold nodes have no DC path, so an operating point needs them set with ``.ic`` (``.ic v(hd)=0 v(hc)=0``).
The model is instantiated as ``nchannel vdd 0 en fg_rst psi vout hd hc channel`` with ``.model channel phr_channel_model``.

Operation
---------

While EN and FG_RST are both high, HD follows PSI with the time constant t_reset and HC is cleared.
In sleep HD moves at drift_differential and HC at drift_common, in volts per second, and awake they hold.
The settled output is

    VDD/2 + offset + gain (s + curvature s^2) + cm_gain HC, with s = PSI - HD,

and VOUT reaches it through two first-order lags, tau_start and then tau, when EN rises.
In sleep VOUT goes to sleep_level through the same lags.
A positive drift_differential therefore lowers every later read by gain times the rate.

Parameters
----------

================== ===== =========== ===========================================================================
Parameter          Unit  Default     Taken from
================== ===== =========== ===========================================================================
gain               V/V   3.72        coupling x (1 - crosstalk) x follower gain x difference-amplifier gain
offset             V     0           difference amplifier at the followers' levels, less VDD/2
cm_gain            V/V   0           follower gain x (gain from S - gain from R)
curvature          1/V   0           follower's bend over the gate excursion x coupling
tau                s     1.5e-6      closed-loop settling of a 10 mV step to 0.5 %, over ln(200)
tau_start          s     1e-6        first lag that, cascaded with tau, settles in the slower wake of pair and amplifier
sleep_level        V     0           difference amplifier's output before its wake
r_out              ohm   1e3         not fitted
c_hold             F     1e-12       not fitted, the bench's hold capacitors
t_reset            s     1e-6        not fitted
drift_differential V/s   0           minus the hold bench's differential loss per 1 s of sleep, at the surface, surface at pH 7
drift_common       V/s   0           the hold bench's common-mode loss per 1 s of sleep, awake, surface at pH 7
v_edge             V     0.05        not fitted, width of the logic thresholds
================== ===== =========== ===========================================================================

Fit
---

The model bench (``command = "tclsh scripts/model.tcl"``) fits the transfer and the settling at the corner that it is given.
Each block run is a deck of its own, and only the last two decks hold the model and the whole channel.

============ ================================================================ ==================================================
Run          Blocks                                                           Figures
============ ================================================================ ==================================================
sensor       phr_isfet alone, plate stepped by 0.2 V                           series stack of passivation and sensing dielectric
gate         phr_bias, phr_pair (extracted), phr_rarray, phr_isfet, FGS from   whole capacitance on FGS, share of FGS on FGR
             VRST
follower     phr_bias, both phr_follower, phr_rarray as load                   chord gain over +-108 mV, bend, output resistance
array        phr_rarray, S and R behind the followers' output resistance       shares of S in P, of R and OUT in N
opamp        phr_bias, phr_opamp, phr_rarray and 2 pF as load                  open-loop gain at 1 Hz, input offset
amplifier    phr_bias, phr_opamp, phr_rarray, 2 pF                            wake from sleep, settling of a 10 mV step
pair         phr_bias, phr_pair (extracted), phr_rarray, phr_isfet, no op-amp wake of SHS - OUTR at ph 10 after a calibration
model        phr_channel_model, phr_isfet                                     gain of the model on the gain bench's drive
transistors  phr_channel (extracted leaves), phr_isfet, fixture               gain on the gain bench's drive
============ ================================================================ ==================================================

The coupling is the stack over the whole capacitance on FGS, which holds every bootstrapped part by what the follower fails to follow.
The gate run lets FGR float, and the share of the sensing gate's excursion that reaches it is subtracted from the gain, because the reference follower passes it to the output with the opposite sign (doc/notes/model-gate-crosstalk.rst).
The pair run calibrates at ph 7, sleeps for 0.2 ms and wakes at ph 10 as the wake bench does, and its SHS - OUTR is taken through the fitted amplifier gain to the output that it would give. The first lag is fitted so that the two lags settle to 0.5 % of that output in the slower of the pair's and the amplifier's wakes, from the amplifier's sleep level.
The bench prints gain_error_pct, the model's gain as gain_vv, every fitted parameter and the stages of the transistor run for comparison, and writes the parameters to parameters.txt in its run folder.

Results
-------

The figures below are from the model bench of the whole CI run at 5bebf4a (``signoff run signoff/phr_channel.toml`` in ``.ci/run``).
The pair is the extracted layout in the gate, pair and transistor runs, the whole channel is extracted in the transistor run, and the other block runs use the leaf schematics.

============================== ======= ======= =======
Figure                         tt      ss      ff
============================== ======= ======= =======
gain_error_pct (%)             0.005   0.018   0.013
model gain (V/V)               3.7363  3.7459  3.7181
transistor gain (V/V)          3.7365  3.7466  3.7176
coupling                       0.9513  0.9515  0.9507
crosstalk onto FGR             0.0130  0.0116  0.0145
follower gain                  0.9968  0.9976  0.9951
difference-amplifier gain      3.9918  3.9926  3.9882
op-amp open-loop gain (dB)     73.7    73.8    70.7
offset at VOUT (mV)            1.23    1.20    1.57
transistor offset at VOUT (mV) -3.00   -6.05   4.46
tau (us)                       0.126   0.152   0.147
tau_start (us)                 1.32    1.28    1.37
amplifier wake (us)            1.48    1.76    1.14
pair wake (us)                 7.57    7.81    7.39
model wake (us)                7.56    7.78    7.41
============================== ======= ======= =======

The records of linearity, drift over T_cal and a day of samples are in doc/model_records.rst.

Limits of the model
-------------------

The offset holds only the difference amplifier's static offset at the followers' levels, and the transistor run's offset after calibration differs from it by up to 7.3 mV at the output (ss). That difference was not traced to its source and is not in the model.
The wake is fitted from blocks that are woken apart, and it falls short of the whole channel's. The wake bench at tt in the same whole run gives the output settled 10.65 us after WAKE, which is 8.15 us after the enable, against the model's 7.56 us, and the difference was not traced.
The drift is a constant rate per second of sleep, taken at one temperature and electrode level with the surface at the calibration pH, and the model has no temperature of its own. The drift bench's rows with the surface held at pH 4 and 10 are not fitted into the model.
