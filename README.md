# phr_channel

phr_channel is a differential floating-gate pH readout channel in SKY130 for a duty-cycled implantable pH monitor. The sensing floating gate (FGS) is the met5 plate under the passivation of the pH-sensitive surface, and a reference floating gate (FGR) is coupled to the same reference electrode through a cap_mim_m3_1 capacitor of the passivation's value. On a calibration wake in a pH 7 buffer both gates are reset to VRST and then left floating, so every later wake reads the change of surface potential since calibration. Each gate drives a pfet_01v8 source follower held at constant drain current and drain-source voltage with its well at its source, so the whole gate capacitance is bootstrapped. The sensing follower also drives the met4 shield under the plate (SHS), and FGR carries an equal bootstrapped dummy. A two-stage Miller op-amp in a res_high_po difference amplifier of gain 4 subtracts the two followers, so the reference-electrode and bulk potential cancel. Everything analog except the VRST keeper is off between samples.

```
REFE ─┬─ electrolyte ─ surface ─ passivation 201f ─ FGS ─┬─ follower S ─┬─ SHS (shield, 464f to FGS)
      │                                                  │              └─ R array ─ op-amp ─ VOUT
      └─ cap_mim_m3_1 200f ──────────────────────── FGR ─┼─ follower R ─┬─ dummy 465f to FGR   (gain 4)
                               VRST (kept in sleep) ── reset gates (FG_RST)
IREF ─ phr_bias (cascoded mirror, VRST replica, EN) ─ bias currents
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| phr_follower | xschem/phr_follower.sch | pfet_01v8 follower M1 (100/0.25 um), cascode holding its V_SD, nfet shunt loop, output parked at VDD in sleep |
| phr_resetgate | xschem/phr_resetgate.sch | transmission gate of L = 2 um devices with its own inverter, VRST to the gate |
| phr_refcap | xschem/phr_refcap.sch | cap_mim_m3_1 from REFE to FGR, 464 fF dummy from FGR to the reference follower output |
| phr_rarray | xschem/phr_rarray.sch | res_high_po_0p69 units of L = 435 um, gain 4, Thevenin legs to VDD and VSS, power-down switches |
| phr_bias | xschem/phr_bias.sch | cascoded mirror from IREF, VRST replica and its sleep keeper, EN power-down |
| phr_opamp | xschem/phr_opamp.sch | two-stage Miller op-amp, nfet input pair under a pfet_01v8_lvt mirror |
| phr_core | spice/phr_core.spice | followers, reset gates, reference capacitor and array (the block to be drawn) |
| phr_channel | spice/phr_channel.spice | core, bias and op-amp |
| phr_isfet | model/phr_isfet.va | bench model of the sensor (site binding, Gouy-Chapman-Stern), see doc/isfet_model.rst |

No block is self-biased. The mirror is driven from IREF, VRST is set awake by a switched divider and a replica of M1, and in sleep it is held by a passive diode stack, so no start-up circuit is needed. The two loops (the op-amp in its gain-4 network and each follower's shunt loop) are shown stable by the stability bench, which breaks them in place.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 1 uA bench reference current into the bias, enabled with EN |
| EN | in | analog enable, 1.8 V logic |
| FG_RST | in | floating-gate reset, active high, only while EN is high and only after the followers have settled |
| FGS | inout | sensing floating gate |
| SHS | out | shield drive for the sensing plate and the FGS route |
| REFE | in | reference electrode, 0.6 to 1.2 V, held within 50 mV of its calibration value |
| VOUT | out | VDD/2 + 4 (V_S - V_R), drives the 2 pF ADC sampling capacitor |

VOUT is referred to VDD/2, and the calibration stores the surface potential, not the supply. The system must therefore measure VDD on every wake and read VOUT - VDD/2, or use an ADC whose reference is VDD. A fall of the supply from 1.98 to 1.62 V between calibration and wake moves VOUT by the equivalent of 47 mV at the surface, and VOUT - VDD/2 by 0.05 mV (supply_step bench of the whole run, tt).

The wake sequencer phr_seq (CLK, RST_N, WAKE and CAL in, EN, FG_RST, READY and CAL_OK out) is not built yet, and the benches drive EN and FG_RST as it will, through 1 kohm with 2 ns edges. The system must keep CLK running until EN is low, because a calibration that has started its reset runs to the end of it before EN falls.

## Results

Every figure below is from the whole run `signoff run signoff/phr_channel.toml` (build/signoff/phr_channel/spec/table.md) on the schematics, with junction areas and estimated wire loads, at tt (37 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V). The verdict of that run is SIGNOFF OPEN, and every open item is in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, whole-channel gain at tt | 3.496 to 4.104 V/V | 3.884 V/V | tt | met |
| function, whole-channel gain | 3.496 to 4.104 V/V | 3.884 V/V | tt (least 3.879) | met |
| gain, surface to output | 3.496 to 4.104 V/V | 3.884 V/V | tt (least 3.879) | met |
| rejection_tt, tt over supply and temperature, 20 samples | at least 40 dB | 59.0 dB | tt, 70 C, 1.98 V, sample 19 | met |
| rejection, ss and ff, 20 samples | at least 30 dB | 48.4 dB | ff, sample 19 | met |
| nonlinearity, 228 mV surface span | at most 0.5 % of span | 0.078 % | ss | met |
| wake, later of READY and 0.5 % settling | at most 50 us | 42 us (READY) | every corner | met |
| supply_active | at most 60 uA | 25.1 uA | tt | met |
| supply_sleep, clock stopped | at most 0.5 uA | 0.0058 uA | ff | met |
| opamp_pm, gain-4 loop, four common-mode and output cases | at least 45 deg | 68.5 deg | ff | met |
| follower_pm, worse follower, four cases | at least 45 deg | 53.1 deg | ff | met |
| offset, untrimmed, at the surface, 3 sigma of 20 samples (stretch) | none | -8.9 to 9.3 mV | tt | measured |
| drift, 1 s hold at 70 C (stretch) | at most 1 mV | 0.010 mV (least -0.083 mV) | ss, 70 C | met |
| noise, 0.1 Hz to 1 kHz, .noise estimate (stretch) | at most 50 uV rms | 173 uV rms (75 uV at tt) | ss | missed |
| supply_step, VOUT - VDD/2 after 1.98 to 1.62 V (own row) | -2 to 2 mV | 0.21 mV | ff | met |
| model_gain | at most 2 % | none | | pending, channel model not built |
| seq_bench, seq_reset, flow_drc, flow_setup, flow_hold | | none | | pending, sequencer not built |

The noise misses its stretch limit. Flicker noise of the bias branch that feeds each follower and of the follower's own mirror dominates (the device contributions of the noise bench at 1 Hz, tt, run in ngspice with the kit's combined library), and the row gates nothing. The whole CI run (.ci/run, from a clean clone with an empty HOME) took 37 s on 8 cores.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain; it is installed on the machine. `signoff run signoff/phr_channel.toml` builds nothing, runs every bench of the configuration at the corners of the locked limits and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its best figure and every part not built yet.

## Use

The tools are ngspice 45, xschem 3.4.7, OpenVAF, tclsh 8.6 with tcltest and tcllib, and the sky130A kit under $PDK_ROOT (default /opt/pdk). `.ci/run` installs the distribution's packages, builds everything, passes the tests and runs the whole sign-off.

Run the whole channel at typical (netlists from the schematics, the compiled sensor model, then the channel bench):

    make channel

Pass the tests of the measurement scripts:

    make test

`make isfet` runs the sensor model's own bench. Design notes are in doc/notes/, and the design review in doc/design_review.rst.
