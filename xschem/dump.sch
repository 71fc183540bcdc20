v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=avss}
C {iopin.sym} -300 -260 0 0 {name=p4 lab=ib}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -270 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
N 20 -330 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=avdd}
N 20 -300 20 -330 {}
T {diode: 14 uA sunk by the bias} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l4 lab=ib}
N 320 -330 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l5 lab=avdd}
N 320 -300 320 -330 {}
T {source: six diodes, 84 uA} 340 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -270 320 -130 {}
C {lab_pin.sym} 320 -200 0 1 {name=l6 lab=dump}
N 280 -100 260 -100 {}
N 260 -200 260 -100 {}
N 260 -200 320 -200 {}
N 320 -70 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=avss}
N 320 -100 320 -70 {}
T {dump diode: six vx diodes in parallel, so it sits at vx with 1.2 kohm} 340 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l8 lab=dump}
C {lab_pin.sym} 600 -120 0 1 {name=l9 lab=avss}
T {0.9 pF against switching kicks} 640 -100 0 0 0.2 0.2 {}
C {capa.sym} 800 -150 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 800 -180 0 1 {name=l10 lab=dump}
C {lab_pin.sym} 800 -120 0 1 {name=l11 lab=avss}
T {wire estimate} 840 -100 0 0 0.2 0.2 {}
