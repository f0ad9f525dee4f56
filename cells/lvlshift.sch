v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: typed out by tools/spice2sch.py from cells/lvlshift.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=RANGE}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=RNG_H}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=RNG_HB}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VDDL}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VSS}
T {VDDL inverter} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l0 sig_type=std_logic lab=INB}
C {lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 420 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l4 sig_type=std_logic lab=INB}
C {lab_pin.sym} 380 140 0 0 {name=l5 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 420 110 0 1 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=VDDL}
T {pull-downs} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l8 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1280 0 0 0 {name=l9 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1320 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=M4 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l12 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 140 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1320 170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 140 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {current-limited cross-coupled pull-ups} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l16 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2180 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l20 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2180 140 0 0 {name=l21 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2220 110 0 1 {name=l22 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2220 140 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 280 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l24 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2180 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 280 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 420 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l28 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2180 420 0 0 {name=l29 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2220 390 0 1 {name=l30 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2220 420 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {power-up state, XA follows VDD and XB stays at VSS, and the keeper then holds XB low} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l32 sig_type=std_logic lab=XA}
C {lab_pin.sym} 3100 30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3100 140 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 110 0 0 {name=l34 sig_type=std_logic lab=XB}
C {lab_pin.sym} 3100 170 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 280 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 250 0 1 {name=l36 sig_type=std_logic lab=XB}
C {lab_pin.sym} 3080 280 0 0 {name=l37 sig_type=std_logic lab=XA}
C {lab_pin.sym} 3120 310 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {RNG_H buffer} 3940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 0 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l40 sig_type=std_logic lab=HA}
C {lab_pin.sym} 3980 0 0 0 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} 4020 30 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 140 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l44 sig_type=std_logic lab=HA}
C {lab_pin.sym} 3980 140 0 0 {name=l45 sig_type=std_logic lab=XA}
C {lab_pin.sym} 4020 110 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 140 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 280 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=l48 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3980 280 0 0 {name=l49 sig_type=std_logic lab=HA}
C {lab_pin.sym} 4020 310 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 420 0 0 {name=M13 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 450 0 1 {name=l52 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3980 420 0 0 {name=l53 sig_type=std_logic lab=HA}
C {lab_pin.sym} 4020 390 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 420 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 560 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=l56 sig_type=std_logic lab=RNG_H}
C {lab_pin.sym} 3980 560 0 0 {name=l57 sig_type=std_logic lab=HB}
C {lab_pin.sym} 4020 590 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 560 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 700 0 0 {name=M15 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 730 0 1 {name=l60 sig_type=std_logic lab=RNG_H}
C {lab_pin.sym} 3980 700 0 0 {name=l61 sig_type=std_logic lab=HB}
C {lab_pin.sym} 4020 670 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 700 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {RNG_HB buffer} 4840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 0 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l64 sig_type=std_logic lab=LA}
C {lab_pin.sym} 4880 0 0 0 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 4920 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 140 0 0 {name=M17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=l68 sig_type=std_logic lab=LA}
C {lab_pin.sym} 4880 140 0 0 {name=l69 sig_type=std_logic lab=XB}
C {lab_pin.sym} 4920 110 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 140 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 280 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 250 0 1 {name=l72 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4880 280 0 0 {name=l73 sig_type=std_logic lab=LA}
C {lab_pin.sym} 4920 310 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 280 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 420 0 0 {name=M19 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l76 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4880 420 0 0 {name=l77 sig_type=std_logic lab=LA}
C {lab_pin.sym} 4920 390 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 420 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 560 0 0 {name=M20 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 530 0 1 {name=l80 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 4880 560 0 0 {name=l81 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4920 590 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 560 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 700 0 0 {name=M21 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 730 0 1 {name=l84 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 4880 700 0 0 {name=l85 sig_type=std_logic lab=LB}
C {lab_pin.sym} 4920 670 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 700 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {wire loads} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 5800 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5800 -30 0 0 {name=l88 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 5800 30 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5800 140 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5800 110 0 0 {name=l90 sig_type=std_logic lab=INB}
C {lab_pin.sym} 5800 170 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5800 280 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5800 250 0 0 {name=l92 sig_type=std_logic lab=XA}
C {lab_pin.sym} 5800 310 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5800 420 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5800 390 0 0 {name=l94 sig_type=std_logic lab=XB}
C {lab_pin.sym} 5800 450 0 0 {name=l95 sig_type=std_logic lab=VSS}
