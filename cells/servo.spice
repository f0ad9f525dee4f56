* ---------------------------------------------------------------------------
* servo.spice    DC servo integrator for the input filter
* ---------------------------------------------------------------------------
.subckt servo IN OUT CORR IB VDD VSS

* input low-pass
XR1 IN in_mid VSS rppd w=0.5u l=380u m=1 b=0
XR2 in_mid inf VSS rppd w=0.5u l=380u m=1 b=0
XC1 inf VSS cap_cmim w=23u l=23u m=1
XR3 OUT out_mid VSS rppd w=0.5u l=380u m=1 b=0
XR4 out_mid outf VSS rppd w=0.5u l=380u m=1 b=0
XC2 outf VSS cap_cmim w=23u l=23u m=1

* bias
XM1 IB IB VSS VSS sg13_hv_nmos w=50u l=4u ng=5 m=1
XM2 vbp IB VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XM3 vbp vbp VDD VDD sg13_hv_pmos w=10u l=4u ng=1 m=1
XM4 vbt_p IB VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XM5 vbt_p vbt_p VDD VDD sg13_hv_pmos w=80u l=4u ng=8 m=1
XM10 vswp IB VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XM11 vswp vswp VDD VDD sg13_hv_pmos w=10u l=20u ng=1 m=1

* input pairs
XM15 tail_p vbt_p VDD VDD sg13_hv_pmos w=1.8u l=4u ng=1 m=1
XM16 na outf tail_p tail_p sg13_hv_pmos w=20u l=20u ng=2 m=1
XM17 nb inf tail_p tail_p sg13_hv_pmos w=20u l=20u ng=2 m=1
XM13 pa outf tail_n VSS sg13_hv_nmos w=40u l=20u ng=4 m=1
XM14 pb inf tail_n VSS sg13_hv_nmos w=40u l=20u ng=4 m=1

* tail switch, p tail to the n pair near VDD
* XM19 keeps a tenth of the tail in the n side at every input level. Without
* it the n side carries no current below the handover, and at -40 C its
* nodes are too weakly held for the operating point to converge.
XM19 sw_n vbt_p VDD VDD sg13_hv_pmos w=1u l=20u ng=1 m=1
XM21 sw_n vswp tail_p tail_p sg13_hv_pmos w=20u l=20u ng=2 m=1
XM22 sw_n sw_n VSS VSS sg13_hv_nmos w=4u l=20u ng=1 m=1
XM23 tail_n sw_n VSS VSS sg13_hv_nmos w=4u l=20u ng=1 m=1

* input loads
XM24 pa pa VDD VDD sg13_hv_pmos w=20u l=20u ng=2 m=1
XM25 pb pb VDD VDD sg13_hv_pmos w=20u l=20u ng=2 m=1
XM26 na pb VDD VDD sg13_hv_pmos w=20u l=20u ng=2 m=1
XM27 na na VSS VSS sg13_hv_nmos w=40u l=20u ng=4 m=1
XM28 nb nb VSS VSS sg13_hv_nmos w=40u l=20u ng=4 m=1
XM29 pa nb VSS VSS sg13_hv_nmos w=40u l=20u ng=4 m=1

* integrator
* The capacitors return to vref, so an uncharged integrator gives zero
* correction. The DC gain is set by the output resistance of XM30 and XM32.
XM30 vc pa VDD VDD sg13_hv_pmos w=20u l=20u ng=2 m=1
XM32 vc na VSS VSS sg13_hv_nmos w=40u l=20u ng=4 m=1
XC3 vc vref cap_cmim w=58u l=58u m=1
XC4 vc vref cap_cmim w=58u l=58u m=1
XC5 vc vref cap_cmim w=58u l=58u m=1
XC6 vc vref cap_cmim w=58u l=58u m=1
XC7 vc vref cap_cmim w=58u l=58u m=1

* integrator limits
XM34 vc vc vref VSS sg13_hv_nmos w=1u l=4u ng=1 m=1              ; off within the output stage's input range
XM36 vc vc vref vref sg13_hv_pmos w=1u l=4u ng=1 m=1

* reference
XM40 vref vbp VDD VDD sg13_hv_pmos w=10u l=4u ng=1 m=1
XM41 vref vref ref_1 VSS sg13_hv_nmos w=16u l=1u ng=2 m=1
XM42 ref_1 ref_1 VSS VSS sg13_hv_nmos w=80u l=1u ng=8 m=1

* output transconductor
XM43 tail_o IB VSS VSS sg13_hv_nmos w=100u l=4u ng=10 m=1
XM44 gate_pa vc tail_o VSS sg13_hv_nmos w=80u l=1u ng=8 m=1
XM45 gate_p vref tail_o VSS sg13_hv_nmos w=80u l=1u ng=8 m=1
XM46 gate_pa gate_pa VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1
XM47 gate_p gate_p VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1
XM48 gate_n gate_pa VDD VDD sg13_hv_pmos w=20u l=4u ng=2 m=1
XM49 CORR gate_p VDD VDD sg13_hv_pmos w=40u l=4u ng=4 m=1
XM50 CORR gate_n VSS VSS sg13_hv_nmos w=60u l=6u ng=6 m=1
XM51 gate_n gate_n VSS VSS sg13_hv_nmos w=30u l=6u ng=3 m=1

* wire loads
XC8 vc VSS cparasitic C=20f
XC9 CORR VSS cparasitic C=10f
XC10 inf VSS cparasitic C=10f
XC11 outf VSS cparasitic C=10f
.ends
