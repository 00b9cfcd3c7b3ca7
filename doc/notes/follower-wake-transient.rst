Follower wake transient
=======================

With the sleep switches of the first fix, the follower output fell towards VSS for 3 to 4 us after EN and the bootstrapped gate followed it below VSS. The top source M6 (64/16 um) and the mirror gates put about 12 pF on IB, which the 1 uA of the bias needs several microseconds to pull from VDD, and until then nothing held the output up against the array, which starts to load it as soon as its legs are switched on. Parking X at VDD made it worse, because the shunt then pulled the output down at full strength.

The fix has three parts. M6 is 16/4 um, since its noise goes into the shunt and not into M1, which cuts the IB node to about 4 pF. X is parked at VSS and the cascode path is opened in sleep by an EN switch (M19), so M2 has no V_SD to leak through. The shunt's foot (M18) is driven from NB, the follower's own mirror, so the shunt can pull only once the bias current has arrived. The foot first had W = 4 um, which capped the shunt at 1.6 uA at tt and broke the loop at the output extremes of the stability bench (signoff sim at tt), and it is now 40 um. A DC sweep of the follower alone, with a current forced into its output, shows that it then sinks 12 uA at ss and still regulates.

A wake transient remains. A copy of the wake bench with probes on the gates and follower outputs, run in ngspice with the kit's combined library before the 20 fF output wire estimate was added, shows it. At tt the output undershoots to 0.65 V about 4 us after EN, before the loop settles, and the held gate dips to 0.09 V. At ss the gate's minimum is -0.7 mV and at ff 0.16 V. Neither is far enough below VSS to forward-bias a junction, but the margin is small. The channel bench prints the lowest gate voltage after calibration as gate_min_v.
