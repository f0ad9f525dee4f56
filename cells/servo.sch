v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: typed out by tools/spice2sch.py from cells/servo.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=IN}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=OUT}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=CORR}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=IB}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VSS}
T {input low-pass} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 400 30 0 0 {name=l1 sig_type=std_logic lab=in_mid}
C {sg13g2_pr/rppd.sym} 400 140 0 0 {name=R2 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 110 0 0 {name=l2 sig_type=std_logic lab=in_mid}
C {lab_pin.sym} 400 170 0 0 {name=l3 sig_type=std_logic lab=inf}
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=C1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 400 250 0 0 {name=l4 sig_type=std_logic lab=inf}
C {lab_pin.sym} 400 310 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 420 0 0 {name=R3 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 390 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 450 0 0 {name=l7 sig_type=std_logic lab=out_mid}
C {sg13g2_pr/rppd.sym} 400 560 0 0 {name=R4 w=0.5u l=380u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 530 0 0 {name=l8 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 400 590 0 0 {name=l9 sig_type=std_logic lab=outf}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l10 sig_type=std_logic lab=outf}
C {lab_pin.sym} 400 730 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {bias} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M1 l=4u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=M2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 140 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 140 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=M3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 280 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 250 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 280 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 420 0 0 {name=M4 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l24 sig_type=std_logic lab=vbt_p}
C {lab_pin.sym} 1280 420 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 450 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 560 0 0 {name=M5 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l28 sig_type=std_logic lab=vbt_p}
C {lab_pin.sym} 1280 560 0 0 {name=l29 sig_type=std_logic lab=vbt_p}
C {lab_pin.sym} 1320 530 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 560 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=M10 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l32 sig_type=std_logic lab=vswp}
C {lab_pin.sym} 1280 700 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 730 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 840 0 0 {name=M11 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l36 sig_type=std_logic lab=vswp}
C {lab_pin.sym} 1280 840 0 0 {name=l37 sig_type=std_logic lab=vswp}
C {lab_pin.sym} 1320 810 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 840 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {input pairs} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=M15 l=4u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l40 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2180 0 0 0 {name=l41 sig_type=std_logic lab=vbt_p}
C {lab_pin.sym} 2220 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=M16 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l44 sig_type=std_logic lab=na}
C {lab_pin.sym} 2180 140 0 0 {name=l45 sig_type=std_logic lab=outf}
C {lab_pin.sym} 2220 110 0 1 {name=l46 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2220 140 0 1 {name=l47 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 280 0 0 {name=M17 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2180 280 0 0 {name=l49 sig_type=std_logic lab=inf}
C {lab_pin.sym} 2220 250 0 1 {name=l50 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 2220 280 0 1 {name=l51 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 420 0 0 {name=M13 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l52 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2180 420 0 0 {name=l53 sig_type=std_logic lab=outf}
C {lab_pin.sym} 2220 450 0 1 {name=l54 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2220 420 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 560 0 0 {name=M14 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l56 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2180 560 0 0 {name=l57 sig_type=std_logic lab=inf}
C {lab_pin.sym} 2220 590 0 1 {name=l58 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2220 560 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {tail switch, p tail to the n pair near VDD} 3040 -120 0 0 0.5 0.5 {}
T {XM19 keeps a tenth of the tail in the n side at every input level. Without} 3940 -120 0 0 0.5 0.5 {}
T {it the n side carries no current below the handover, and at -40 C its} 4840 -120 0 0 0.5 0.5 {}
T {nodes are too weakly held for the operating point to converge.} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=M19 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 30 0 1 {name=l60 sig_type=std_logic lab=sw_n}
C {lab_pin.sym} 5780 0 0 0 {name=l61 sig_type=std_logic lab=vbt_p}
C {lab_pin.sym} 5820 -30 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 140 0 0 {name=M21 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l64 sig_type=std_logic lab=sw_n}
C {lab_pin.sym} 5780 140 0 0 {name=l65 sig_type=std_logic lab=vswp}
C {lab_pin.sym} 5820 110 0 1 {name=l66 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 5820 140 0 1 {name=l67 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 280 0 0 {name=M22 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 250 0 1 {name=l68 sig_type=std_logic lab=sw_n}
C {lab_pin.sym} 5780 280 0 0 {name=l69 sig_type=std_logic lab=sw_n}
C {lab_pin.sym} 5820 310 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 280 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 420 0 0 {name=M23 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 390 0 1 {name=l72 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 5780 420 0 0 {name=l73 sig_type=std_logic lab=sw_n}
C {lab_pin.sym} 5820 450 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 420 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {input loads} 6640 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 0 0 0 {name=M24 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 30 0 1 {name=l76 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6680 0 0 0 {name=l77 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6720 -30 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 0 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 140 0 0 {name=M25 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 170 0 1 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6680 140 0 0 {name=l81 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6720 110 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 140 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 280 0 0 {name=M26 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 310 0 1 {name=l84 sig_type=std_logic lab=na}
C {lab_pin.sym} 6680 280 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6720 250 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 280 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 420 0 0 {name=M27 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 390 0 1 {name=l88 sig_type=std_logic lab=na}
C {lab_pin.sym} 6680 420 0 0 {name=l89 sig_type=std_logic lab=na}
C {lab_pin.sym} 6720 450 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 420 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 560 0 0 {name=M28 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 530 0 1 {name=l92 sig_type=std_logic lab=nb}
C {lab_pin.sym} 6680 560 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 6720 590 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 560 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 700 0 0 {name=M29 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 670 0 1 {name=l96 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6680 700 0 0 {name=l97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 6720 730 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 700 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {integrator} 7540 -120 0 0 0.5 0.5 {}
T {The capacitors return to vref, so an uncharged integrator gives zero} 8440 -120 0 0 0.5 0.5 {}
T {correction. The DC gain is set by the output resistance of XM30 and XM32.} 9340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 0 0 0 {name=M30 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 30 0 1 {name=l100 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9380 0 0 0 {name=l101 sig_type=std_logic lab=pa}
C {lab_pin.sym} 9420 -30 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9420 0 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 140 0 0 {name=M32 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9420 110 0 1 {name=l104 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9380 140 0 0 {name=l105 sig_type=std_logic lab=na}
C {lab_pin.sym} 9420 170 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9420 140 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9400 280 0 0 {name=C3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 9400 250 0 0 {name=l108 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9400 310 0 0 {name=l109 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 9400 420 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 9400 390 0 0 {name=l110 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9400 450 0 0 {name=l111 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 9400 560 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 9400 530 0 0 {name=l112 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9400 590 0 0 {name=l113 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 9400 700 0 0 {name=C6 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 9400 670 0 0 {name=l114 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9400 730 0 0 {name=l115 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 9400 840 0 0 {name=C7 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 9400 810 0 0 {name=l116 sig_type=std_logic lab=vc}
C {lab_pin.sym} 9400 870 0 0 {name=l117 sig_type=std_logic lab=vref}
T {integrator limits} 10240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 0 0 0 {name=M34 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 -30 0 1 {name=l118 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10280 0 0 0 {name=l119 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10320 30 0 1 {name=l120 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10320 0 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {off within the output stage's input range} 10420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 140 0 0 {name=M36 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 170 0 1 {name=l122 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10280 140 0 0 {name=l123 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10320 110 0 1 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10320 140 0 1 {name=l125 sig_type=std_logic lab=vref}
T {reference} 11140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 0 0 0 {name=M40 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 30 0 1 {name=l126 sig_type=std_logic lab=vref}
C {lab_pin.sym} 11180 0 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 11220 -30 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 0 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 140 0 0 {name=M41 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 110 0 1 {name=l130 sig_type=std_logic lab=vref}
C {lab_pin.sym} 11180 140 0 0 {name=l131 sig_type=std_logic lab=vref}
C {lab_pin.sym} 11220 170 0 1 {name=l132 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 11220 140 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 280 0 0 {name=M42 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 250 0 1 {name=l134 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 11180 280 0 0 {name=l135 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 11220 310 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 280 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {output transconductor} 12040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 0 0 0 {name=M43 l=4u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 -30 0 1 {name=l138 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 12080 0 0 0 {name=l139 sig_type=std_logic lab=IB}
C {lab_pin.sym} 12120 30 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12120 0 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 140 0 0 {name=M44 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 110 0 1 {name=l142 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 12080 140 0 0 {name=l143 sig_type=std_logic lab=vc}
C {lab_pin.sym} 12120 170 0 1 {name=l144 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 12120 140 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 280 0 0 {name=M45 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 250 0 1 {name=l146 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 12080 280 0 0 {name=l147 sig_type=std_logic lab=vref}
C {lab_pin.sym} 12120 310 0 1 {name=l148 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 12120 280 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 12100 420 0 0 {name=M46 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12120 450 0 1 {name=l150 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 12080 420 0 0 {name=l151 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 12120 390 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12120 420 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 12100 560 0 0 {name=M47 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12120 590 0 1 {name=l154 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 12080 560 0 0 {name=l155 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 12120 530 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12120 560 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 12100 700 0 0 {name=M48 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12120 730 0 1 {name=l158 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 12080 700 0 0 {name=l159 sig_type=std_logic lab=gate_pa}
C {lab_pin.sym} 12120 670 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12120 700 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 12100 840 0 0 {name=M49 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12120 870 0 1 {name=l162 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 12080 840 0 0 {name=l163 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 12120 810 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12120 840 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 980 0 0 {name=M50 l=6u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 950 0 1 {name=l166 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 12080 980 0 0 {name=l167 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 12120 1010 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12120 980 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12100 1120 0 0 {name=M51 l=6u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12120 1090 0 1 {name=l170 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 12080 1120 0 0 {name=l171 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 12120 1150 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12120 1120 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {wire loads} 12940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 13000 0 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 13000 -30 0 0 {name=l174 sig_type=std_logic lab=vc}
C {lab_pin.sym} 13000 30 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 13000 140 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 13000 110 0 0 {name=l176 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 13000 170 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 13000 280 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 13000 250 0 0 {name=l178 sig_type=std_logic lab=inf}
C {lab_pin.sym} 13000 310 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 13000 420 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 13000 390 0 0 {name=l180 sig_type=std_logic lab=outf}
C {lab_pin.sym} 13000 450 0 0 {name=l181 sig_type=std_logic lab=VSS}
