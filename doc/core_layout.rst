phr_core layout
===============

The drawn core holds the two followers, the two reset gates, the reference capacitor with its dummy and the reference output's load, and the resistor array of the difference amplifier, as spice/phr_core.spice and its four leaf schematics give them. It is drawn by layout/phr_core.tcl in Magic from the kit's device generators, and ``make layout`` writes build/layout/phr_core.gds. The LVS schematic, build/netlist/phr_core.spice, is the core's netlist above the four leaf netlists with their estimated wire loads removed, because extraction gives the drawn wiring's capacitance instead.

.. figure:: phr_core.png

   The core as built (met1 blue, met2 pink, met3 green, resistor poly red). The image is generated from the built GDS by ``make render``.

Floorplan
---------

The core is 376.8 um wide and 139.9 um high (52,722 um2). Its devices stand in three rows, and each row is wired through the channel of met2 tracks above or below it.

==========  ==========================================================================  ==============
Row         Contents, from left to right                                                Channel
==========  ==========================================================================  ==============
top         sensing follower's pfets, empty space as wide as the capacitors, sensing      below the row
            reset gate, the four halves of M1, reference reset gate, C2, C1 and C4,
            reference follower's pfets
bottom      sensing follower's nfets and C3, the same of the reference follower          above the row
array       24 units of res_high_po_0p69, then the array's enable switches               above the row
==========  ==========================================================================  ==============

The axis of the core runs between the two middle halves of M1. The bottom row and the resistor array are centred on it, and in the top row the capacitors of the reference side are balanced by an empty space of their width on the sensing side, so that every follower and reset device has its mirror image at the same distance from the axis.

Matching
--------

Each M1 is drawn as two halves of two fingers (W = 14.5 um, L = 0.18 um), placed S R R S from the left, so that the two devices share one centroid. Each half has its own n-well and guard ring, tied to its own follower output, because the two followers' wells are at different potentials. A device of the reference side is the mirror image of its sensing twin: it stands at the mirrored place and has its source and drain stripes exchanged.

Every resistor unit is 435 um of res_high_po_0p69 drawn as twelve 36.25 um stripes in series, with both ends at the top. The units stand in this order, symmetric about the axis except that the two input units sit on either side of it:

==========  =====================================================
Position    Unit
==========  =====================================================
1, 24       dummy, every stripe tied to the VSS guard ring
2 to 12     U L F U L U L F U L S
13 to 23    R L U F L U L U F L U
==========  =====================================================

S and R are the input units from SHS and OUTR, U and L the upper and lower legs of eight units each (to VDD and VSS), and F the four feedback units. Each of the classes U, L and F has its centroid on the axis.

The reset pfet's drain on the held gate is drawn 0.04 um longer than its source, which gives it the larger junction of the schematic, so that its leakage cancels the nfet drain's as on the schematic.

Gate routes
-----------

FGS and FGR each run on one met2 track next to the top row, from the M1 halves to their reset gate and, for FGR, to the top plates of C1 and C2. Each gate track lies between two tracks of its own follower output over a met1 plate tied to the same output, so that the route's capacitance is bootstrapped. The two gate tracks are the mirror images of each other about the axis, and their stubs cross only their own output track. On extraction, FGS carries about 7 fF that the follower does not bootstrap, half of it to the substrate and the rest to the reset gate's nets, VDD and the other output, and FGR about 9 fF, with another 10 fF to REFE at the edge of C1.

Wiring
------

Each terminal of a device is taken by a met2 jog to a slot beside the device, and from the slot a met3 stub runs to the net's track in the row's channel. A net has one track in each channel where it appears, and nets found in more than one channel are joined by met3 links beyond the ends of the rows, the sensing side's nets at the left end and all others at the right. Every MOS device has its own guard ring, which ties its body to its net. VSS is the only net that taps the substrate.

Ports
-----

Every port is labelled on its met2 track at the track's left end.

==========  ===============  ==========================================
Port        Channel          Net
==========  ===============  ==========================================
VDD, VSS    all              supplies
EN          all              analog enable
FG_RST      top              reset of both gates
VRST        top              reset level
IBS, IBR    top              follower bias currents
REFE        top              bottom plate of C1
FGS         top              sensing gate
SHS         all              sensing follower output and shield drive
P, N, VOUT  array            difference-amplifier network
==========  ===============  ==========================================

Verification
------------

signoff/phr_core.toml judges the drawn core. ``signoff run signoff/phr_core.toml`` gave zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the rows below on the extracted core (benches/core.sp, the core alone with bench currents of 1 uA into IBS and IBR, a reset level per corner, the sensor model on FGS and SHS, and VOUT held at mid-supply).

===============================================  ===========  ==========  ==========  ==========
Row                                              Limit        tt          ss          ff
===============================================  ===========  ==========  ==========  ==========
follower_gain, from the gates to SHS - OUTR      0.99 to 1.0  0.9968      0.9974      0.9957
surface_gain, from the surface (stretch)         none         0.9423      0.9437      0.9400
rejection, surface over REFE step (stretch)      none         57.1 dB     50.1 dB     43.5 dB
area (stretch)                                   none         52,722 um2
===============================================  ===========  ==========  ==========  ==========

The planted layout fault (tests/faults/m1_well_at_vdd.patch) wires the well tap of one sensing half of M1 to VDD, and LVS fails on it.
