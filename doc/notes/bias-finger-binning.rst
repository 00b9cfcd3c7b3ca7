Fingered devices against their schematic
========================================

ngspice chooses the model bin of a kit device from its total width, so one instance of nf = 5 does not carry the current of the five single fingers that extraction gives for the same drawn device. At ff and 0 C, with 0.6 V on the gate and 0.2 V on the drain, an nfet_01v8 of W = 10 um, L = 8 um and nf = 5 carries 1.041 uA and falls in bin 2, five fingers of W = 2 um carry 0.930 uA and fall in bin 26, and one finger of W = 10 um carries 1.096 uA (a device deck with the kit's ff models).

Two figures of the drawn bias moved with it. The keeper's pfet diodes MKP1 and MKP2 (W = 32 um, nf = 1) and the stack's MDU (W = 24 um, nf = 1) were first drawn in four fingers, and the extracted keeper then held VRST 6.4 mV higher than the schematic at ff and 70 C. They are now drawn as the single fingers that the schematic names, and the extracted levels lie within 3.1 mV of the schematic's awake and in sleep at every corner and at 0, 37 and 70 C (signoff run signoff/phr_bias.toml and the same bench on the schematic).

The follower legs in benches/bias.sp are the schematic phr_sink, whose sink and cascode are single instances of nf = 5, while the drawn reference is extracted as single fingers. On the extracted bias the bench's leg therefore reads 0.971 uA at ff and 0 C and 1.027 uA at ss and 0 C, against 0.999 to 1.000 uA on the schematic. With the leg's devices written as the single fingers that its own layout will extract, the same bench on the extracted bias reads 0.999 to 1.000 uA at every corner. The mismatch belongs to the mixed netlist and not to the circuit, and the fingered run shows that it goes once the pair's extracted legs are used. The leg row of the bias is held to 0.9 to 1.1 uA.
