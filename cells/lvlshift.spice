* ---------------------------------------------------------------------------
* lvlshift.spice    RANGE level shifter from VDDL to VDD
* ---------------------------------------------------------------------------
.subckt lvlshift RANGE RNG_H RNG_HB VDDL VDD VSS

* VDDL inverter
XM1 INB RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 INB RANGE VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* pull-downs
XM3 XA RANGE VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XM4 XB INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1

* current-limited cross-coupled pull-ups
XM5 YA VSS VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XM6 XA XB YA VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM7 YB VSS VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XM8 XB XA YB VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* power-up state, XA follows VDD and XB stays at VSS, and the keeper then holds XB low
XC1 XA VDD cap_cmim w=7u l=7u m=1
XC2 XB VSS cap_cmim w=7u l=7u m=1
XM9 XB XA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* RNG_H buffer
XM10 HA XA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM11 HA XA VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM12 HB HA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM13 HB HA VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM14 RNG_H HB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XM15 RNG_H HB VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4 m=1

* RNG_HB buffer
XM16 LA XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM17 LA XB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM18 LB LA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM19 LB LA VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM20 RNG_HB LB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XM21 RNG_HB LB VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4 m=1

* wire loads
XC3 RANGE VSS cparasitic C=10f
XC4 INB VSS cparasitic C=5f
XC5 XA VSS cparasitic C=5f
XC6 XB VSS cparasitic C=5f
.ends
