v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii: typed out by tools/spice2sch.py from cells/ccii.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=Y}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=X}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=XS}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=Z}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=IB}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p6 lab=VSS}
T {bias reference} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l0 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {20 uA diode, 5 uA in the 1 MHz range} 520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MB2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 140 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 280 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l8 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 280 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 250 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 280 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {low Vdsat for the tail mirror} 520 270 0 0 0.25 0.25 {}
T {cascode gate references} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MB4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l12 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1320 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MB5 l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l16 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1280 140 0 0 {name=l17 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 1320 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 140 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {sinks keep 0.25 V} 1420 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 280 0 0 {name=MB6 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l20 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1280 280 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 310 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 420 0 0 {name=MB7 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l24 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1280 420 0 0 {name=l25 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1320 390 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 420 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {pair handover level} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MB8 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l28 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 2180 0 0 0 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2220 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=MB9 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l32 sig_type=std_logic lab=SWM}
C {lab_pin.sym} 2180 140 0 0 {name=l33 sig_type=std_logic lab=SWM}
C {lab_pin.sym} 2220 110 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 140 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {handover 2.1 V at tt, tail saturated at every corner} 2320 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 280 0 0 {name=MB10 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l36 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 2180 280 0 0 {name=l37 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 2220 250 0 1 {name=l38 sig_type=std_logic lab=SWM}
C {lab_pin.sym} 2220 280 0 1 {name=l39 sig_type=std_logic lab=SWM}
T {class-AB references} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MB11 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l40 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3080 0 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3120 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 140 0 0 {name=MB12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 110 0 1 {name=l44 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3080 140 0 0 {name=l45 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3120 170 0 1 {name=l46 sig_type=std_logic lab=ABNM}
C {lab_pin.sym} 3120 140 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {density of MABN} 3220 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 280 0 0 {name=MB13 l=0.45u w=5.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 250 0 1 {name=l48 sig_type=std_logic lab=ABNM}
C {lab_pin.sym} 3080 280 0 0 {name=l49 sig_type=std_logic lab=ABNM}
C {lab_pin.sym} 3120 310 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {output nmos / 24} 3220 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 420 0 0 {name=MB14 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 390 0 1 {name=l52 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 3080 420 0 0 {name=l53 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3120 450 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 420 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 560 0 0 {name=MB15 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 590 0 1 {name=l56 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 3080 560 0 0 {name=l57 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 3120 530 0 1 {name=l58 sig_type=std_logic lab=ABPM}
C {lab_pin.sym} 3120 560 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {density of MABP} 3220 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 700 0 0 {name=MB16 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 730 0 1 {name=l60 sig_type=std_logic lab=ABPM}
C {lab_pin.sym} 3080 700 0 0 {name=l61 sig_type=std_logic lab=ABPM}
C {lab_pin.sym} 3120 670 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 700 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {output pmos / 24} 3220 690 0 0 0.25 0.25 {}
T {output cascode references} 3940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MB17 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l64 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 3980 0 0 0 {name=l65 sig_type=std_logic lab=PB}
C {lab_pin.sym} 4020 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 140 0 0 {name=MB18 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 110 0 1 {name=l68 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 3980 140 0 0 {name=l69 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 4020 170 0 1 {name=l70 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 4020 140 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {density of MNOC} 4120 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 280 0 0 {name=MB21 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=l72 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 3980 280 0 0 {name=l73 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 4020 310 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 280 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {0.17 V across the output nmos} 4120 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 420 0 0 {name=MB19 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 390 0 1 {name=l76 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 3980 420 0 0 {name=l77 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4020 450 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 420 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 560 0 0 {name=MB20 l=0.8u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 590 0 1 {name=l80 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 3980 560 0 0 {name=l81 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 4020 530 0 1 {name=l82 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 4020 560 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {density of MPOC} 4120 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 700 0 0 {name=MB22 l=0.8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 730 0 1 {name=l84 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 3980 700 0 0 {name=l85 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 4020 670 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 700 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {0.15 V across the output pmos} 4120 690 0 0 0.25 0.25 {}
T {p input pair} 4840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=MPT l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l88 sig_type=std_logic lab=TP}
C {lab_pin.sym} 4880 0 0 0 {name=l89 sig_type=std_logic lab=PB}
C {lab_pin.sym} 4920 -30 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 0 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {40 uA tail} 5020 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 140 0 0 {name=MP1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=l92 sig_type=std_logic lab=FNR}
C {lab_pin.sym} 4880 140 0 0 {name=l93 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4920 110 0 1 {name=l94 sig_type=std_logic lab=TP}
C {lab_pin.sym} 4920 140 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {weak inversion for gm, well on VDD keeps Y load flat} 5020 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 280 0 0 {name=MP2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 310 0 1 {name=l96 sig_type=std_logic lab=FNL}
C {lab_pin.sym} 4880 280 0 0 {name=l97 sig_type=std_logic lab=XS}
C {lab_pin.sym} 4920 250 0 1 {name=l98 sig_type=std_logic lab=TP}
C {lab_pin.sym} 4920 280 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {tail current switch} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=MSW l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 30 0 1 {name=l100 sig_type=std_logic lab=SWD}
C {lab_pin.sym} 5780 0 0 0 {name=l101 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 5820 -30 0 1 {name=l102 sig_type=std_logic lab=TP}
C {lab_pin.sym} 5820 0 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {same well as the pair} 5920 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 140 0 0 {name=MSD l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 110 0 1 {name=l104 sig_type=std_logic lab=SWD}
C {lab_pin.sym} 5780 140 0 0 {name=l105 sig_type=std_logic lab=SWD}
C {lab_pin.sym} 5820 170 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 140 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {long mirrors hold the idle current at the handover} 5920 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 280 0 0 {name=MNT l=4u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 250 0 1 {name=l108 sig_type=std_logic lab=TN}
C {lab_pin.sym} 5780 280 0 0 {name=l109 sig_type=std_logic lab=SWD}
C {lab_pin.sym} 5820 310 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 280 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {n pair gets 0.9 of the tail, matches the p pair gm} 5920 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 420 0 0 {name=MSC l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 390 0 1 {name=l112 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 5780 420 0 0 {name=l113 sig_type=std_logic lab=SWD}
C {lab_pin.sym} 5820 450 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 420 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {diverted tail returns to the folds} 5920 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 560 0 0 {name=MSP l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 590 0 1 {name=l116 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 5780 560 0 0 {name=l117 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 5820 530 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 560 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 700 0 0 {name=MSL l=4u w=19.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 730 0 1 {name=l120 sig_type=std_logic lab=FNL}
C {lab_pin.sym} 5780 700 0 0 {name=l121 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 5820 670 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 700 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {2 % short of half, trims out the mirror error} 5920 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 840 0 0 {name=MSR l=4u w=19.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 870 0 1 {name=l124 sig_type=std_logic lab=FNR}
C {lab_pin.sym} 5780 840 0 0 {name=l125 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 5820 810 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 840 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {n input pair} 6640 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 0 0 0 {name=MN1 l=0.8u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 1 {name=l128 sig_type=std_logic lab=FPR}
C {lab_pin.sym} 6680 0 0 0 {name=l129 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6720 30 0 1 {name=l130 sig_type=std_logic lab=TN}
C {lab_pin.sym} 6720 0 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {38 um2 for offset} 6820 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 140 0 0 {name=MN2 l=0.8u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 110 0 1 {name=l132 sig_type=std_logic lab=FPL}
C {lab_pin.sym} 6680 140 0 0 {name=l133 sig_type=std_logic lab=XS}
C {lab_pin.sym} 6720 170 0 1 {name=l134 sig_type=std_logic lab=TN}
C {lab_pin.sym} 6720 140 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {folded summing stage} 7540 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 0 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 30 0 1 {name=l136 sig_type=std_logic lab=FPL}
C {lab_pin.sym} 7580 0 0 0 {name=l137 sig_type=std_logic lab=DLT}
C {lab_pin.sym} 7620 -30 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7620 0 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 140 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 170 0 1 {name=l140 sig_type=std_logic lab=FPR}
C {lab_pin.sym} 7580 140 0 0 {name=l141 sig_type=std_logic lab=DLT}
C {lab_pin.sym} 7620 110 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7620 140 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 280 0 0 {name=MPC3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 310 0 1 {name=l144 sig_type=std_logic lab=DLT}
C {lab_pin.sym} 7580 280 0 0 {name=l145 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 7620 250 0 1 {name=l146 sig_type=std_logic lab=FPL}
C {lab_pin.sym} 7620 280 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 420 0 0 {name=MPC4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 450 0 1 {name=l148 sig_type=std_logic lab=GP}
C {lab_pin.sym} 7580 420 0 0 {name=l149 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 7620 390 0 1 {name=l150 sig_type=std_logic lab=FPR}
C {lab_pin.sym} 7620 420 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 560 0 0 {name=MN3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 530 0 1 {name=l152 sig_type=std_logic lab=FNL}
C {lab_pin.sym} 7580 560 0 0 {name=l153 sig_type=std_logic lab=IB}
C {lab_pin.sym} 7620 590 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7620 560 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {40 uA sinks} 7720 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 700 0 0 {name=MN4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 670 0 1 {name=l156 sig_type=std_logic lab=FNR}
C {lab_pin.sym} 7580 700 0 0 {name=l157 sig_type=std_logic lab=IB}
C {lab_pin.sym} 7620 730 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7620 700 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 840 0 0 {name=MNC3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 810 0 1 {name=l160 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 7580 840 0 0 {name=l161 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 7620 870 0 1 {name=l162 sig_type=std_logic lab=FNL}
C {lab_pin.sym} 7620 840 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 980 0 0 {name=MNC4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 950 0 1 {name=l164 sig_type=std_logic lab=GN}
C {lab_pin.sym} 7580 980 0 0 {name=l165 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 7620 1010 0 1 {name=l166 sig_type=std_logic lab=FNR}
C {lab_pin.sym} 7620 980 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {floating current source} 8440 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 0 0 0 {name=MFP l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 30 0 1 {name=l168 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 8480 0 0 0 {name=l169 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 8520 -30 0 1 {name=l170 sig_type=std_logic lab=DLT}
C {lab_pin.sym} 8520 0 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 140 0 0 {name=MFN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 110 0 1 {name=l172 sig_type=std_logic lab=DLT}
C {lab_pin.sym} 8480 140 0 0 {name=l173 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 8520 170 0 1 {name=l174 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 8520 140 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {class-AB control} 9340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 0 0 0 {name=MABP l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 30 0 1 {name=l176 sig_type=std_logic lab=GN}
C {lab_pin.sym} 9380 0 0 0 {name=l177 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 9420 -30 0 1 {name=l178 sig_type=std_logic lab=GP}
C {lab_pin.sym} 9420 0 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 140 0 0 {name=MABN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9420 110 0 1 {name=l180 sig_type=std_logic lab=GP}
C {lab_pin.sym} 9380 140 0 0 {name=l181 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 9420 170 0 1 {name=l182 sig_type=std_logic lab=GN}
C {lab_pin.sym} 9420 140 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {X output pair} 10240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 0 0 0 {name=MPO l=0.4u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 30 0 1 {name=l184 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 10280 0 0 0 {name=l185 sig_type=std_logic lab=GP}
C {lab_pin.sym} 10320 -30 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10320 0 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {135 uA idle, 2 mS} 10420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 140 0 0 {name=MPOC l=0.8u w=576u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 170 0 1 {name=l188 sig_type=std_logic lab=X}
C {lab_pin.sym} 10280 140 0 0 {name=l189 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 10320 110 0 1 {name=l190 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 10320 140 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {low Vdsat, long for Z output resistance} 10420 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 280 0 0 {name=MNOC l=1u w=256u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 250 0 1 {name=l192 sig_type=std_logic lab=X}
C {lab_pin.sym} 10280 280 0 0 {name=l193 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 10320 310 0 1 {name=l194 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 10320 280 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 420 0 0 {name=MNO l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 390 0 1 {name=l196 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 10280 420 0 0 {name=l197 sig_type=std_logic lab=GN}
C {lab_pin.sym} 10320 450 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10320 420 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {135 uA idle, 2 mS} 10420 410 0 0 0.25 0.25 {}
T {Z replica pair} 11140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 0 0 0 {name=MPZ l=0.4u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 30 0 1 {name=l200 sig_type=std_logic lab=ZPI}
C {lab_pin.sym} 11180 0 0 0 {name=l201 sig_type=std_logic lab=GP}
C {lab_pin.sym} 11220 -30 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 0 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 140 0 0 {name=MPZC l=0.8u w=576u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 170 0 1 {name=l204 sig_type=std_logic lab=Z}
C {lab_pin.sym} 11180 140 0 0 {name=l205 sig_type=std_logic lab=PCO}
C {lab_pin.sym} 11220 110 0 1 {name=l206 sig_type=std_logic lab=ZPI}
C {lab_pin.sym} 11220 140 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 280 0 0 {name=MNZC l=1u w=256u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 250 0 1 {name=l208 sig_type=std_logic lab=Z}
C {lab_pin.sym} 11180 280 0 0 {name=l209 sig_type=std_logic lab=NCO}
C {lab_pin.sym} 11220 310 0 1 {name=l210 sig_type=std_logic lab=ZNI}
C {lab_pin.sym} 11220 280 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 420 0 0 {name=MNZ l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 390 0 1 {name=l212 sig_type=std_logic lab=ZNI}
C {lab_pin.sym} 11180 420 0 0 {name=l213 sig_type=std_logic lab=GN}
C {lab_pin.sym} 11220 450 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 420 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {Miller compensation} 12040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 12100 0 0 0 {name=CCP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 12100 -30 0 0 {name=l216 sig_type=std_logic lab=X}
C {lab_pin.sym} 12100 30 0 0 {name=l217 sig_type=std_logic lab=CPX}
T {1.35 pF, its current is copied into Z} 12220 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 12100 140 0 0 {name=CCN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 12100 110 0 0 {name=l218 sig_type=std_logic lab=X}
C {lab_pin.sym} 12100 170 0 0 {name=l219 sig_type=std_logic lab=CNX}
C {sg13g2_pr/sg13_hv_pmos.sym} 12100 280 0 0 {name=RZP l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12120 310 0 1 {name=l220 sig_type=std_logic lab=CPX}
C {lab_pin.sym} 12080 280 0 0 {name=l221 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 12120 250 0 1 {name=l222 sig_type=std_logic lab=GP}
C {lab_pin.sym} 12120 280 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {zero resistor tracks 1/gm of the output pair} 12220 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 420 0 0 {name=RZN l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 390 0 1 {name=l224 sig_type=std_logic lab=CNX}
C {lab_pin.sym} 12080 420 0 0 {name=l225 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 12120 450 0 1 {name=l226 sig_type=std_logic lab=GN}
C {lab_pin.sym} 12120 420 0 1 {name=l227 sig_type=std_logic lab=VSS}
