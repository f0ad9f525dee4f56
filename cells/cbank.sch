v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cbank: typed out by tools/spice2sch.py from cells/cbank.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=T}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=RNG_H}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=RNG_HB}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VSS}
T {fixed unit} 340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l0 sig_type=std_logic lab=T}
C {lab_pin.sym} 400 30 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {0.73 pF, the node's fixed loads make up the rest} 520 -10 0 0 0.25 0.25 {}
T {switched unit} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C2 model=cap_cmim w=36.46u l=36.465u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l2 sig_type=std_logic lab=M}
C {lab_pin.sym} 1300 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=M1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l4 sig_type=std_logic lab=T}
C {lab_pin.sym} 1280 140 0 0 {name=l5 sig_type=std_logic lab=RNG_HB}
C {lab_pin.sym} 1320 170 0 1 {name=l6 sig_type=std_logic lab=M}
C {lab_pin.sym} 1320 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=M2 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l8 sig_type=std_logic lab=T}
C {lab_pin.sym} 1280 280 0 0 {name=l9 sig_type=std_logic lab=RNG_H}
C {lab_pin.sym} 1320 250 0 1 {name=l10 sig_type=std_logic lab=M}
C {lab_pin.sym} 1320 280 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {wire loads} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l12 sig_type=std_logic lab=M}
C {lab_pin.sym} 2200 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
