v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rbank_in: typed out by tools/spice2sch.py from cells/rbank_in.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=A}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=B}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=RNG_H}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=RNG_HB}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VSS}
T {10 MHz bypass of the extra section} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=144u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l0 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=RNG_H}
C {lab_pin.sym} 420 30 0 1 {name=l2 sig_type=std_logic lab=TH}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {varies by 1 % of 2.45 k over the window} 520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=M2 l=0.4u w=336u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 140 0 0 {name=l5 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 420 110 0 1 {name=l6 sig_type=std_logic lab=TH}
C {lab_pin.sym} 420 140 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {1.94 k section} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=1u l=7.16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l8 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1300 30 0 0 {name=l9 sig_type=std_logic lab=B}
T {9.15 k section, bypassed in the 10 MHz range} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R2 w=1u l=8.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 2200 30 0 0 {name=l11 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 2200 140 0 0 {name=R3 w=1u l=8.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 110 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2200 170 0 0 {name=l13 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 2200 280 0 0 {name=R4 w=1u l=8.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 250 0 0 {name=l14 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2200 310 0 0 {name=l15 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 2200 420 0 0 {name=R5 w=1u l=8.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 390 0 0 {name=l16 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2200 450 0 0 {name=l17 sig_type=std_logic lab=TH}
T {wire loads} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 3100 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 140 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3100 110 0 0 {name=l20 sig_type=std_logic lab=TH}
C {lab_pin.sym} 3100 170 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 280 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 250 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 3100 310 0 0 {name=l23 sig_type=std_logic lab=VSS}
