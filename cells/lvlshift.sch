v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift.sch    RANGE level shifter from VDDL to VDD} -260 -620 0 0 0.5 0.5 {}
C {iopin.sym} -260 -40 0 1 {name=p0 lab=RANGE}
C {iopin.sym} 1440 -200 0 0 {name=p1 lab=RNG_H}
C {iopin.sym} 1440 200 0 0 {name=p2 lab=RNG_HB}
C {iopin.sym} -260 -540 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -260 -510 0 0 {name=p4 lab=VDD}
C {iopin.sym} -260 -480 0 0 {name=p5 lab=VSS}
T {VDDL inverter} -60 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -120 20 -150 {}
N 20 -150 20 -180 {}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 40 20 70 {}
N 20 70 20 100 {}
C {lab_pin.sym} 20 100 0 0 {name=l2 lab=VSS}
N 20 -90 20 -40 {}
N 20 -40 20 10 {}
N -20 -120 -20 -40 {}
N -20 -40 -20 40 {}
N -260 -40 -160 -40 {}
N -160 -40 -80 -40 {}
N -80 -40 -20 -40 {}
C {sg13g2_pr/cap_cpara.sym} -160 -10 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N -160 20 -160 40 {}
C {lab_pin.sym} -160 40 0 0 {name=l3 lab=VSS}
T {wire load} -150 50 0 0 0.2 0.2 {}
N -80 -40 -80 150 {}
N -80 150 200 150 {}
N 200 150 200 60 {}
N 200 60 240 60 {}
N 20 -40 80 -40 {}
C {lab_wire.sym} 60 -40 0 0 {name=l4 lab=INB}
N 80 -40 80 240 {}
N 80 240 700 240 {}
N 700 240 700 60 {}
N 700 60 680 60 {}
C {sg13g2_pr/cap_cpara.sym} 80 270 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 80 300 80 320 {}
C {lab_pin.sym} 80 320 0 0 {name=l5 lab=VSS}
T {wire load} 90 330 0 0 0.2 0.2 {}
T {current-limited cross-coupled pull-ups} 240 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 1 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -260 280 -290 {}
N 280 -290 280 -320 {}
C {lab_pin.sym} 280 -320 0 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -260 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 -260 640 -290 {}
N 640 -290 640 -320 {}
C {lab_pin.sym} 640 -320 0 0 {name=l7 lab=VDD}
N 320 -260 460 -260 {}
N 460 -260 600 -260 {}
N 460 -260 460 -230 {}
C {lab_pin.sym} 460 -230 0 1 {name=l8 lab=VSS}
N 280 -230 280 -170 {}
C {lab_wire.sym} 280 -200 0 0 {name=l9 lab=YA}
N 640 -230 640 -170 {}
C {lab_wire.sym} 640 -200 0 0 {name=l10 lab=YB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 1 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -140 220 -140 {}
C {lab_pin.sym} 220 -140 0 0 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -140 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 -140 700 -140 {}
C {lab_pin.sym} 700 -140 0 1 {name=l12 lab=VDD}
N 280 -110 280 -60 {}
N 280 -60 280 -20 {}
N 280 -20 280 30 {}
C {lab_wire.sym} 280 10 0 0 {name=l13 lab=XA}
N 640 -110 640 -60 {}
N 640 -60 640 0 {}
N 640 0 640 30 {}
C {lab_wire.sym} 640 -30 0 0 {name=l14 lab=XB}
N 320 -140 400 -140 {}
N 400 -140 400 -60 {}
N 400 -60 640 -60 {}
N 600 -140 480 -140 {}
N 480 -140 480 -20 {}
N 480 -20 280 -20 {}
T {pull-downs} 200 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 60 0 0 {name=M3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 60 280 90 {}
N 280 90 280 120 {}
C {lab_pin.sym} 280 120 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 1 {name=M4 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 60 640 90 {}
N 640 90 640 120 {}
C {lab_pin.sym} 640 120 0 0 {name=l16 lab=VSS}
T {power-up state} 160 -580 0 0 0.3 0.3 {}
T {XA follows VDD} 420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -430 2 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 400 -460 400 -480 {}
C {lab_pin.sym} 400 -480 0 0 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 140 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper then holds XB low} 560 180 0 0 0.2 0.2 {}
N 540 140 540 170 {}
N 540 170 540 200 {}
C {lab_pin.sym} 540 200 0 0 {name=l18 lab=VSS}
N 540 110 540 30 {}
N 540 30 640 30 {}
N 480 -20 480 140 {}
N 480 140 500 140 {}
C {sg13g2_pr/cap_cmim.sym} 760 30 0 1 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {XB stays at VSS} 720 90 0 0 0.2 0.2 {}
N 760 60 760 80 {}
C {lab_pin.sym} 760 80 0 0 {name=l19 lab=VSS}
N 640 0 760 0 {}
N 760 0 820 0 {}
N 820 0 820 200 {}
N 820 200 880 200 {}
C {sg13g2_pr/cap_cpara.sym} 820 230 0 1 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 820 260 820 280 {}
C {lab_pin.sym} 820 280 0 0 {name=l20 lab=VSS}
T {wire load} 740 290 0 0 0.2 0.2 {}
N 280 -60 160 -60 {}
N 160 -60 160 -400 {}
N 160 -400 400 -400 {}
N 400 -400 840 -400 {}
N 840 -400 840 -200 {}
N 840 -200 880 -200 {}
C {sg13g2_pr/cap_cpara.sym} 160 -30 0 1 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 160 0 160 20 {}
C {lab_pin.sym} 160 20 0 0 {name=l21 lab=VSS}
T {wire load} 90 30 0 0 0.2 0.2 {}
T {RNG_H buffer} 880 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -270 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -130 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -270 920 -300 {}
N 920 -300 920 -320 {}
C {lab_pin.sym} 920 -320 0 0 {name=l22 lab=VDD}
N 920 -130 920 -100 {}
N 920 -100 920 -80 {}
C {lab_pin.sym} 920 -80 0 0 {name=l23 lab=VSS}
N 920 -240 920 -200 {}
N 920 -200 920 -160 {}
N 880 -270 880 -200 {}
N 880 -200 880 -130 {}
N 920 -200 1080 -200 {}
C {lab_wire.sym} 1020 -200 0 0 {name=l24 lab=HA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -270 0 0 {name=M13 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -130 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 -270 1120 -300 {}
N 1120 -300 1120 -320 {}
C {lab_pin.sym} 1120 -320 0 0 {name=l25 lab=VDD}
N 1120 -130 1120 -100 {}
N 1120 -100 1120 -80 {}
C {lab_pin.sym} 1120 -80 0 0 {name=l26 lab=VSS}
N 1120 -240 1120 -200 {}
N 1120 -200 1120 -160 {}
N 1080 -270 1080 -200 {}
N 1080 -200 1080 -130 {}
N 1120 -200 1280 -200 {}
C {lab_wire.sym} 1220 -200 0 0 {name=l27 lab=HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -270 0 0 {name=M15 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -130 0 0 {name=M14 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 -270 1320 -300 {}
N 1320 -300 1320 -320 {}
C {lab_pin.sym} 1320 -320 0 0 {name=l28 lab=VDD}
N 1320 -130 1320 -100 {}
N 1320 -100 1320 -80 {}
C {lab_pin.sym} 1320 -80 0 0 {name=l29 lab=VSS}
N 1320 -240 1320 -200 {}
N 1320 -200 1320 -160 {}
N 1280 -270 1280 -200 {}
N 1280 -200 1280 -130 {}
N 1320 -200 1440 -200 {}
T {RNG_HB buffer} 880 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 130 0 0 {name=M17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 270 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 130 920 100 {}
N 920 100 920 80 {}
C {lab_pin.sym} 920 80 0 0 {name=l30 lab=VDD}
N 920 270 920 300 {}
N 920 300 920 320 {}
C {lab_pin.sym} 920 320 0 0 {name=l31 lab=VSS}
N 920 160 920 200 {}
N 920 200 920 240 {}
N 880 130 880 200 {}
N 880 200 880 270 {}
N 920 200 1080 200 {}
C {lab_wire.sym} 1020 200 0 0 {name=l32 lab=LA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 130 0 0 {name=M19 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 270 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 130 1120 100 {}
N 1120 100 1120 80 {}
C {lab_pin.sym} 1120 80 0 0 {name=l33 lab=VDD}
N 1120 270 1120 300 {}
N 1120 300 1120 320 {}
C {lab_pin.sym} 1120 320 0 0 {name=l34 lab=VSS}
N 1120 160 1120 200 {}
N 1120 200 1120 240 {}
N 1080 130 1080 200 {}
N 1080 200 1080 270 {}
N 1120 200 1280 200 {}
C {lab_wire.sym} 1220 200 0 0 {name=l35 lab=LB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 130 0 0 {name=M21 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 270 0 0 {name=M20 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 130 1320 100 {}
N 1320 100 1320 80 {}
C {lab_pin.sym} 1320 80 0 0 {name=l36 lab=VDD}
N 1320 270 1320 300 {}
N 1320 300 1320 320 {}
C {lab_pin.sym} 1320 320 0 0 {name=l37 lab=VSS}
N 1320 160 1320 200 {}
N 1320 200 1320 240 {}
N 1280 130 1280 200 {}
N 1280 200 1280 270 {}
N 1320 200 1440 200 {}
