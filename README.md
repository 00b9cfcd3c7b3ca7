# phr_channel

phr_channel is a differential floating-gate pH readout channel in SKY130 for a duty-cycled implantable pH monitor. The sensing floating gate (FGS) is the met5 plate under the passivation of the pH-sensitive surface, and a reference floating gate (FGR) is coupled to the same reference electrode through a cap_mim_m3_1 capacitor of the passivation's value. On a calibration wake in a pH 7 buffer both gates are reset to VRST and then left floating, so every later wake reads the change of surface potential since calibration. Each gate drives a pfet_01v8 source follower held at constant drain current and drain-source voltage with its well at its source, so the gate capacitance of M1 is bootstrapped. The sensing plate's met1 shield is driven at the gate's own level (SHD, the follower output less the V_SG of a replica of M1), and FGR carries an equal dummy and load driven the same way, so both gates see the same structure and a change of V_SG after calibration reaches the held level only through M1's own 44 fF. A two-stage Miller op-amp in a res_high_po difference amplifier of gain 4 subtracts the two followers, so the reference-electrode and bulk potential cancel. Everything analog except the VRST keeper is off between samples. The eight-channel version, phr_channel8, reads eight such pairs through one analog mux and one difference amplifier (section Eight channels).

```
        phr_isfet (bench)                      phr_pair (drawn)                       phr_diffamp (drawn)
REFE ─┬─ electrolyte ─ surface ─ passivation 201f ─ FGS ─┬─ follower S ─┬─ SHS ─────── R array ─ op-amp ─ AOUT ─┬─ VOUT (gain 4)
      │                       met1 shield 74.5f to FGS ──┼──────────────┴─ SHD          (FB) ─────────────────┘
      └─ cap_mim_m3_1 200f ─────────────────────── FGR ─┼─ follower R ─┬─ OUTR ────── R array
                              dummy 74.4f to FGR ───────┼──────────────┴─ DR
                                reset gates (RST) ─ VRST      bias legs (ENP) ─ NBIAS, NCAS
IREF ─ phr_bias (drawn: cascoded mirror, VRST from VSS, keeper, EN) ─ NBIAS, NCAS, VRST, IBA
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| phr_follower | xschem/phr_follower.sch | pfet_01v8 follower M1 (29/0.18 um, 44 fF gate), cascode holding its V_SD, nfet shunt loop, gate-level shield drive (replica of M1 at its density), output and shield drive parked at VDD in sleep |
| phr_resetgate | xschem/phr_resetgate.sch | transmission gate of L = 2 and 8 um devices from VRST to the gate, its pfet's gate held off 0.26 to 0.42 V above the keeper's VRST by an lvt diode from VHOLD, the middle of the reset gate's own copy of the bias keeper |
| phr_refcap | xschem/phr_refcap.sch | cap_mim_m3_1 from REFE to FGR, a 74.4 fF dummy from FGR to DR and a 253 fF load on DR, equal to the sensing plate's shield |
| phr_sink | xschem/phr_sink.sch | a follower's bias leg: cascoded nfet sink on NBIAS and NCAS, switched in its drain path by ENP |
| phr_rarray | xschem/phr_rarray.sch | res_high_po_0p69 units of L = 435 um, gain 4, Thevenin legs to VDD and VSS, power-down switches |
| phr_opamp | xschem/phr_opamp.sch | two-stage Miller op-amp, nfet_01v8_lvt input pair under a pfet_01v8_lvt mirror |
| phr_bias | xschem/phr_bias.sch, layout/phr_bias.tcl | wide-swing cascoded mirror from IREF handing out NBIAS and NCAS, VRST as two nfet diodes less a replica of M1 (referred to VSS), sleep keeper, EN power-down (doc/bias.rst) |
| phr_pair | spice/phr_pair.spice, layout/phr_pair.tcl | both followers, both reset gates, the reference capacitor and the two bias legs (doc/pair_layout.rst) |
| phr_diffamp | spice/phr_diffamp.spice, layout/phr_diffamp.tcl | the array and the op-amp, with AOUT and FB as separate pins (doc/diffamp_layout.rst) |
| phr_mux8 | xschem/phr_mux8.sch, layout/phr_mux8.tcl | two 8:1 muxes of native nfet and pfet transmission gates from the pairs' outputs to the diffamp, with the decoder of SEL (doc/mux8.rst) |
| phr_channel8 | spice/phr_channel8.spice | eight phr_pair, phr_mux8, one phr_diffamp and one phr_bias, with estimated loads of the routes (doc/channel8.rst) |
| phr_channel | spice/phr_channel.spice | phr_pair, phr_diffamp and phr_bias, ENP tied to EN, AOUT and FB joined as VOUT, estimated loads of the routes between them |
| phr_isfet | model/phr_isfet.va | bench model of the sensor with its plate and met1 shield (site binding, Gouy-Chapman-Stern), see doc/isfet_model.rst |
| phr_channel_model | model/phr_channel_model.va | channel model of gain, offset, wake settling and floating-gate drift, fitted from block runs, see doc/channel_model.rst |

No block is self-biased. The mirror is driven from IREF, whose one branch also sets NCAS through a resistor, VRST is set awake by a diode stack and a replica of M1, and in sleep it is held by a passive diode stack, so no start-up circuit is needed. The two loops (the op-amp in its gain-4 network and each follower's shunt loop) are shown stable by the stability bench. It breaks the op-amp loop between AOUT and FB of the extracted difference amplifier, and each follower loop inside the follower's schematic, because the shunt loop closes inside the leaf.

The cut into the three drawn leaves left phr_follower, phr_resetgate, phr_refcap, phr_rarray and phr_opamp as they were (their schematics are the same files as before the cut, so their netlists hold the same devices and nets). The follower legs moved from phr_bias into phr_pair as phr_sink, and phr_bias now hands out NBIAS and NCAS. With the legs in the pair, the whole run's wake bench settles 8.0 to 8.3 us after EN, the follower loops keep 74.9 deg or more of phase margin and the op-amp loop 63.1 deg or more.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 1 uA bench reference current into the bias, enabled with EN |
| EN | in | analog enable, 1.8 V logic |
| FG_RST | in | floating-gate reset, active high, only while EN is high and only after the followers have settled |
| FGS | inout | sensing floating gate |
| SHS | out | sensing follower output |
| SHD | out | shield drive for the sensing plate and the FGS route, at the level of the sensing gate |
| REFE | in | reference electrode, 0.6 to 1.2 V, held within 50 mV of its calibration value |
| VOUT | out | VDD/2 + 4 (V_S - V_R), drives the 2 pF ADC sampling capacitor |

## Operation

VOUT is referred to VDD/2, and the calibration stores the surface potential, not the supply. The system must therefore measure VDD on every wake and read VOUT - VDD/2, or use an ADC whose reference is VDD. The supply_step bench calibrates at 1.98 V and wakes at 1.62 V, where VOUT alone moves by the equivalent of 47 mV at the surface.

Calibration and read may lie at opposite ends of 0 to 70 C and of 1.62 to 1.98 V. The crossing bench calibrates at one end and reads at the other, both ways, with the surface at pH 4 and 10 and the electrode 50 mV above and below its calibration level, so the allowed temperature change between calibration and read is the whole range of 70 K.

The held gates lose common-mode charge in sleep through the residual of the reset gate's two drain junctions (about 0.1 fA per gate) and the sensor's own leakage. The reset pfet's gate is held above both of its terminals wherever the surface has moved after the calibration, and the 1 s drift at 70 C stays within 0.21 mV at the surface over pH 4 to 10, against 0.10 mV at the calibration pH (the drift and drift_surface rows of the CI run at 5bebf4a, doc/notes/reset-gate-hold-level.rst). T_cal, the interval between buffer calibrations that keeps the awake common-mode loss within 35 mV at ff and 70 C, and the interval that the loss allows at 37 C, are given in the results below, both measured with the surface at the calibration pH. Both are tens of seconds at the models' junctions, which suits a bench but not an implant. They rest on the n and p junctions cancelling, which the kit's models never corner: with the reset pfet drain's junction current at 0.8 or 1.2 of the model's, T_cal at ff and 70 C falls to 0.36 s (doc/junction_ratio.rst). A reset switch of another kind is the next step (doc/notes/hold-leakage-sources.rst).

The wake sequencer phr_seq (rtl/phr_seq.sv, with CLK, RST_N, WAKE and CAL in, EN, FG_RST, READY and CAL_OK out) is described in doc/sequencer.rst. It runs in Icarus through d_cosim in every bench that wakes the channel with a transient (benches/sequencer.spice). EN and FG_RST leave it through 1 kohm with 2 ns edges from the supply, and the bench reference current is switched by the same EN. The drift bench and the crossing and hold command benches hold the gates without a clock, and the noise and stability benches have no transient, so these drive EN and FG_RST from the bench. The system must keep CLK running until EN is low, because a calibration that has started its reset runs to the end of it before EN falls. The benches stop the clock in sleep only after EN has fallen.

## Layout

Every analog block of the channel is drawn, each by its own short script from the kit's device generators in Magic, with layout/draw.tcl holding the rectangles, vias and generator calls that the four scripts share. `make layout` writes build/layout/NAME.gds, and `make render` draws the images below from them.

![phr_pair](doc/phr_pair.png)

phr_pair (layout/phr_pair.tcl, doc/pair_layout.rst) keeps the core's common-centroid halves of both M1 (S R R S), draws the reference side as the flipped image of the sensing side about the pair's axis, runs each gate track between two tracks of its own follower output, and places each bias leg under the follower that it feeds.

![phr_diffamp](doc/phr_diffamp.png)

phr_diffamp (layout/phr_diffamp.tcl, doc/diffamp_layout.rst) interleaves the sensing and reference units of the array with a dummy at each end, and draws the op-amp's input pair common-centroid in one diffusion and its mirror interdigitated.

![phr_bias](doc/phr_bias.png)

phr_bias (layout/phr_bias.tcl, doc/bias.rst) stands the reference and the sinks that copy it side by side with matching fingers, the pfet mirror's legs likewise, and draws the VRST replica as the follower's M1.

![phr_mux8](doc/phr_mux8.png)

phr_mux8 (layout/phr_mux8.tcl, doc/mux8.rst) is one row of eight slices, each holding a channel's decode gate and its S and R switches drawn alike, with the S and R buses along the row and tapped at its middle.

Each drawn leaf has its own configuration of kind analog (signoff/phr_pair.toml, signoff/phr_diffamp.toml, signoff/phr_bias.toml, signoff/phr_mux8.toml): DRC in KLayout and in Magic, LVS against its schematic, and its own rows on the block alone. signoff/phr_channel.toml lists the three leaves of the single channel with their layouts, and signoff/phr_channel8.toml the four of the eight channels, so every bench simulates their extracted netlists.

## Results

Every figure below is from the whole CI run at revision 5bebf4a (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run` on every configuration, 22 minutes on 8 cores) at tt (37 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V). The pair, the difference amplifier and the bias are their extracted layouts in every bench of the channel, so signoff labels the gain, rejection and nonlinearity rows, and every other transistor row of the channel, as extracted. Three rows are labelled schematic: the model's two rows, whose block runs use the leaf schematics, and the stability rows, because the follower loops are broken inside the follower's schematic (the op-amp loop is broken on the extracted difference amplifier). All six verdicts are SIGNOFF PASS. signoff/pending lists the differential change per wake, which does not converge to a tenth when the solver's tolerance is halved, the two faults of the last design review (DR-37 and DR-38) that are planned for the step after the eight channels, and the mux's crossings outside CI, which have not been run. The datasheet (doc/datasheet.rst) has the curves, doc/results.rst has every row with its least and greatest figure, and doc/error_budget.rst refers every error of a reading to the surface and to pH, all from the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, whole-channel gain at tt | 3.496 to 4.104 V/V | 3.737 V/V | tt | met, extracted |
| function, whole-channel gain | 3.496 to 4.104 V/V | 3.717 V/V | ff | met, extracted |
| gain, surface to output | 3.496 to 4.104 V/V | 3.718 V/V | ff | met, extracted |
| rejection_tt, tt over supply and temperature, 20 samples | at least 40 dB | 47.8 dB | tt, 0 C, 1.62 V, sample 9 | met, extracted |
| rejection, ss and ff, 20 samples | at least 30 dB | 41.4 dB | ss, sample 9 | met, extracted |
| nonlinearity, 228 mV surface span | at most 0.5 % of span | 0.035 % | ff | met, extracted |
| wake, from WAKE, later of READY and 0.5 % settling, sequencer co-simulated | at most 50 us | 19.5 us (READY) | every corner | met, extracted |
| supply_active | at most 60 uA | 30.2 uA | tt | met, extracted |
| supply_sleep, clock stopped | at most 0.5 uA | 0.0117 uA | ff | met, extracted |
| model_gain, channel model against transistors | at most 2 % | 0.018 % | ss | met, schematic block runs |
| opamp_pm, gain-4 loop | at least 45 deg | 63.1 deg | ff | met, op-amp extracted |
| follower_pm, worse follower | at least 45 deg | 74.9 deg | ff | met, follower schematic |
| offset, untrimmed, at the surface, 3 sigma of 20 samples (stretch) | none | -16.2 to 10.5 mV | tt | measured, extracted |
| drift, 1 s hold at 70 C, surface at the calibration pH (stretch) | at most 1 mV | 0.104 mV | ff | met, extracted |
| drift_surface, the same with the surface held at pH 4 and 10 (own row) | at most 1 mV | 0.139 mV | ff, pH 10 | met, extracted |
| drift_surface_low_supply, the same at 1.62 V (own row) | at most 1 mV | 0.213 mV | ff, 1.62 V, pH 10 | met, extracted |
| noise, 0.1 Hz to 1 kHz, .noise estimate (stretch) | at most 50 uV rms | 44.6 uV rms | ff | met, extracted |
| seq_bench, sequencer bench failures (32 cases) | 0 | 0 | one corner | met |
| seq_reset, outputs unknown after reset in Icarus | 0 | 0 | one corner | met |
| flow_drc, routing violations of the stock flow | 0 | 0 | | met |
| flow_setup, setup slack at the slow and fast libraries, 5 % derate | at least 0 ns | 797.5 ns | | met |
| flow_hold, hold slack at the slow and fast libraries, 5 % derate | at least 0 ns | 0.108 ns | | met |
| model_fit_gain, channel model's gain (own row) | 3.496 to 4.104 V/V | 3.718 V/V | ff | met |
| supply_step, VOUT - VDD/2 after 1.98 to 1.62 V (own row) | -2 to 2 mV | 0.75 mV | ff | met |
| opamp_pair_margin, input pair V_DS - V_DSAT (own row) | at least 0 V | 0.240 V | ss | met |
| gate_floor, least held gate voltage in every wake (own row) | at least 0.2 V | 0.361 V | ss | met |
| crossing_gain, calibration and read at opposite ends of 0 to 70 C and 1.62 to 1.98 V (own row) | 3.496 to 4.104 V/V | 3.703 V/V | ff | met |
| crossing_top_margin, crossing_bottom_margin (own rows) | at least 0 V | 17 mV top, 42 mV bottom | ss, ff | met |
| crossing_pair_margin, crossing_gate_floor (own rows) | at least 0 V | 0.165 V, 0.265 V | ss | met |
| crossing_control, split runs against one run (own row) | at most 1 mV | 0.56 mV | ff | met |
| crossing_shift, change of V_S - V_R across the crossing (stretch) | none | 0.6 to 5.5 mV | tt, ff | measured |
| hold_differential_loss, per 1 s sleep at the surface, surface at the calibration pH (stretch) | at most 1 mV | 0.26 mV | ff, 37 C, REFE 1.2 V | met |
| hold_differential_per_wake, per ordinary wake at the surface (stretch) | none | -0.0052 to 0.0002 mV | tt, REFE 0.6 V, 37 C | measured, the solver's error at this reltol (doc/notes/hold-per-wake-resolution.rst) |
| hold_t_cal, T_cal at ff and 70 C, surface at the calibration pH (stretch) | none | 28.3 s | ff, REFE 0.6 V | measured |
| hold_interval_37, interval at 37 C, surface at the calibration pH (stretch) | none | 50 to 89 s | tt, ss, ff | measured |
| hold_loss_gain and margins, wakes with the loss of T_cal (own rows) | as the crossing rows | 3.712 V/V, 96 mV at the bottom | ff | met |
| phr_pair follower_gain, gates to SHS - OUTR (pair's own row) | 0.99 to 1.0 V/V | 0.9948 V/V | ff | met, extracted |
| phr_diffamp closed_loop_gain, S - R to VOUT (own row) | 3.96 to 4.04 V/V | 3.993 V/V | ff | met, extracted |
| phr_diffamp phase_margin, loop broken between AOUT and FB (own row) | at least 45 deg | 60.9 deg | ff | met, extracted |
| phr_bias leg_current, a phr_sink leg into a follower's current diode (own row) | 0.9 to 1.1 uA | 0.971 uA | ff, 0 C | met, extracted |
| phr_bias VRST awake and in sleep (own rows) | 0.47 to 0.57 V awake, 0.5 to 1.1 V in sleep | 0.478 V, 0.984 V | ss, ff | met, extracted |
| Areas of phr_pair, phr_diffamp and phr_bias | none | 45,855, 33,728 and 11,337 um2 | | measured |

Five planted faults are caught in the same run: the followers' wells tied to VDD in the drawn pair (the channel's gain), a feedback unit left out of the array's schematic (the model's fitted gain), the sequencer's reset cut short when WAKE falls (seq_bench), M1's well tied to VDD in the pair's layout (LVS of phr_pair), and the compensation capacitor's top plate landed on the op-amp's mirror node in the diffamp's layout (its phase margin, -74.6 to -80.5 deg).

The extracted channel's gain is about 5 % below the schematics', because the gate routes in the pair carry 6.9 fF on FGS and 10.9 fF on FGR that the followers do not bootstrap (doc/pair_layout.rst). When the pair was first drawn, T_cal fell to about half the schematics', because the drawn reset pfet drain's perimeter falls 0.16 % short of the schematic's on the 5 nm grid, which doubles the junction residual at 70 C (doc/notes/layout-junction-balance.rst), and doc/junction_ratio.rst states T_cal against the ratio of the n and p junction currents, which the kit's models do not corner. The untrimmed offset at the surface is -16.2 to 10.5 mV (3 sigma at tt). The calibration removes it, so it enters no error term. The error budget's largest terms are the differential drift over T_cal (up to 7.4 mV at the surface, 0.20 pH, with the surface at the calibration pH, and 6.0 mV with it held at pH 4 or 10) and the offset that a crossing of temperature and supply leaves at the capacitor corners (5.9 mV, 0.16 pH). The crossings outside CI are recorded in doc/crossings.rst, the solver's convergence in doc/notes/solver-convergence.rst, and the model's long records in doc/model_records.rst.

## Eight channels

phr_channel8 (spice/phr_channel8.spice, doc/channel8.rst) reads eight sensing gates, each in its own phr_pair with its own reference gate, through phr_mux8 and one phr_diffamp, with one phr_bias for all. The wake sequencer, built with CHANNELS = 8, wakes pair k + 1 while channel k is read, so no more than two pairs are awake, and raises READY for each channel once VOUT has settled (doc/sequencer.rst). A calibration scan resets the pairs one by one inside the scan, and CAL_OK has one bit a channel. A SINGLE wake reads one channel. The mux passes the follower window through a native nfet_03v3_nvt and a pfet_01v8 in parallel, because lvt pass devices leak microamps from the parked pairs' outputs at ff and 70 C (doc/mux8.rst).

The scan bench (benches/scan.sp) runs a calibration scan and five ordinary scans on the extracted pair, diffamp, bias and mux with the sequencer co-simulated: two scans at pH 7 + d_k and 7 - d_k for the even channels and the other way round for the odd ones (d_k falling by 0.78 a channel from 3 pH, so a swapped select moves a gain out of its window), a control scan equal to the one before it, which holds four channels below pH 7 (down to pH 4) and four above, one with channel 3's surface down by 114 mV, and one with the electrode 50 mV up. Every reading is checked against the channel that the sequencer reports. The rows run with three mismatch samples at tt and once without mismatch at ss and ff, because signoff takes no fewer than two samples a row and CI holds no more (doc/notes/scan-run-time.rst).

Every figure below is from the same CI run at revision 5bebf4a, with the pair, diffamp, bias and mux extracted from their layouts and the sequencer co-simulated. The scan rows take three mismatch samples at tt and one run without mismatch at ss and ff. Both configurations end SIGNOFF PASS.

| Row of signoff/phr_channel8.toml | Limit | Worst | Where | Status |
|---|---|---|---|---|
| scan_gain_tt, scan_gain, each channel's gain at its own READY | 3.496 to 4.104 V/V | 3.709 V/V (3.709 to 3.735) | ff | met, extracted |
| scan_crosstalk_tt, scan_crosstalk, move of every other reading when channel 3 steps by 114 mV, at the surface | at most 0.114 mV | 0.0079 mV | tt, sample 2 | met, extracted |
| scan_control_tt, scan_control, move of every reading between two identical scans, four channels below pH 7 and four above, at VOUT | at most 0.05 mV | 0.041 mV | tt, sample 2 | met, extracted |
| scan_time_tt, scan_time, ordinary scan from WAKE to the eighth READY | at most 100 us | 90.7 us | ff | met, extracted |
| scan_current, average over an ordinary scan, reference included | at most 60 uA | 36.8 uA | tt, sample 3 | met, extracted |
| scan_rejection_tt, worst channel | at least 40 dB | 48.7 dB | tt, sample 1 | met, extracted |
| scan_rejection, worst channel | at least 30 dB | 41.6 dB | ss | met, extracted |
| linearity8, channel 5 through the mux, 228 mV span | at most 0.5 % of span | 0.033 % | ff | met, extracted |
| sleep8, eight pairs parked, clock stopped | at most 0.5 uA | 0.050 uA | ff | met, extracted |
| cal_scan_time (stretch), calibration scan from WAKE to the eighth READY | none | 322.7 us | tt, sample 1 | measured |
| scan_pair_wake (stretch), first step from EN | none | 11.7 to 12.6 us | tt, ss, ff | measured |
| scan_pair_settle (stretch), a later pair from its enable | none | 6.4 to 6.9 us, 12.1 us for pair 1, which wakes with EN | ss | measured |
| scan_mux_settle, scan_wake_disturbance (stretch) | none | 0.47 to 1.44 us, 0.16 to 0.85 us | tt | measured |
| seq8_bench, seq8_reset, sequencer bench failures (171 cases) and unknown outputs | 0 | 0 | one corner | met |
| flow8_drc, flow8_setup, flow8_hold, stock flow with CHANNELS = 8 | 0, at least 0 ns | 0, 795.8 ns, 0.101 ns | slow and fast libraries | met |
| phr_mux8 ron, worse side over 0.75 V to VDD - 0.15 V (own row) | at most 1000 ohm | 787 ohm | ss | met, extracted with wire resistance |
| phr_mux8 leakage, into S or R from the seven off switches (own row) | at most 10 pA | 0.67 pA | ff | met, extracted |
| phr_mux8 select, codes of SEL that select the wrong channel (own row) | 0 | 0 | every corner | met, extracted |
| Area of phr_mux8 | none | 20,986 um2 | | measured |

Two more planted faults are caught in that run: SEL moving on READY's falling edge in the sequencer (seq8_bench, 1492 misses in a run outside CI), and two select bits swapped in the mux's decoder alike in its schematic and layout, so that LVS still matches (phr_mux8's select row, 4 codes wrong). The scan bench gives each channel its own surface step so that a swapped select would move that channel's gain, but the fault is planted on the mux's own bench, because the scan runs are the longest in CI, and it was not run on the scan bench.

The pairs that wake with EN (the first two of a scan) settle in about 12 us, against 6.9 us for a pair that wakes with the bias already up, because the bias lines then charge the gates of all sixteen legs. The sequencer therefore holds the first READY 25 cycles from EN and every later one 15 cycles from its pair's enable (doc/notes/scan-settling.rst). The mux itself settles within 1.44 us of a select change (0.47 us at the fastest channel). The eight-channel top has no layout: its routes are estimated loads in spice/phr_channel8.spice, and the scan bench's clock is a windowed sine into the sequencer's input bridge, which halves the run (doc/notes/scan-run-time.rst).

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain; it is installed on the machine. `signoff run signoff/phr_channel.toml` builds nothing, runs every bench of the configuration at the corners of the locked limits on the extracted leaves and holds each figure to the specification. `signoff run signoff/phr_pair.toml`, `signoff/phr_diffamp.toml`, `signoff/phr_bias.toml` and `signoff/phr_mux8.toml` check each drawn leaf's DRC and LVS and its own rows on the block alone, and `signoff run signoff/phr_channel8.toml` judges the eight-channel version's own rows on the same extracted leaves. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its best figure and every part not built yet.

## Use

The tools are ngspice 45 with its d_cosim model, xschem 3.4.7, OpenVAF, Icarus Verilog 13, Yosys with read_slang, OpenROAD and its flow scripts under $FLOW_HOME (default /opt/orfs/flow), Magic, netgen, KLayout, tclsh 8.6 with tcltest and tcllib, and the sky130A kit under $PDK_ROOT (default /opt/pdk). `.ci/run` installs the distribution's packages, builds everything, passes the tests and runs the whole sign-off on every configuration in signoff/, all six at once, the eight-channel configuration at normal priority and the others below it, printing each log when all have ended (doc/notes/ci-time.rst says why).

Build the netlists, both Verilog-A models, the sequencer's co-simulation image and the three drawn leaves, then run the whole channel at typical:

    make all
    make channel

Pass the tests of the measurement scripts:

    make test

`make isfet` runs the sensor model's own bench, `make render` draws doc/phr_pair.png, doc/phr_diffamp.png and doc/phr_bias.png from the built layouts, `make records` runs the channel model's long records (linearity, drift over T_cal and a day of samples) outside CI and writes doc/model_records.rst, and `make crossings` runs the short benches at the crossings of process, supply, temperature and passives outside CI and writes doc/crossings.rst. `make convergence` runs every bench that holds a gate at tt at the configuration's reltol and at half of it and writes doc/notes/solver-convergence.rst, and `make junction` runs the hold bench at ff with the reset pfet drain's junction current scaled to 0.8 and 1.2 and writes doc/junction_ratio.rst. After a whole sign-off run, `make reports` writes doc/error_budget.rst and doc/results.rst from its tables, and `make plots` draws the datasheet's curves from its bench output (this needs rsvg-convert, which CI does not install). Design notes are in doc/notes/, and the design review in doc/design_review.rst.
