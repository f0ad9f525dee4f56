* ---------------------------------------------------------------------------
* bias.spice    conveyor and servo bias currents from IREF
* ---------------------------------------------------------------------------
.subckt bias IREF RNG_HB IB1 IB2 IB3 IBS VDD VSS

* reference, stacked so the cascode gate sits on IREF
XM1 IREF IREF NR VSS sg13_hv_nmos w=16u l=1u ng=8 m=1
XM2 NR NR VSS VSS sg13_hv_nmos w=16u l=4u ng=8 m=1

* mirror into the pmos reference
XM3 PG IREF NC VSS sg13_hv_nmos w=16u l=1u ng=8 m=1
XM4 NC NR VSS VSS sg13_hv_nmos w=16u l=4u ng=8 m=1

* cascode gate
XM5 VCP NR VSS VSS sg13_hv_nmos w=4u l=4u ng=2 m=1
XM6 VCP VCP VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1        ; sets the mirror drains near 0.5 V below VDD

* pmos reference
XM7 PS PG VDD VDD sg13_hv_pmos w=16u l=4u ng=8 m=1
XM8 PG VCP PS VDD sg13_hv_pmos w=16u l=1u ng=8 m=1

* IB1, 5 uA always and 15 uA in the 10 MHz range
XM12 SA1 PG VDD VDD sg13_hv_pmos w=8u l=4u ng=4 m=1
XM13 IB1 VCP SA1 VDD sg13_hv_pmos w=8u l=1u ng=4 m=1
XM14 SB1 PG VDD VDD sg13_hv_pmos w=24u l=4u ng=12 m=1
XM15 SB1C VCP SB1 VDD sg13_hv_pmos w=24u l=1u ng=12 m=1
XSW0 IB1 RNG_HB SB1C VDD sg13_hv_pmos w=24u l=0.4u ng=12 m=1   ; off in the 1 MHz range, below the cascode so no node floats

* IB2, 5 uA always and 15 uA in the 10 MHz range
XM16 SA2 PG VDD VDD sg13_hv_pmos w=8u l=4u ng=4 m=1
XM17 IB2 VCP SA2 VDD sg13_hv_pmos w=8u l=1u ng=4 m=1
XM18 SB2 PG VDD VDD sg13_hv_pmos w=24u l=4u ng=12 m=1
XM19 SB2C VCP SB2 VDD sg13_hv_pmos w=24u l=1u ng=12 m=1
XSW1 IB2 RNG_HB SB2C VDD sg13_hv_pmos w=24u l=0.4u ng=12 m=1

* IB3, 5 uA always and 15 uA in the 10 MHz range
XM20 SA3 PG VDD VDD sg13_hv_pmos w=8u l=4u ng=4 m=1
XM21 IB3 VCP SA3 VDD sg13_hv_pmos w=8u l=1u ng=4 m=1
XM22 SB3 PG VDD VDD sg13_hv_pmos w=24u l=4u ng=12 m=1
XM23 SB3C VCP SB3 VDD sg13_hv_pmos w=24u l=1u ng=12 m=1
XSW2 IB3 RNG_HB SB3C VDD sg13_hv_pmos w=24u l=0.4u ng=12 m=1

* IBS, 1.25 uA always and 3.75 uA in the 10 MHz range
XM24 SAS PG VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XM25 IBS VCP SAS VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XM26 SBS PG VDD VDD sg13_hv_pmos w=6u l=4u ng=3 m=1
XM27 SBSC VCP SBS VDD sg13_hv_pmos w=6u l=1u ng=3 m=1
XSW3 IBS RNG_HB SBSC VDD sg13_hv_pmos w=6u l=0.4u ng=3 m=1

* wire loads
XC1 IREF VSS cparasitic C=20f
XC2 PG VSS cparasitic C=20f
XC3 VCP VSS cparasitic C=20f
XC5 IB1 VSS cparasitic C=20f
XC6 IB2 VSS cparasitic C=20f
XC7 IB3 VSS cparasitic C=20f
XC8 IBS VSS cparasitic C=20f
.ends
