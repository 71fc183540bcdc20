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
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=avdd}
N 20 0 20 -30 {}
T {bias diode unit, 7 uA} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 30 320 50 {}
C {lab_pin.sym} 320 50 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
N 320 -30 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=avdd}
N 320 0 320 -30 {}
T {bias diode unit, 7 uA} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 30 620 70 {}
N 620 70 620 120 {}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
N 620 -30 620 -50 {}
C {lab_pin.sym} 620 -50 0 1 {name=l11 lab=avdd}
N 620 0 620 -30 {}
T {input bias: one unit, 7 uA} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 30 920 70 {}
N 920 70 920 120 {}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
N 920 -30 920 -50 {}
C {lab_pin.sym} 920 -50 0 1 {name=l15 lab=avdd}
N 920 0 920 -30 {}
T {input bias: one unit, 7 uA} 940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MI1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=inp}
N 620 180 620 200 {}
C {lab_pin.sym} 620 200 0 1 {name=l19 lab=avss}
N 620 150 620 180 {}
T {input load near vx at 7 uA} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MI2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l22 lab=inn}
N 920 180 920 200 {}
C {lab_pin.sym} 920 200 0 1 {name=l23 lab=avss}
N 920 150 920 180 {}
T {input load near vx at 7 uA} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l26 lab=inp}
N 1220 180 1220 200 {}
C {lab_pin.sym} 1220 200 0 1 {name=l27 lab=avss}
N 1220 150 1220 180 {}
T {unity copy into the latch} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MM2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l30 lab=inn}
N 1820 180 1820 200 {}
C {lab_pin.sym} 1820 200 0 1 {name=l31 lab=avss}
N 1820 150 1820 180 {}
T {unity copy into the latch} 1840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=ML1 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 30 1220 70 {}
N 1220 70 1220 120 {}
C {lab_pin.sym} 1220 70 0 0 {name=l33 lab=latp}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=latn}
N 1220 -30 1220 -50 {}
C {lab_pin.sym} 1220 -50 0 1 {name=l35 lab=avdd}
N 1220 0 1220 -30 {}
T {regeneration, small load} 1240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=ML2 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 30 1820 70 {}
N 1820 70 1820 120 {}
C {lab_pin.sym} 1820 70 0 0 {name=l37 lab=latn}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=latp}
N 1820 -30 1820 -50 {}
C {lab_pin.sym} 1820 -50 0 1 {name=l39 lab=avdd}
N 1820 0 1820 -30 {}
T {regeneration, small load} 1840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 30 1520 50 {}
C {lab_pin.sym} 1520 50 0 1 {name=l41 lab=latp}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=kb}
N 1520 -30 1520 -50 {}
C {lab_pin.sym} 1520 -50 0 1 {name=l43 lab=avdd}
N 1520 0 1520 -30 {}
T {reset to avdd} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 30 2120 50 {}
C {lab_pin.sym} 2120 50 0 1 {name=l45 lab=latn}
C {lab_pin.sym} 2080 0 0 0 {name=l46 lab=kb}
N 2120 -30 2120 -50 {}
C {lab_pin.sym} 2120 -50 0 1 {name=l47 lab=avdd}
N 2120 0 2120 -30 {}
T {reset to avdd} 2140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 480 20 520 {}
N 20 520 20 570 {}
C {lab_pin.sym} 20 520 0 0 {name=l49 lab=setp}
C {lab_pin.sym} -20 450 0 0 {name=l50 lab=latp}
N 20 420 20 400 {}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=dvdd}
N 20 450 20 420 {}
T {small equal load on the latch} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=latp}
N 20 630 20 650 {}
C {lab_pin.sym} 20 650 0 1 {name=l55 lab=dvss}
N 20 600 20 630 {}
T {small equal load on the latch} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 480 320 520 {}
N 320 520 320 570 {}
C {lab_pin.sym} 320 520 0 0 {name=l57 lab=setn}
C {lab_pin.sym} 280 450 0 0 {name=l58 lab=latn}
N 320 420 320 400 {}
C {lab_pin.sym} 320 400 0 1 {name=l59 lab=dvdd}
N 320 450 320 420 {}
T {small equal load on the latch} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=latn}
N 320 630 320 650 {}
C {lab_pin.sym} 320 650 0 1 {name=l63 lab=dvss}
N 320 600 320 630 {}
T {small equal load on the latch} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MPQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 480 620 520 {}
N 620 520 620 570 {}
C {lab_pin.sym} 620 520 0 0 {name=l65 lab=qx}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=setn}
N 620 420 620 400 {}
C {lab_pin.sym} 620 400 0 1 {name=l67 lab=dvdd}
N 620 450 620 420 {}
T {series pair, register d pin} 640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 630 620 670 {}
N 620 670 620 720 {}
C {lab_pin.sym} 620 670 0 0 {name=l69 lab=out}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=outb}
N 620 600 690 600 {}
C {lab_pin.sym} 690 600 0 1 {name=l72 lab=dvdd}
T {series pair, register d pin} 640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l74 lab=setn}
N 620 780 620 800 {}
C {lab_pin.sym} 620 800 0 1 {name=l75 lab=dvss}
N 620 750 620 780 {}
T {register d pin} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MNQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 720 920 700 {}
C {lab_pin.sym} 920 700 0 1 {name=l77 lab=out}
C {lab_pin.sym} 880 750 0 0 {name=l78 lab=outb}
N 920 780 920 800 {}
C {lab_pin.sym} 920 800 0 1 {name=l79 lab=dvss}
N 920 750 920 780 {}
T {register d pin} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MPQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 480 1220 520 {}
N 1220 520 1220 570 {}
C {lab_pin.sym} 1220 520 0 0 {name=l81 lab=qy}
C {lab_pin.sym} 1180 450 0 0 {name=l82 lab=setp}
N 1220 420 1220 400 {}
C {lab_pin.sym} 1220 400 0 1 {name=l83 lab=dvdd}
N 1220 450 1220 420 {}
T {series pair, mirror of the out side} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 630 1220 670 {}
N 1220 670 1220 720 {}
C {lab_pin.sym} 1220 670 0 0 {name=l85 lab=outb}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=out}
N 1220 600 1290 600 {}
C {lab_pin.sym} 1290 600 0 1 {name=l88 lab=dvdd}
T {series pair, mirror of the out side} 1240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=setp}
N 1220 780 1220 800 {}
C {lab_pin.sym} 1220 800 0 1 {name=l91 lab=dvss}
N 1220 750 1220 780 {}
T {mirror of the out side} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 720 1520 700 {}
C {lab_pin.sym} 1520 700 0 1 {name=l93 lab=outb}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=out}
N 1520 780 1520 800 {}
C {lab_pin.sym} 1520 800 0 1 {name=l95 lab=dvss}
N 1520 750 1520 780 {}
T {mirror of the out side} 1540 820 0 0 0.2 0.2 {}
C {capa.sym} 0 1050 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 1020 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 0 1080 0 0 {name=l98 lab=avss}
T {wire estimate} 40 1100 0 0 0.2 0.2 {}
C {capa.sym} 300 1050 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 300 1020 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 300 1080 0 0 {name=l100 lab=avss}
T {wire estimate} 340 1100 0 0 0.2 0.2 {}
C {capa.sym} 600 1050 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 600 1020 0 0 {name=l101 lab=latp}
C {lab_pin.sym} 600 1080 0 0 {name=l102 lab=avss}
T {wire estimate} 640 1100 0 0 0.2 0.2 {}
C {capa.sym} 900 1050 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 900 1020 0 0 {name=l103 lab=latn}
C {lab_pin.sym} 900 1080 0 0 {name=l104 lab=avss}
T {wire estimate} 940 1100 0 0 0.2 0.2 {}
