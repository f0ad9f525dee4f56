v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii.sch    CCII+ with rail-to-rail Y and class-AB X} 0 -860 0 0 0.6 0.6 {}
C {iopin.sym} 2000 0 0 1 {name=p0 lab=Y}
C {iopin.sym} 4620 -120 0 0 {name=p1 lab=X}
C {iopin.sym} 2000 640 0 1 {name=p2 lab=XS}
C {iopin.sym} 5060 -120 0 0 {name=p3 lab=Z}
C {iopin.sym} -100 200 0 1 {name=p4 lab=IB}
C {iopin.sym} 0 -760 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 -730 0 1 {name=p6 lab=VSS}
T {bias reference} 40 -500 0 0 0.3 0.3 {}
T {cascode gate references} 440 -500 0 0 0.3 0.3 {}
T {pair handover level} 840 -500 0 0 0.3 0.3 {}
T {class-AB references} 1040 -470 0 0 0.3 0.3 {}
T {output cascode references} 1440 -500 0 0 0.3 0.3 {}
N -100 200 80 200 {}
N 80 200 120 200 {}
N 120 200 120 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA diode, 5 uA
in the 1 MHz range} 130 340 0 0 0.2 0.2 {}
N 120 300 120 330 {}
N 120 330 120 350 {}
C {lab_pin.sym} 120 350 0 0 {name=l1 lab=VSS}
N 80 300 80 200 {}
N 80 300 80 420 {}
N 80 420 280 420 {}
N 280 420 680 420 {}
N 680 420 880 420 {}
N 880 420 1280 420 {}
N 1280 420 1680 420 {}
C {lab_wire.sym} 200 420 0 0 {name=l2 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vdsat for
the tail mirror} 330 -262 0 0 0.2 0.2 {}
N 320 -300 320 -330 {}
N 320 -330 320 -350 {}
C {lab_pin.sym} 320 -350 0 0 {name=l3 lab=VDD}
N 280 -300 280 -240 {}
N 280 -240 320 -240 {}
N 280 -300 280 -420 {}
N 280 -420 480 -420 {}
N 480 -420 1080 -420 {}
N 1080 -420 1480 -420 {}
C {lab_wire.sym} 400 -420 0 0 {name=l4 lab=PB}
N 320 -270 320 -240 {}
N 320 -240 320 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MB2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 300 320 330 {}
N 320 330 320 350 {}
C {lab_pin.sym} 320 350 0 0 {name=l5 lab=VSS}
N 280 300 280 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MB4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -300 520 -330 {}
N 520 -330 520 -350 {}
C {lab_pin.sym} 520 -350 0 0 {name=l6 lab=VDD}
N 480 -300 480 -420 {}
N 520 -270 520 240 {}
N 520 240 520 270 {}
C {lab_wire.sym} 520 0 0 0 {name=l7 lab=NCB}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MB5 l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks keep 0.25 V} 530 340 0 0 0.2 0.2 {}
N 520 300 520 330 {}
N 520 330 520 350 {}
C {lab_pin.sym} 520 350 0 0 {name=l8 lab=VSS}
N 480 300 480 240 {}
N 480 240 520 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MB7 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -300 720 -330 {}
N 720 -330 720 -350 {}
C {lab_pin.sym} 720 -350 0 0 {name=l9 lab=VDD}
N 680 -300 680 -240 {}
N 680 -240 720 -240 {}
N 720 -270 720 -240 {}
N 720 -240 720 270 {}
C {lab_wire.sym} 720 0 0 0 {name=l10 lab=PCB}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MB6 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 300 720 330 {}
N 720 330 720 350 {}
C {lab_pin.sym} 720 350 0 0 {name=l11 lab=VSS}
N 680 300 680 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MB9 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {handover 2.1 V at tt,
tail saturated at
every corner} 930 -262 0 0 0.2 0.2 {}
N 920 -300 920 -330 {}
N 920 -330 920 -350 {}
C {lab_pin.sym} 920 -350 0 0 {name=l12 lab=VDD}
N 880 -300 880 -240 {}
N 880 -240 920 -240 {}
N 920 -270 920 -240 {}
N 920 -240 920 -130 {}
C {lab_wire.sym} 920 -180 0 0 {name=l13 lab=SWM}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MB10 l=1u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -100 920 -130 {}
N 880 -100 880 -40 {}
N 880 -40 920 -40 {}
N 920 -70 920 -40 {}
N 920 -40 920 270 {}
C {lab_wire.sym} 920 100 0 0 {name=l14 lab=SWB}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MB8 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 300 920 330 {}
N 920 330 920 350 {}
C {lab_pin.sym} 920 350 0 0 {name=l15 lab=VSS}
N 880 300 880 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MB11 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 -300 1120 -330 {}
N 1120 -330 1120 -350 {}
C {lab_pin.sym} 1120 -350 0 0 {name=l16 lab=VDD}
N 1080 -300 1080 -420 {}
N 1120 -270 1120 40 {}
N 1120 40 1120 70 {}
C {lab_wire.sym} 1120 -100 0 0 {name=l17 lab=ABN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MB12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {density of MABN} 1130 140 0 0 0.2 0.2 {}
N 1120 100 1180 100 {}
C {lab_pin.sym} 1180 100 0 1 {name=l18 lab=VSS}
N 1080 100 1080 40 {}
N 1080 40 1120 40 {}
N 1120 130 1120 240 {}
N 1120 240 1120 270 {}
C {lab_wire.sym} 1120 200 0 0 {name=l19 lab=ABNM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MB13 l=0.45u w=5.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output nmos / 24} 1130 340 0 0 0.2 0.2 {}
N 1120 300 1120 330 {}
N 1120 330 1120 350 {}
C {lab_pin.sym} 1120 350 0 0 {name=l20 lab=VSS}
N 1080 300 1080 240 {}
N 1080 240 1120 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MB16 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output pmos / 24} 1330 -262 0 0 0.2 0.2 {}
N 1320 -300 1320 -330 {}
N 1320 -330 1320 -350 {}
C {lab_pin.sym} 1320 -350 0 0 {name=l21 lab=VDD}
N 1280 -300 1280 -240 {}
N 1280 -240 1320 -240 {}
N 1320 -270 1320 -240 {}
N 1320 -240 1320 -130 {}
C {lab_wire.sym} 1320 -180 0 0 {name=l22 lab=ABPM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MB15 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {density of MABP} 1330 -62 0 0 0.2 0.2 {}
N 1320 -100 1380 -100 {}
C {lab_pin.sym} 1380 -100 0 1 {name=l23 lab=VDD}
N 1280 -100 1280 -40 {}
N 1280 -40 1320 -40 {}
N 1320 -70 1320 -40 {}
N 1320 -40 1320 270 {}
C {lab_wire.sym} 1320 100 0 0 {name=l24 lab=ABP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MB14 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 300 1320 330 {}
N 1320 330 1320 350 {}
C {lab_pin.sym} 1320 350 0 0 {name=l25 lab=VSS}
N 1280 300 1280 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MB17 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -300 1520 -330 {}
N 1520 -330 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 0 {name=l26 lab=VDD}
N 1480 -300 1480 -420 {}
N 1520 -270 1520 40 {}
N 1520 40 1520 70 {}
C {lab_wire.sym} 1520 -100 0 0 {name=l27 lab=NCO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MB18 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {density of MNOC} 1530 140 0 0 0.2 0.2 {}
N 1520 100 1580 100 {}
C {lab_pin.sym} 1580 100 0 1 {name=l28 lab=VSS}
N 1480 100 1480 40 {}
N 1480 40 1520 40 {}
N 1480 100 1480 300 {}
N 1520 130 1520 270 {}
C {lab_wire.sym} 1520 200 0 0 {name=l29 lab=NCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MB21 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.17 V across
the output nmos} 1530 340 0 0 0.2 0.2 {}
N 1520 300 1520 330 {}
N 1520 330 1520 350 {}
C {lab_pin.sym} 1520 350 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MB22 l=0.8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.15 V across
the output pmos} 1730 -262 0 0 0.2 0.2 {}
N 1720 -300 1720 -330 {}
N 1720 -330 1720 -350 {}
C {lab_pin.sym} 1720 -350 0 0 {name=l31 lab=VDD}
N 1680 -300 1680 -100 {}
N 1720 -270 1720 -130 {}
C {lab_wire.sym} 1720 -180 0 0 {name=l32 lab=PCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=MB20 l=0.8u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {density of MPOC} 1730 -62 0 0 0.2 0.2 {}
N 1720 -100 1780 -100 {}
C {lab_pin.sym} 1780 -100 0 1 {name=l33 lab=VDD}
N 1680 -100 1680 -40 {}
N 1680 -40 1720 -40 {}
N 1720 -70 1720 -40 {}
N 1720 -40 1720 270 {}
C {lab_wire.sym} 1720 100 0 0 {name=l34 lab=PCO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MB19 l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 300 1720 330 {}
N 1720 330 1720 350 {}
C {lab_pin.sym} 1720 350 0 0 {name=l35 lab=VSS}
N 1680 300 1680 420 {}
T {p input pair} 2180 -540 0 0 0.3 0.3 {}
N 2000 0 2140 0 {}
N 2140 -300 2140 0 {}
N 2140 0 2140 300 {}
N 2140 -300 2180 -300 {}
N 2140 300 2180 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -420 0 0 {name=MPT l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 uA tail} 2370 -430 0 0 0.2 0.2 {}
N 2300 -420 2300 -450 {}
N 2300 -450 2300 -470 {}
C {lab_pin.sym} 2300 -470 0 0 {name=l40 lab=VDD}
N 2260 -420 2220 -420 {}
C {lab_pin.sym} 2220 -420 0 0 {name=l41 lab=PB}
N 2300 -390 2300 -360 {}
N 2220 -330 2220 -360 {}
N 2220 -360 2300 -360 {}
N 2300 -360 2480 -360 {}
N 2480 -360 2480 -330 {}
N 2480 -360 2680 -360 {}
N 2680 -360 2680 -330 {}
C {lab_wire.sym} 2250 -360 0 0 {name=l42 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MP1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion for gm,
well on VDD keeps
Y load flat} 2230 -262 0 0 0.2 0.2 {}
N 2220 -300 2280 -300 {}
C {lab_pin.sym} 2280 -300 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -300 0 0 {name=MP2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -300 2540 -300 {}
C {lab_pin.sym} 2540 -300 0 1 {name=l44 lab=VDD}
N 2400 -300 2440 -300 {}
N 2400 -300 2400 300 {}
N 2400 300 2440 300 {}
N 2400 300 2400 640 {}
N 2000 640 2400 640 {}
T {tail current switch} 2640 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -300 0 0 {name=MSW l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same well as the pair} 2690 -420 0 0 0.2 0.2 {}
N 2680 -300 2740 -300 {}
C {lab_pin.sym} 2740 -300 0 1 {name=l45 lab=VDD}
N 2640 -300 2640 -240 {}
C {lab_pin.sym} 2640 -240 0 0 {name=l46 lab=SWB}
N 2680 -270 2680 -220 {}
C {lab_pin.sym} 2680 -220 0 1 {name=l47 lab=SWD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -180 0 1 {name=MSD l=2u w=5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode of the sensed sixth} 2950 -100 0 0 0.2 0.2 {}
N 3000 -180 3000 -150 {}
N 3000 -150 3000 -130 {}
C {lab_pin.sym} 3000 -130 0 0 {name=l48 lab=VSS}
N 3000 -210 3000 -240 {}
N 3000 -240 3000 -260 {}
C {lab_pin.sym} 3000 -260 0 1 {name=l49 lab=SWN}
N 3040 -180 3040 -240 {}
N 3040 -240 3000 -240 {}
N 3040 -180 3080 -180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -180 0 0 {name=MSC l=2u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a quarter of MSD} 3130 -100 0 0 0.2 0.2 {}
N 3120 -180 3120 -150 {}
N 3120 -150 3120 -130 {}
C {lab_pin.sym} 3120 -130 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -360 0 0 {name=MSP l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 -360 3120 -390 {}
N 3120 -390 3120 -410 {}
C {lab_pin.sym} 3120 -410 0 0 {name=l51 lab=VDD}
N 3080 -360 3080 -300 {}
N 3080 -300 3120 -300 {}
N 3120 -330 3120 -300 {}
N 3120 -300 3120 -210 {}
C {lab_wire.sym} 3120 -250 0 0 {name=l52 lab=SWP}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 160 0 0 {name=MSL l=4u w=9.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MSP less 5 %, returns
the sensed sixth so the
idle current stays flat} 3110 195 0 0 0.2 0.2 {}
N 3100 160 3100 130 {}
N 3100 130 3100 110 {}
C {lab_pin.sym} 3100 110 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 3060 160 0 0 {name=l54 lab=SWP}
N 3100 190 3100 250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 160 0 0 {name=MSR l=4u w=9.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 160 3600 130 {}
N 3600 130 3600 110 {}
C {lab_pin.sym} 3600 110 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 3560 160 0 0 {name=l56 lab=SWP}
N 3600 190 3600 270 {}
T {diverted tail split} 2540 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MSXL l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -90 2620 -110 {}
C {lab_pin.sym} 2620 -110 0 1 {name=l114 lab=SWD}
N 2620 -30 2620 -10 {}
N 2620 -60 2660 -60 {}
C {lab_pin.sym} 2660 -60 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2620 -10 0 1 {name=l115 lab=FNL}
N 2580 -60 2560 -60 {}
C {lab_pin.sym} 2560 -60 0 0 {name=l116 lab=VSS}
T {straight into the folds,
4 um long for matching} 2630 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 110 0 0 {name=MSXR l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 80 2620 60 {}
C {lab_pin.sym} 2620 60 0 1 {name=l117 lab=SWD}
N 2620 140 2620 160 {}
N 2620 110 2660 110 {}
C {lab_pin.sym} 2660 110 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 2620 160 0 1 {name=l118 lab=FNR}
N 2580 110 2560 110 {}
C {lab_pin.sym} 2560 110 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -60 0 0 {name=MSXD l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2780 -90 2780 -110 {}
C {lab_pin.sym} 2780 -110 0 1 {name=l120 lab=SWD}
N 2780 -30 2780 -10 {}
N 2780 -60 2795 -60 {}
C {lab_pin.sym} 2795 -60 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2780 -10 0 1 {name=l121 lab=SWN}
N 2740 -60 2720 -60 {}
C {lab_pin.sym} 2720 -60 0 0 {name=l122 lab=VSS}
T {a sixth of the split,
enough to turn the
n tail on in time} 2790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 110 0 0 {name=MSK l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2780 110 2780 80 {}
N 2780 80 2780 60 {}
C {lab_pin.sym} 2780 60 0 1 {name=l124 lab=VDD}
N 2780 140 2780 160 {}
C {lab_pin.sym} 2780 160 0 1 {name=l125 lab=SWD}
N 2740 110 2720 110 {}
C {lab_pin.sym} 2720 110 0 0 {name=l126 lab=PB}
T {1 uA keeps the split
conducting below the
handover, otherwise SWD
floats and Newton fails} 2790 120 0 0 0.2 0.2 {}
T {n input pair} 2180 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN1 l=0.8u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {38 um2 for offset} 2240 210 0 0 0.2 0.2 {}
N 2220 300 2280 300 {}
C {lab_pin.sym} 2280 300 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 300 0 0 {name=MN2 l=0.8u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 300 2540 300 {}
C {lab_pin.sym} 2540 300 0 1 {name=l58 lab=VSS}
N 2220 330 2220 360 {}
N 2220 360 2300 360 {}
N 2300 360 2480 360 {}
N 2480 360 2480 330 {}
N 2300 390 2300 360 {}
C {lab_wire.sym} 2260 360 0 0 {name=l59 lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 420 0 0 {name=MNT l=2u w=27.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {n pair gets 0.9 of the tail,
matches the p pair gm} 2040 445 0 0 0.2 0.2 {}
N 2300 420 2300 450 {}
N 2300 450 2300 470 {}
C {lab_pin.sym} 2300 470 0 0 {name=l60 lab=VSS}
N 2260 420 2220 420 {}
C {lab_pin.sym} 2220 420 0 0 {name=l61 lab=SWN}
N 2220 -270 2220 -150 {}
N 2220 -150 2880 -150 {}
N 2880 -150 2880 270 {}
N 2880 270 3600 270 {}
N 3600 270 3820 270 {}
N 2480 -270 2480 -180 {}
N 2480 -180 2920 -180 {}
N 2920 -180 2920 250 {}
N 2920 250 3100 250 {}
N 3100 250 3320 250 {}
N 2480 270 2480 230 {}
N 2480 230 2840 230 {}
N 2840 230 2840 -490 {}
N 2840 -490 3320 -490 {}
N 2220 270 2220 200 {}
N 2220 200 2800 200 {}
N 2800 200 2800 -510 {}
N 2800 -510 3820 -510 {}
C {lab_wire.sym} 2960 250 0 0 {name=l62 lab=FNL}
C {lab_wire.sym} 3000 270 0 0 {name=l63 lab=FNR}
C {lab_wire.sym} 2960 -490 0 0 {name=l64 lab=FPL}
C {lab_wire.sym} 2960 -510 0 0 {name=l65 lab=FPR}
T {folded summing stage} 3280 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -560 0 1 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -560 3320 -590 {}
N 3320 -590 3320 -610 {}
C {lab_pin.sym} 3320 -610 0 0 {name=l66 lab=VDD}
N 3320 -530 3320 -490 {}
N 3320 -490 3320 -450 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -420 0 1 {name=MPC3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -420 3260 -420 {}
C {lab_pin.sym} 3260 -420 0 0 {name=l67 lab=VDD}
N 3360 -420 3400 -420 {}
C {lab_pin.sym} 3400 -420 0 1 {name=l68 lab=PCB}
N 3320 -390 3320 -300 {}
N 3320 -300 3320 -240 {}
N 3320 -240 3320 -210 {}
C {lab_wire.sym} 3320 -340 0 0 {name=l69 lab=DLT}
N 3320 -300 3660 -300 {}
N 3660 -300 3660 -560 {}
N 3360 -560 3660 -560 {}
N 3660 -560 3780 -560 {}
T {floating current source} 3380 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -180 0 1 {name=MFP l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -180 3260 -180 {}
C {lab_pin.sym} 3260 -180 0 0 {name=l70 lab=VDD}
N 3360 -180 3400 -180 {}
C {lab_pin.sym} 3400 -180 0 1 {name=l71 lab=ABP}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -180 0 0 {name=MFN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3560 -180 3620 -180 {}
C {lab_pin.sym} 3620 -180 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 3520 -180 0 0 {name=l73 lab=ABN}
N 3320 -240 3560 -240 {}
N 3560 -240 3560 -210 {}
N 3320 -150 3320 -120 {}
N 3320 -120 3320 140 {}
N 3320 -120 3560 -120 {}
N 3560 -120 3560 -150 {}
C {lab_wire.sym} 3320 40 0 0 {name=l74 lab=DLB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 170 0 1 {name=MNC3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 170 3260 170 {}
C {lab_pin.sym} 3260 170 0 0 {name=l75 lab=VSS}
N 3360 170 3400 170 {}
C {lab_pin.sym} 3400 170 0 1 {name=l76 lab=NCB}
N 3320 200 3320 250 {}
N 3320 250 3320 280 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 310 0 1 {name=MN3 l=2u w=20.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {40 uA sinks, 1.5 % over
to take MSK's share} 3190 330 0 0 0.2 0.2 {}
N 3320 310 3320 340 {}
N 3320 340 3320 360 {}
C {lab_pin.sym} 3320 360 0 0 {name=l77 lab=VSS}
N 3360 310 3400 310 {}
C {lab_pin.sym} 3400 310 0 1 {name=l78 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -560 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -560 3820 -590 {}
N 3820 -590 3820 -610 {}
C {lab_pin.sym} 3820 -610 0 0 {name=l79 lab=VDD}
N 3820 -530 3820 -510 {}
N 3820 -510 3820 -450 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -420 0 0 {name=MPC4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -420 3880 -420 {}
C {lab_pin.sym} 3880 -420 0 1 {name=l80 lab=VDD}
N 3780 -420 3740 -420 {}
C {lab_pin.sym} 3740 -420 0 0 {name=l81 lab=PCB}
N 3820 -390 3820 -240 {}
N 3820 -240 3820 -210 {}
C {lab_wire.sym} 3820 -320 0 0 {name=l82 lab=GP}
T {class-AB control} 3900 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -180 0 0 {name=MABP l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -180 3880 -180 {}
C {lab_pin.sym} 3880 -180 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3780 -180 0 0 {name=l84 lab=ABP}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -180 0 0 {name=MABN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4020 -180 4080 -180 {}
C {lab_pin.sym} 4080 -180 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 3980 -180 0 0 {name=l86 lab=ABN}
N 3820 -240 4020 -240 {}
N 4020 -240 4020 -210 {}
N 3820 -150 3820 -120 {}
N 3820 -120 3820 100 {}
N 3820 100 3820 140 {}
N 3820 -120 4020 -120 {}
N 4020 -120 4020 -150 {}
C {lab_wire.sym} 3820 40 0 0 {name=l87 lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 170 0 0 {name=MNC4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3820 170 3880 170 {}
C {lab_pin.sym} 3880 170 0 1 {name=l88 lab=VSS}
N 3780 170 3740 170 {}
C {lab_pin.sym} 3740 170 0 0 {name=l89 lab=NCB}
N 3820 200 3820 270 {}
N 3820 270 3820 280 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 310 0 0 {name=MN4 l=2u w=20.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3820 310 3820 340 {}
N 3820 340 3820 360 {}
C {lab_pin.sym} 3820 360 0 0 {name=l90 lab=VSS}
N 3780 310 3740 310 {}
C {lab_pin.sym} 3740 310 0 0 {name=l91 lab=IB}
N 4020 -240 4260 -240 {}
N 4260 -240 4380 -240 {}
N 4380 -240 4380 -560 {}
N 4380 -560 4480 -560 {}
N 4380 -560 4380 -640 {}
N 4380 -640 4880 -640 {}
N 4880 -640 4880 -560 {}
N 3820 100 3940 100 {}
N 3940 100 3940 220 {}
N 3940 220 4260 220 {}
N 4260 220 4400 220 {}
N 4400 220 4400 310 {}
N 4400 310 4480 310 {}
N 4400 310 4400 400 {}
N 4400 400 4880 400 {}
N 4880 400 4880 310 {}
T {Miller compensation} 4060 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -180 0 0 {name=RZP l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {zero resistor tracks 1/gm
of the output pair} 4040 -320 0 0 0.2 0.2 {}
N 4260 -180 4320 -180 {}
C {lab_pin.sym} 4320 -180 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 4220 -180 0 0 {name=l93 lab=ABP}
N 4260 -210 4260 -240 {}
N 4260 -150 4260 -120 {}
C {lab_wire.sym} 4260 -135 0 0 {name=l112 lab=CPX}
C {sg13g2_pr/cap_cmim.sym} 4260 -90 2 0 {name=CCP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.35 pF, its current
is copied into Z} 4275 -78 0 0 0.2 0.2 {}
N 4260 -60 4260 -20 {}
N 4260 -20 4520 -20 {}
C {sg13g2_pr/cap_cmim.sym} 4260 60 0 0 {name=CCN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 4260 30 4260 -20 {}
N 4260 90 4260 120 {}
C {lab_wire.sym} 4260 105 0 0 {name=l113 lab=CNX}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 150 0 0 {name=RZN l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4260 150 4320 150 {}
C {lab_pin.sym} 4320 150 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4220 150 0 0 {name=l95 lab=ABN}
N 4260 180 4260 220 {}
T {X output pair} 4460 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -560 0 0 {name=MPO l=0.4u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {135 uA idle, 2 mS} 4590 -575 0 0 0.2 0.2 {}
N 4520 -560 4520 -590 {}
N 4520 -590 4520 -610 {}
C {lab_pin.sym} 4520 -610 0 0 {name=l96 lab=VDD}
N 4520 -530 4520 -450 {}
C {lab_wire.sym} 4520 -490 0 0 {name=l97 lab=XPI}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -420 0 0 {name=MPOC l=0.8u w=576u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low Vdsat, long for
Z output resistance} 4630 -440 0 0 0.2 0.2 {}
N 4520 -420 4580 -420 {}
C {lab_pin.sym} 4580 -420 0 1 {name=l98 lab=VDD}
N 4480 -420 4440 -420 {}
C {lab_pin.sym} 4440 -420 0 0 {name=l99 lab=PCO}
N 4520 -390 4520 -120 {}
N 4520 -120 4520 -20 {}
N 4520 -20 4520 140 {}
N 4520 -120 4620 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 170 0 0 {name=MNOC l=1u w=256u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4520 170 4580 170 {}
C {lab_pin.sym} 4580 170 0 1 {name=l100 lab=VSS}
N 4480 170 4440 170 {}
C {lab_pin.sym} 4440 170 0 0 {name=l101 lab=NCO}
N 4520 200 4520 280 {}
C {lab_wire.sym} 4520 240 0 0 {name=l102 lab=XNI}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 310 0 0 {name=MNO l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {135 uA idle, 2 mS} 4590 295 0 0 0.2 0.2 {}
N 4520 310 4520 340 {}
N 4520 340 4520 360 {}
C {lab_pin.sym} 4520 360 0 0 {name=l103 lab=VSS}
T {Z replica pair} 4860 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -560 0 0 {name=MPZ l=0.4u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4920 -560 4920 -590 {}
N 4920 -590 4920 -610 {}
C {lab_pin.sym} 4920 -610 0 0 {name=l104 lab=VDD}
N 4920 -530 4920 -450 {}
C {lab_wire.sym} 4920 -490 0 0 {name=l105 lab=ZPI}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -420 0 0 {name=MPZC l=0.8u w=576u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4920 -420 4980 -420 {}
C {lab_pin.sym} 4980 -420 0 1 {name=l106 lab=VDD}
N 4880 -420 4840 -420 {}
C {lab_pin.sym} 4840 -420 0 0 {name=l107 lab=PCO}
N 4920 -390 4920 -120 {}
N 4920 -120 4920 140 {}
N 4920 -120 5060 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 170 0 0 {name=MNZC l=1u w=256u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4920 170 4980 170 {}
C {lab_pin.sym} 4980 170 0 1 {name=l108 lab=VSS}
N 4880 170 4840 170 {}
C {lab_pin.sym} 4840 170 0 0 {name=l109 lab=NCO}
N 4920 200 4920 280 {}
C {lab_wire.sym} 4920 240 0 0 {name=l110 lab=ZNI}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 310 0 0 {name=MNZ l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4920 310 4920 340 {}
N 4920 340 4920 360 {}
C {lab_pin.sym} 4920 360 0 0 {name=l111 lab=VSS}
