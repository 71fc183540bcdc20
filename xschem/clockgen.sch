v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c1 rises with a but falls only after the delayed copy ad, so the sampling switches open
about 0.6 ns before the summing-node switches} -300 -230 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=dvss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=phi1}
C {ipin.sym} -300 60 0 0 {name=p4 lab=phi2}
C {ipin.sym} -300 80 0 0 {name=p5 lab=rst}
C {opin.sym} -300 100 0 0 {name=p6 lab=s1}
C {opin.sym} -300 120 0 0 {name=p7 lab=s1b}
C {opin.sym} -300 140 0 0 {name=p8 lab=s2}
C {opin.sym} -300 160 0 0 {name=p9 lab=s2b}
C {opin.sym} -300 180 0 0 {name=p10 lab=ra}
C {opin.sym} -300 200 0 0 {name=p11 lab=rab}
C {opin.sym} -300 220 0 0 {name=p12 lab=c1}
C {opin.sym} -300 240 0 0 {name=p13 lab=c1b}
C {opin.sym} -300 260 0 0 {name=p14 lab=k}
C {opin.sym} -300 280 0 0 {name=p15 lab=kb}
C {opin.sym} -300 300 0 0 {name=p16 lab=ck}
C {opin.sym} -300 320 0 0 {name=p17 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=rsn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=dvdd}
T {local reset only} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=rsn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=dvss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=dvss}
T {local reset only} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=ra}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rsn}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=dvdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=dvdd}
T {s/h-a reset switches} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ra}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rsn}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=dvss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=dvss}
T {s/h-a reset switches} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=rab}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ra}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=dvdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=dvdd}
T {s/h-a reset switches} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=rab}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=ra}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=dvss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=dvss}
T {s/h-a reset switches} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=rstb}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ra}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=dvdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=dvdd}
T {one register pin} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=rstb}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=ra}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=dvss}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=dvss}
T {one register pin} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=phi1}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=dvdd}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=dvdd}
T {drives two stages} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=rsn}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=dvdd}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=dvdd}
T {drives two stages} 1000 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=phi1}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=na}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=dvss}
T {series pair, drives two stages} 1320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=na}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=rsn}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=dvss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=dvss}
T {series pair, drives two stages} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=s1}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=dvdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=dvdd}
T {150 fF in about 0.3 ns} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=dvss}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=dvss}
T {150 fF in about 0.3 ns} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l57 lab=a}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 660 490 0 1 {name=l59 lab=dvdd}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=dvdd}
T {fans out to three gates} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l61 lab=a}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 980 550 0 1 {name=l63 lab=dvss}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=dvss}
T {fans out to three gates} 1000 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPS1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l65 lab=s1b}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1300 490 0 1 {name=l67 lab=dvdd}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=dvdd}
T {150 fF in about 0.3 ns} 1320 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNS1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l69 lab=s1b}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=a}
C {lab_pin.sym} 1620 550 0 1 {name=l71 lab=dvss}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=dvss}
T {150 fF in about 0.3 ns} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPD1 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=d1}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=a}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=dvdd}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=dvdd}
T {long channel sets the c1 lag} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MND1 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=a}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=dvss}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=dvss}
T {long channel sets the c1 lag} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPD2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l81 lab=ad}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=d1}
C {lab_pin.sym} 660 750 0 1 {name=l83 lab=dvdd}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=dvdd}
T {long channel sets the c1 lag} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MND2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l85 lab=ad}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 980 810 0 1 {name=l87 lab=dvss}
C {lab_pin.sym} 980 780 0 1 {name=l88 lab=dvss}
T {long channel sets the c1 lag} 1000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 1 {name=l89 lab=cx}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=a}
C {lab_pin.sym} 1300 750 0 1 {name=l91 lab=dvdd}
C {lab_pin.sym} 1300 780 0 1 {name=l92 lab=dvdd}
T {series pair, drives c1 stages} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l93 lab=c1n}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=ad}
C {lab_pin.sym} 1620 750 0 1 {name=l95 lab=cx}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=dvdd}
T {series pair, drives c1 stages} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=c1n}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=a}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=dvss}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=dvss}
T {drives c1 stages} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l101 lab=c1n}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=ad}
C {lab_pin.sym} 340 1070 0 1 {name=l103 lab=dvss}
C {lab_pin.sym} 340 1040 0 1 {name=l104 lab=dvss}
T {drives c1 stages} 360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MPC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l105 lab=c1}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=c1n}
C {lab_pin.sym} 660 1010 0 1 {name=l107 lab=dvdd}
C {lab_pin.sym} 660 1040 0 1 {name=l108 lab=dvdd}
T {250 fF in about 0.3 ns} 680 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MNC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l109 lab=c1}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=c1n}
C {lab_pin.sym} 980 1070 0 1 {name=l111 lab=dvss}
C {lab_pin.sym} 980 1040 0 1 {name=l112 lab=dvss}
T {250 fF in about 0.3 ns} 1000 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=MPCX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l113 lab=c1x}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=c1n}
C {lab_pin.sym} 1300 1010 0 1 {name=l115 lab=dvdd}
C {lab_pin.sym} 1300 1040 0 1 {name=l116 lab=dvdd}
T {predriver for c1b} 1320 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MNCX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l117 lab=c1x}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=c1n}
C {lab_pin.sym} 1620 1070 0 1 {name=l119 lab=dvss}
C {lab_pin.sym} 1620 1040 0 1 {name=l120 lab=dvss}
T {predriver for c1b} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPC1B l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l121 lab=c1b}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=c1x}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=dvdd}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=dvdd}
T {250 fF in about 0.3 ns} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MNC1B l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l125 lab=c1b}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=c1x}
C {lab_pin.sym} 340 1330 0 1 {name=l127 lab=dvss}
C {lab_pin.sym} 340 1300 0 1 {name=l128 lab=dvss}
T {250 fF in about 0.3 ns} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l129 lab=bx}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=phi2}
C {lab_pin.sym} 660 1270 0 1 {name=l131 lab=dvdd}
C {lab_pin.sym} 660 1300 0 1 {name=l132 lab=dvdd}
T {series pair, drives two stages} 680 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 1 {name=l133 lab=n2}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 980 1270 0 1 {name=l135 lab=bx}
C {lab_pin.sym} 980 1300 0 1 {name=l136 lab=dvdd}
T {series pair, drives two stages} 1000 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l137 lab=n2}
C {lab_pin.sym} 1260 1300 0 0 {name=l138 lab=phi2}
C {lab_pin.sym} 1300 1330 0 1 {name=l139 lab=dvss}
C {lab_pin.sym} 1300 1300 0 1 {name=l140 lab=dvss}
T {drives two stages} 1320 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 1620 1330 0 1 {name=l143 lab=dvss}
C {lab_pin.sym} 1620 1300 0 1 {name=l144 lab=dvss}
T {drives two stages} 1640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=s2}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=dvdd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=dvdd}
T {150 fF in about 0.3 ns} 40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l149 lab=s2}
C {lab_pin.sym} 300 1560 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 340 1590 0 1 {name=l151 lab=dvss}
C {lab_pin.sym} 340 1560 0 1 {name=l152 lab=dvss}
T {150 fF in about 0.3 ns} 360 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=MPBX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l153 lab=s2x}
C {lab_pin.sym} 620 1560 0 0 {name=l154 lab=n2}
C {lab_pin.sym} 660 1530 0 1 {name=l155 lab=dvdd}
C {lab_pin.sym} 660 1560 0 1 {name=l156 lab=dvdd}
T {predriver for s2b} 680 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MNBX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l157 lab=s2x}
C {lab_pin.sym} 940 1560 0 0 {name=l158 lab=n2}
C {lab_pin.sym} 980 1590 0 1 {name=l159 lab=dvss}
C {lab_pin.sym} 980 1560 0 1 {name=l160 lab=dvss}
T {predriver for s2b} 1000 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=MPS2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 1 {name=l161 lab=s2b}
C {lab_pin.sym} 1260 1560 0 0 {name=l162 lab=s2x}
C {lab_pin.sym} 1300 1530 0 1 {name=l163 lab=dvdd}
C {lab_pin.sym} 1300 1560 0 1 {name=l164 lab=dvdd}
T {150 fF in about 0.3 ns} 1320 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MNS2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l165 lab=s2b}
C {lab_pin.sym} 1580 1560 0 0 {name=l166 lab=s2x}
C {lab_pin.sym} 1620 1590 0 1 {name=l167 lab=dvss}
C {lab_pin.sym} 1620 1560 0 1 {name=l168 lab=dvss}
T {150 fF in about 0.3 ns} 1640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPK l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=k}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=phi2}
C {lab_pin.sym} 20 1790 0 1 {name=l171 lab=dvdd}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=dvdd}
T {50 fF comparator reset} 40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MNK l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l173 lab=k}
C {lab_pin.sym} 300 1820 0 0 {name=l174 lab=phi2}
C {lab_pin.sym} 340 1850 0 1 {name=l175 lab=dvss}
C {lab_pin.sym} 340 1820 0 1 {name=l176 lab=dvss}
T {50 fF comparator reset} 360 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=MPKB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 0 1 {name=l177 lab=kb}
C {lab_pin.sym} 620 1820 0 0 {name=l178 lab=k}
C {lab_pin.sym} 660 1790 0 1 {name=l179 lab=dvdd}
C {lab_pin.sym} 660 1820 0 1 {name=l180 lab=dvdd}
T {50 fF comparator reset} 680 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MNKB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l181 lab=kb}
C {lab_pin.sym} 940 1820 0 0 {name=l182 lab=k}
C {lab_pin.sym} 980 1850 0 1 {name=l183 lab=dvss}
C {lab_pin.sym} 980 1820 0 1 {name=l184 lab=dvss}
T {50 fF comparator reset} 1000 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 1 {name=l185 lab=ck}
C {lab_pin.sym} 1260 1820 0 0 {name=l186 lab=phi2}
C {lab_pin.sym} 1300 1790 0 1 {name=l187 lab=dvdd}
C {lab_pin.sym} 1300 1820 0 1 {name=l188 lab=dvdd}
T {one register clock pin} 1320 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l189 lab=ck}
C {lab_pin.sym} 1580 1820 0 0 {name=l190 lab=phi2}
C {lab_pin.sym} 1620 1850 0 1 {name=l191 lab=dvss}
C {lab_pin.sym} 1620 1820 0 1 {name=l192 lab=dvss}
T {one register clock pin} 1640 1870 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2050 0 0 {name=l193 lab=s1}
C {lab_pin.sym} 0 2110 0 0 {name=l194 lab=dvss}
T {wire estimate} 40 2130 0 0 0.2 0.2 {}
C {capa.sym} 320 2080 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 320 2050 0 0 {name=l195 lab=s1b}
C {lab_pin.sym} 320 2110 0 0 {name=l196 lab=dvss}
T {wire estimate} 360 2130 0 0 0.2 0.2 {}
C {capa.sym} 640 2080 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 640 2050 0 0 {name=l197 lab=c1}
C {lab_pin.sym} 640 2110 0 0 {name=l198 lab=dvss}
T {wire estimate} 680 2130 0 0 0.2 0.2 {}
C {capa.sym} 960 2080 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 960 2050 0 0 {name=l199 lab=c1b}
C {lab_pin.sym} 960 2110 0 0 {name=l200 lab=dvss}
T {wire estimate} 1000 2130 0 0 0.2 0.2 {}
