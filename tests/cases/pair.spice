* ---------------------------------------------------------------------------
* pair.spice    small cell for the schematic tools
* ---------------------------------------------------------------------------
.subckt pair A B G VDD VSS

* devices
XM1 A G VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1   ; reason text
XM2 B G VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2 m=1
XR1 A B VSS rppd w=1u l=10u m=1 b=0
XC1 A VSS cap_cmim w=10u l=10u m=1
XC2 B VSS cparasitic C=5f
.ends
