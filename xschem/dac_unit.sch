v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=avss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=d}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=db}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=vbcn}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=vbp}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=vbcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -370 20 -330 {}
N 20 -330 20 -280 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=ypp}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=avdd}
N 20 -400 20 -430 {}
T {source: 7 uA at w/l 4, matches the bias pmos diode} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -220 20 -130 {}
N 20 -130 20 -30 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=vbcp}
N 20 -250 90 -250 {}
C {lab_pin.sym} 90 -250 0 1 {name=l8 lab=avdd}
T {cascode: long for output resistance} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M3 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -370 420 -330 {}
N 420 -330 420 -280 {}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=ypn}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=vbp}
N 420 -430 420 -450 {}
C {lab_pin.sym} 420 -450 0 1 {name=l11 lab=avdd}
N 420 -400 420 -430 {}
T {source: same as M1} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -220 420 -130 {}
N 420 -130 420 -30 {}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=vbcp}
N 420 -250 490 -250 {}
C {lab_pin.sym} 490 -250 0 1 {name=l16 lab=avdd}
T {cascode: same as M2} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=d}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=z}
N 20 0 90 0 {}
C {lab_pin.sym} 90 0 0 1 {name=l20 lab=avss}
T {steering: 1 kohm on, 0.4 um2 of gate} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=db}
N 420 30 420 50 {}
C {lab_pin.sym} 420 50 0 1 {name=l23 lab=z}
N 420 0 490 0 {}
C {lab_pin.sym} 490 0 0 1 {name=l24 lab=avss}
T {steering: same as M5} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M7 l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 170 220 150 {}
C {lab_pin.sym} 220 150 0 1 {name=l25 lab=z}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=vbcn}
N 220 230 220 270 {}
N 220 270 220 320 {}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=y}
N 220 200 290 200 {}
C {lab_pin.sym} 290 200 0 1 {name=l28 lab=avss}
T {cascode: weak inversion, 8 fingers of 8 um} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l30 lab=vbn}
N 220 380 220 400 {}
C {lab_pin.sym} 220 400 0 1 {name=l31 lab=avss}
N 220 350 220 380 {}
T {sink: 14 uA, copy of the bias unit} 240 420 0 0 0.2 0.2 {}
C {capa.sym} 700 -200 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 700 -230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 700 -170 0 0 {name=l34 lab=avss}
T {wire estimate to the summing node} 740 -150 0 0 0.2 0.2 {}
C {capa.sym} 800 -200 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 800 -230 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 800 -170 0 0 {name=l36 lab=avss}
T {wire estimate to the summing node} 840 -135 0 0 0.2 0.2 {}
