Charge carried across the crossing
==================================

ngspice holds one temperature per run, so the crossing bench calibrates in one run and reads in a second that starts from the first run's sleep gate voltages. In sleep both followers are parked at VDD, so V_SG of M1 takes no part in the held level. The second run still carries a voltage where the circuit conserves a charge, and two terms of the gate node change their charge with temperature at a fixed voltage.

M1 is inverted in sleep, with its source and well at VDD and its gate 0.5 to 1.1 V below, and its inversion charge follows the magnitude of V_T. A copy of M1 in a deck of its own, its gate ramped from its source down to the held sleep level at the calibration temperature and again at the read temperature, gives the charge that the gate takes up or gives back between the two. Over the 200 fF stack it amounts to -32 to +53 mV awake for the first cut's M1 of 100/0.25 um and to -14.6 to +14.0 mV for the 44 fF M1 (crossing bench at tt, ss and ff, before and after the merge of the held-gate change). Left alone, a calibration at 0 C and a read at 70 C would start both gates that much too low, because at 70 C the inversion layer of M1 holds more charge at the same gate voltage. The bench puts this charge back: it moves each gate's starting voltage by the copy's charge over the gate's total capacitance in sleep, which is the 200 fF stack divided by one less the gate's share of the follower's step into sleep, measured in the calibration run. What remains is the error of the 200 fF figure. The capacitor corners (11.5 % on the MIM) and the unbootstrapped rest C_x (up to 12 fF) place the true value between 177 and 212 fF, so the correction is right within 13 %, 1.9 mV awake for the 44 fF M1 and common to both gates. The bench prints the correction as m1_charge_mv, its difference between the gates as m1_charge_differential_mv (0.03 mV or less for the 44 fF M1), and the bound as m1_charge_residual_mv.

The sensor's surface also moves with temperature. psi0 at pH 7 rises 4.4 mV from 0 to 70 C (the sensor model's own bench), which would move FGS alone. A run that carries the gate voltage restarts the sensor's stack at the read temperature, so this term is left out of the crossing figures. It belongs to the sensor, not to the readout, and the error budget carries it as a surface offset.

A control pair checks the method: both runs at the corner's own temperature and supply against one continuous run of the same stimulus. They agree within 0.05 mV at VOUT and at both follower outputs (crossing bench at tt, ss and ff and in four mismatch samples at tt, before and after the merge of the held-gate change), against the 1 mV of the control row.
