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
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=avdd}
T {diode: 14 uA sunk by the bias} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=g}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=avdd}
T {follower current: 14 uA} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=avdd}
T {amplifier tail: 1.75 uA} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l13 lab=vg}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 -330 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 920 -300 0 1 {name=l16 lab=avdd}
T {level shift current: 1.75 uA} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l17 lab=h}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 -330 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 lab=avdd}
T {level shift current: 1.75 uA} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=dump}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=avss}
T {follower: weak inversion for gm} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=dump}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=sg}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=avss}
T {shunt: w/l 8, takes the positive steps} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=g}
C {lab_pin.sym} 120 230 0 1 {name=l31 lab=sg}
C {lab_pin.sym} 120 200 0 1 {name=l32 lab=avss}
T {level shift: keeps g one vgs above the shunt gate, so the follower stays saturated} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l33 lab=sg}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 120 430 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 120 400 0 1 {name=l36 lab=avss}
T {level shift current: 3.5 uA} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1480 -300 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1520 -330 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l40 lab=avdd}
T {nmos bias current: 1.75 uA} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 1480 -150 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1520 -120 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1520 -150 0 1 {name=l44 lab=avss}
T {nmos bias diode} 1540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=sg}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=h}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=h}
T {level shift: own well, shunt gate up by one vsg} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l49 lab=dump}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=h}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=avdd}
C {lab_pin.sym} 1520 0 0 1 {name=l52 lab=avdd}
T {source: takes the negative steps, weak at rest} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=dump}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=avdd}
T {input pair: dump side} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l57 lab=om}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=vx}
C {lab_pin.sym} 820 -30 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=avdd}
T {input pair: vx side} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l61 lab=o1}
C {lab_pin.sym} 580 200 0 0 {name=l62 lab=om}
C {lab_pin.sym} 620 230 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 620 200 0 1 {name=l64 lab=avss}
T {mirror load} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=om}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=om}
C {lab_pin.sym} 820 230 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 820 200 0 1 {name=l68 lab=avss}
T {mirror load: diode} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 880 0 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 920 -30 0 1 {name=l71 lab=vg}
C {lab_pin.sym} 920 0 0 1 {name=l72 lab=avdd}
T {level shift: o1 up to the follower gate} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l73 lab=o1}
C {lab_pin.sym} 600 430 0 0 {name=l74 lab=avss}
T {dominant pole of the trim loop, 1.8 pF} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l75 lab=g}
C {lab_pin.sym} 300 630 0 0 {name=l76 lab=avss}
T {follower loop compensation} 340 650 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 1500 270 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 1500 330 0 0 {name=l78 lab=avss}
T {wire estimate to the pin and dac switches} 1540 350 0 0 0.2 0.2 {}
