phr_diffamp layout
==================

The drawn difference amplifier holds the resistor array of gain 4 with its power-down switches and the two-stage Miller op-amp, as spice/phr_diffamp.spice and the leaf schematics xschem/phr_rarray.sch and xschem/phr_opamp.sch give them. The op-amp output AOUT and the far end of the feedback leg FB are separate pins, joined as VOUT one level up, so that the loop can be broken outside the extracted block. It is drawn by layout/phr_diffamp.tcl in Magic from the kit's device generators, and ``make build/layout/phr_diffamp.gds`` writes the GDS. The LVS schematic is build/netlist/phr_diffamp.spice from ``make netlists``.

.. figure:: phr_diffamp.png

   The block as built (met1 blue, met2 pink, met3 green, resistor poly red), rendered by layout/render.py from build/layout/phr_diffamp.gds.

Floorplan
---------

The block is 358.8 um wide and 94.1 um high (33,728 um2, ``signoff run signoff/phr_diffamp.toml -j 2``). The array and its switches form the bottom row, and the op-amp stands above the left half of the array.

============  ====================================================================
Row           Contents, from left to right
============  ====================================================================
VDD rail      one met2 track over the pfet row
pfet row      MPI, MSM, the mirror M3 and M4, MSS, M6
op-amp        eight met2 tracks: TAIL, IBA, AOUT, STAGE1, MIRROR, ENB, EN, ZERO
nfet row      the input pair M1 and M2, then MB, MT and M7 in one diffusion, MSB,
              MNI, with RZ and CC standing beside the rows
array         28 met2 tracks with VSS on top, below them 24 units of
              res_high_po_0p69 and the switches ma1, ma3, ma4, ma2
============  ====================================================================

The pfet row is wired downward and the nfet row upward into the op-amp channel, and the nfet sources, the input gates and the guard rings go down to the array channel, whose top track is VSS. VDD and EN reach the array channel by met3 links beyond the left end of the rows. CC and RZ stand right of the rows, with their lower edge 1.6 um above the array channel so that no met3 of the channel comes within the capacitor's clearance.

Matching
--------

The array is drawn as the earlier single core drew it. Every unit is 435 um of res_high_po_0p69 drawn as twelve 36.25 um stripes in series, with both ends at the top, in this order:

==========  =====================================================
Position    Unit
==========  =====================================================
1, 24       dummy, every stripe tied to the VSS guard ring
2 to 12     U L F U L U L F U L S
13 to 23    R L U F L U L U F L U
==========  =====================================================

S and R are the input units, U and L the legs of eight units to VDD and VSS, and F the four feedback units, whose far end is FB. Each of the classes U, L and F has its centroid on the array's axis, and the two input units sit on either side of it.

The input pair is one diffusion of eight fingers of 2.5 um (L = 4 um) with a shared TAIL source. Each finger pair around one drain is a half of a device, and the halves stand in the order M1 M2 M2 M1, so both devices have their centroid at the diffusion's centre. The gates are joined by three met1 bars below the row, one for each outer half and one for the two inner halves.

The mirror is one diffusion of 24 fingers of 4 um (L = 4 um) with every gate on MIRROR and every source on VDD. Its twelve drains, each shared by two fingers, go to M3 (MIRROR) and M4 (STAGE1) in the order A B B A three times, so the two devices interleave finger pair by finger pair and share one centroid. The pair is shifted by half a finger pitch against the mirror, so that no met3 stub of one row lies over a stub of the other.

MB (one finger), MT (four) and M7 (six) share one diffusion of 2 um fingers (L = 4 um) under M6, with one gate bar on IBA. M6 is 21 fingers of 4 um (L = 2 um). RZ is two 20 um stripes of res_high_po_0p35 joined at the top, and CC is one cap_mim_m3_1 of 27 x 27 um.

Wiring
------

Every stripe, gate bar and ring tap is taken by a via stack and a met3 stub straight to its net's met2 track, and each track runs only as far as its stubs. The one-finger devices take their gate by a met2 jog past the ring, so that its stub clears the drain's. The script refuses to draw when two stubs of different nets come closer than the met3 spacing. Both plates of CC leave on the left, away from the generator's via strip to the bottom plate: the bottom plate's met3 to the ZERO track, and the top plate's met4 over it to a via3 and the STAGE1 track. RZ runs from ZERO to AOUT.

In the extracted netlist of ``signoff run signoff/phr_diffamp.toml -j 2`` the wiring carries 934 fF. N has 39.3 fF, of which 13.7 fF go to VSS, 10.2 fF to VDD and 9.4 fF to P on the adjacent track, and P has 44.9 fF. STAGE1 has 14.6 fF to AOUT beside CC.

Ports
-----

Every port is labelled on its met2 track at the track's left end. P, N and STAGE1 carry plain labels, so that a bench can probe them in an extraction that does not match its schematic.

==========  ================  ==========================================
Port        Track             Net
==========  ================  ==========================================
VDD         VDD rail          supply
VSS         array, top        supply, every guard ring and the substrate
EN          op-amp            analog enable
IBA         op-amp            1 uA bias current into MB
S, R        array             input units from the followers
AOUT        op-amp            op-amp output
FB          array             far end of the feedback leg
P, N        array             op-amp inputs (labels only)
STAGE1      op-amp            first-stage output (label only)
==========  ================  ==========================================

Verification
------------

signoff/phr_diffamp.toml judges the drawn block at tt (37 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V). ``signoff run signoff/phr_diffamp.toml -j 2`` at revision 5d77433, with this block's files not yet committed, ended SIGNOFF PASS. It gave zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the rows below on the extracted block. Mismatch was not simulated.

Both benches feed S and R from one level at the bottom (0.9 V) or the top (VDD - 0.22 V) of the followers' window, with 1 uA into IBA, EN through 1 kohm and 2 pF on VOUT. The followers' source impedance comes from a DC and an AC run of the follower schematic with its sink, its bias and the array as load (ngspice with the kit's combined library): 210 to 255 ohm at DC and 4.0 to 4.7 kohm at 1 MHz. benches/diffamp.sp joins AOUT to FB, drives S and R 50 mV apart either way behind 255 ohm and takes the gain from the pins. benches/diffamp_loop.sp breaks the loop between AOUT and FB with a 0 V source and a 0 A current source, which keep the operating point, and writes a voltage and a current injection at each end of the window, with the inputs behind 4.7 kohm. Its post script, scripts/diffamp_loop.tcl, combines the two injections by Middlebrook's method and finds the crossing and its phase with the procedures that the stability bench uses. A loop whose phase climbs to its crossing is given the negative margin that it has, never one above 180 deg.

=============================================  ==============  =======  =======  =======
Row                                            Limit           tt       ss       ff
=============================================  ==============  =======  =======  =======
closed_loop_gain, worse end of the window      3.96 to 4.04    3.9954   3.9960   3.9928
phase_margin, worse end of the window          at least 45     63.8     66.4     60.9
area (stretch), um2                            none            33,728
=============================================  ==============  =======  =======  =======

The loop bench prints each end of the window:

==================================  ==========  ==========  ==========
Figure                              tt          ss          ff
==================================  ==========  ==========  ==========
phase margin at 0.9 V, deg          65.4        67.6        63.1
phase margin at VDD - 0.22 V, deg   63.8        66.4        60.9
crossing at VDD - 0.22 V, kHz       685         658         721
loop gain at 10 Hz, 0.9 V, dB       60.0        60.8        57.0
==================================  ==========  ==========  ==========

The same loop bench on the schematics (``signoff sim signoff/phr_diffamp.toml diffamp_loop --schematic -j 2``) gives 69.1, 71.9 and 65.9 deg at tt, ss and ff, so the drawn wiring costs about 5 deg.

The planted layout fault (tests/faults/diffamp_cc_plate.patch) lands the top plate of CC on the MIRROR track instead of STAGE1. LVS fails on it, and the phase_margin row, which the fault names, fails at every corner with -74.6 to -80.5 deg (-80.5 deg at ss, faults check of the same run). A bottom plate tied to AOUT, which removes the zero, leaves 48.7 deg at ff and is not caught by the row (see the note on the planted fault of the compensation network).
