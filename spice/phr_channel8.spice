* phr_channel8: eight follower pairs read through one mux and one difference amplifier
.subckt phr_channel8 VDD VSS IREF EN ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENP6 ENP7
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 SEL0 SEL1 SEL2
+ FGS0 FGS1 FGS2 FGS3 FGS4 FGS5 FGS6 FGS7 SHD0 SHD1 SHD2 SHD3 SHD4 SHD5 SHD6 SHD7 REFE VOUT

xbias VDD VSS EN IREF VRST NBIAS NCAS IBA phr_bias
xpair0 VDD VSS ENP0 RST0 VRST NBIAS NCAS REFE FGS0 SHS0 SHD0 OUTR0 phr_pair
xpair1 VDD VSS ENP1 RST1 VRST NBIAS NCAS REFE FGS1 SHS1 SHD1 OUTR1 phr_pair
xpair2 VDD VSS ENP2 RST2 VRST NBIAS NCAS REFE FGS2 SHS2 SHD2 OUTR2 phr_pair
xpair3 VDD VSS ENP3 RST3 VRST NBIAS NCAS REFE FGS3 SHS3 SHD3 OUTR3 phr_pair
xpair4 VDD VSS ENP4 RST4 VRST NBIAS NCAS REFE FGS4 SHS4 SHD4 OUTR4 phr_pair
xpair5 VDD VSS ENP5 RST5 VRST NBIAS NCAS REFE FGS5 SHS5 SHD5 OUTR5 phr_pair
xpair6 VDD VSS ENP6 RST6 VRST NBIAS NCAS REFE FGS6 SHS6 SHD6 OUTR6 phr_pair
xpair7 VDD VSS ENP7 RST7 VRST NBIAS NCAS REFE FGS7 SHS7 SHD7 OUTR7 phr_pair
xmux VDD VSS EN SEL0 SEL1 SEL2 SHS0 OUTR0 SHS1 OUTR1 SHS2 OUTR2 SHS3 OUTR3
+ SHS4 OUTR4 SHS5 OUTR5 SHS6 OUTR6 SHS7 OUTR7 S R phr_mux8
xamp VDD VSS EN IBA S R VOUT VOUT phr_diffamp

* routes, met2 of 0.4 um over field at 0.083 fF/um: the pairs stand in a column of
* 82 um pitch with the mux beside its middle, 50 um across and 41 to 287 um along
croute_shs0 SHS0 VSS 28.0f
croute_outr0 OUTR0 VSS 28.0f
croute_shs1 SHS1 VSS 21.2f
croute_outr1 OUTR1 VSS 21.2f
croute_shs2 SHS2 VSS 14.4f
croute_outr2 OUTR2 VSS 14.4f
croute_shs3 SHS3 VSS 7.6f
croute_outr3 OUTR3 VSS 7.6f
croute_shs4 SHS4 VSS 7.6f
croute_outr4 OUTR4 VSS 7.6f
croute_shs5 SHS5 VSS 14.4f
croute_outr5 OUTR5 VSS 14.4f
croute_shs6 SHS6 VSS 21.2f
croute_outr6 OUTR6 VSS 21.2f
croute_shs7 SHS7 VSS 28.0f
croute_outr7 OUTR7 VSS 28.0f

* mux to diffamp 100 um, bias lines along the column 700 um, bias to diffamp 100 um
croute_s S VSS 8.3f
croute_r R VSS 8.3f
croute_vrst VRST VSS 58.1f
croute_nbias NBIAS VSS 58.1f
croute_ncas NCAS VSS 58.1f
croute_iba IBA VSS 8.3f

.ends phr_channel8
