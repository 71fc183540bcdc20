v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1700 0 0 {name=p1 lab=avdd}
C {iopin.sym} -900 -1680 0 0 {name=p2 lab=avss}
C {ipin.sym} -900 -1660 0 0 {name=p3 lab=iref}
C {opin.sym} -900 -1640 0 0 {name=p4 lab=vx}
C {opin.sym} -900 -1620 0 0 {name=p5 lab=vcrf}
C {opin.sym} -900 -1600 0 0 {name=p6 lab=vbn}
C {opin.sym} -900 -1580 0 0 {name=p7 lab=vbcn}
C {opin.sym} -900 -1560 0 0 {name=p8 lab=vbp}
C {opin.sym} -900 -1540 0 0 {name=p9 lab=vbcp}
C {iopin.sym} -900 -1520 0 0 {name=p10 lab=ib1a}
C {iopin.sym} -900 -1500 0 0 {name=p11 lab=ib1b}
C {iopin.sym} -900 -1480 0 0 {name=p12 lab=ib2a}
C {iopin.sym} -900 -1460 0 0 {name=p13 lab=ib2b}
C {iopin.sym} -900 -1440 0 0 {name=p14 lab=ibcmp}
C {iopin.sym} -900 -1420 0 0 {name=p15 lab=ibdump}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=yref}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=avss}
T {unit sink: same device as the dac sink} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=vbcn}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=yref}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=avss}
T {cascode: same as the dac cascode} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=0.5u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=vbn}
T {gate link: 100 ohm, carries no dc} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=0.5u l=26u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 300 -270 0 0 {name=l12 lab=rbn1}
T {feed: 14 uA from avdd} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R3 w=0.5u l=26u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l13 lab=rbn1}
C {lab_pin.sym} 300 -170 0 0 {name=l14 lab=rbn2}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R4 w=0.5u l=26u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l15 lab=rbn2}
C {lab_pin.sym} 300 -70 0 0 {name=l16 lab=rbn3}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R5 w=0.5u l=26u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=rbn3}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=vbcn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M3 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l19 lab=vbcn0}
C {lab_pin.sym} 280 150 0 0 {name=l20 lab=vbcn0}
C {lab_pin.sym} 320 180 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 320 150 0 1 {name=l22 lab=avss}
T {diode: internal cascode gate} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M40 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l23 lab=ypc}
C {lab_pin.sym} 2780 -300 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 2820 -330 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 2820 -300 0 1 {name=l26 lab=avdd}
T {pmos unit: 7 uA into the cascode diode} 2840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -150 0 0 {name=M41 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -120 0 1 {name=l27 lab=vbcn}
C {lab_pin.sym} 2780 -150 0 0 {name=l28 lab=vbcp}
C {lab_pin.sym} 2820 -180 0 1 {name=l29 lab=ypc}
C {lab_pin.sym} 2820 -150 0 1 {name=l30 lab=avdd}
T {pmos cascode: as in the dac} 2840 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 150 0 0 {name=M42 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 120 0 1 {name=l31 lab=vbcn}
C {lab_pin.sym} 2780 150 0 0 {name=l32 lab=vbcn}
C {lab_pin.sym} 2820 180 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 2820 150 0 1 {name=l34 lab=avss}
T {diode: puts the sink drains near 0.23 V} 2840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=ypref}
C {lab_pin.sym} 580 -300 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 620 -330 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 620 -300 0 1 {name=l38 lab=avdd}
T {pmos unit: 7 uA, as in the dac} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 580 -150 0 0 {name=l40 lab=vbcp}
C {lab_pin.sym} 620 -180 0 1 {name=l41 lab=ypref}
C {lab_pin.sym} 620 -150 0 1 {name=l42 lab=avdd}
T {pmos cascode: as in the dac} 640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l43 lab=ypref}
C {lab_pin.sym} 780 -300 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 820 -330 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 820 -300 0 1 {name=l46 lab=avdd}
T {pmos unit: second of the pair} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} 780 -150 0 0 {name=l48 lab=vbcp}
C {lab_pin.sym} 820 -180 0 1 {name=l49 lab=ypref}
C {lab_pin.sym} 820 -150 0 1 {name=l50 lab=avdd}
T {pmos cascode: second of the pair} 840 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M8 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 680 150 0 0 {name=l52 lab=vbcn0}
C {lab_pin.sym} 720 180 0 1 {name=l53 lab=ynp}
C {lab_pin.sym} 720 150 0 1 {name=l54 lab=avss}
T {cascode: unit copy} 740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l55 lab=ynp}
C {lab_pin.sym} 680 300 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 720 330 0 1 {name=l57 lab=avss}
C {lab_pin.sym} 720 300 0 1 {name=l58 lab=avss}
T {unit copy: 14 uA for the pair} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l59 lab=vbcp}
C {lab_pin.sym} 980 -300 0 0 {name=l60 lab=vbcp}
C {lab_pin.sym} 1020 -330 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l62 lab=avdd}
T {diode: puts the pmos drains 0.28 V below avdd} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M11 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l63 lab=vbcp}
C {lab_pin.sym} 980 150 0 0 {name=l64 lab=vbcn0}
C {lab_pin.sym} 1020 180 0 1 {name=l65 lab=ynb}
C {lab_pin.sym} 1020 150 0 1 {name=l66 lab=avss}
T {cascode: unit copy} 1040 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M12 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l67 lab=ynb}
C {lab_pin.sym} 980 300 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1020 330 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 1020 300 0 1 {name=l70 lab=avss}
T {unit copy: 14 uA} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M13 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l71 lab=ib1a}
C {lab_pin.sym} 1280 150 0 0 {name=l72 lab=vbcn}
C {lab_pin.sym} 1320 180 0 1 {name=l73 lab=yib1a}
C {lab_pin.sym} 1320 150 0 1 {name=l74 lab=avss}
T {cascode: unit copy} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M14 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l75 lab=yib1a}
C {lab_pin.sym} 1280 300 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1320 330 0 1 {name=l77 lab=avss}
C {lab_pin.sym} 1320 300 0 1 {name=l78 lab=avss}
T {unit copy: 14 uA} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 150 0 0 {name=M15 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 120 0 1 {name=l79 lab=ib1b}
C {lab_pin.sym} 1530 150 0 0 {name=l80 lab=vbcn}
C {lab_pin.sym} 1570 180 0 1 {name=l81 lab=yib1b}
C {lab_pin.sym} 1570 150 0 1 {name=l82 lab=avss}
T {cascode: unit copy} 1590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=M16 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=l83 lab=yib1b}
C {lab_pin.sym} 1530 300 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1570 330 0 1 {name=l85 lab=avss}
C {lab_pin.sym} 1570 300 0 1 {name=l86 lab=avss}
T {unit copy: 14 uA} 1590 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=M17 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l87 lab=ibcmp}
C {lab_pin.sym} 1780 150 0 0 {name=l88 lab=vbcn}
C {lab_pin.sym} 1820 180 0 1 {name=l89 lab=yibcmp}
C {lab_pin.sym} 1820 150 0 1 {name=l90 lab=avss}
T {cascode: unit copy} 1840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M18 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l91 lab=yibcmp}
C {lab_pin.sym} 1780 300 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1820 330 0 1 {name=l93 lab=avss}
C {lab_pin.sym} 1820 300 0 1 {name=l94 lab=avss}
T {unit copy: 14 uA} 1840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 150 0 0 {name=M19 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 120 0 1 {name=l95 lab=ibdump}
C {lab_pin.sym} 2030 150 0 0 {name=l96 lab=vbcn}
C {lab_pin.sym} 2070 180 0 1 {name=l97 lab=yibdump}
C {lab_pin.sym} 2070 150 0 1 {name=l98 lab=avss}
T {cascode: unit copy} 2090 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=M20 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 270 0 1 {name=l99 lab=yibdump}
C {lab_pin.sym} 2030 300 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 2070 330 0 1 {name=l101 lab=avss}
C {lab_pin.sym} 2070 300 0 1 {name=l102 lab=avss}
T {unit copy: 14 uA} 2090 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=M21 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l103 lab=ib2a}
C {lab_pin.sym} 2280 150 0 0 {name=l104 lab=vbcn}
C {lab_pin.sym} 2320 180 0 1 {name=l105 lab=yib2a}
C {lab_pin.sym} 2320 150 0 1 {name=l106 lab=avss}
T {cascode: quarter width at quarter current} 2340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M22 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l107 lab=yib2a}
C {lab_pin.sym} 2280 300 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2320 330 0 1 {name=l109 lab=ib2as3}
C {lab_pin.sym} 2320 300 0 1 {name=l110 lab=avss}
T {series unit: 3.5 uA from four in series} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 450 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 420 0 1 {name=l111 lab=ib2as3}
C {lab_pin.sym} 2280 450 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 2320 480 0 1 {name=l113 lab=ib2as2}
C {lab_pin.sym} 2320 450 0 1 {name=l114 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M24 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l115 lab=ib2as2}
C {lab_pin.sym} 2280 600 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 2320 630 0 1 {name=l117 lab=ib2as1}
C {lab_pin.sym} 2320 600 0 1 {name=l118 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 750 0 0 {name=M25 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 720 0 1 {name=l119 lab=ib2as1}
C {lab_pin.sym} 2280 750 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 2320 780 0 1 {name=l121 lab=avss}
C {lab_pin.sym} 2320 750 0 1 {name=l122 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 150 0 0 {name=M26 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 120 0 1 {name=l123 lab=ib2b}
C {lab_pin.sym} 2530 150 0 0 {name=l124 lab=vbcn}
C {lab_pin.sym} 2570 180 0 1 {name=l125 lab=yib2b}
C {lab_pin.sym} 2570 150 0 1 {name=l126 lab=avss}
T {cascode: quarter width at quarter current} 2590 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 300 0 0 {name=M27 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 270 0 1 {name=l127 lab=yib2b}
C {lab_pin.sym} 2530 300 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 2570 330 0 1 {name=l129 lab=ib2bs3}
C {lab_pin.sym} 2570 300 0 1 {name=l130 lab=avss}
T {series unit: 3.5 uA from four in series} 2590 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 450 0 0 {name=M28 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 420 0 1 {name=l131 lab=ib2bs3}
C {lab_pin.sym} 2530 450 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 2570 480 0 1 {name=l133 lab=ib2bs2}
C {lab_pin.sym} 2570 450 0 1 {name=l134 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 600 0 0 {name=M29 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 570 0 1 {name=l135 lab=ib2bs2}
C {lab_pin.sym} 2530 600 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 2570 630 0 1 {name=l137 lab=ib2bs1}
C {lab_pin.sym} 2570 600 0 1 {name=l138 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 750 0 0 {name=M30 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 720 0 1 {name=l139 lab=ib2bs1}
C {lab_pin.sym} 2530 750 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 2570 780 0 1 {name=l141 lab=avss}
C {lab_pin.sym} 2570 750 0 1 {name=l142 lab=avss}
C {sg13g2_pr/rppd.sym} -600 900 0 0 {name=R6 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 870 0 0 {name=l143 lab=d1}
C {lab_pin.sym} -600 930 0 0 {name=l144 lab=avss}
T {divider: 27 units of 4.3 kohm, ratios 7/27 and 10/27 of avdd} -560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 800 0 0 {name=R7 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 770 0 0 {name=l145 lab=d2}
C {lab_pin.sym} -600 830 0 0 {name=l146 lab=d1}
C {sg13g2_pr/rppd.sym} -600 700 0 0 {name=R8 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 670 0 0 {name=l147 lab=d3}
C {lab_pin.sym} -600 730 0 0 {name=l148 lab=d2}
C {sg13g2_pr/rppd.sym} -600 600 0 0 {name=R9 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 570 0 0 {name=l149 lab=d4}
C {lab_pin.sym} -600 630 0 0 {name=l150 lab=d3}
C {sg13g2_pr/rppd.sym} -600 500 0 0 {name=R10 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 470 0 0 {name=l151 lab=d5}
C {lab_pin.sym} -600 530 0 0 {name=l152 lab=d4}
C {sg13g2_pr/rppd.sym} -600 400 0 0 {name=R11 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 370 0 0 {name=l153 lab=d6}
C {lab_pin.sym} -600 430 0 0 {name=l154 lab=d5}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=R12 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 270 0 0 {name=l155 lab=vcrf}
C {lab_pin.sym} -600 330 0 0 {name=l156 lab=d6}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=R13 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 170 0 0 {name=l157 lab=d8}
C {lab_pin.sym} -600 230 0 0 {name=l158 lab=vcrf}
C {sg13g2_pr/rppd.sym} -600 100 0 0 {name=R14 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 70 0 0 {name=l159 lab=d9}
C {lab_pin.sym} -600 130 0 0 {name=l160 lab=d8}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=R15 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -30 0 0 {name=l161 lab=vx}
C {lab_pin.sym} -600 30 0 0 {name=l162 lab=d9}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=R16 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l163 lab=d11}
C {lab_pin.sym} -600 -70 0 0 {name=l164 lab=vx}
C {sg13g2_pr/rppd.sym} -600 -200 0 0 {name=R17 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -230 0 0 {name=l165 lab=d12}
C {lab_pin.sym} -600 -170 0 0 {name=l166 lab=d11}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=R18 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -330 0 0 {name=l167 lab=d13}
C {lab_pin.sym} -600 -270 0 0 {name=l168 lab=d12}
C {sg13g2_pr/rppd.sym} -600 -400 0 0 {name=R19 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -430 0 0 {name=l169 lab=d14}
C {lab_pin.sym} -600 -370 0 0 {name=l170 lab=d13}
C {sg13g2_pr/rppd.sym} -600 -500 0 0 {name=R20 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -530 0 0 {name=l171 lab=d15}
C {lab_pin.sym} -600 -470 0 0 {name=l172 lab=d14}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=R21 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -630 0 0 {name=l173 lab=d16}
C {lab_pin.sym} -600 -570 0 0 {name=l174 lab=d15}
C {sg13g2_pr/rppd.sym} -600 -700 0 0 {name=R22 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -730 0 0 {name=l175 lab=d17}
C {lab_pin.sym} -600 -670 0 0 {name=l176 lab=d16}
C {sg13g2_pr/rppd.sym} -600 -800 0 0 {name=R23 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -830 0 0 {name=l177 lab=d18}
C {lab_pin.sym} -600 -770 0 0 {name=l178 lab=d17}
C {sg13g2_pr/rppd.sym} -600 -900 0 0 {name=R24 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -930 0 0 {name=l179 lab=d19}
C {lab_pin.sym} -600 -870 0 0 {name=l180 lab=d18}
C {sg13g2_pr/rppd.sym} -600 -1000 0 0 {name=R25 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1030 0 0 {name=l181 lab=d20}
C {lab_pin.sym} -600 -970 0 0 {name=l182 lab=d19}
C {sg13g2_pr/rppd.sym} -600 -1100 0 0 {name=R26 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1130 0 0 {name=l183 lab=d21}
C {lab_pin.sym} -600 -1070 0 0 {name=l184 lab=d20}
C {sg13g2_pr/rppd.sym} -600 -1200 0 0 {name=R27 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1230 0 0 {name=l185 lab=d22}
C {lab_pin.sym} -600 -1170 0 0 {name=l186 lab=d21}
C {sg13g2_pr/rppd.sym} -600 -1300 0 0 {name=R28 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1330 0 0 {name=l187 lab=d23}
C {lab_pin.sym} -600 -1270 0 0 {name=l188 lab=d22}
C {sg13g2_pr/rppd.sym} -600 -1400 0 0 {name=R29 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1430 0 0 {name=l189 lab=d24}
C {lab_pin.sym} -600 -1370 0 0 {name=l190 lab=d23}
C {sg13g2_pr/rppd.sym} -600 -1500 0 0 {name=R30 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1530 0 0 {name=l191 lab=d25}
C {lab_pin.sym} -600 -1470 0 0 {name=l192 lab=d24}
C {sg13g2_pr/rppd.sym} -600 -1600 0 0 {name=R31 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1630 0 0 {name=l193 lab=d26}
C {lab_pin.sym} -600 -1570 0 0 {name=l194 lab=d25}
C {sg13g2_pr/rppd.sym} -600 -1700 0 0 {name=R32 w=0.5u l=8u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1730 0 0 {name=l195 lab=avdd}
C {lab_pin.sym} -600 -1670 0 0 {name=l196 lab=d26}
C {sg13g2_pr/cap_cmim.sym} -300 600 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} -300 570 0 0 {name=l197 lab=vx}
C {lab_pin.sym} -300 630 0 0 {name=l198 lab=avss}
T {vx: 2.4 pF against clock kicks} -260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 750 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} -300 720 0 0 {name=l199 lab=vx}
C {lab_pin.sym} -300 780 0 0 {name=l200 lab=avss}
T {vx: second half} -260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 900 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=l201 lab=vcrf}
C {lab_pin.sym} -300 930 0 0 {name=l202 lab=avss}
T {vcrf: 1.3 pF} -260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l203 lab=vbcn}
C {lab_pin.sym} 300 480 0 0 {name=l204 lab=avss}
T {vbcn: 0.9 pF against steering kicks} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l205 lab=avdd}
C {lab_pin.sym} 1000 -470 0 0 {name=l206 lab=vbcp}
T {vbcp: 0.9 pF to avdd} 1040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l207 lab=avdd}
C {lab_pin.sym} 700 -470 0 0 {name=l208 lab=vbp}
T {vbp: 0.9 pF to avdd} 740 -450 0 0 0.2 0.2 {}
C {capa.sym} -100 600 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} -100 570 0 0 {name=l209 lab=vx}
C {lab_pin.sym} -100 630 0 0 {name=l210 lab=avss}
T {wire estimate, a dozen gates} -60 650 0 0 0.2 0.2 {}
C {capa.sym} -100 750 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} -100 720 0 0 {name=l211 lab=vbn}
C {lab_pin.sym} -100 780 0 0 {name=l212 lab=avss}
T {wire estimate, all sinks} -60 800 0 0 0.2 0.2 {}
C {capa.sym} -100 900 0 0 {name=Cw3 m=1 value=20f}
C {lab_pin.sym} -100 870 0 0 {name=l213 lab=vbcn}
C {lab_pin.sym} -100 930 0 0 {name=l214 lab=avss}
T {wire estimate, all cascodes} -60 950 0 0 0.2 0.2 {}
C {capa.sym} 1200 -500 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 1200 -530 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 1200 -470 0 0 {name=l216 lab=avss}
T {wire estimate} 1240 -450 0 0 0.2 0.2 {}
C {capa.sym} 1300 -500 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 1300 -530 0 0 {name=l217 lab=vbcp}
C {lab_pin.sym} 1300 -470 0 0 {name=l218 lab=avss}
T {wire estimate} 1340 -450 0 0 0.2 0.2 {}
C {capa.sym} -100 1050 0 0 {name=Cw6 m=1 value=10f}
C {lab_pin.sym} -100 1020 0 0 {name=l219 lab=vcrf}
C {lab_pin.sym} -100 1080 0 0 {name=l220 lab=avss}
T {wire estimate} -60 1100 0 0 0.2 0.2 {}
