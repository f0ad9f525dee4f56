v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: typed out by tools/spice2sch.py from cells/servo.spice, edit the source} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=INP}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=INN}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=CORR}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=IB}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=VSS}
T {sense low-pass} 340 -120 0 0 0.5 0.5 {}
T {No capacitor goes to VSS here. The CM charge of the filtered nodes is drawn} 1240 -120 0 0 0.5 0.5 {}
T {from n1 through XRN and flows in Rin, so the input gates alone set the pole.} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RP w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=40 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2200 30 0 0 {name=l1 sig_type=std_logic lab=inp_f}
T {21 MOhm, the most that keeps 45 deg at ss_cold} 2320 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2200 140 0 0 {name=RN w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=40 m=1}
C {lab_pin.sym} 2200 110 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2200 170 0 0 {name=l3 sig_type=std_logic lab=inn_f}
T {matched to XRP} 2320 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2200 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 250 0 0 {name=l4 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 2200 310 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 420 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 390 0 0 {name=l6 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 2200 450 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {reference ladder} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3100 0 0 0 {name=RL1 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 30 0 0 {name=l9 sig_type=std_logic lab=vhi}
T {0.053 VDD, threshold 0.2 V with comparator offset} 3220 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3100 140 0 0 {name=RL2 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3100 110 0 0 {name=l10 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 3100 170 0 0 {name=l11 sig_type=std_logic lab=vref}
T {1.5 uA ladder} 3220 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3100 280 0 0 {name=RL3 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3100 250 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3100 310 0 0 {name=l13 sig_type=std_logic lab=vlo}
C {sg13g2_pr/rppd.sym} 3100 420 0 0 {name=RL4 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 390 0 0 {name=l14 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 3100 450 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3100 560 0 0 {name=CR model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 530 0 0 {name=l16 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3100 590 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {filters ladder noise on the steering gate} 3220 550 0 0 0.25 0.25 {}
T {bias} 3940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 0 0 0 {name=MB0 l=8u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3980 0 0 0 {name=l19 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4020 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {1 uA per finger at IB = 5 uA} 4120 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 140 0 0 {name=MB1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 110 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3980 140 0 0 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4020 170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 140 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 280 0 0 {name=MB2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 310 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3980 280 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4020 250 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 280 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {input pairs} 4840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=MT l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l30 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 4880 0 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4920 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {1 uA tail} 5020 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 140 0 0 {name=MP1 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=l34 sig_type=std_logic lab=na}
C {lab_pin.sym} 4880 140 0 0 {name=l35 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 4920 110 0 1 {name=l36 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 4920 140 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {weak inversion, 0.16 mV pair sigma} 5020 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 280 0 0 {name=MP2 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 310 0 1 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4880 280 0 0 {name=l39 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 4920 250 0 1 {name=l40 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 4920 280 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 420 0 0 {name=MS l=4u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l42 sig_type=std_logic lab=sw}
C {lab_pin.sym} 4880 420 0 0 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4920 390 0 1 {name=l44 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 4920 420 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {twice a pair device, even split at VDD/2} 5020 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 560 0 0 {name=MSW l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 530 0 1 {name=l46 sig_type=std_logic lab=sw}
C {lab_pin.sym} 4880 560 0 0 {name=l47 sig_type=std_logic lab=sw}
C {lab_pin.sym} 4920 590 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 560 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 700 0 0 {name=MTN l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 670 0 1 {name=l50 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 4880 700 0 0 {name=l51 sig_type=std_logic lab=sw}
C {lab_pin.sym} 4920 730 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 700 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 840 0 0 {name=MTM l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 870 0 1 {name=l54 sig_type=std_logic lab=sw}
C {lab_pin.sym} 4880 840 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4920 810 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 840 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {0.1 uA keeps XMSW biased at every level} 5020 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 980 0 0 {name=MN1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 950 0 1 {name=l58 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4880 980 0 0 {name=l59 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 4920 1010 0 1 {name=l60 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 4920 980 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {weak inversion, 0.25 mV pair sigma} 5020 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1120 0 0 {name=MN2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1090 0 1 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4880 1120 0 0 {name=l63 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 4920 1150 0 1 {name=l64 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 4920 1120 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {input loads} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 0 0 0 {name=MLA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 30 0 1 {name=l66 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5780 0 0 0 {name=l67 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5820 -30 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 0 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {1600 um2 for matching} 5920 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 140 0 0 {name=MLB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5780 140 0 0 {name=l71 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5820 110 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 140 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 280 0 0 {name=MBA l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 250 0 1 {name=l74 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5780 280 0 0 {name=l75 sig_type=std_logic lab=IB}
C {lab_pin.sym} 5820 310 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 280 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {0.1 uA, n loads never idle} 5920 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 420 0 0 {name=MBB l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 390 0 1 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5780 420 0 0 {name=l79 sig_type=std_logic lab=IB}
C {lab_pin.sym} 5820 450 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 420 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 560 0 0 {name=MXA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 590 0 1 {name=l82 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5780 560 0 0 {name=l83 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5820 530 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 560 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 700 0 0 {name=MXB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 730 0 1 {name=l86 sig_type=std_logic lab=na}
C {lab_pin.sym} 5780 700 0 0 {name=l87 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5820 670 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 700 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 840 0 0 {name=MLC l=40u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 810 0 1 {name=l90 sig_type=std_logic lab=na}
C {lab_pin.sym} 5780 840 0 0 {name=l91 sig_type=std_logic lab=na}
C {lab_pin.sym} 5820 870 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 840 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {24 fingers, divides by 24 into XMON} 5920 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 980 0 0 {name=MLD l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 950 0 1 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5780 980 0 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5820 1010 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 980 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1120 0 0 {name=MOB l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1090 0 1 {name=l98 sig_type=std_logic lab=pc}
C {lab_pin.sym} 5780 1120 0 0 {name=l99 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5820 1150 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 1120 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1260 0 0 {name=MLE l=40u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 1290 0 1 {name=l102 sig_type=std_logic lab=pc}
C {lab_pin.sym} 5780 1260 0 0 {name=l103 sig_type=std_logic lab=pc}
C {lab_pin.sym} 5820 1230 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 1260 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {24 fingers, divides by 24 into XMOP} 5920 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1400 0 0 {name=MOP l=40u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 1430 0 1 {name=l106 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5780 1400 0 0 {name=l107 sig_type=std_logic lab=pc}
C {lab_pin.sym} 5820 1370 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820 1400 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {one finger, sets the loop time constant} 5920 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1540 0 0 {name=MON l=40u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1510 0 1 {name=l110 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5780 1540 0 0 {name=l111 sig_type=std_logic lab=na}
C {lab_pin.sym} 5820 1570 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 1540 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {hold switch} 6640 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 0 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 1 {name=l114 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 6680 0 0 0 {name=l115 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 6720 30 0 1 {name=l116 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 6720 0 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {shorts the sensed voltage in hold} 6820 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 140 0 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 170 0 1 {name=l118 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 6680 140 0 0 {name=l119 sig_type=std_logic lab=run}
C {lab_pin.sym} 6720 110 0 1 {name=l120 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 6720 140 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {integrator} 7540 -120 0 0 0.5 0.5 {}
T {Every top plate sits on vref. The internal node of each cap_cmim then} 8440 -120 0 0 0.5 0.5 {}
T {hangs on the driven reference, not on vc, where the sign-off's node shunts} 9340 -120 0 0 0.5 0.5 {}
T {would leak 1.5 nA against the input stage's 0.15 uS.} 10240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 10300 0 0 0 {name=CI1 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 -30 0 0 {name=l122 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 30 0 0 {name=l123 sig_type=std_logic lab=vc}
T {145 pF in all, 400 us at ss_cold in the 1 MHz range} 10420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 10300 140 0 0 {name=CI2 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 110 0 0 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 170 0 0 {name=l125 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 280 0 0 {name=CI3 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 250 0 0 {name=l126 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 310 0 0 {name=l127 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 420 0 0 {name=CI4 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 390 0 0 {name=l128 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 450 0 0 {name=l129 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 560 0 0 {name=CI5 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 530 0 0 {name=l130 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 590 0 0 {name=l131 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 700 0 0 {name=CI6 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 670 0 0 {name=l132 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 730 0 0 {name=l133 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 840 0 0 {name=CI7 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 810 0 0 {name=l134 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 870 0 0 {name=l135 sig_type=std_logic lab=vc}
C {sg13g2_pr/cap_cmim.sym} 10300 980 0 0 {name=CI8 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 10300 950 0 0 {name=l136 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10300 1010 0 0 {name=l137 sig_type=std_logic lab=vc}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 1120 0 0 {name=MK1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 1090 0 1 {name=l138 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10280 1120 0 0 {name=l139 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10320 1150 0 1 {name=l140 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10320 1120 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {limits wind-up to about 1 V} 10420 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 1260 0 0 {name=MK2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 1290 0 1 {name=l142 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10280 1260 0 0 {name=l143 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10320 1230 0 1 {name=l144 sig_type=std_logic lab=vref}
C {lab_pin.sym} 10320 1260 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 10300 1400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 10300 1370 0 0 {name=l146 sig_type=std_logic lab=vc}
C {lab_pin.sym} 10300 1430 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {output pair} 11140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 0 0 0 {name=MOT l=8u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 -30 0 1 {name=l148 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 11180 0 0 0 {name=l149 sig_type=std_logic lab=IB}
C {lab_pin.sym} 11220 30 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 0 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {3 IB, doubled by the output mirrors into the clamp} 11320 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 140 0 0 {name=MO1 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 110 0 1 {name=l152 sig_type=std_logic lab=ga}
C {lab_pin.sym} 11180 140 0 0 {name=l153 sig_type=std_logic lab=vc}
C {lab_pin.sym} 11220 170 0 1 {name=l154 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 11220 140 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {weak inversion, gm follows IB} 11320 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 280 0 0 {name=MO2 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 250 0 1 {name=l156 sig_type=std_logic lab=gb}
C {lab_pin.sym} 11180 280 0 0 {name=l157 sig_type=std_logic lab=vref}
C {lab_pin.sym} 11220 310 0 1 {name=l158 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 11220 280 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 420 0 0 {name=MPA l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 450 0 1 {name=l160 sig_type=std_logic lab=ga}
C {lab_pin.sym} 11180 420 0 0 {name=l161 sig_type=std_logic lab=ga}
C {lab_pin.sym} 11220 390 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 420 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 560 0 0 {name=MPB l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 590 0 1 {name=l164 sig_type=std_logic lab=gb}
C {lab_pin.sym} 11180 560 0 0 {name=l165 sig_type=std_logic lab=gb}
C {lab_pin.sym} 11220 530 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 560 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 700 0 0 {name=MPC l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 730 0 1 {name=l168 sig_type=std_logic lab=gc}
C {lab_pin.sym} 11180 700 0 0 {name=l169 sig_type=std_logic lab=gb}
C {lab_pin.sym} 11220 670 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 700 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 840 0 0 {name=MNC l=4u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 810 0 1 {name=l172 sig_type=std_logic lab=gc}
C {lab_pin.sym} 11180 840 0 0 {name=l173 sig_type=std_logic lab=gc}
C {lab_pin.sym} 11220 870 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 840 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {output} 12040 -120 0 0 0.5 0.5 {}
T {With 2.3 V across one n-channel device near VDD, its drain-to-bulk current} 12940 -120 0 0 0.5 0.5 {}
T {grew by 27 nA per volt at 15 uA and set Rout, so XMNI and XMNJ share it.} 13840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 0 0 0 {name=MPO l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 30 0 1 {name=l176 sig_type=std_logic lab=so}
C {lab_pin.sym} 13880 0 0 0 {name=l177 sig_type=std_logic lab=ga}
C {lab_pin.sym} 13920 -30 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 13920 0 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {twice XMPA, clamp 6 IB} 14020 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 140 0 0 {name=MPK l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 170 0 1 {name=l180 sig_type=std_logic lab=pk}
C {lab_pin.sym} 13880 140 0 0 {name=l181 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 13920 110 0 1 {name=l182 sig_type=std_logic lab=so}
C {lab_pin.sym} 13920 140 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {small area keeps the CORR capacitance flat} 14020 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 280 0 0 {name=MPJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 310 0 1 {name=l184 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 13880 280 0 0 {name=l185 sig_type=std_logic lab=vref}
C {lab_pin.sym} 13920 250 0 1 {name=l186 sig_type=std_logic lab=pk}
C {lab_pin.sym} 13920 280 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {takes the high drop when CORR is low} 14020 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 420 0 0 {name=MNI l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 390 0 1 {name=l188 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 13880 420 0 0 {name=l189 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 13920 450 0 1 {name=l190 sig_type=std_logic lab=nj}
C {lab_pin.sym} 13920 420 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {shares the high drop with XMNJ} 14020 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 560 0 0 {name=MNJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 530 0 1 {name=l192 sig_type=std_logic lab=nj}
C {lab_pin.sym} 13880 560 0 0 {name=l193 sig_type=std_logic lab=vref}
C {lab_pin.sym} 13920 590 0 1 {name=l194 sig_type=std_logic lab=nk}
C {lab_pin.sym} 13920 560 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 700 0 0 {name=MNK l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 670 0 1 {name=l196 sig_type=std_logic lab=nk}
C {lab_pin.sym} 13880 700 0 0 {name=l197 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 13920 730 0 1 {name=l198 sig_type=std_logic lab=sn}
C {lab_pin.sym} 13920 700 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 840 0 0 {name=MNO l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 810 0 1 {name=l200 sig_type=std_logic lab=sn}
C {lab_pin.sym} 13880 840 0 0 {name=l201 sig_type=std_logic lab=gc}
C {lab_pin.sym} 13920 870 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 13920 840 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {twice XMNC, clamp 6 IB} 14020 830 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 13900 980 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 13900 950 0 0 {name=l204 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 13900 1010 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {cascode regulation, n side} 14740 -120 0 0 0.5 0.5 {}
T {The loop holds sn at vlo, so XMNO keeps its drain voltage at the low edge} 15640 -120 0 0 0.5 0.5 {}
T {and the stack no longer relies on the cascode's own output resistance.} 16540 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 16600 0 0 0 {name=MRT l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 16620 30 0 1 {name=l206 sig_type=std_logic lab=tr}
C {lab_pin.sym} 16580 0 0 0 {name=l207 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 16620 -30 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 16620 0 0 1 {name=l209 sig_type=std_logic lab=VDD}
T {0.5 uA} 16720 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 16600 140 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 16620 170 0 1 {name=l210 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 16580 140 0 0 {name=l211 sig_type=std_logic lab=sn}
C {lab_pin.sym} 16620 110 0 1 {name=l212 sig_type=std_logic lab=tr}
C {lab_pin.sym} 16620 140 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 16600 280 0 0 {name=MR2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 16620 310 0 1 {name=l214 sig_type=std_logic lab=rd}
C {lab_pin.sym} 16580 280 0 0 {name=l215 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 16620 250 0 1 {name=l216 sig_type=std_logic lab=tr}
C {lab_pin.sym} 16620 280 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 16600 420 0 0 {name=MR3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16620 390 0 1 {name=l218 sig_type=std_logic lab=rd}
C {lab_pin.sym} 16580 420 0 0 {name=l219 sig_type=std_logic lab=rd}
C {lab_pin.sym} 16620 450 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 16620 420 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 16600 560 0 0 {name=MR4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16620 530 0 1 {name=l222 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 16580 560 0 0 {name=l223 sig_type=std_logic lab=rd}
C {lab_pin.sym} 16620 590 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 16620 560 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 16600 700 0 0 {name=CC1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 16600 670 0 0 {name=l226 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 16600 730 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {2 pF, holds the gate at 1 MHz and sets the loop's pole} 16720 690 0 0 0.25 0.25 {}
T {cascode regulation, p side} 17440 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 17500 0 0 0 {name=MQT l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 17520 -30 0 1 {name=l228 sig_type=std_logic lab=tq}
C {lab_pin.sym} 17480 0 0 0 {name=l229 sig_type=std_logic lab=IB}
C {lab_pin.sym} 17520 30 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 17520 0 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {0.5 uA} 17620 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 17500 140 0 0 {name=MQ1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 17520 110 0 1 {name=l232 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 17480 140 0 0 {name=l233 sig_type=std_logic lab=so}
C {lab_pin.sym} 17520 170 0 1 {name=l234 sig_type=std_logic lab=tq}
C {lab_pin.sym} 17520 140 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 17500 280 0 0 {name=MQ2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 17520 250 0 1 {name=l236 sig_type=std_logic lab=qd}
C {lab_pin.sym} 17480 280 0 0 {name=l237 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 17520 310 0 1 {name=l238 sig_type=std_logic lab=tq}
C {lab_pin.sym} 17520 280 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 17500 420 0 0 {name=MQ3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 17520 450 0 1 {name=l240 sig_type=std_logic lab=qd}
C {lab_pin.sym} 17480 420 0 0 {name=l241 sig_type=std_logic lab=qd}
C {lab_pin.sym} 17520 390 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17520 420 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 17500 560 0 0 {name=MQ4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 17520 590 0 1 {name=l244 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 17480 560 0 0 {name=l245 sig_type=std_logic lab=qd}
C {lab_pin.sym} 17520 530 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17520 560 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 17500 700 0 0 {name=CC2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 17500 670 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 17500 730 0 0 {name=l249 sig_type=std_logic lab=vcp}
T {window comparator, low edge} 18340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 18400 0 0 0 {name=MWT1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18420 30 0 1 {name=l250 sig_type=std_logic lab=twl}
C {lab_pin.sym} 18380 0 0 0 {name=l251 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 18420 -30 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 18420 0 0 1 {name=l253 sig_type=std_logic lab=VDD}
T {0.5 uA} 18520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 18400 140 0 0 {name=MWL1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18420 170 0 1 {name=l254 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 18380 140 0 0 {name=l255 sig_type=std_logic lab=INP}
C {lab_pin.sym} 18420 110 0 1 {name=l256 sig_type=std_logic lab=twl}
C {lab_pin.sym} 18420 140 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {p pair works with INP at VSS} 18520 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 18400 280 0 0 {name=MWL2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18420 310 0 1 {name=l258 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 18380 280 0 0 {name=l259 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 18420 250 0 1 {name=l260 sig_type=std_logic lab=twl}
C {lab_pin.sym} 18420 280 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 18400 420 0 0 {name=MWL3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 18420 390 0 1 {name=l262 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 18380 420 0 0 {name=l263 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 18420 450 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18420 420 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 18400 560 0 0 {name=MWL4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 18420 530 0 1 {name=l266 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 18380 560 0 0 {name=l267 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 18420 590 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18420 560 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 18400 700 0 0 {name=MWL7 l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18420 730 0 1 {name=l270 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 18380 700 0 0 {name=l271 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 18420 670 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 18420 700 0 1 {name=l273 sig_type=std_logic lab=VDD}
T {0.1 uA, XMWL3 never idle} 18520 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 18400 840 0 0 {name=MWL5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 18420 810 0 1 {name=l274 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 18380 840 0 0 {name=l275 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 18420 870 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18420 840 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 18400 980 0 0 {name=MWL6 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18420 1010 0 1 {name=l278 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 18380 980 0 0 {name=l279 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 18420 950 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 18420 980 0 1 {name=l281 sig_type=std_logic lab=VDD}
T {window comparator, high edge} 19240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 19300 0 0 0 {name=MWT2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 19320 -30 0 1 {name=l282 sig_type=std_logic lab=twh}
C {lab_pin.sym} 19280 0 0 0 {name=l283 sig_type=std_logic lab=IB}
C {lab_pin.sym} 19320 30 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 19320 0 0 1 {name=l285 sig_type=std_logic lab=VSS}
T {0.5 uA} 19420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 19300 140 0 0 {name=MWH1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 19320 110 0 1 {name=l286 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 19280 140 0 0 {name=l287 sig_type=std_logic lab=INP}
C {lab_pin.sym} 19320 170 0 1 {name=l288 sig_type=std_logic lab=twh}
C {lab_pin.sym} 19320 140 0 1 {name=l289 sig_type=std_logic lab=VSS}
T {n pair works with INP at VDD} 19420 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 19300 280 0 0 {name=MWH2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 19320 250 0 1 {name=l290 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 19280 280 0 0 {name=l291 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 19320 310 0 1 {name=l292 sig_type=std_logic lab=twh}
C {lab_pin.sym} 19320 280 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 19300 420 0 0 {name=MWH3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 19320 450 0 1 {name=l294 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 19280 420 0 0 {name=l295 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 19320 390 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 19320 420 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 19300 560 0 0 {name=MWH4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 19320 590 0 1 {name=l298 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 19280 560 0 0 {name=l299 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 19320 530 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 19320 560 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 19300 700 0 0 {name=MWH7 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 19320 670 0 1 {name=l302 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 19280 700 0 0 {name=l303 sig_type=std_logic lab=IB}
C {lab_pin.sym} 19320 730 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 19320 700 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {0.1 uA, XMWH3 never idle} 19420 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 19300 840 0 0 {name=MWH5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 19320 870 0 1 {name=l306 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 19280 840 0 0 {name=l307 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 19320 810 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 19320 840 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 19300 980 0 0 {name=MWH6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 19320 950 0 1 {name=l310 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 19280 980 0 0 {name=l311 sig_type=std_logic lab=IB}
C {lab_pin.sym} 19320 1010 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 19320 980 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {hold logic} 20140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20200 0 0 0 {name=MG1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20220 30 0 1 {name=l314 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 20180 0 0 0 {name=l315 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 20220 -30 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20220 0 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 20200 140 0 0 {name=MG2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20220 110 0 1 {name=l318 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 20180 140 0 0 {name=l319 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 20220 170 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20220 140 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 20200 280 0 0 {name=MG3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20220 310 0 1 {name=l322 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 20180 280 0 0 {name=l323 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 20220 250 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20220 280 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 20200 420 0 0 {name=MG4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20220 450 0 1 {name=l326 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 20180 420 0 0 {name=l327 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 20220 390 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20220 420 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 20200 560 0 0 {name=MG5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20220 530 0 1 {name=l330 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 20180 560 0 0 {name=l331 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 20220 590 0 1 {name=l332 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20220 560 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20200 700 0 0 {name=MG6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20220 670 0 1 {name=l334 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20180 700 0 0 {name=l335 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 20220 730 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20220 700 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 20200 840 0 0 {name=MG7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20220 870 0 1 {name=l338 sig_type=std_logic lab=run}
C {lab_pin.sym} 20180 840 0 0 {name=l339 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 20220 810 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20220 840 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 20200 980 0 0 {name=MG8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20220 950 0 1 {name=l342 sig_type=std_logic lab=run}
C {lab_pin.sym} 20180 980 0 0 {name=l343 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 20220 1010 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20220 980 0 1 {name=l345 sig_type=std_logic lab=VSS}
