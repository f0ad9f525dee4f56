v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by tools/spice2sch.py from cells/bias.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=IREF}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=RNG_HB}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=IB1}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=IB2}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=IB3}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=IBS}
C {iopin.sym} 0 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -160 0 0 {name=p7 lab=VSS}
T {reference, stacked so the cascode gate sits on IREF} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l0 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l2 sig_type=std_logic lab=NR}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=M2 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l4 sig_type=std_logic lab=NR}
C {lab_pin.sym} 380 140 0 0 {name=l5 sig_type=std_logic lab=NR}
C {lab_pin.sym} 420 170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {mirror into the pmos reference} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M3 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l8 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 0 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1320 30 0 1 {name=l10 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1320 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=M4 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l12 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1280 140 0 0 {name=l13 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1320 170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 140 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {cascode gate} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l16 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2180 0 0 0 {name=l17 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2220 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l20 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2180 140 0 0 {name=l21 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2220 110 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 140 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {sets the mirror drains near 0.5 V below VDD} 2320 130 0 0 0.25 0.25 {}
T {pmos reference} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=M7 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l24 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3080 0 0 0 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3120 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 140 0 0 {name=M8 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l28 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3080 140 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3120 110 0 1 {name=l30 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3120 140 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {IB1, 5 uA always and 15 uA in the 10 MHz range} 3940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=M12 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l32 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 3980 0 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4020 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 140 0 0 {name=M13 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l36 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 3980 140 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4020 110 0 1 {name=l38 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 4020 140 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 280 0 0 {name=M14 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 310 0 1 {name=l40 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 3980 280 0 0 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4020 250 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 280 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 420 0 0 {name=M15 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 450 0 1 {name=l44 sig_type=std_logic lab=SB1C}
C {lab_pin.sym} 3980 420 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4020 390 0 1 {name=l46 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 4020 420 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 560 0 0 {name=SW0 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 590 0 1 {name=l48 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 3980 560 0 0 {name=l49 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 4020 530 0 1 {name=l50 sig_type=std_logic lab=SB1C}
C {lab_pin.sym} 4020 560 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {off in the 1 MHz range, below the cascode so no node floats} 4120 550 0 0 0.25 0.25 {}
T {IB2, 5 uA always and 15 uA in the 10 MHz range} 4840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=M16 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l52 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 4880 0 0 0 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4920 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 0 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 140 0 0 {name=M17 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=l56 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 4880 140 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4920 110 0 1 {name=l58 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 4920 140 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 280 0 0 {name=M18 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 310 0 1 {name=l60 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 4880 280 0 0 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4920 250 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 280 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 420 0 0 {name=M19 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l64 sig_type=std_logic lab=SB2C}
C {lab_pin.sym} 4880 420 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4920 390 0 1 {name=l66 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 4920 420 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 560 0 0 {name=SW1 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 590 0 1 {name=l68 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 4880 560 0 0 {name=l69 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 4920 530 0 1 {name=l70 sig_type=std_logic lab=SB2C}
C {lab_pin.sym} 4920 560 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {IB3, 5 uA always and 15 uA in the 10 MHz range} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=M20 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 30 0 1 {name=l72 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 5780 0 0 0 {name=l73 sig_type=std_logic lab=PG}
C {lab_pin.sym} 5820 -30 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 0 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 140 0 0 {name=M21 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l76 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 5780 140 0 0 {name=l77 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 5820 110 0 1 {name=l78 sig_type=std_logic lab=SA3}
C {lab_pin.sym} 5820 140 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 280 0 0 {name=M22 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 310 0 1 {name=l80 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 5780 280 0 0 {name=l81 sig_type=std_logic lab=PG}
C {lab_pin.sym} 5820 250 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 280 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 420 0 0 {name=M23 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 450 0 1 {name=l84 sig_type=std_logic lab=SB3C}
C {lab_pin.sym} 5780 420 0 0 {name=l85 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 5820 390 0 1 {name=l86 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 5820 420 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 560 0 0 {name=SW2 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 590 0 1 {name=l88 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 5780 560 0 0 {name=l89 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 5820 530 0 1 {name=l90 sig_type=std_logic lab=SB3C}
C {lab_pin.sym} 5820 560 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {IBS, 1.25 uA always and 3.75 uA in the 10 MHz range} 6640 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 0 0 0 {name=M24 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 30 0 1 {name=l92 sig_type=std_logic lab=SAS}
C {lab_pin.sym} 6680 0 0 0 {name=l93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 6720 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 0 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 140 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 170 0 1 {name=l96 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 6680 140 0 0 {name=l97 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 6720 110 0 1 {name=l98 sig_type=std_logic lab=SAS}
C {lab_pin.sym} 6720 140 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 280 0 0 {name=M26 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 310 0 1 {name=l100 sig_type=std_logic lab=SBS}
C {lab_pin.sym} 6680 280 0 0 {name=l101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 6720 250 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 280 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 420 0 0 {name=M27 l=1u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 450 0 1 {name=l104 sig_type=std_logic lab=SBSC}
C {lab_pin.sym} 6680 420 0 0 {name=l105 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 6720 390 0 1 {name=l106 sig_type=std_logic lab=SBS}
C {lab_pin.sym} 6720 420 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 560 0 0 {name=SW3 l=0.4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 590 0 1 {name=l108 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 6680 560 0 0 {name=l109 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 6720 530 0 1 {name=l110 sig_type=std_logic lab=SBSC}
C {lab_pin.sym} 6720 560 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {wire loads} 7540 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 7600 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 -30 0 0 {name=l112 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 7600 30 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 140 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 110 0 0 {name=l114 sig_type=std_logic lab=PG}
C {lab_pin.sym} 7600 170 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 280 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 250 0 0 {name=l116 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7600 310 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 420 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 390 0 0 {name=l118 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 7600 450 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 560 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 530 0 0 {name=l120 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 7600 590 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 700 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 670 0 0 {name=l122 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 7600 730 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 840 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 7600 810 0 0 {name=l124 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 7600 870 0 0 {name=l125 sig_type=std_logic lab=VSS}
