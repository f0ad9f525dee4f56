* ---------------------------------------------------------------------------
* rbank_in.spice    expected netlist of the input resistor bank
* ---------------------------------------------------------------------------
.subckt rbank_in A B RNG_H RNG_HB VDD VSS

* 10 MHz bypass of the extra section
XM1 A RNG_H TH VSS sg13_hv_nmos w=144u l=0.45u ng=24 m=1   ; varies by 1 % of 2.45 k over the window
XM2 A RNG_HB TH VDD sg13_hv_pmos w=336u l=0.4u ng=56 m=1

* 1.94 k section
XR1 TH B VSS rppd w=1u l=7.16u m=1 b=0

* 9.15 k section, bypassed in the 10 MHz range
XR2 A N1 VSS rppd w=1u l=8.62u m=1 b=0
XR3 N1 N2 VSS rppd w=1u l=8.62u m=1 b=0
XR4 N2 N3 VSS rppd w=1u l=8.62u m=1 b=0
XR5 N3 TH VSS rppd w=1u l=8.62u m=1 b=0

* wire loads
XC1 A VSS cparasitic C=20f
XC2 TH VSS cparasitic C=20f
XC4 B VSS cparasitic C=5f
.ends
