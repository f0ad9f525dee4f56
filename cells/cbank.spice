* ---------------------------------------------------------------------------
* cbank.spice    switched 2 pF capacitor bank
* ---------------------------------------------------------------------------
.subckt cbank T RNG_H RNG_HB VDD VSS

* fixed unit
XC1 T VSS cap_cmim w=22u l=22u m=1                 ; 0.73 pF, the node's fixed loads make up the rest

* switched unit
XC2 M VSS cap_cmim w=36.46u l=36.465u m=1
XM1 T RNG_HB M VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM2 T RNG_H M VDD sg13_hv_pmos w=16u l=0.4u ng=2 m=1

* wire loads
XC3 M VSS cparasitic C=10f
.ends
