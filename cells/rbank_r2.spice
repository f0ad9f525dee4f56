* ---------------------------------------------------------------------------
* rbank_r2.spice    feedback resistor, 7.25 k or 41.5 k
* ---------------------------------------------------------------------------
.subckt rbank_r2 A B RNG_H RNG_HB VDD VSS

* 10 MHz bypass of the extra section
XM1 A RNG_H TH VSS sg13_hv_nmos w=48u l=0.45u ng=8 m=1     ; varies by 1 % of 9.17 k over the window
XM2 A RNG_HB TH VDD sg13_hv_pmos w=96u l=0.4u ng=16 m=1

* 7.25 k section
XR1 TH N1 VSS rppd w=1u l=6.69u m=1 b=0
XR2 N1 N2 VSS rppd w=1u l=6.69u m=1 b=0
XR3 N2 N3 VSS rppd w=1u l=6.69u m=1 b=0
XR4 N3 B VSS rppd w=1u l=6.69u m=1 b=0

* 34.3 k section, bypassed in the 10 MHz range
XR5 A N4 VSS rppd w=1u l=8.06u m=1 b=0
XR6 N4 N5 VSS rppd w=1u l=8.06u m=1 b=0
XR7 N5 N6 VSS rppd w=1u l=8.06u m=1 b=0
XR8 N6 N7 VSS rppd w=1u l=8.06u m=1 b=0
XR9 N7 N8 VSS rppd w=1u l=8.06u m=1 b=0
XR10 N8 N9 VSS rppd w=1u l=8.06u m=1 b=0
XR11 N9 N10 VSS rppd w=1u l=8.06u m=1 b=0
XR12 N10 N11 VSS rppd w=1u l=8.06u m=1 b=0
XR13 N11 N12 VSS rppd w=1u l=8.06u m=1 b=0
XR14 N12 N13 VSS rppd w=1u l=8.06u m=1 b=0
XR15 N13 N14 VSS rppd w=1u l=8.06u m=1 b=0
XR16 N14 N15 VSS rppd w=1u l=8.06u m=1 b=0
XR17 N15 N16 VSS rppd w=1u l=8.06u m=1 b=0
XR18 N16 N17 VSS rppd w=1u l=8.06u m=1 b=0
XR19 N17 N18 VSS rppd w=1u l=8.06u m=1 b=0
XR20 N18 TH VSS rppd w=1u l=8.06u m=1 b=0

* wire loads
XC1 A VSS cparasitic C=10f
XC2 TH VSS cparasitic C=10f
XC4 B VSS cparasitic C=5f
.ends
