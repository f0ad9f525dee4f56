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
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RP w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 30 0 0 {name=l1 sig_type=std_logic lab=inp_f}
T {5.7 MOhm, above 100 R2 of the 1 MHz range at ff_hot} 520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 140 0 0 {name=RN w=0.5u l=1000u model=rppd body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} 400 110 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 170 0 0 {name=l3 sig_type=std_logic lab=inn_f}
T {matched to XRP} 520 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CP1 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 400 250 0 0 {name=l4 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 400 310 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {14 pF with XCP2, 2 kHz pole} 520 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CP2 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l6 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 400 450 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 560 0 0 {name=CN1 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 400 530 0 0 {name=l8 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 400 590 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {matched to XCP1} 520 550 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CN2 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l10 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 400 730 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 840 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 810 0 0 {name=l12 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 400 870 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 980 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 950 0 0 {name=l14 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 400 1010 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {reference ladder} 1240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RL1 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=vhi}
T {0.053 VDD, threshold 0.2 V with comparator offset} 1420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 140 0 0 {name=RL2 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1300 110 0 0 {name=l18 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1300 170 0 0 {name=l19 sig_type=std_logic lab=vref}
T {1.5 uA ladder} 1420 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 280 0 0 {name=RL3 w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1300 250 0 0 {name=l20 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1300 310 0 0 {name=l21 sig_type=std_logic lab=vlo}
C {sg13g2_pr/rppd.sym} 1300 420 0 0 {name=RL4 w=0.5u l=235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 390 0 0 {name=l22 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1300 450 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 560 0 0 {name=CR model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 530 0 0 {name=l24 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1300 590 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {filters ladder noise on the steering gate} 1420 550 0 0 0.25 0.25 {}
T {bias} 2140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MB0 l=8u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2180 0 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2220 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {1 uA per finger at IB = 5 uA} 2320 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 140 0 0 {name=MB1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 140 0 0 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2220 170 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 140 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 280 0 0 {name=MB2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 280 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 280 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {input pairs} 3040 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MT l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l38 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 3080 0 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3120 -30 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {1 uA tail} 3220 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 140 0 0 {name=MP1 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 3080 140 0 0 {name=l43 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 3120 110 0 1 {name=l44 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 3120 140 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {weak inversion, 0.16 mV pair sigma} 3220 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 280 0 0 {name=MP2 l=4u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 310 0 1 {name=l46 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3080 280 0 0 {name=l47 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 3120 250 0 1 {name=l48 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 3120 280 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 420 0 0 {name=MS l=4u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 450 0 1 {name=l50 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3080 420 0 0 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3120 390 0 1 {name=l52 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 3120 420 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {twice a pair device, even split at VDD/2} 3220 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 560 0 0 {name=MSW l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 530 0 1 {name=l54 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3080 560 0 0 {name=l55 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3120 590 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 560 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 700 0 0 {name=MTN l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 670 0 1 {name=l58 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 3080 700 0 0 {name=l59 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3120 730 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 700 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 840 0 0 {name=MTM l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 1 {name=l62 sig_type=std_logic lab=sw}
C {lab_pin.sym} 3080 840 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3120 810 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 840 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {0.1 uA keeps XMSW biased at every level} 3220 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 980 0 0 {name=MN1 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 950 0 1 {name=l66 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3080 980 0 0 {name=l67 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 3120 1010 0 1 {name=l68 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 3120 980 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {weak inversion, 0.25 mV pair sigma} 3220 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 1120 0 0 {name=MN2 l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1090 0 1 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3080 1120 0 0 {name=l71 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 3120 1150 0 1 {name=l72 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 3120 1120 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {input loads} 3940 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MLA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l74 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3980 0 0 0 {name=l75 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4020 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {1600 um2 for matching} 4120 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 140 0 0 {name=MLB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3980 140 0 0 {name=l79 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4020 110 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 140 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 280 0 0 {name=MBA l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=l82 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3980 280 0 0 {name=l83 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4020 310 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 280 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {0.1 uA, n loads never idle} 4120 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 420 0 0 {name=MBB l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 390 0 1 {name=l86 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3980 420 0 0 {name=l87 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4020 450 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 420 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 560 0 0 {name=MXA l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 590 0 1 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3980 560 0 0 {name=l91 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4020 530 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 560 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 700 0 0 {name=MXB l=40u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 730 0 1 {name=l94 sig_type=std_logic lab=na}
C {lab_pin.sym} 3980 700 0 0 {name=l95 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4020 670 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 700 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 840 0 0 {name=MLC l=40u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l98 sig_type=std_logic lab=na}
C {lab_pin.sym} 3980 840 0 0 {name=l99 sig_type=std_logic lab=na}
C {lab_pin.sym} 4020 870 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 840 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {sixteen fingers, divides by 16 into XMON} 4120 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 980 0 0 {name=MLD l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 950 0 1 {name=l102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3980 980 0 0 {name=l103 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 1010 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 980 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1120 0 0 {name=MOB l=40u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1090 0 1 {name=l106 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3980 1120 0 0 {name=l107 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 1150 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1120 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1260 0 0 {name=MLE l=40u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1290 0 1 {name=l110 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3980 1260 0 0 {name=l111 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4020 1230 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 1260 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {sixteen fingers, divides by 16 into XMOP} 4120 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1400 0 0 {name=MOP l=40u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1430 0 1 {name=l114 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3980 1400 0 0 {name=l115 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4020 1370 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 1400 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {one finger, sets the loop time constant} 4120 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1540 0 0 {name=MON l=40u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1510 0 1 {name=l118 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3980 1540 0 0 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 4020 1570 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1540 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {hold switch} 4840 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 0 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l122 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 4880 0 0 0 {name=l123 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 4920 30 0 1 {name=l124 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 4920 0 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {shorts the sensed voltage in hold} 5020 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 140 0 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=l126 sig_type=std_logic lab=inp_f}
C {lab_pin.sym} 4880 140 0 0 {name=l127 sig_type=std_logic lab=run}
C {lab_pin.sym} 4920 110 0 1 {name=l128 sig_type=std_logic lab=inn_f}
C {lab_pin.sym} 4920 140 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {integrator} 5740 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 5800 0 0 0 {name=CI1 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 -30 0 0 {name=l130 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 30 0 0 {name=l131 sig_type=std_logic lab=vref}
T {132 pF in all, 400 us at ss_cold in the 1 MHz range} 5920 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5800 140 0 0 {name=CI2 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 110 0 0 {name=l132 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 170 0 0 {name=l133 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 280 0 0 {name=CI3 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 250 0 0 {name=l134 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 310 0 0 {name=l135 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 420 0 0 {name=CI4 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 390 0 0 {name=l136 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 450 0 0 {name=l137 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 560 0 0 {name=CI5 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 530 0 0 {name=l138 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 590 0 0 {name=l139 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 700 0 0 {name=CI6 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 670 0 0 {name=l140 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 730 0 0 {name=l141 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 840 0 0 {name=CI7 model=cap_cmim w=110u l=110u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 810 0 0 {name=l142 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 870 0 0 {name=l143 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 5800 980 0 0 {name=CI8 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 5800 950 0 0 {name=l144 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 1010 0 0 {name=l145 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1120 0 0 {name=MK1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1090 0 1 {name=l146 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5780 1120 0 0 {name=l147 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5820 1150 0 1 {name=l148 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5820 1120 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {limits wind-up to about 1 V} 5920 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1260 0 0 {name=MK2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 1290 0 1 {name=l150 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5780 1260 0 0 {name=l151 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5820 1230 0 1 {name=l152 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5820 1260 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 5800 1400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5800 1370 0 0 {name=l154 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5800 1430 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {output pair} 6640 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 0 0 0 {name=MOT l=8u w=80u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 1 {name=l156 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 6680 0 0 0 {name=l157 sig_type=std_logic lab=IB}
C {lab_pin.sym} 6720 30 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 0 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {4 IB, sets the correction clamp above CCII2's Z error} 6820 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 140 0 0 {name=MO1 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 110 0 1 {name=l160 sig_type=std_logic lab=ga}
C {lab_pin.sym} 6680 140 0 0 {name=l161 sig_type=std_logic lab=vc}
C {lab_pin.sym} 6720 170 0 1 {name=l162 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 6720 140 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {weak inversion, gm follows IB} 6820 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 280 0 0 {name=MO2 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 250 0 1 {name=l164 sig_type=std_logic lab=gb}
C {lab_pin.sym} 6680 280 0 0 {name=l165 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6720 310 0 1 {name=l166 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 6720 280 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 420 0 0 {name=MPA l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 450 0 1 {name=l168 sig_type=std_logic lab=ga}
C {lab_pin.sym} 6680 420 0 0 {name=l169 sig_type=std_logic lab=ga}
C {lab_pin.sym} 6720 390 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 420 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 560 0 0 {name=MPB l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 590 0 1 {name=l172 sig_type=std_logic lab=gb}
C {lab_pin.sym} 6680 560 0 0 {name=l173 sig_type=std_logic lab=gb}
C {lab_pin.sym} 6720 530 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 560 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 700 0 0 {name=MPC l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 730 0 1 {name=l176 sig_type=std_logic lab=gc}
C {lab_pin.sym} 6680 700 0 0 {name=l177 sig_type=std_logic lab=gb}
C {lab_pin.sym} 6720 670 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 700 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 840 0 0 {name=MNC l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 810 0 1 {name=l180 sig_type=std_logic lab=gc}
C {lab_pin.sym} 6680 840 0 0 {name=l181 sig_type=std_logic lab=gc}
C {lab_pin.sym} 6720 870 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 840 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {output} 7540 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 0 0 0 {name=MPO l=2u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 30 0 1 {name=l184 sig_type=std_logic lab=so}
C {lab_pin.sym} 7580 0 0 0 {name=l185 sig_type=std_logic lab=ga}
C {lab_pin.sym} 7620 -30 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7620 0 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {weak inversion, saturated at 0.15 V} 7720 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 140 0 0 {name=MPK l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 170 0 1 {name=l188 sig_type=std_logic lab=pk}
C {lab_pin.sym} 7580 140 0 0 {name=l189 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 7620 110 0 1 {name=l190 sig_type=std_logic lab=so}
C {lab_pin.sym} 7620 140 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {small area keeps the CORR capacitance flat} 7720 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 280 0 0 {name=MPJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 310 0 1 {name=l192 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 7580 280 0 0 {name=l193 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7620 250 0 1 {name=l194 sig_type=std_logic lab=pk}
C {lab_pin.sym} 7620 280 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {takes the high drop when CORR is low} 7720 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 420 0 0 {name=MNJ l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 390 0 1 {name=l196 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 7580 420 0 0 {name=l197 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7620 450 0 1 {name=l198 sig_type=std_logic lab=nk}
C {lab_pin.sym} 7620 420 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {takes the high drop when CORR is high} 7720 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 560 0 0 {name=MNK l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 530 0 1 {name=l200 sig_type=std_logic lab=nk}
C {lab_pin.sym} 7580 560 0 0 {name=l201 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 7620 590 0 1 {name=l202 sig_type=std_logic lab=sn}
C {lab_pin.sym} 7620 560 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {2 um for Rout at ff_hot, 0.3 V} 7720 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 700 0 0 {name=MNO l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 670 0 1 {name=l204 sig_type=std_logic lab=sn}
C {lab_pin.sym} 7580 700 0 0 {name=l205 sig_type=std_logic lab=gc}
C {lab_pin.sym} 7620 730 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7620 700 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {weak inversion, saturated at 0.15 V} 7720 690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 7600 840 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7600 810 0 0 {name=l208 sig_type=std_logic lab=CORR}
C {lab_pin.sym} 7600 870 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {cascode bias} 8440 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 0 0 0 {name=MB3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -30 0 1 {name=l210 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 8480 0 0 0 {name=l211 sig_type=std_logic lab=IB}
C {lab_pin.sym} 8520 30 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8520 0 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {0.5 uA} 8620 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 140 0 0 {name=MCP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 170 0 1 {name=l214 sig_type=std_logic lab=xp}
C {lab_pin.sym} 8480 140 0 0 {name=l215 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 8520 110 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8520 140 0 1 {name=l217 sig_type=std_logic lab=VDD}
T {drop across XMPO} 8620 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 280 0 0 {name=MCP2 l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 310 0 1 {name=l218 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 8480 280 0 0 {name=l219 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 8520 250 0 1 {name=l220 sig_type=std_logic lab=xp}
C {lab_pin.sym} 8520 280 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 420 0 0 {name=MB4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 390 0 1 {name=l222 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 8480 420 0 0 {name=l223 sig_type=std_logic lab=IB}
C {lab_pin.sym} 8520 450 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8520 420 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {0.5 uA} 8620 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 560 0 0 {name=MB5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 590 0 1 {name=l226 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 8480 560 0 0 {name=l227 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 8520 530 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8520 560 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 700 0 0 {name=MB6 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 730 0 1 {name=l230 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 8480 700 0 0 {name=l231 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 8520 670 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8520 700 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 840 0 0 {name=MCN2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 810 0 1 {name=l234 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 8480 840 0 0 {name=l235 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 8520 870 0 1 {name=l236 sig_type=std_logic lab=xn}
C {lab_pin.sym} 8520 840 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 980 0 0 {name=MCN1 l=2u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 950 0 1 {name=l238 sig_type=std_logic lab=xn}
C {lab_pin.sym} 8480 980 0 0 {name=l239 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 8520 1010 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8520 980 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {drop across XMNO} 8620 970 0 0 0.25 0.25 {}
T {window comparator, low edge} 9340 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 0 0 0 {name=MWT1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 30 0 1 {name=l242 sig_type=std_logic lab=twl}
C {lab_pin.sym} 9380 0 0 0 {name=l243 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 9420 -30 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9420 0 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {0.5 uA} 9520 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 140 0 0 {name=MWL1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 170 0 1 {name=l246 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 9380 140 0 0 {name=l247 sig_type=std_logic lab=INP}
C {lab_pin.sym} 9420 110 0 1 {name=l248 sig_type=std_logic lab=twl}
C {lab_pin.sym} 9420 140 0 1 {name=l249 sig_type=std_logic lab=VDD}
T {p pair works with INP at VSS} 9520 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 280 0 0 {name=MWL2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 310 0 1 {name=l250 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 9380 280 0 0 {name=l251 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 9420 250 0 1 {name=l252 sig_type=std_logic lab=twl}
C {lab_pin.sym} 9420 280 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 420 0 0 {name=MWL3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9420 390 0 1 {name=l254 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 9380 420 0 0 {name=l255 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 9420 450 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9420 420 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 560 0 0 {name=MWL4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9420 530 0 1 {name=l258 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 9380 560 0 0 {name=l259 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 9420 590 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9420 560 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 700 0 0 {name=MWL7 l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 730 0 1 {name=l262 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 9380 700 0 0 {name=l263 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 9420 670 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9420 700 0 1 {name=l265 sig_type=std_logic lab=VDD}
T {0.1 uA, XMWL3 never idle} 9520 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9400 840 0 0 {name=MWL5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9420 810 0 1 {name=l266 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 9380 840 0 0 {name=l267 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 9420 870 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9420 840 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9400 980 0 0 {name=MWL6 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 1010 0 1 {name=l270 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 9380 980 0 0 {name=l271 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 9420 950 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9420 980 0 1 {name=l273 sig_type=std_logic lab=VDD}
T {window comparator, high edge} 10240 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 0 0 0 {name=MWT2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 -30 0 1 {name=l274 sig_type=std_logic lab=twh}
C {lab_pin.sym} 10280 0 0 0 {name=l275 sig_type=std_logic lab=IB}
C {lab_pin.sym} 10320 30 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10320 0 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {0.5 uA} 10420 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 140 0 0 {name=MWH1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 110 0 1 {name=l278 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 10280 140 0 0 {name=l279 sig_type=std_logic lab=INP}
C {lab_pin.sym} 10320 170 0 1 {name=l280 sig_type=std_logic lab=twh}
C {lab_pin.sym} 10320 140 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {n pair works with INP at VDD} 10420 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 280 0 0 {name=MWH2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 250 0 1 {name=l282 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 10280 280 0 0 {name=l283 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 10320 310 0 1 {name=l284 sig_type=std_logic lab=twh}
C {lab_pin.sym} 10320 280 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 420 0 0 {name=MWH3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 450 0 1 {name=l286 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 10280 420 0 0 {name=l287 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 10320 390 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10320 420 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 560 0 0 {name=MWH4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 590 0 1 {name=l290 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 10280 560 0 0 {name=l291 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 10320 530 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10320 560 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 700 0 0 {name=MWH7 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 670 0 1 {name=l294 sig_type=std_logic lab=wh1}
C {lab_pin.sym} 10280 700 0 0 {name=l295 sig_type=std_logic lab=IB}
C {lab_pin.sym} 10320 730 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10320 700 0 1 {name=l297 sig_type=std_logic lab=VSS}
T {0.1 uA, XMWH3 never idle} 10420 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10300 840 0 0 {name=MWH5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10320 870 0 1 {name=l298 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 10280 840 0 0 {name=l299 sig_type=std_logic lab=wh2}
C {lab_pin.sym} 10320 810 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10320 840 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 980 0 0 {name=MWH6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 950 0 1 {name=l302 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 10280 980 0 0 {name=l303 sig_type=std_logic lab=IB}
C {lab_pin.sym} 10320 1010 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10320 980 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {hold logic} 11140 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 0 0 0 {name=MG1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 30 0 1 {name=l306 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 11180 0 0 0 {name=l307 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 11220 -30 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 0 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 140 0 0 {name=MG2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 110 0 1 {name=l310 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 11180 140 0 0 {name=l311 sig_type=std_logic lab=lo_hold}
C {lab_pin.sym} 11220 170 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 140 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 280 0 0 {name=MG3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 310 0 1 {name=l314 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 11180 280 0 0 {name=l315 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 11220 250 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 280 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 420 0 0 {name=MG4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 450 0 1 {name=l318 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 11180 420 0 0 {name=l319 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 11220 390 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 420 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 560 0 0 {name=MG5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 530 0 1 {name=l322 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 11180 560 0 0 {name=l323 sig_type=std_logic lab=lo_ok}
C {lab_pin.sym} 11220 590 0 1 {name=l324 sig_type=std_logic lab=gn}
C {lab_pin.sym} 11220 560 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 700 0 0 {name=MG6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 670 0 1 {name=l326 sig_type=std_logic lab=gn}
C {lab_pin.sym} 11180 700 0 0 {name=l327 sig_type=std_logic lab=hi_ok}
C {lab_pin.sym} 11220 730 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 700 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 840 0 0 {name=MG7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 870 0 1 {name=l330 sig_type=std_logic lab=run}
C {lab_pin.sym} 11180 840 0 0 {name=l331 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 11220 810 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11220 840 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 980 0 0 {name=MG8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 950 0 1 {name=l334 sig_type=std_logic lab=run}
C {lab_pin.sym} 11180 980 0 0 {name=l335 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 11220 1010 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11220 980 0 1 {name=l337 sig_type=std_logic lab=VSS}
