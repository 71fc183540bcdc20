v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=vx}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -270 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
N 20 -330 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=avdd}
N 20 -300 20 -330 {}
T {diode: 14 uA sunk by the bias} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -270 320 -150 {}
N 320 -150 320 -30 {}
C {lab_pin.sym} 320 -150 0 0 {name=l5 lab=g}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=ib}
N 320 -330 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l7 lab=avdd}
N 320 -300 320 -330 {}
T {follower current: 14 uA} 340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -270 620 -150 {}
N 620 -150 620 -30 {}
C {lab_pin.sym} 620 -150 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=ib}
N 620 -330 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l11 lab=avdd}
N 620 -300 620 -330 {}
T {amplifier tail: 1.75 uA} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -270 920 -250 {}
C {lab_pin.sym} 920 -250 0 1 {name=l13 lab=vg}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=ib}
N 920 -330 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l15 lab=avdd}
N 920 -300 920 -330 {}
T {level shift current: 1.75 uA} 940 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -270 1220 -150 {}
N 1220 -150 1220 -30 {}
C {lab_pin.sym} 1220 -150 0 0 {name=l17 lab=h}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=ib}
N 1220 -330 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l19 lab=avdd}
N 1220 -300 1220 -330 {}
T {level shift current: 1.75 uA} 1240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=vg}
N 320 30 320 200 {}
N 320 200 320 370 {}
C {lab_pin.sym} 320 200 0 0 {name=l23 lab=dump}
N 320 0 390 0 {}
C {lab_pin.sym} 390 0 0 1 {name=l24 lab=avss}
T {follower: weak inversion for gm} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=sg}
N 320 430 320 450 {}
C {lab_pin.sym} 320 450 0 1 {name=l27 lab=avss}
N 320 400 320 430 {}
T {shunt: w/l 4 at 1 um, which lifts sg so that the source is off at rest} 340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 170 120 150 {}
C {lab_pin.sym} 120 150 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=g}
N 120 230 120 300 {}
N 120 300 120 370 {}
C {lab_pin.sym} 120 300 0 0 {name=l31 lab=sg}
N 120 200 190 200 {}
C {lab_pin.sym} 190 200 0 1 {name=l32 lab=avss}
T {level shift: keeps g one vgs above the shunt gate, so the follower stays saturated} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M16 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=nb}
N 120 430 120 450 {}
C {lab_pin.sym} 120 450 0 1 {name=l35 lab=avss}
N 120 400 120 430 {}
T {level shift current: 1.75 uA} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -270 1520 -230 {}
N 1520 -230 1520 -180 {}
C {lab_pin.sym} 1520 -230 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 1480 -300 0 0 {name=l38 lab=ib}
N 1520 -330 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l39 lab=avdd}
N 1520 -300 1520 -330 {}
T {nmos bias current: 1.75 uA} 1540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 lab=nb}
N 1520 -120 1520 -100 {}
C {lab_pin.sym} 1520 -100 0 1 {name=l43 lab=avss}
N 1520 -150 1520 -120 {}
T {nmos bias diode} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 30 1220 50 {}
C {lab_pin.sym} 1220 50 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=sg}
N 1220 0 1220 -30 {}
T {level shift: own well, narrow and long for a large vsg, which keeps the source off at rest up to ff_hot} 1240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 30 1520 50 {}
C {lab_pin.sym} 1520 50 0 1 {name=l49 lab=dump}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=h}
N 1520 -30 1520 -50 {}
C {lab_pin.sym} 1520 -50 0 1 {name=l51 lab=avdd}
N 1520 0 1520 -30 {}
T {source: takes the negative steps, weak at rest} 1540 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 30 620 100 {}
N 620 100 620 170 {}
C {lab_pin.sym} 620 100 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=dump}
N 620 0 690 0 {}
C {lab_pin.sym} 690 0 0 1 {name=l56 lab=avdd}
T {input pair: dump side} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 30 820 100 {}
N 820 100 820 170 {}
C {lab_pin.sym} 820 100 0 0 {name=l57 lab=om}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=vx}
N 820 -30 820 -50 {}
C {lab_pin.sym} 820 -50 0 1 {name=l59 lab=tail}
N 820 0 890 0 {}
C {lab_pin.sym} 890 0 0 1 {name=l60 lab=avdd}
T {input pair: vx side} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l62 lab=om}
N 620 230 620 250 {}
C {lab_pin.sym} 620 250 0 1 {name=l63 lab=avss}
N 620 200 620 230 {}
T {mirror load} 640 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=om}
N 820 230 820 250 {}
C {lab_pin.sym} 820 250 0 1 {name=l67 lab=avss}
N 820 200 820 230 {}
T {mirror load: diode} 840 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 200 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1070 230 1070 250 {}
C {lab_pin.sym} 1070 250 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 1030 200 0 0 {name=l70 lab=o1}
N 1070 170 1070 150 {}
C {lab_pin.sym} 1070 150 0 1 {name=l71 lab=vg}
N 1070 200 1140 200 {}
C {lab_pin.sym} 1140 200 0 1 {name=l72 lab=avdd}
T {level shift: o1 up to the follower gate} 1090 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 750 0 0 {name=C1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 720 0 0 {name=l73 lab=o1}
C {lab_pin.sym} 1700 780 0 0 {name=l74 lab=avss}
T {dominant pole of the trim loop, 1.8 pF} 1740 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l75 lab=g}
C {lab_pin.sym} 900 780 0 0 {name=l76 lab=avss}
T {follower loop compensation, 5.4 pF: puts the g pole well below the dump node's pole with the pins on it} 940 800 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 1500 270 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 1500 330 0 0 {name=l78 lab=avss}
T {wire estimate to the pin and dac switches} 1540 350 0 0 0.2 0.2 {}
