v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ok.sch    BIAS_OK from IREF and VDD, shifted to VDDL} -240 300 0 0 0.5 0.5 {}
C {iopin.sym} -240 400 0 1 {name=p0 lab=NR}
C {iopin.sym} -240 430 0 1 {name=p1 lab=PG}
C {iopin.sym} 1880 680 0 0 {name=p2 lab=BIAS_OK}
C {iopin.sym} -240 460 0 1 {name=p3 lab=VDDL}
C {iopin.sym} -240 490 0 1 {name=p4 lab=VDD}
C {iopin.sym} -240 520 0 1 {name=p5 lab=VSS}
T {BIAS_OK, high while IREF flows and VDD is above 2.7 V} 0 420 0 0 0.4 0.4 {}
T {VDD divider} 0 470 0 0 0.3 0.3 {}
C {lab_pin.sym} 40 510 0 0 {name=l100 lab=VDD}
N 40 510 40 530 {}
C {sg13g2_pr/rppd.sym} 40 560 0 0 {name=R2 w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1 value=""}
T {in while BIAS_OK is high,
20 mV of hysteresis} -150 540 0 0 0.2 0.2 {}
N 40 590 40 620 {}
N 40 620 40 650 {}
C {lab_wire.sym} 40 605 0 0 {name=l101 lab=HY}
C {sg13g2_pr/rppd.sym} 40 680 0 0 {name=R1 w=0.5u l=191.5u model=rppd body=VSS spiceprefix=X b=9 m=1 value=""}
T {tap at 0.435 VDD below
VDD, rising trip 2.76 V
at tt} -150 660 0 0 0.2 0.2 {}
N 40 710 40 740 {}
N 40 740 40 770 {}
C {lab_wire.sym} 40 725 0 0 {name=l102 lab=TAP}
C {sg13g2_pr/rppd.sym} 40 800 0 0 {name=R3 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=12 m=1 value=""}
T {2.3 MOhm in all,
1.3 uA at 3 V} -150 790 0 0 0.2 0.2 {}
N 40 830 40 850 {}
C {lab_pin.sym} 40 850 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 560 0 0 {name=M32 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shorts R2 while
OKH is low} 320 500 0 0 0.2 0.2 {}
N 300 560 300 530 {}
N 300 530 300 510 {}
C {lab_pin.sym} 300 510 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 260 560 0 0 {name=l105 lab=OKH}
N 300 590 300 620 {}
N 300 620 40 620 {}
N 40 740 180 740 {}
N 180 740 340 740 {}
N 340 740 340 660 {}
N 340 660 380 660 {}
C {sg13g2_pr/cap_cpara.sym} 180 770 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
N 180 800 180 820 {}
C {lab_pin.sym} 180 820 0 0 {name=l106 lab=VSS}
T {The sense device is a pmos on a tap near VDD. The operating
point search pulls the tap, NR and RT toward VSS, which reads
as a high VDD with IREF present, so the search never crosses
the trip and its hysteresis.} -150 900 0 0 0.2 0.2 {}
T {VDD comparator} 470 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 660 0 0 {name=M30 l=3.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {l=3.5u puts 1.25 uA near its
zero-TC point, so only the
process moves the trip} 470 610 0 0 0.2 0.2 {}
N 420 660 420 630 {}
N 420 630 420 610 {}
C {lab_pin.sym} 420 610 0 0 {name=l107 lab=VDD}
N 420 690 420 730 {}
N 420 730 420 770 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M31 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF / 8} 450 840 0 0 0.2 0.2 {}
N 420 800 420 830 {}
N 420 830 420 850 {}
C {lab_pin.sym} 420 850 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l109 lab=NR}
N 420 730 700 730 {}
C {lab_wire.sym} 560 730 0 0 {name=l110 lab=OKV}
N 700 730 700 630 {}
N 700 630 780 630 {}
T {IREF detector} 420 1000 0 0 0.3 0.3 {}
C {lab_pin.sym} 440 1030 0 0 {name=l111 lab=VDD}
N 440 1030 440 1050 {}
C {sg13g2_pr/rppd.sym} 440 1080 0 0 {name=R4 w=0.5u l=186u model=rppd body=VSS spiceprefix=X b=39 m=1 value=""}
T {3.84 MOhm, 0.6 uA at 3.3 V,
so IREF trips near half
of 10 uA} 250 1100 0 0 0.2 0.2 {}
N 440 1110 440 1140 {}
N 440 1140 440 1170 {}
C {lab_wire.sym} 440 1125 0 0 {name=l112 lab=RT}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 1 {name=M33 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 1200 440 1230 {}
N 440 1230 440 1250 {}
C {lab_pin.sym} 440 1250 0 0 {name=l113 lab=VSS}
N 480 1200 480 1140 {}
N 480 1140 440 1140 {}
N 480 1200 600 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=M34 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 1200 640 1230 {}
N 640 1230 640 1250 {}
C {lab_pin.sym} 640 1250 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1080 0 0 {name=M35 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IREF / 8 against
the R4 current} 660 1010 0 0 0.2 0.2 {}
N 640 1080 640 1050 {}
N 640 1050 640 1030 {}
C {lab_pin.sym} 640 1030 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 600 1080 0 0 {name=l116 lab=PG}
N 640 1110 640 1140 {}
N 640 1140 640 1170 {}
N 640 1140 760 1140 {}
C {lab_wire.sym} 700 1140 0 0 {name=l117 lab=REFOK}
N 760 1140 760 820 {}
N 760 820 800 820 {}
T {BIAS_OK logic} 760 470 0 0 0.3 0.3 {}
N 780 560 780 630 {}
N 780 630 780 700 {}
N 780 560 800 560 {}
N 780 700 800 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 560 0 0 {name=M38 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 560 840 530 {}
N 840 530 840 510 {}
C {lab_pin.sym} 840 510 0 0 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 560 0 0 {name=M39 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 560 1000 530 {}
N 1000 530 1000 510 {}
C {lab_pin.sym} 1000 510 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 960 560 0 0 {name=l123 lab=REFOK}
N 840 590 840 630 {}
N 840 630 840 670 {}
N 1000 590 1000 630 {}
N 840 630 1000 630 {}
N 1000 630 1160 630 {}
C {lab_wire.sym} 1080 630 0 0 {name=l124 lab=NOK}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 700 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 700 900 700 {}
C {lab_pin.sym} 900 700 0 1 {name=l125 lab=VSS}
N 840 730 840 790 {}
C {lab_wire.sym} 840 760 0 0 {name=l126 lab=NS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 820 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 820 840 850 {}
N 840 850 840 870 {}
C {lab_pin.sym} 840 870 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 560 0 0 {name=M41 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 560 1200 530 {}
N 1200 530 1200 510 {}
C {lab_pin.sym} 1200 510 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 700 0 0 {name=M40 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 700 1200 730 {}
N 1200 730 1200 750 {}
C {lab_pin.sym} 1200 750 0 0 {name=l129 lab=VSS}
N 1160 560 1160 630 {}
N 1160 630 1160 700 {}
N 1200 590 1200 630 {}
N 1200 630 1200 670 {}
N 1200 630 1360 630 {}
C {lab_wire.sym} 1290 630 0 0 {name=l130 lab=OKH}
T {VDDL output} 1380 470 0 0 0.3 0.3 {}
T {An inverter from VDDL would drive BIAS_OK high
while VDD is off, so both output devices take their
gates from the VDD side, and a weak nmos holds
BIAS_OK low without VDD.} 1380 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=M42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {passes VDDL while
OKH is at VDD} 1500 560 0 0 0.2 0.2 {}
N 1420 570 1420 550 {}
C {lab_pin.sym} 1420 550 0 0 {name=l131 lab=VDDL}
N 1420 600 1480 600 {}
C {lab_pin.sym} 1480 600 0 1 {name=l132 lab=VSS}
N 1360 630 1360 600 {}
N 1360 600 1380 600 {}
N 1420 630 1420 680 {}
N 1420 680 1420 730 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 760 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 760 1420 790 {}
N 1420 790 1420 810 {}
C {lab_pin.sym} 1420 810 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1380 760 0 0 {name=l134 lab=NOK}
N 1420 680 1620 680 {}
N 1620 680 1780 680 {}
N 1780 680 1880 680 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 740 0 0 {name=M44 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds BIAS_OK low
while VDD is off} 1640 800 0 0 0.2 0.2 {}
N 1620 710 1620 680 {}
N 1620 740 1620 770 {}
N 1620 770 1620 790 {}
C {lab_pin.sym} 1620 790 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 740 0 0 {name=l136 lab=VDDL}
C {sg13g2_pr/cap_cpara.sym} 1780 710 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
T {wire load} 1800 770 0 0 0.2 0.2 {}
N 1780 740 1780 760 {}
C {lab_pin.sym} 1780 760 0 0 {name=l137 lab=VSS}
