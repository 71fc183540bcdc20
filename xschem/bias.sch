v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=avss}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=iref}
C {opin.sym} -700 -240 0 0 {name=p4 lab=vx}
C {opin.sym} -700 -220 0 0 {name=p5 lab=vz}
C {opin.sym} -700 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -700 -180 0 0 {name=p7 lab=vbcn}
C {opin.sym} -700 -160 0 0 {name=p8 lab=vbp}
C {opin.sym} -700 -140 0 0 {name=p9 lab=vbcp}
C {iopin.sym} -700 -120 0 0 {name=p10 lab=ib1a}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=ib1b}
C {iopin.sym} -700 -80 0 0 {name=p12 lab=ib2a}
C {iopin.sym} -700 -60 0 0 {name=p13 lab=ib2b}
C {iopin.sym} -700 -40 0 0 {name=p14 lab=ibcmp}
C {iopin.sym} -700 -20 0 0 {name=p15 lab=ibdump}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l2 lab=vbn}
N 20 180 20 200 {}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=avss}
N 20 150 20 180 {}
T {unit sink: same device as the dac sink} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbcn}
N 20 30 20 70 {}
N 20 70 20 120 {}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=yref}
N 20 0 90 0 {}
C {lab_pin.sym} 90 0 0 1 {name=l8 lab=avss}
T {cascode: same as the dac cascode} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 250 0 0 {name=R1 w=2u l=0.5u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 220 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 2200 280 0 0 {name=l10 lab=vbn}
T {gate link: 100 ohm, carries no dc} 2240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -300 0 0 {name=R2 w=0.5u l=104u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -330 0 0 {name=l11 lab=avdd}
N 1520 -270 1520 -250 {}
C {lab_pin.sym} 1520 -250 0 0 {name=l12 lab=vbcn0}
T {feed: 14 uA from avdd at ss_cold, more at ff_hot} 1560 -250 0 0 0.2 0.2 {}
N 1520 70 1520 120 {}
C {lab_pin.sym} 1520 70 0 0 {name=l18 lab=vbcn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M3 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l20 lab=vbcn0}
N 1520 180 1520 200 {}
C {lab_pin.sym} 1520 200 0 1 {name=l21 lab=avss}
N 1520 150 1520 180 {}
T {diode: internal cascode gate} 1540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M40 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -270 1220 -230 {}
N 1220 -230 1220 -180 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l23 lab=ypc}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 lab=vbp}
N 1220 -330 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l25 lab=avdd}
N 1220 -300 1220 -330 {}
T {pmos unit: 7 uA into the cascode diode} 1240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M41 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -120 1220 -80 {}
N 1220 -80 1220 -30 {}
C {lab_pin.sym} 1220 -80 0 0 {name=l27 lab=vbcn}
C {lab_pin.sym} 1180 -150 0 0 {name=l28 lab=vbcp}
N 1220 -150 1290 -150 {}
C {lab_pin.sym} 1290 -150 0 1 {name=l30 lab=avdd}
T {pmos cascode: as in the dac} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M42 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=vbcn}
N 1220 30 1220 50 {}
C {lab_pin.sym} 1220 50 0 1 {name=l33 lab=avss}
N 1220 0 1220 30 {}
T {diode: puts the sink drains near 0.23 V} 1240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -270 320 -230 {}
N 320 -230 320 -180 {}
C {lab_pin.sym} 320 -230 0 0 {name=l35 lab=ypref}
C {lab_pin.sym} 280 -300 0 0 {name=l36 lab=vbp}
N 320 -330 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l37 lab=avdd}
N 320 -300 320 -330 {}
T {pmos unit: 7 uA, as in the dac} 340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -120 320 -80 {}
N 320 -80 320 -30 {}
C {lab_pin.sym} 320 -80 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 280 -150 0 0 {name=l40 lab=vbcp}
N 320 -150 390 -150 {}
C {lab_pin.sym} 390 -150 0 1 {name=l42 lab=avdd}
T {pmos cascode: as in the dac} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -270 620 -230 {}
N 620 -230 620 -180 {}
C {lab_pin.sym} 620 -230 0 0 {name=l43 lab=ypref}
C {lab_pin.sym} 580 -300 0 0 {name=l44 lab=vbp}
N 620 -330 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l45 lab=avdd}
N 620 -300 620 -330 {}
T {pmos unit: second of the pair} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -120 620 -100 {}
C {lab_pin.sym} 620 -100 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} 580 -150 0 0 {name=l48 lab=vbcp}
N 620 -150 690 -150 {}
C {lab_pin.sym} 690 -150 0 1 {name=l50 lab=avdd}
T {pmos cascode: second of the pair} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l52 lab=vbcn0}
N 320 30 320 70 {}
N 320 70 320 120 {}
C {lab_pin.sym} 320 70 0 0 {name=l53 lab=ynp}
N 320 0 390 0 {}
C {lab_pin.sym} 390 0 0 1 {name=l54 lab=avss}
T {cascode: unit copy} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l56 lab=vbn}
N 320 180 320 200 {}
C {lab_pin.sym} 320 200 0 1 {name=l57 lab=avss}
N 320 150 320 180 {}
T {unit copy: 14 uA for the pair} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -270 920 -230 {}
N 920 -230 920 -180 {}
C {lab_pin.sym} 920 -230 0 0 {name=l59 lab=vbcp}
C {lab_pin.sym} 880 -300 0 0 {name=l60 lab=vbcp}
N 920 -330 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l61 lab=avdd}
N 920 -300 920 -330 {}
T {diode: puts the pmos drains 0.28 V below avdd} 940 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M11 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l64 lab=vbcn0}
N 920 -120 920 -80 {}
N 920 -80 920 -30 {}
C {lab_pin.sym} 920 -80 0 0 {name=l65 lab=ynb}
N 920 -150 990 -150 {}
C {lab_pin.sym} 990 -150 0 1 {name=l66 lab=avss}
T {cascode: unit copy} 940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M12 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l68 lab=vbn}
N 920 30 920 50 {}
C {lab_pin.sym} 920 50 0 1 {name=l69 lab=avss}
N 920 0 920 30 {}
T {unit copy: 14 uA} 940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M13 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 420 320 400 {}
C {lab_pin.sym} 320 400 0 1 {name=l71 lab=ib1a}
C {lab_pin.sym} 280 450 0 0 {name=l72 lab=vbcn}
N 320 480 320 520 {}
N 320 520 320 570 {}
C {lab_pin.sym} 320 520 0 0 {name=l73 lab=yib1a}
N 320 450 390 450 {}
C {lab_pin.sym} 390 450 0 1 {name=l74 lab=avss}
T {cascode: unit copy} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M14 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l76 lab=vbn}
N 320 630 320 650 {}
C {lab_pin.sym} 320 650 0 1 {name=l77 lab=avss}
N 320 600 320 630 {}
T {unit copy: 14 uA} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M15 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 420 620 400 {}
C {lab_pin.sym} 620 400 0 1 {name=l79 lab=ib1b}
C {lab_pin.sym} 580 450 0 0 {name=l80 lab=vbcn}
N 620 480 620 520 {}
N 620 520 620 570 {}
C {lab_pin.sym} 620 520 0 0 {name=l81 lab=yib1b}
N 620 450 690 450 {}
C {lab_pin.sym} 690 450 0 1 {name=l82 lab=avss}
T {cascode: unit copy} 640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M16 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=vbn}
N 620 630 620 650 {}
C {lab_pin.sym} 620 650 0 1 {name=l85 lab=avss}
N 620 600 620 630 {}
T {unit copy: 14 uA} 640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=M17 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 420 920 400 {}
C {lab_pin.sym} 920 400 0 1 {name=l87 lab=ibcmp}
C {lab_pin.sym} 880 450 0 0 {name=l88 lab=vbcn}
N 920 480 920 520 {}
N 920 520 920 570 {}
C {lab_pin.sym} 920 520 0 0 {name=l89 lab=yibcmp}
N 920 450 990 450 {}
C {lab_pin.sym} 990 450 0 1 {name=l90 lab=avss}
T {cascode: unit copy} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M18 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l92 lab=vbn}
N 920 630 920 650 {}
C {lab_pin.sym} 920 650 0 1 {name=l93 lab=avss}
N 920 600 920 630 {}
T {unit copy: 14 uA} 940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M19 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 420 1220 400 {}
C {lab_pin.sym} 1220 400 0 1 {name=l95 lab=ibdump}
C {lab_pin.sym} 1180 450 0 0 {name=l96 lab=vbcn}
N 1220 480 1220 520 {}
N 1220 520 1220 570 {}
C {lab_pin.sym} 1220 520 0 0 {name=l97 lab=yibdump}
N 1220 450 1290 450 {}
C {lab_pin.sym} 1290 450 0 1 {name=l98 lab=avss}
T {cascode: unit copy} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M20 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l100 lab=vbn}
N 1220 630 1220 650 {}
C {lab_pin.sym} 1220 650 0 1 {name=l101 lab=avss}
N 1220 600 1220 630 {}
T {unit copy: 14 uA} 1240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M21 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 420 1520 400 {}
C {lab_pin.sym} 1520 400 0 1 {name=l103 lab=ib2a}
C {lab_pin.sym} 1480 450 0 0 {name=l104 lab=vbcn}
N 1520 480 1520 520 {}
N 1520 520 1520 570 {}
C {lab_pin.sym} 1520 520 0 0 {name=l105 lab=yib2a}
N 1520 450 1590 450 {}
C {lab_pin.sym} 1590 450 0 1 {name=l106 lab=avss}
T {cascode: quarter width at quarter current} 1540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M22 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l108 lab=vbn}
N 1520 630 1520 670 {}
N 1520 670 1520 720 {}
C {lab_pin.sym} 1520 670 0 0 {name=l109 lab=ib2as3}
N 1520 600 1590 600 {}
C {lab_pin.sym} 1590 600 0 1 {name=l110 lab=avss}
T {series unit: 3.5 uA from four in series} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l112 lab=vbn}
N 1520 780 1520 820 {}
N 1520 820 1520 870 {}
C {lab_pin.sym} 1520 820 0 0 {name=l113 lab=ib2as2}
N 1520 750 1590 750 {}
C {lab_pin.sym} 1590 750 0 1 {name=l114 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M24 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l116 lab=vbn}
N 1520 930 1520 970 {}
N 1520 970 1520 1020 {}
C {lab_pin.sym} 1520 970 0 0 {name=l117 lab=ib2as1}
N 1520 900 1590 900 {}
C {lab_pin.sym} 1590 900 0 1 {name=l118 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=M25 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1050 0 0 {name=l120 lab=vbn}
N 1520 1080 1520 1100 {}
C {lab_pin.sym} 1520 1100 0 1 {name=l121 lab=avss}
N 1520 1050 1520 1080 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=M26 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 420 1820 400 {}
C {lab_pin.sym} 1820 400 0 1 {name=l123 lab=ib2b}
C {lab_pin.sym} 1780 450 0 0 {name=l124 lab=vbcn}
N 1820 480 1820 520 {}
N 1820 520 1820 570 {}
C {lab_pin.sym} 1820 520 0 0 {name=l125 lab=yib2b}
N 1820 450 1890 450 {}
C {lab_pin.sym} 1890 450 0 1 {name=l126 lab=avss}
T {cascode: quarter width at quarter current} 1840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M27 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l128 lab=vbn}
N 1820 630 1820 670 {}
N 1820 670 1820 720 {}
C {lab_pin.sym} 1820 670 0 0 {name=l129 lab=ib2bs3}
N 1820 600 1890 600 {}
C {lab_pin.sym} 1890 600 0 1 {name=l130 lab=avss}
T {series unit: 3.5 uA from four in series} 1840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=M28 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l132 lab=vbn}
N 1820 780 1820 820 {}
N 1820 820 1820 870 {}
C {lab_pin.sym} 1820 820 0 0 {name=l133 lab=ib2bs2}
N 1820 750 1890 750 {}
C {lab_pin.sym} 1890 750 0 1 {name=l134 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M29 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l136 lab=vbn}
N 1820 930 1820 970 {}
N 1820 970 1820 1020 {}
C {lab_pin.sym} 1820 970 0 0 {name=l137 lab=ib2bs1}
N 1820 900 1890 900 {}
C {lab_pin.sym} 1890 900 0 1 {name=l138 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1050 0 0 {name=M30 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1050 0 0 {name=l140 lab=vbn}
N 1820 1080 1820 1100 {}
C {lab_pin.sym} 1820 1100 0 1 {name=l141 lab=avss}
N 1820 1050 1820 1080 {}
C {sg13g2_pr/cap_cmim.sym} -200 450 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} -200 420 0 0 {name=l197 lab=vx}
C {lab_pin.sym} -200 480 0 0 {name=l198 lab=avss}
T {vx: 2.4 pF against clock kicks} -160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 600 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l199 lab=vx}
C {lab_pin.sym} -200 630 0 0 {name=l200 lab=avss}
T {vx: second half} -160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 750 0 0 {name=C3 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} -200 720 0 0 {name=l201 lab=vz}
C {lab_pin.sym} -200 780 0 0 {name=l202 lab=avss}
T {vz: 0.3 pF} -160 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 100 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 70 0 0 {name=l203 lab=vbcn}
C {lab_pin.sym} 2900 130 0 0 {name=l204 lab=avss}
T {vbcn: 0.9 pF against steering kicks} 2940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -100 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -130 0 0 {name=l205 lab=avdd}
C {lab_pin.sym} 2900 -70 0 0 {name=l206 lab=vbcp}
T {vbcp: 0.9 pF to avdd} 2940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -300 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -330 0 0 {name=l207 lab=avdd}
C {lab_pin.sym} 2900 -270 0 0 {name=l208 lab=vbp}
T {vbp: 0.9 pF to avdd} 2940 -250 0 0 0.2 0.2 {}
C {capa.sym} 0 450 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 0 420 0 0 {name=l209 lab=vx}
C {lab_pin.sym} 0 480 0 0 {name=l210 lab=avss}
T {wire estimate, a dozen gates} 40 500 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 0 570 0 0 {name=l211 lab=vbn}
C {lab_pin.sym} 0 630 0 0 {name=l212 lab=avss}
T {wire estimate, all sinks} 40 650 0 0 0.2 0.2 {}
C {capa.sym} 0 750 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} 0 720 0 0 {name=l213 lab=vbcn}
C {lab_pin.sym} 0 780 0 0 {name=l214 lab=avss}
T {wire estimate, all cascodes} 40 800 0 0 0.2 0.2 {}
C {capa.sym} 3150 -300 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 3150 -330 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 3150 -270 0 0 {name=l216 lab=avss}
T {wire estimate} 3190 -250 0 0 0.2 0.2 {}
C {capa.sym} 3150 -100 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 3150 -130 0 0 {name=l217 lab=vbcp}
C {lab_pin.sym} 3150 -70 0 0 {name=l218 lab=avss}
T {wire estimate} 3190 -50 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw6 m=1 value=10f}
C {lab_pin.sym} 0 870 0 0 {name=l219 lab=vz}
C {lab_pin.sym} 0 930 0 0 {name=l220 lab=avss}
T {wire estimate} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 250 0 0 {name=M46 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 250 0 0 {name=l308 lab=vbp}
C {lab_pin.sym} -1480 220 0 1 {name=l309 lab=avdd}
N -1480 250 -1440 250 {}
N -1440 220 -1440 250 {}
N -1480 220 -1440 220 {}
T {pmos unit pair: 14 uA into the vz diode} -1420 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 400 0 0 {name=M47 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 400 0 0 {name=l310 lab=vbcp}
C {lab_pin.sym} -1460 400 0 1 {name=l311 lab=avdd}
N -1480 400 -1460 400 {}
N -1480 280 -1480 370 {}
C {lab_pin.sym} -1480 325 0 1 {name=l316 lab=ypz}
T {pmos cascode} -1420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 550 0 0 {name=M48 l=1u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1480 430 -1480 520 {}
C {lab_pin.sym} -1480 475 0 1 {name=l312 lab=vz}
N -1520 550 -1540 550 {}
N -1540 475 -1540 550 {}
N -1540 475 -1480 475 {}
C {lab_pin.sym} -1480 580 0 1 {name=l313 lab=avss}
N -1480 550 -1460 550 {}
C {lab_pin.sym} -1460 550 0 1 {name=l314 lab=avss}
T {vz diode: integrator-1 memory at j density, the reset level of every memory gate} -1420 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1480 -250 0 0 {name=R5 w=0.5u l=119u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1480 -280 0 1 {name=l330 lab=avdd}
N -1480 -220 -1480 -130 {}
C {lab_pin.sym} -1480 -175 0 1 {name=l331 lab=vx}
T {vx divider: 0.38 of avdd, 12 uA} -1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1480 -100 0 0 {name=R6 w=0.5u l=73u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1480 -70 0 1 {name=l332 lab=avss}
