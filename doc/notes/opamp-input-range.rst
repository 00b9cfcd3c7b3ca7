Op-amp input range at its bottom
================================

The op-amp's nfet_01v8 input pair left its tail out of saturation below 0.78 V of input common mode at ss, 0 C and 1.62 V (a block run of the op-amp as a unity-gain buffer, ngspice with the kit's combined library). The pair is now nfet_01v8_lvt of the same 10/4 um. The same run then keeps the tail saturated down to 0.70 V, and the pair keeps 0.072 V of V_DS - V_DSAT at 1.5 V, at ss, 0 C and 1.62 V. At ss, 70 C, tt and ff the range is wider. The stability bench prints the pair's margin at its two common-mode cases as opamp_pair_margin_v, 0.23 V at ss and more at tt and ff (signoff sim of the stability bench), and the op-amp's margin stays above 68 deg.
