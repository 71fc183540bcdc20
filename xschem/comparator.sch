v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the register d pin loads only the nor latch: a load on one side of the regenerative pair
shifts the threshold by several nA} -300 -310 0 0 0.25 0.25 {}
T {the nor latch keeps out through reset, so a decision stands until the next one} -300 -230 0 0 0.25 0.25 {}
T {k and vx are not used: the reset needs only kb, and the inputs sit at the diode level} -300 -190 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=avss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 60 0 0 {name=p4 lab=dvss}
C {ipin.sym} -300 80 0 0 {name=p5 lab=inp}
C {ipin.sym} -300 100 0 0 {name=p6 lab=inn}
C {ipin.sym} -300 120 0 0 {name=p7 lab=k}
C {ipin.sym} -300 140 0 0 {name=p8 lab=kb}
C {iopin.sym} -300 160 0 0 {name=p9 lab=ib}
C {ipin.sym} -300 180 0 0 {name=p10 lab=vx}
C {opin.sym} -300 200 0 0 {name=p11 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {bias diode unit, 7 uA} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=avdd}
T {bias diode unit, 7 uA} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=avdd}
T {input bias: one unit, 7 uA} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=avdd}
T {input bias: one unit, 7 uA} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MI1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=avss}
T {input load near vx at 7 uA} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MI2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=avss}
T {input load near vx at 7 uA} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=latp}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=avss}
T {unity copy into the latch} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MM2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=latn}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=avss}
T {unity copy into the latch} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=ML1 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=latp}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=latn}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=avdd}
T {regeneration, small load} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=ML2 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=latn}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=latp}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=avdd}
T {regeneration, small load} 1000 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l41 lab=latp}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=kb}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=avdd}
T {reset to avdd} 1320 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l45 lab=latn}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=kb}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=avdd}
T {reset to avdd} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=setp}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=latp}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=dvdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=dvdd}
T {small equal load on the latch} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=setp}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=latp}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=dvss}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=dvss}
T {small equal load on the latch} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l57 lab=setn}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=latn}
C {lab_pin.sym} 660 490 0 1 {name=l59 lab=dvdd}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=dvdd}
T {small equal load on the latch} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l61 lab=setn}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=latn}
C {lab_pin.sym} 980 550 0 1 {name=l63 lab=dvss}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=dvss}
T {small equal load on the latch} 1000 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l65 lab=qx}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=setn}
C {lab_pin.sym} 1300 490 0 1 {name=l67 lab=dvdd}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=dvdd}
T {series pair, register d pin} 1320 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 1620 490 0 1 {name=l71 lab=qx}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=dvdd}
T {series pair, register d pin} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=out}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=setn}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=dvss}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=dvss}
T {register d pin} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=out}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=dvss}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=dvss}
T {register d pin} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l81 lab=qy}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=setp}
C {lab_pin.sym} 660 750 0 1 {name=l83 lab=dvdd}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=dvdd}
T {series pair, mirror of the out side} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MPQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l85 lab=outb}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=out}
C {lab_pin.sym} 980 750 0 1 {name=l87 lab=qy}
C {lab_pin.sym} 980 780 0 1 {name=l88 lab=dvdd}
T {series pair, mirror of the out side} 1000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MNQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l89 lab=outb}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=setp}
C {lab_pin.sym} 1300 810 0 1 {name=l91 lab=dvss}
C {lab_pin.sym} 1300 780 0 1 {name=l92 lab=dvss}
T {mirror of the out side} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=outb}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=out}
C {lab_pin.sym} 1620 810 0 1 {name=l95 lab=dvss}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=dvss}
T {mirror of the out side} 1640 830 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 1010 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 0 1070 0 0 {name=l98 lab=avss}
T {wire estimate} 40 1090 0 0 0.2 0.2 {}
C {capa.sym} 320 1040 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 320 1010 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 320 1070 0 0 {name=l100 lab=avss}
T {wire estimate} 360 1090 0 0 0.2 0.2 {}
C {capa.sym} 640 1040 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 640 1010 0 0 {name=l101 lab=latp}
C {lab_pin.sym} 640 1070 0 0 {name=l102 lab=avss}
T {wire estimate} 680 1090 0 0 0.2 0.2 {}
C {capa.sym} 960 1040 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 960 1010 0 0 {name=l103 lab=latn}
C {lab_pin.sym} 960 1070 0 0 {name=l104 lab=avss}
T {wire estimate} 1000 1090 0 0 0.2 0.2 {}
