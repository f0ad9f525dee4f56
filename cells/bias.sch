v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    conveyor and servo bias currents from IREF} -240 -500 0 0 0.5 0.5 {}
C {iopin.sym} -240 40 0 1 {name=p0 lab=IREF}
C {iopin.sym} -240 -400 0 1 {name=p1 lab=RNG_HB}
C {iopin.sym} 1120 140 0 0 {name=p2 lab=IB1}
C {iopin.sym} 1680 140 0 0 {name=p3 lab=IB2}
C {iopin.sym} 2240 140 0 0 {name=p4 lab=IB3}
C {iopin.sym} 2800 140 0 0 {name=p5 lab=IBS}
C {iopin.sym} -240 -460 0 1 {name=p6 lab=NR}
C {iopin.sym} -240 -430 0 1 {name=p7 lab=PG}
C {iopin.sym} -240 -370 0 1 {name=p8 lab=VDD}
C {iopin.sym} -240 -340 0 1 {name=p9 lab=VSS}
T {reference} -60 360 0 0 0.3 0.3 {}
T {stacked so the cascode gate sits on IREF} -60 390 0 0 0.2 0.2 {}
N -240 40 -120 40 {}
N -120 40 -20 40 {}
N -20 40 20 40 {}
N 20 40 160 40 {}
N 20 40 20 70 {}
N -20 40 -20 100 {}
C {sg13g2_pr/cap_cpara.sym} -120 70 0 1 {name=C1 model=cparasitic C=20f spiceprefix=X}
N -120 100 -120 120 {}
C {lab_pin.sym} -120 120 0 0 {name=l1 lab=VSS}
T {wire load} -200 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 100 80 100 {}
C {lab_pin.sym} 80 100 0 1 {name=l2 lab=VSS}
N 20 130 20 150 {}
N 20 150 20 180 {}
N 20 180 20 210 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M2 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 240 20 270 {}
N 20 270 20 300 {}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=VSS}
N -20 240 -20 180 {}
N -20 180 20 180 {}
N 20 150 140 150 {}
C {lab_wire.sym} 90 150 0 0 {name=l4 lab=NR}
N 140 150 140 240 {}
N 140 240 180 240 {}
N 160 40 160 100 {}
N 160 100 180 100 {}
T {mirror into the pmos reference} 180 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 100 280 100 {}
C {lab_pin.sym} 280 100 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=M4 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 240 220 270 {}
N 220 270 220 300 {}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=VSS}
N 220 130 220 210 {}
C {lab_wire.sym} 220 170 0 0 {name=l7 lab=NC}
T {pmos reference} 100 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M7 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -180 220 -210 {}
N 220 -210 220 -240 {}
C {lab_pin.sym} 220 -240 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -60 0 1 {name=M8 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -60 160 -60 {}
C {lab_pin.sym} 160 -60 0 0 {name=l9 lab=VDD}
N 220 -150 220 -90 {}
C {lab_wire.sym} 220 -120 0 0 {name=l10 lab=PS}
N 220 -30 220 0 {}
N 220 0 220 70 {}
C {lab_wire.sym} 220 40 0 0 {name=l11 lab=PG}
N 180 -180 100 -180 {}
N 100 -180 100 -90 {}
N 100 -90 100 0 {}
N 100 0 220 0 {}
N 100 -90 60 -90 {}
C {sg13g2_pr/cap_cpara.sym} 60 -60 0 1 {name=C2 model=cparasitic C=20f spiceprefix=X}
N 60 -30 60 -10 {}
C {lab_pin.sym} 60 -10 0 0 {name=l12 lab=VSS}
T {wire load} -20 0 0 0 0.2 0.2 {}
T {cascode gate} 360 -220 0 0 0.3 0.3 {}
N 260 -60 380 -60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sets the mirror drains
near 0.5 V below VDD} 460 -110 0 0 0.2 0.2 {}
N 420 -60 420 -90 {}
N 420 -90 420 -110 {}
C {lab_pin.sym} 420 -110 0 0 {name=l13 lab=VDD}
N 380 -60 380 0 {}
N 380 0 420 0 {}
N 420 -30 420 0 {}
N 420 0 420 100 {}
N 420 100 420 210 {}
C {lab_wire.sym} 420 160 0 0 {name=l14 lab=VCP}
N 420 100 480 100 {}
C {sg13g2_pr/cap_cpara.sym} 480 130 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
N 480 160 480 180 {}
C {lab_pin.sym} 480 180 0 0 {name=l15 lab=VSS}
T {wire load} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 240 420 270 {}
N 420 270 420 300 {}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=VSS}
N 140 240 140 340 {}
N 140 340 360 340 {}
N 360 340 360 240 {}
N 360 240 380 240 {}
T {IB1} 640 -320 0 0 0.3 0.3 {}
T {5 uA always and 15 uA in the 10 MHz range} 640 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -180 0 0 {name=M12 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -180 720 -210 {}
N 720 -210 720 -240 {}
C {lab_pin.sym} 720 -240 0 0 {name=l20 lab=VDD}
N 680 -180 640 -180 {}
C {lab_pin.sym} 640 -180 0 0 {name=l21 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=M13 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -60 780 -60 {}
C {lab_pin.sym} 780 -60 0 1 {name=l22 lab=VDD}
N 680 -60 640 -60 {}
C {lab_pin.sym} 640 -60 0 0 {name=l23 lab=VCP}
N 720 -150 720 -90 {}
C {lab_wire.sym} 720 -120 0 0 {name=l24 lab=SA1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -180 0 0 {name=M14 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -180 960 -210 {}
N 960 -210 960 -240 {}
C {lab_pin.sym} 960 -240 0 0 {name=l25 lab=VDD}
N 920 -180 880 -180 {}
C {lab_pin.sym} 880 -180 0 0 {name=l26 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -60 0 0 {name=M15 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -60 1020 -60 {}
C {lab_pin.sym} 1020 -60 0 1 {name=l27 lab=VDD}
N 920 -60 880 -60 {}
C {lab_pin.sym} 880 -60 0 0 {name=l28 lab=VCP}
N 960 -150 960 -90 {}
C {lab_wire.sym} 960 -120 0 0 {name=l29 lab=SB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 60 0 0 {name=SW0 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 60 1020 60 {}
C {lab_pin.sym} 1020 60 0 1 {name=l30 lab=VDD}
N 920 60 880 60 {}
C {lab_pin.sym} 880 60 0 0 {name=l31 lab=RNG_HB}
N 960 -30 960 30 {}
C {lab_wire.sym} 960 0 0 0 {name=l32 lab=SB1C}
T {off in the 1 MHz range, below
the cascode so no node floats} 740 160 0 0 0.2 0.2 {}
N 720 -30 720 140 {}
N 960 90 960 140 {}
N 720 140 960 140 {}
N 960 140 1040 140 {}
N 1040 140 1120 140 {}
C {sg13g2_pr/cap_cpara.sym} 1040 170 0 1 {name=C5 model=cparasitic C=20f spiceprefix=X}
N 1040 200 1040 220 {}
C {lab_pin.sym} 1040 220 0 0 {name=l33 lab=VSS}
T {IB2} 1200 -320 0 0 0.3 0.3 {}
T {5 uA always and 15 uA in the 10 MHz range} 1200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -180 0 0 {name=M16 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 -180 1280 -210 {}
N 1280 -210 1280 -240 {}
C {lab_pin.sym} 1280 -240 0 0 {name=l40 lab=VDD}
N 1240 -180 1200 -180 {}
C {lab_pin.sym} 1200 -180 0 0 {name=l41 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -60 0 0 {name=M17 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 -60 1340 -60 {}
C {lab_pin.sym} 1340 -60 0 1 {name=l42 lab=VDD}
N 1240 -60 1200 -60 {}
C {lab_pin.sym} 1200 -60 0 0 {name=l43 lab=VCP}
N 1280 -150 1280 -90 {}
C {lab_wire.sym} 1280 -120 0 0 {name=l44 lab=SA2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -180 0 0 {name=M18 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -180 1520 -210 {}
N 1520 -210 1520 -240 {}
C {lab_pin.sym} 1520 -240 0 0 {name=l45 lab=VDD}
N 1480 -180 1440 -180 {}
C {lab_pin.sym} 1440 -180 0 0 {name=l46 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -60 0 0 {name=M19 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -60 1580 -60 {}
C {lab_pin.sym} 1580 -60 0 1 {name=l47 lab=VDD}
N 1480 -60 1440 -60 {}
C {lab_pin.sym} 1440 -60 0 0 {name=l48 lab=VCP}
N 1520 -150 1520 -90 {}
C {lab_wire.sym} 1520 -120 0 0 {name=l49 lab=SB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 0 0 {name=SW1 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 60 1580 60 {}
C {lab_pin.sym} 1580 60 0 1 {name=l50 lab=VDD}
N 1480 60 1440 60 {}
C {lab_pin.sym} 1440 60 0 0 {name=l51 lab=RNG_HB}
N 1520 -30 1520 30 {}
C {lab_wire.sym} 1520 0 0 0 {name=l52 lab=SB2C}
N 1280 -30 1280 140 {}
N 1520 90 1520 140 {}
N 1280 140 1520 140 {}
N 1520 140 1600 140 {}
N 1600 140 1680 140 {}
C {sg13g2_pr/cap_cpara.sym} 1600 170 0 1 {name=C6 model=cparasitic C=20f spiceprefix=X}
N 1600 200 1600 220 {}
C {lab_pin.sym} 1600 220 0 0 {name=l53 lab=VSS}
T {IB3} 1760 -320 0 0 0.3 0.3 {}
T {5 uA always and 15 uA in the 10 MHz range} 1760 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -180 0 0 {name=M20 l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -180 1840 -210 {}
N 1840 -210 1840 -240 {}
C {lab_pin.sym} 1840 -240 0 0 {name=l60 lab=VDD}
N 1800 -180 1760 -180 {}
C {lab_pin.sym} 1760 -180 0 0 {name=l61 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -60 0 0 {name=M21 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 -60 1900 -60 {}
C {lab_pin.sym} 1900 -60 0 1 {name=l62 lab=VDD}
N 1800 -60 1760 -60 {}
C {lab_pin.sym} 1760 -60 0 0 {name=l63 lab=VCP}
N 1840 -150 1840 -90 {}
C {lab_wire.sym} 1840 -120 0 0 {name=l64 lab=SA3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -180 0 0 {name=M22 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 -180 2080 -210 {}
N 2080 -210 2080 -240 {}
C {lab_pin.sym} 2080 -240 0 0 {name=l65 lab=VDD}
N 2040 -180 2000 -180 {}
C {lab_pin.sym} 2000 -180 0 0 {name=l66 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -60 0 0 {name=M23 l=1u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 -60 2140 -60 {}
C {lab_pin.sym} 2140 -60 0 1 {name=l67 lab=VDD}
N 2040 -60 2000 -60 {}
C {lab_pin.sym} 2000 -60 0 0 {name=l68 lab=VCP}
N 2080 -150 2080 -90 {}
C {lab_wire.sym} 2080 -120 0 0 {name=l69 lab=SB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 60 0 0 {name=SW2 l=0.4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 60 2140 60 {}
C {lab_pin.sym} 2140 60 0 1 {name=l70 lab=VDD}
N 2040 60 2000 60 {}
C {lab_pin.sym} 2000 60 0 0 {name=l71 lab=RNG_HB}
N 2080 -30 2080 30 {}
C {lab_wire.sym} 2080 0 0 0 {name=l72 lab=SB3C}
N 1840 -30 1840 140 {}
N 2080 90 2080 140 {}
N 1840 140 2080 140 {}
N 2080 140 2160 140 {}
N 2160 140 2240 140 {}
C {sg13g2_pr/cap_cpara.sym} 2160 170 0 1 {name=C7 model=cparasitic C=20f spiceprefix=X}
N 2160 200 2160 220 {}
C {lab_pin.sym} 2160 220 0 0 {name=l73 lab=VSS}
T {IBS} 2320 -320 0 0 0.3 0.3 {}
T {1.25 uA always and 3.75 uA in the 10 MHz range} 2320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -180 0 0 {name=M24 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2400 -180 2400 -210 {}
N 2400 -210 2400 -240 {}
C {lab_pin.sym} 2400 -240 0 0 {name=l80 lab=VDD}
N 2360 -180 2320 -180 {}
C {lab_pin.sym} 2320 -180 0 0 {name=l81 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -60 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2400 -60 2460 -60 {}
C {lab_pin.sym} 2460 -60 0 1 {name=l82 lab=VDD}
N 2360 -60 2320 -60 {}
C {lab_pin.sym} 2320 -60 0 0 {name=l83 lab=VCP}
N 2400 -150 2400 -90 {}
C {lab_wire.sym} 2400 -120 0 0 {name=l84 lab=SAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -180 0 0 {name=M26 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -180 2640 -210 {}
N 2640 -210 2640 -240 {}
C {lab_pin.sym} 2640 -240 0 0 {name=l85 lab=VDD}
N 2600 -180 2560 -180 {}
C {lab_pin.sym} 2560 -180 0 0 {name=l86 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -60 0 0 {name=M27 l=1u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -60 2700 -60 {}
C {lab_pin.sym} 2700 -60 0 1 {name=l87 lab=VDD}
N 2600 -60 2560 -60 {}
C {lab_pin.sym} 2560 -60 0 0 {name=l88 lab=VCP}
N 2640 -150 2640 -90 {}
C {lab_wire.sym} 2640 -120 0 0 {name=l89 lab=SBS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 60 0 0 {name=SW3 l=0.4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 60 2700 60 {}
C {lab_pin.sym} 2700 60 0 1 {name=l90 lab=VDD}
N 2600 60 2560 60 {}
C {lab_pin.sym} 2560 60 0 0 {name=l91 lab=RNG_HB}
N 2640 -30 2640 30 {}
C {lab_wire.sym} 2640 0 0 0 {name=l92 lab=SBSC}
N 2400 -30 2400 140 {}
N 2640 90 2640 140 {}
N 2400 140 2640 140 {}
N 2640 140 2720 140 {}
N 2720 140 2800 140 {}
C {sg13g2_pr/cap_cpara.sym} 2720 170 0 1 {name=C8 model=cparasitic C=20f spiceprefix=X}
N 2720 200 2720 220 {}
C {lab_pin.sym} 2720 220 0 0 {name=l93 lab=VSS}
