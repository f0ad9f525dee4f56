v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rbank_r2: typed out by tools/spice2sch.py from cells/rbank_r2.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=A}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=B}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=RNG_H}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=RNG_HB}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VSS}
T {10 MHz bypass of the extra section} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l0 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=RNG_H}
C {lab_pin.sym} 420 30 0 1 {name=l2 sig_type=std_logic lab=TH}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {varies by 1 % of 9.17 k over the window} 520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=M2 l=0.4u w=96u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 140 0 0 {name=l5 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 420 110 0 1 {name=l6 sig_type=std_logic lab=TH}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {7.25 k section} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=1u l=6.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l8 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1300 30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 1300 140 0 0 {name=R2 w=1u l=6.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 110 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1300 170 0 0 {name=l11 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 1300 280 0 0 {name=R3 w=1u l=6.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 250 0 0 {name=l12 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1300 310 0 0 {name=l13 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 1300 420 0 0 {name=R4 w=1u l=6.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 390 0 0 {name=l14 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1300 450 0 0 {name=l15 sig_type=std_logic lab=B}
T {34.3 k section, bypassed in the 10 MHz range} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R5 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l16 sig_type=std_logic lab=A}
C {lab_pin.sym} 2200 30 0 0 {name=l17 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 2200 140 0 0 {name=R6 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 110 0 0 {name=l18 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2200 170 0 0 {name=l19 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 2200 280 0 0 {name=R7 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 250 0 0 {name=l20 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2200 310 0 0 {name=l21 sig_type=std_logic lab=N6}
C {sg13g2_pr/rppd.sym} 2200 420 0 0 {name=R8 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 390 0 0 {name=l22 sig_type=std_logic lab=N6}
C {lab_pin.sym} 2200 450 0 0 {name=l23 sig_type=std_logic lab=N7}
C {sg13g2_pr/rppd.sym} 2200 560 0 0 {name=R9 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 530 0 0 {name=l24 sig_type=std_logic lab=N7}
C {lab_pin.sym} 2200 590 0 0 {name=l25 sig_type=std_logic lab=N8}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=R10 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 670 0 0 {name=l26 sig_type=std_logic lab=N8}
C {lab_pin.sym} 2200 730 0 0 {name=l27 sig_type=std_logic lab=N9}
C {sg13g2_pr/rppd.sym} 2200 840 0 0 {name=R11 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 810 0 0 {name=l28 sig_type=std_logic lab=N9}
C {lab_pin.sym} 2200 870 0 0 {name=l29 sig_type=std_logic lab=N10}
C {sg13g2_pr/rppd.sym} 2200 980 0 0 {name=R12 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 950 0 0 {name=l30 sig_type=std_logic lab=N10}
C {lab_pin.sym} 2200 1010 0 0 {name=l31 sig_type=std_logic lab=N11}
C {sg13g2_pr/rppd.sym} 2200 1120 0 0 {name=R13 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1090 0 0 {name=l32 sig_type=std_logic lab=N11}
C {lab_pin.sym} 2200 1150 0 0 {name=l33 sig_type=std_logic lab=N12}
C {sg13g2_pr/rppd.sym} 2200 1260 0 0 {name=R14 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1230 0 0 {name=l34 sig_type=std_logic lab=N12}
C {lab_pin.sym} 2200 1290 0 0 {name=l35 sig_type=std_logic lab=N13}
C {sg13g2_pr/rppd.sym} 2200 1400 0 0 {name=R15 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1370 0 0 {name=l36 sig_type=std_logic lab=N13}
C {lab_pin.sym} 2200 1430 0 0 {name=l37 sig_type=std_logic lab=N14}
C {sg13g2_pr/rppd.sym} 2200 1540 0 0 {name=R16 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1510 0 0 {name=l38 sig_type=std_logic lab=N14}
C {lab_pin.sym} 2200 1570 0 0 {name=l39 sig_type=std_logic lab=N15}
C {sg13g2_pr/rppd.sym} 2200 1680 0 0 {name=R17 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1650 0 0 {name=l40 sig_type=std_logic lab=N15}
C {lab_pin.sym} 2200 1710 0 0 {name=l41 sig_type=std_logic lab=N16}
C {sg13g2_pr/rppd.sym} 2200 1820 0 0 {name=R18 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1790 0 0 {name=l42 sig_type=std_logic lab=N16}
C {lab_pin.sym} 2200 1850 0 0 {name=l43 sig_type=std_logic lab=N17}
C {sg13g2_pr/rppd.sym} 2200 1960 0 0 {name=R19 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1930 0 0 {name=l44 sig_type=std_logic lab=N17}
C {lab_pin.sym} 2200 1990 0 0 {name=l45 sig_type=std_logic lab=N18}
C {sg13g2_pr/rppd.sym} 2200 2100 0 0 {name=R20 w=1u l=8.06u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2070 0 0 {name=l46 sig_type=std_logic lab=N18}
C {lab_pin.sym} 2200 2130 0 0 {name=l47 sig_type=std_logic lab=TH}
T {wire loads} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l48 sig_type=std_logic lab=A}
C {lab_pin.sym} 3100 30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 140 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3100 110 0 0 {name=l50 sig_type=std_logic lab=TH}
C {lab_pin.sym} 3100 170 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 280 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 250 0 0 {name=l52 sig_type=std_logic lab=B}
C {lab_pin.sym} 3100 310 0 0 {name=l53 sig_type=std_logic lab=VSS}
