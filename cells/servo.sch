v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo.sch    DC servo integrating the voltage across Rin} 0 -1060 0 0 0.6 0.6 {}
C {iopin.sym} 0 -100 0 1 {name=p0 lab=INP}
C {iopin.sym} 0 100 0 1 {name=p1 lab=INN}
C {iopin.sym} 4300 -200 0 0 {name=p2 lab=CORR}
C {iopin.sym} -100 -480 0 1 {name=p3 lab=IB}
C {iopin.sym} 0 -960 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 -930 0 1 {name=p5 lab=VSS}
T {sense low-pass} 60 -300 0 0 0.3 0.3 {}
T {No capacitor goes to VSS here. The CM charge
of the filtered nodes is drawn from n1 through RN
and flows in Rin, so the input gates alone set the pole.} 60 -270 0 0 0.2 0.2 {}
N 0 -100 170 -100 {}
C {sg13g2_pr/rppd.sym} 200 -100 3 0 {name=RP w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=40 m=1 value=""}
T {21 MOhm, the most that
keeps 45 deg at ss_cold} 40 -180 0 0 0.2 0.2 {}
N 0 100 170 100 {}
C {sg13g2_pr/rppd.sym} 200 100 3 0 {name=RN w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=40 m=1 value=""}
T {matched to RP} 120 200 0 0 0.2 0.2 {}
N 230 -100 280 -100 {}
N 280 -100 420 -100 {}
N 420 -100 660 -100 {}
N 660 -100 980 -100 {}
C {lab_wire.sym} 880 -100 0 0 {name=l1 lab=inp_f}
N 230 100 280 100 {}
N 280 100 420 100 {}
N 420 100 660 100 {}
N 660 100 1160 100 {}
C {lab_wire.sym} 880 100 0 0 {name=l2 lab=inn_f}
C {sg13g2_pr/cap_cpara.sym} 280 -70 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 280 -40 280 -20 {}
C {lab_pin.sym} 280 -20 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 130 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 280 160 280 180 {}
C {lab_pin.sym} 280 180 0 0 {name=l4 lab=VSS}
T {hold switch} 500 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shorts the sensed
voltage in hold} 430 40 0 0 0.2 0.2 {}
N 420 -100 420 -30 {}
N 420 30 420 100 {}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=run_b}
N 420 0 480 0 {}
C {lab_pin.sym} 480 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 2 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 -100 660 -30 {}
N 660 30 660 100 {}
C {lab_pin.sym} 700 0 0 1 {name=l7 lab=run}
N 660 0 600 0 {}
C {lab_pin.sym} 600 0 0 0 {name=l8 lab=VDD}
T {bias} 60 -660 0 0 0.3 0.3 {}
N -100 -480 80 -480 {}
N 80 -480 120 -480 {}
N 120 -480 120 -430 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=MB0 l=8u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA per finger
at IB = 5 uA} -60 -440 0 0 0.2 0.2 {}
N 120 -400 120 -370 {}
N 120 -370 120 -350 {}
C {lab_pin.sym} 120 -350 0 0 {name=l9 lab=VSS}
N 80 -400 80 -480 {}
N 80 -400 80 -320 {}
N 80 -320 280 -320 {}
N 280 -320 280 -400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MB1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -400 320 -370 {}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MB2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -560 320 -590 {}
N 320 -590 320 -610 {}
C {lab_pin.sym} 320 -610 0 0 {name=l11 lab=VDD}
N 280 -560 280 -500 {}
N 280 -500 320 -500 {}
N 320 -530 320 -500 {}
N 320 -500 320 -430 {}
C {lab_wire.sym} 320 -460 0 0 {name=l12 lab=vbp}
T {reference ladder} 480 -900 0 0 0.3 0.3 {}
N 600 -840 600 -820 {}
C {lab_pin.sym} 600 -840 0 0 {name=l13 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 -790 0 0 {name=RL1 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1 value=""}
T {0.053 VDD, threshold 0.2 V
with comparator offset} 720 -820 0 0 0.2 0.2 {}
N 600 -760 600 -740 {}
N 600 -740 600 -720 {}
N 600 -740 520 -740 {}
C {lab_pin.sym} 520 -740 0 0 {name=l14 lab=vhi}
C {sg13g2_pr/rppd.sym} 600 -690 0 0 {name=RL2 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1 value=""}
T {1.5 uA ladder} 720 -700 0 0 0.2 0.2 {}
N 600 -660 600 -640 {}
N 600 -640 600 -620 {}
N 600 -640 520 -640 {}
C {lab_pin.sym} 520 -640 0 0 {name=l15 lab=vref}
N 600 -640 820 -640 {}
C {sg13g2_pr/rppd.sym} 600 -590 0 0 {name=RL3 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1 value=""}
N 600 -560 600 -540 {}
N 600 -540 600 -520 {}
N 600 -540 520 -540 {}
C {lab_pin.sym} 520 -540 0 0 {name=l16 lab=vlo}
C {sg13g2_pr/rppd.sym} 600 -490 0 0 {name=RL4 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1 value=""}
N 600 -460 600 -440 {}
C {lab_pin.sym} 600 -440 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 820 -610 0 0 {name=CR model=cap_cmim w=40u l=40u m=1 spiceprefix=X hide_texts=true}
T {CR  40u / 40u
filters ladder noise
on the steering gate} 840 -600 0 0 0.2 0.2 {}
N 820 -580 820 -560 {}
C {lab_pin.sym} 820 -560 0 0 {name=l18 lab=VSS}
T {input pairs} 1000 -900 0 0 0.3 0.3 {}
N 980 -620 980 -100 {}
N 980 -100 980 620 {}
N 1160 -620 1160 100 {}
N 1160 100 1160 620 {}
N 1160 -620 1180 -620 {}
N 1160 620 1180 620 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -760 0 0 {name=MT l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA tail} 1340 -720 0 0 0.2 0.2 {}
N 1320 -760 1320 -790 {}
N 1320 -790 1320 -810 {}
C {lab_pin.sym} 1320 -810 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1280 -760 0 0 {name=l21 lab=vbp}
N 1320 -730 1320 -690 {}
N 1020 -650 1020 -690 {}
N 1020 -690 1220 -690 {}
N 1220 -690 1320 -690 {}
N 1320 -690 1420 -690 {}
N 1220 -690 1220 -650 {}
N 1420 -690 1420 -650 {}
C {lab_wire.sym} 1100 -690 0 0 {name=l22 lab=tail_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -620 0 0 {name=MP1 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion,
0.16 mV pair sigma} 1030 -560 0 0 0.2 0.2 {}
N 1020 -620 1080 -620 {}
C {lab_pin.sym} 1080 -620 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -620 0 0 {name=MP2 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -620 1280 -620 {}
C {lab_pin.sym} 1280 -620 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -620 0 0 {name=MS l=4u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice a pair device,
even split at VDD/2} 1510 -660 0 0 0.2 0.2 {}
N 1420 -620 1480 -620 {}
C {lab_pin.sym} 1480 -620 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 -620 0 0 {name=l26 lab=vref}
N 1420 -590 1420 -560 {}
C {lab_pin.sym} 1420 -560 0 1 {name=l27 lab=sw}
N 1020 -590 1020 -370 {}
N 1020 -370 1900 -370 {}
N 1220 -590 1220 -400 {}
N 1220 -400 1700 -400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 620 0 0 {name=MN1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion,
0.25 mV pair sigma} 1030 480 0 0 0.2 0.2 {}
N 1020 620 1080 620 {}
C {lab_pin.sym} 1080 620 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 620 0 0 {name=MN2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 620 1280 620 {}
C {lab_pin.sym} 1280 620 0 1 {name=l29 lab=VSS}
N 1020 650 1020 690 {}
N 1020 690 1120 690 {}
N 1120 690 1220 690 {}
N 1220 690 1220 650 {}
C {lab_wire.sym} 1180 690 0 0 {name=l30 lab=tail_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 760 0 0 {name=MTN l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 730 1120 690 {}
N 1120 760 1120 790 {}
N 1120 790 1120 810 {}
C {lab_pin.sym} 1120 810 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 760 0 1 {name=MSW l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 760 880 790 {}
N 880 790 880 810 {}
C {lab_pin.sym} 880 810 0 0 {name=l32 lab=VSS}
N 920 760 920 710 {}
N 920 710 880 710 {}
N 880 730 880 710 {}
N 880 710 880 700 {}
N 920 760 1080 760 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 640 0 0 {name=MTM l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.1 uA keeps MSW
biased at every level} 600 760 0 0 0.2 0.2 {}
N 780 640 780 610 {}
N 780 610 780 590 {}
C {lab_pin.sym} 780 590 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 740 640 0 0 {name=l34 lab=vbp}
N 780 670 780 700 {}
N 780 700 880 700 {}
C {lab_wire.sym} 830 700 0 0 {name=l35 lab=sw}
N 1020 590 1020 390 {}
N 1020 390 1700 390 {}
N 1220 590 1220 420 {}
N 1220 420 1900 420 {}
T {input loads} 1640 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -480 0 0 {name=MXA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 -480 1700 -510 {}
N 1700 -510 1700 -530 {}
C {lab_pin.sym} 1700 -530 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1660 -480 0 0 {name=l37 lab=pa}
N 1700 -450 1700 -400 {}
N 1700 -400 1700 -320 {}
N 1700 -320 1700 -290 {}
C {lab_wire.sym} 1700 -340 0 0 {name=l38 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -260 0 0 {name=MLD l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1700 -260 1700 -230 {}
N 1700 -230 1700 -210 {}
C {lab_pin.sym} 1700 -210 0 0 {name=l39 lab=VSS}
N 1660 -260 1660 -320 {}
N 1660 -320 1700 -320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -480 0 0 {name=MXB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -480 1900 -510 {}
N 1900 -510 1900 -530 {}
C {lab_pin.sym} 1900 -530 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1860 -480 0 0 {name=l41 lab=pb}
N 1900 -450 1900 -370 {}
N 1900 -370 1900 -320 {}
N 1900 -320 1900 -290 {}
C {lab_wire.sym} 1900 -420 0 0 {name=l42 lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -260 0 0 {name=MLC l=40u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
T {24 fingers,
divides by 24
into MON} 1910 -200 0 0 0.2 0.2 {}
N 1900 -260 1900 -230 {}
N 1900 -230 1900 -210 {}
C {lab_pin.sym} 1900 -210 0 0 {name=l43 lab=VSS}
N 1860 -260 1860 -320 {}
N 1860 -320 1900 -320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -480 0 0 {name=MLE l=40u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {24 fingers, divides
by 24 into MOP} 2110 -580 0 0 0.2 0.2 {}
N 2100 -480 2100 -510 {}
N 2100 -510 2100 -530 {}
C {lab_pin.sym} 2100 -530 0 0 {name=l44 lab=VDD}
N 2060 -480 2060 -420 {}
N 2060 -420 2100 -420 {}
N 2100 -450 2100 -420 {}
N 2100 -420 2100 -380 {}
N 2100 -380 2100 -290 {}
C {lab_wire.sym} 2100 -330 0 0 {name=l45 lab=pc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -260 0 0 {name=MOB l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2100 -260 2100 -230 {}
N 2100 -230 2100 -210 {}
C {lab_pin.sym} 2100 -210 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2060 -260 0 0 {name=l47 lab=nb}
N 2100 -380 2200 -380 {}
N 2200 -380 2200 -480 {}
N 2200 -480 2260 -480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -480 0 0 {name=MOP l=40u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one finger, sets the
loop time constant} 2310 -580 0 0 0.2 0.2 {}
N 2300 -480 2300 -510 {}
N 2300 -510 2300 -530 {}
C {lab_pin.sym} 2300 -530 0 0 {name=l48 lab=VDD}
N 2300 -450 2300 -370 {}
N 2300 -370 2300 -290 {}
C {lab_wire.sym} 2300 -330 0 0 {name=l49 lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -260 0 0 {name=MON l=40u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2300 -260 2300 -230 {}
N 2300 -230 2300 -210 {}
C {lab_pin.sym} 2300 -210 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2260 -260 0 0 {name=l51 lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MLA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1600 um2 for matching} 1710 240 0 0 0.2 0.2 {}
N 1700 300 1700 270 {}
N 1700 270 1700 250 {}
C {lab_pin.sym} 1700 250 0 0 {name=l52 lab=VDD}
N 1660 300 1660 360 {}
N 1660 360 1700 360 {}
N 1700 330 1700 360 {}
N 1700 360 1700 390 {}
N 1700 390 1700 470 {}
C {lab_wire.sym} 1700 450 0 0 {name=l53 lab=pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 500 0 0 {name=MBA l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.1 uA, n loads never idle} 1710 560 0 0 0.2 0.2 {}
N 1700 500 1700 530 {}
N 1700 530 1700 550 {}
C {lab_pin.sym} 1700 550 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1660 500 0 0 {name=l55 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 300 0 0 {name=MLB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 300 1900 270 {}
N 1900 270 1900 250 {}
C {lab_pin.sym} 1900 250 0 0 {name=l56 lab=VDD}
N 1860 300 1860 360 {}
N 1860 360 1900 360 {}
N 1900 330 1900 360 {}
N 1900 360 1900 420 {}
N 1900 420 1900 470 {}
C {lab_wire.sym} 1900 450 0 0 {name=l57 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 500 0 0 {name=MBB l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1900 500 1900 530 {}
N 1900 530 1900 550 {}
C {lab_pin.sym} 1900 550 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1860 500 0 0 {name=l59 lab=IB}
T {integrator} 2500 -860 0 0 0.3 0.3 {}
T {Every top plate sits on vref. The internal node of each cap_cmim then
hangs on the driven reference, not on vc, where the sign-off's node shunts
would leak 1.5 nA against the input stage's 0.15 uS.} 2500 -830 0 0 0.2 0.2 {}
N 2300 -370 2440 -370 {}
N 2440 -370 2440 -470 {}
N 2440 -370 2440 -160 {}
N 2440 -160 2440 -100 {}
N 2440 -100 2580 -100 {}
C {sg13g2_pr/cap_cpara.sym} 2410 -160 1 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2380 -160 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2500 -530 0 0 {name=l61 lab=vref}
N 2500 -530 2560 -530 {}
N 2560 -530 2620 -530 {}
N 2620 -530 2680 -530 {}
N 2680 -530 2740 -530 {}
N 2740 -530 2800 -530 {}
N 2800 -530 2860 -530 {}
N 2860 -530 2920 -530 {}
N 2920 -530 2980 -530 {}
N 2980 -530 3100 -530 {}
N 3100 -530 3240 -530 {}
N 2440 -470 2560 -470 {}
N 2560 -470 2620 -470 {}
N 2620 -470 2680 -470 {}
N 2680 -470 2740 -470 {}
N 2740 -470 2800 -470 {}
N 2800 -470 2860 -470 {}
N 2860 -470 2920 -470 {}
N 2920 -470 2980 -470 {}
N 2980 -470 3100 -470 {}
N 3100 -470 3140 -470 {}
N 3140 -470 3200 -470 {}
N 3200 -470 3240 -470 {}
C {sg13g2_pr/cap_cmim.sym} 2560 -500 0 0 {name=CI1 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2620 -500 0 0 {name=CI2 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2680 -500 0 0 {name=CI3 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2740 -500 0 0 {name=CI4 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2800 -500 0 0 {name=CI5 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2860 -500 0 0 {name=CI6 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2920 -500 0 0 {name=CI7 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2980 -500 0 0 {name=CI8 model=cap_cmim w=110u l=110u m=1 spiceprefix=X hide_texts=true}
T {CI1 to CI8, 110u / 110u each: 145 pF in all,
400 us at ss_cold in the 1 MHz range} 2520 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -500 2 0 {name=MK1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {limits wind-up
to about 1 V} 3080 -600 0 0 0.2 0.2 {}
N 3140 -500 3140 -470 {}
N 3100 -500 3040 -500 {}
C {lab_pin.sym} 3040 -500 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -500 0 0 {name=MK2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3200 -500 3200 -470 {}
N 3240 -500 3300 -500 {}
C {lab_pin.sym} 3300 -500 0 1 {name=l63 lab=VDD}
T {output pair} 2560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -260 0 0 {name=MPA l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -260 2620 -290 {}
N 2620 -290 2620 -310 {}
C {lab_pin.sym} 2620 -310 0 0 {name=l64 lab=VDD}
N 2580 -260 2580 -200 {}
N 2580 -200 2620 -200 {}
N 2620 -230 2620 -200 {}
N 2620 -200 2620 -130 {}
C {lab_wire.sym} 2620 -160 0 0 {name=l65 lab=ga}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MO1 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion,
gm follows IB} 2460 -60 0 0 0.2 0.2 {}
N 2620 -100 2680 -100 {}
C {lab_pin.sym} 2680 -100 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -260 0 1 {name=MPB l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2860 -260 2860 -290 {}
N 2860 -290 2860 -310 {}
C {lab_pin.sym} 2860 -310 0 0 {name=l67 lab=VDD}
N 2900 -260 2900 -200 {}
N 2900 -200 2860 -200 {}
N 2860 -230 2860 -200 {}
N 2860 -200 2860 -130 {}
C {lab_wire.sym} 2860 -160 0 0 {name=l68 lab=gb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -100 0 1 {name=MO2 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2860 -100 2800 -100 {}
C {lab_pin.sym} 2800 -100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2900 -100 0 1 {name=l70 lab=vref}
N 2620 -70 2620 -40 {}
N 2620 -40 2720 -40 {}
N 2720 -40 2860 -40 {}
N 2860 -40 2860 -70 {}
C {lab_wire.sym} 2780 -40 0 0 {name=l71 lab=tail_o}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 20 0 0 {name=MOT l=8u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3 IB, doubled by the output
mirrors into the clamp} 2740 70 0 0 0.2 0.2 {}
N 2720 -10 2720 -40 {}
N 2720 20 2720 50 {}
N 2720 50 2720 70 {}
C {lab_pin.sym} 2720 70 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2680 20 0 0 {name=l73 lab=IB}
N 2900 -260 2980 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -260 0 0 {name=MPC l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 -260 3020 -290 {}
N 3020 -290 3020 -310 {}
C {lab_pin.sym} 3020 -310 0 0 {name=l74 lab=VDD}
N 3020 -230 3020 -200 {}
N 3020 -200 3020 -160 {}
N 3020 -160 3020 -130 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -100 0 0 {name=MNC l=4u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 -100 3020 -70 {}
N 3020 -70 3020 -50 {}
C {lab_pin.sym} 3020 -50 0 0 {name=l75 lab=VSS}
N 2980 -100 2980 -160 {}
N 2980 -160 3020 -160 {}
N 3020 -200 3100 -200 {}
N 3100 -200 3100 280 {}
N 3100 280 3460 280 {}
C {lab_wire.sym} 3100 100 0 0 {name=l76 lab=gc}
T {output} 3420 -760 0 0 0.3 0.3 {}
T {With 2.3 V across one n-channel device near
VDD, its drain-to-bulk current grew by 27 nA
per volt at 15 uA and set Rout, so MNI and
MNJ share it.} 3260 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -560 0 0 {name=MPO l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPA,
clamp 6 IB} 3520 -665 0 0 0.2 0.2 {}
N 3500 -560 3500 -590 {}
N 3500 -590 3500 -610 {}
C {lab_pin.sym} 3500 -610 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 3460 -560 0 0 {name=l78 lab=ga}
N 3500 -530 3500 -480 {}
N 3500 -480 3500 -470 {}
C {lab_wire.sym} 3500 -500 0 0 {name=l79 lab=so}
N 3500 -480 3760 -480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -440 0 0 {name=MPK l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small area keeps the
CORR capacitance flat} 3580 -410 0 0 0.2 0.2 {}
N 3500 -440 3560 -440 {}
C {lab_pin.sym} 3560 -440 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 3460 -440 0 0 {name=l81 lab=vcp}
N 3500 -410 3500 -350 {}
C {lab_wire.sym} 3500 -380 0 0 {name=l82 lab=pk}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -320 0 0 {name=MPJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {takes the high drop
when CORR is low} 3580 -290 0 0 0.2 0.2 {}
N 3500 -320 3560 -320 {}
C {lab_pin.sym} 3560 -320 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3460 -320 0 0 {name=l84 lab=vref}
N 3500 -290 3500 -200 {}
N 3500 -200 3500 -110 {}
N 3500 -200 3620 -200 {}
N 3620 -200 4300 -200 {}
C {sg13g2_pr/cap_cpara.sym} 3620 -170 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 3620 -140 3620 -120 {}
C {lab_pin.sym} 3620 -120 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -80 0 0 {name=MNI l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shares the high
drop with MNJ} 3585 -60 0 0 0.2 0.2 {}
N 3500 -80 3560 -80 {}
C {lab_pin.sym} 3560 -80 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3460 -80 0 0 {name=l87 lab=vhi}
N 3500 -50 3500 10 {}
C {lab_wire.sym} 3500 -20 0 0 {name=l88 lab=nj}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 40 0 0 {name=MNJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 40 3560 40 {}
C {lab_pin.sym} 3560 40 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 3460 40 0 0 {name=l90 lab=vref}
N 3500 70 3500 130 {}
C {lab_wire.sym} 3500 100 0 0 {name=l91 lab=nk}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 160 0 0 {name=MNK l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 160 3560 160 {}
C {lab_pin.sym} 3560 160 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3460 160 0 0 {name=l93 lab=vcn}
N 3500 190 3500 220 {}
N 3500 220 3500 250 {}
C {lab_wire.sym} 3500 240 0 0 {name=l94 lab=sn}
N 3500 220 3760 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 280 0 0 {name=MNO l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice MNC,
clamp 6 IB} 3580 300 0 0 0.2 0.2 {}
N 3500 280 3500 310 {}
N 3500 310 3500 330 {}
C {lab_pin.sym} 3500 330 0 0 {name=l95 lab=VSS}
T {cascode regulation, p side} 3780 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 -620 0 1 {name=MQ4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3800 -620 3800 -650 {}
N 3800 -650 3800 -670 {}
C {lab_pin.sym} 3800 -670 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -620 0 0 {name=MQ3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4060 -620 4060 -650 {}
N 4060 -650 4060 -670 {}
C {lab_pin.sym} 4060 -670 0 0 {name=l97 lab=VDD}
N 3840 -620 3960 -620 {}
N 3960 -620 4020 -620 {}
N 3960 -620 3960 -570 {}
N 3960 -570 4060 -570 {}
N 4060 -590 4060 -570 {}
N 4060 -570 4060 -510 {}
C {lab_wire.sym} 4060 -540 0 0 {name=l98 lab=qd}
N 3800 -590 3800 -550 {}
N 3800 -550 3800 -510 {}
C {lab_wire.sym} 3800 -530 0 0 {name=l99 lab=vcp}
N 3800 -550 3700 -550 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -580 0 0 {name=CC2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X hide_texts=true}
T {CC2
36u / 36u} 3620 -600 0 0 0.2 0.2 {}
N 3700 -610 3700 -630 {}
C {lab_pin.sym} 3700 -630 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -480 0 0 {name=MQ1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3800 -480 3860 -480 {}
C {lab_pin.sym} 3860 -480 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 -480 0 1 {name=MQ2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4060 -480 4000 -480 {}
C {lab_pin.sym} 4000 -480 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 4100 -480 0 1 {name=l103 lab=vhi}
N 3800 -450 3800 -420 {}
N 3800 -420 3930 -420 {}
N 3930 -420 4060 -420 {}
N 4060 -420 4060 -450 {}
C {lab_wire.sym} 3860 -420 0 0 {name=l104 lab=tq}
C {sg13g2_pr/sg13_hv_nmos.sym} 3910 -360 0 0 {name=MQT l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA} 3950 -320 0 0 0.2 0.2 {}
N 3930 -390 3930 -420 {}
N 3930 -360 3930 -330 {}
N 3930 -330 3930 -310 {}
C {lab_pin.sym} 3930 -310 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 3890 -360 0 0 {name=l106 lab=IB}
T {cascode regulation, n side} 3780 20 0 0 0.3 0.3 {}
T {The loop holds sn at vlo, so MNO keeps its drain
voltage at the low edge and the stack no longer
relies on the cascode's own output resistance.} 3780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3910 100 0 0 {name=MRT l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 uA} 3950 60 0 0 0.2 0.2 {}
N 3930 100 3930 70 {}
N 3930 70 3930 50 {}
C {lab_pin.sym} 3930 50 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 3890 100 0 0 {name=l108 lab=vbp}
N 3930 130 3930 160 {}
N 3800 190 3800 160 {}
N 3800 160 3930 160 {}
N 3930 160 4060 160 {}
N 4060 160 4060 190 {}
C {lab_wire.sym} 4000 160 0 0 {name=l109 lab=tr}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 220 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3800 220 3860 220 {}
C {lab_pin.sym} 3860 220 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 220 0 1 {name=MR2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4060 220 4000 220 {}
C {lab_pin.sym} 4000 220 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 4100 220 0 1 {name=l112 lab=vlo}
N 3800 250 3800 280 {}
N 3800 280 3800 330 {}
C {lab_wire.sym} 3800 305 0 0 {name=l113 lab=vcn}
N 4060 250 4060 310 {}
N 4060 310 4060 330 {}
C {lab_wire.sym} 4060 280 0 0 {name=l114 lab=rd}
N 3800 280 3700 280 {}
C {sg13g2_pr/cap_cmim.sym} 3700 310 0 0 {name=CC1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X hide_texts=true}
T {CC1  36u / 36u: 2 pF,
holds the gate at 1 MHz
and sets the loop's pole} 3600 380 0 0 0.2 0.2 {}
N 3700 340 3700 360 {}
C {lab_pin.sym} 3700 360 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 360 0 1 {name=MR4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3800 360 3800 390 {}
N 3800 390 3800 410 {}
C {lab_pin.sym} 3800 410 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 360 0 0 {name=MR3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4060 360 4060 390 {}
N 4060 390 4060 410 {}
C {lab_pin.sym} 4060 410 0 0 {name=l117 lab=VSS}
N 3840 360 3960 360 {}
N 3960 360 4020 360 {}
N 3960 360 3960 310 {}
N 3960 310 4060 310 {}
T {window comparator, low edge} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MWT1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 uA} 430 1000 0 0 0.2 0.2 {}
N 320 1000 320 970 {}
N 320 970 320 950 {}
C {lab_pin.sym} 320 950 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l121 lab=vbp}
N 320 1030 320 1080 {}
N 220 1110 220 1080 {}
N 220 1080 320 1080 {}
N 320 1080 460 1080 {}
N 460 1080 460 1110 {}
C {lab_wire.sym} 270 1080 0 0 {name=l122 lab=twl}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1140 0 0 {name=MWL1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {p pair works with INP at VSS} 60 1040 0 0 0.2 0.2 {}
N 220 1140 280 1140 {}
C {lab_pin.sym} 280 1140 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 180 1140 0 0 {name=l124 lab=INP}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1140 0 1 {name=MWL2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 1140 400 1140 {}
C {lab_pin.sym} 400 1140 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 500 1140 0 1 {name=l126 lab=vlo}
N 220 1170 220 1200 {}
N 220 1200 220 1220 {}
N 220 1220 220 1250 {}
C {lab_wire.sym} 220 1185 0 0 {name=l127 lab=wl1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1170 0 0 {name=MWL7 l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.1 uA, MWL3
never idle} -10 1220 0 0 0.2 0.2 {}
N 80 1170 80 1140 {}
N 80 1140 80 1120 {}
C {lab_pin.sym} 80 1120 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 40 1170 0 0 {name=l129 lab=vbp}
N 80 1200 220 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1280 0 1 {name=MWL3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1280 220 1310 {}
N 220 1310 220 1330 {}
C {lab_pin.sym} 220 1330 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1280 0 0 {name=MWL4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 1280 460 1310 {}
N 460 1310 460 1330 {}
C {lab_pin.sym} 460 1330 0 0 {name=l131 lab=VSS}
N 260 1280 320 1280 {}
N 320 1280 420 1280 {}
N 320 1280 320 1220 {}
N 320 1220 220 1220 {}
N 460 1170 460 1200 {}
N 460 1200 460 1250 {}
C {lab_wire.sym} 460 1230 0 0 {name=l132 lab=wl2}
N 460 1200 580 1200 {}
N 580 1200 580 1280 {}
N 580 1280 600 1280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1140 0 0 {name=MWL6 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 1140 640 1110 {}
N 640 1110 640 1090 {}
C {lab_pin.sym} 640 1090 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 600 1140 0 0 {name=l134 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1280 0 0 {name=MWL5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 1280 640 1310 {}
N 640 1310 640 1330 {}
C {lab_pin.sym} 640 1330 0 0 {name=l135 lab=VSS}
N 640 1170 640 1210 {}
N 640 1210 640 1250 {}
N 640 1210 920 1210 {}
C {lab_wire.sym} 800 1210 0 0 {name=l136 lab=lo_hold}
T {window comparator, high edge} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1540 0 1 {name=MWH3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 1540 220 1510 {}
N 220 1510 220 1490 {}
C {lab_pin.sym} 220 1490 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1540 0 0 {name=MWH4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 1540 460 1510 {}
N 460 1510 460 1490 {}
C {lab_pin.sym} 460 1490 0 0 {name=l141 lab=VDD}
N 260 1540 320 1540 {}
N 320 1540 420 1540 {}
N 320 1540 320 1600 {}
N 320 1600 220 1600 {}
N 220 1570 220 1600 {}
N 220 1600 220 1620 {}
N 220 1620 220 1650 {}
C {lab_wire.sym} 220 1635 0 0 {name=l142 lab=wh1}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1650 0 0 {name=MWH7 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.1 uA, MWH3
never idle} -10 1575 0 0 0.2 0.2 {}
N 80 1650 80 1680 {}
N 80 1680 80 1700 {}
C {lab_pin.sym} 80 1700 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 40 1650 0 0 {name=l144 lab=IB}
N 80 1620 220 1620 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1680 0 0 {name=MWH1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {n pair works with INP at VDD} 60 1770 0 0 0.2 0.2 {}
N 220 1680 280 1680 {}
C {lab_pin.sym} 280 1680 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 180 1680 0 0 {name=l146 lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1680 0 1 {name=MWH2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 1680 400 1680 {}
C {lab_pin.sym} 400 1680 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 500 1680 0 1 {name=l148 lab=vhi}
N 220 1710 220 1740 {}
N 220 1740 320 1740 {}
N 320 1740 460 1740 {}
N 460 1740 460 1710 {}
C {lab_wire.sym} 270 1740 0 0 {name=l149 lab=twh}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1820 0 0 {name=MWT2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA} 430 1820 0 0 0.2 0.2 {}
N 320 1790 320 1740 {}
N 320 1820 320 1850 {}
N 320 1850 320 1870 {}
C {lab_pin.sym} 320 1870 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 280 1820 0 0 {name=l151 lab=IB}
N 460 1570 460 1620 {}
N 460 1620 460 1650 {}
C {lab_wire.sym} 460 1590 0 0 {name=l152 lab=wh2}
N 460 1620 580 1620 {}
N 580 1620 580 1540 {}
N 580 1540 600 1540 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1540 0 0 {name=MWH5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 1540 640 1510 {}
N 640 1510 640 1490 {}
C {lab_pin.sym} 640 1490 0 0 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1680 0 0 {name=MWH6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 1680 640 1710 {}
N 640 1710 640 1730 {}
C {lab_pin.sym} 640 1730 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 600 1680 0 0 {name=l155 lab=IB}
N 640 1570 640 1610 {}
N 640 1610 640 1650 {}
N 640 1610 760 1610 {}
C {lab_pin.sym} 760 1610 0 1 {name=l156 lab=hi_ok}
T {hold logic} 900 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1140 0 0 {name=MG1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 1140 960 1110 {}
N 960 1110 960 1090 {}
C {lab_pin.sym} 960 1090 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1280 0 0 {name=MG2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 1280 960 1310 {}
N 960 1310 960 1330 {}
C {lab_pin.sym} 960 1330 0 0 {name=l161 lab=VSS}
N 920 1140 920 1210 {}
N 920 1210 920 1280 {}
N 960 1170 960 1210 {}
N 960 1210 960 1250 {}
N 960 1210 1100 1210 {}
C {lab_wire.sym} 1040 1210 0 0 {name=l162 lab=lo_ok}
N 1100 1140 1100 1210 {}
N 1100 1210 1100 1280 {}
N 1100 1140 1120 1140 {}
N 1100 1280 1120 1280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1140 0 0 {name=MG3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 1140 1160 1110 {}
N 1160 1110 1160 1090 {}
C {lab_pin.sym} 1160 1090 0 0 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1140 0 0 {name=MG4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 1140 1320 1110 {}
N 1320 1110 1320 1090 {}
C {lab_pin.sym} 1320 1090 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1280 1140 0 0 {name=l165 lab=hi_ok}
N 1160 1170 1160 1210 {}
N 1160 1210 1160 1250 {}
N 1160 1210 1320 1210 {}
N 1320 1170 1320 1210 {}
N 1320 1210 1440 1210 {}
C {lab_wire.sym} 1380 1210 0 0 {name=l166 lab=run_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1280 0 0 {name=MG5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 1280 1220 1280 {}
C {lab_pin.sym} 1220 1280 0 1 {name=l167 lab=VSS}
N 1160 1310 1160 1370 {}
C {lab_wire.sym} 1160 1340 0 0 {name=l168 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1400 0 0 {name=MG6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 1400 1160 1430 {}
N 1160 1430 1160 1450 {}
C {lab_pin.sym} 1160 1450 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1120 1400 0 0 {name=l170 lab=hi_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1140 0 0 {name=MG7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 1140 1480 1110 {}
N 1480 1110 1480 1090 {}
C {lab_pin.sym} 1480 1090 0 0 {name=l171 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1280 0 0 {name=MG8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1480 1280 1480 1310 {}
N 1480 1310 1480 1330 {}
C {lab_pin.sym} 1480 1330 0 0 {name=l172 lab=VSS}
N 1440 1140 1440 1210 {}
N 1440 1210 1440 1280 {}
N 1480 1170 1480 1210 {}
N 1480 1210 1480 1250 {}
N 1480 1210 1600 1210 {}
C {lab_pin.sym} 1600 1210 0 1 {name=l173 lab=run}
