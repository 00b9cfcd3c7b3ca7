phr_mux8
========

phr_mux8 connects one of eight follower pairs to the difference amplifier of phr_channel8. It holds two 8:1 analog muxes, one from the sensing outputs SHS0 to SHS7 to S and one from the reference outputs OUTR0 to OUTR7 to R, and the decoder that selects channel SEL[2:0] while EN is high. The schematic is xschem/phr_mux8.sch, and layout/phr_mux8.tcl draws it in Magic.

Switches
--------

Each side of a channel is one transmission gate: a native nfet_03v3_nvt of 20/0.7 um in four fingers in parallel with a pfet_01v8 of 24/0.35 um in four fingers. The nfet's gate is ON_k and the pfet's is ONB_k. The S and R switches of a channel are the same devices, drawn alike, so that their on-resistance and its change with level are common to both sides and cancel in S - R.

The follower window, 0.75 V to VDD - 0.15 V, reaches the middle of the supply, where a gate of nfet_01v8 and pfet_01v8 barely conducts at ss, 0 C and 1.62 V because the two thresholds with body effect add up to more than the supply. Even a gate of nfet_01v8_lvt and pfet_01v8 up to 40 and 80 um wide left 6 to 21 kohm near 1.1 V there. The usual fix, lvt pass devices, fails on leakage. An unselected pair parks its outputs at VDD, so every off switch has VDD on its channel side, and a pfet_01v8_lvt with its gate and source at VDD leaks 270 nA per um at ff and 70 C. No gate level above VDD is available to turn it off harder, and a T-switch only moves that current from S into the supply (doc/notes/mux8-lvt-leakage.rst).

The switch therefore uses the threshold of each device where it helps:

- The native nfet has a threshold near zero at zero body bias, so with its gate at VDD it passes the low and middle part of the window at ss. Off, its gate is at VSS and both its terminals are at 0.75 V or more, so V_GS is -0.75 V or less and its channel leaks 0.02 pA per um or less at ff and 70 C. It is a 3.3 V device, so a gate at 1.98 V is well inside its rating. Its off current falls steeply with length up to 0.6 um, and L = 0.7 um leaves a margin.
- The pfet_01v8 carries the top of the window, where V_SG is largest. At L = 0.35 um its channel leaks about 5 fA per um at V_SG = 0 and ff, 70 C, so it can face a parked VDD. At L = 0.25 and 0.15 um it leaks 0.1 pA and 4 nA per um.

An off switch then injects only the current of its drain junctions on S or R: the native nfet's n+ to the substrate draws current out of S, and the pfet's p+ in its well at VDD drives current in, so the two partly cancel. Each switch puts its common node on its two inner stripes, against three stripes on the channel side.

The native device keeps the off state only while both of its terminals stay near the window. An input pulled well below 0.75 V on an unselected channel is outside the leakage row.

Decoder
-------

Three inverters (nfet_01v8 and pfet_01v8 of 1/0.25 um) give SELB0 to SELB2. Channel k takes a NAND4 of EN and its three select terms (SELi where bit i of k is 1, SELBi otherwise), four pfets of 1/0.25 um in parallel and four nfets of 1/0.25 um in series, whose output is ONB_k, and an inverter (pfet 2/0.25 um, nfet 1/0.25 um) whose output is ON_k. With EN low every ONB_k is high and every switch is off. The logic is drawn at L = 0.25 um, because at L = 0.15 um a pfet_01v8 leaks about 4 nA per um at ff and 70 C in sleep. SEL and EN arrive from the sequencer as 1.8 V logic.

Load on S and R
---------------

S carries 330 to 348 fF in the extracted mux (below), from the eight switches' junctions and overlaps and the 2 um wide bus along the row. S is driven by the selected follower (about 255 ohm) through R_on, so the load settles in under a nanosecond after SEL changes. S and R are the outer ends of the difference amplifier's 200 kohm input units, not the op-amp's inputs, so this load lies on nodes that the followers hold and not inside the gain-4 loop.

Ports
-----

============  =========  ==========================================================
Port          Direction  Description
============  =========  ==========================================================
VDD, VSS      supply     1.62 to 1.98 V
EN            in         1.8 V logic, every switch off while low
SEL0 to SEL2  in         1.8 V logic, channel k selected by SEL = k, SEL0 least significant
SHS0 to SHS7  in         sensing follower output of pair k
OUTR0 to 7    in         reference follower output of pair k
S             out        to the difference amplifier's S input
R             out        to the difference amplifier's R input
============  =========  ==========================================================

The subcircuit's port order is VDD VSS EN SEL0 SEL1 SEL2, then SHSk and OUTRk for k from 0 to 7, then S and R.

Testbench
---------

benches/mux8.sp drives EN and SEL through 1 kohm and holds two copies of the mux on the same inputs. The selected pair's two inputs sweep the follower window in a DC sweep of 51 points, and the other inputs are parked at VDD. In the first copy S and R each go through a 435 um res_high_po_0p69 unit to mid-supply, as the difference amplifier loads them, and carry a 10 uA test current to VSS, so the switch current never crosses zero. R_on is the drop from the input to S over the switch current. In the second copy S and R are held by a source at the selected level, so the selected switch carries no current, and the current of that source is every current into S other than the signal, mostly the seven off switches. Channels 0, 3 and 7 are run, the two ends of the row being farthest from where S and R are labelled. An AC probe of 1 V at 1 MHz on the held S and R gives their capacitance at mid-window with channel 0 selected, and an operating point with EN low gives the supply current of the second copy. A sweep that is missing, short or has a switch that passes nothing turns the R_on, mismatch and leakage figures into failures.

benches/mux8_select.sp checks the decode on one copy of the mux, with EN and SEL through 1 kohm and S and R loaded by the difference amplifier's units to mid-supply. Each of the sixteen inputs is held at its own level behind 255 ohm, SHSk at level 2k and OUTRk at level 2k + 1, the levels spaced (VDD - 0.93 V) / 15 apart from 0.75 V (46 mV at ss). For every code of SEL, first with EN high and then with EN low, a DC sweep lifts every input by 0 and by 30 mV, which keeps the top level inside the window. With EN high, S and R must lie within 10 mV of channel SEL's two levels at both points. With EN low they must move by less than 10 mV, so that they follow no input. This is judged by movement and not by level because S and R then rest at mid-supply, which lies inside the window and can meet an input's level. A code also counts as wrong unless its sweep has both points and the SEL and EN drive levels read back from the same sweep give that code, so a failed or missing analysis is never read as right. The figure is the number of wrong codes out of 16.

The leakage row is held at 10 pA at ff, the bound of the plan. Through the follower's 255 ohm and R_on of at most 1 kohm, 10 pA moves S by about 13 nV, far below the 0.42 mV at VOUT of the crosstalk row, and the same current enters R.

Results
-------

Every figure below is from ``signoff run signoff/phr_mux8.toml --out build/muxfault/run -j 2`` at revision cbcd39a with the select bench, its row and its fault uncommitted, on the netlist that Magic extracts with wire resistance and capacitance (``parasitics = "rc"``), at tt (37 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V). The verdict is SIGNOFF PASS, with DRC clean in KLayout and Magic and LVS matched.

======================================  ===========  ==========  ==========  ==========
Row                                     Limit        tt          ss          ff
======================================  ===========  ==========  ==========  ==========
ron, worse side and channel             1000 ohm     463.0 ohm   787.5 ohm   364.5 ohm
leakage into S or R                     10 pA        0.009 pA    0.0004 pA   0.674 pA
select, wrong codes of 16               0            0           0           0
ron_mismatch, S against R (stretch)     none         0.376 ohm   0.376 ohm   0.376 ohm
load, capacitance on S (stretch)        none         340.1 fF    347.8 fF    330.4 fF
capacitance on R (printed)              none         315.3 fF    322.0 fF    305.9 fF
supply current, EN low (printed)        none         0.7 pA      0.015 pA    18.2 pA
area (stretch)                          none         20,986 um2
======================================  ===========  ==========  ==========  ==========

The two end channels read 17 to 18 ohm above channel 3, the resistance of the S and R buses from the row's ends to their labels. The mismatch is the same at every corner because it comes from the wiring: R lies on the outer track of the channel. S carries about 25 fF more than R, from its neighbour tracks.

With EN high, S and R lie within 2.8 mV of the selected channel's levels at worst (ff, channel 7), the drop of the unit's current through the switch and the 255 ohm source, against the band of 10 mV. With EN low they rest at VDD/2 and move by less than 0.1 nV when every input moves 30 mV.

The configuration's fault, tests/faults/mux8_select_swap.patch, swaps bits 0 and 1 of the decode table alike in the schematic and in the layout script, so that channels 1 and 2, and 5 and 6, answer each other's code. A copy of the project with the patch applied and rebuilt by ``make all`` still matches in LVS (``signoff run signoff/phr_mux8.toml --only lvs``). The ron and leakage rows run channels 0, 3 and 7, whose bits 0 and 1 are equal, so the select row is the one aimed at this fault. In the run above it reads 4 at every corner with the fault planted (channels 1, 2, 5 and 6 with EN high, S and R each 90 to 142 mV from their levels), so the fault is caught.

Layout
------

.. figure:: phr_mux8.png

   The mux as built (met1 blue, met2 pink, met3 green). The image is drawn by ``make doc/phr_mux8.png`` from the built GDS.

The mux is 777.5 um long and 27.0 um high. Every device stands in one row with its own guard ring, and below the row lies one channel of met2 tracks. The three select inverters come first, then eight slices at a pitch of 92.86 um, each holding, from the left, the NAND4's pfets, its series nfets from ONB_k down to VSS, the inverter, the S switch (native nfet, then pfet) and the R switch drawn the same way. Each terminal leaves its device on a met2 jog to a slot beside it, and a met3 stub runs from the slot down to its net's track.

A slice's own nets (ONB, ON, the stack's inner nodes, SHS and OUTR) take tracks next to the row that the same nets of every slice share, each piece reaching only across its own slice. The script stops if the stubs of two nets on one track lie within 1 um of each other. Below them run VDD, EN, the select lines and their complements, VSS, and then S and R, 2 um wide over the whole row, so that each bus has about 50 ohm end to end. S and R lie farthest from the row, so no other net's stub reaches them. Every port is labelled on its met2 track at the track's left end, except S and R, which are labelled halfway along the row, where the difference amplifier takes them, so that no channel is more than half a row from the port.
