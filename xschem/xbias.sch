v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=avss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=ib}
C {opin.sym} -300 60 0 0 {name=p4 lab=vgj}
C {opin.sym} -300 80 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 100 0 0 {name=p6 lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=2u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {ib diode: 16 units} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=1u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=nb}
T {degeneration: 0.15 v at ib} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MG l=2u w=5.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=vgj}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=avdd}
T {replica feed: j / 16} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG w=0.6875u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=ng}
T {degeneration} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MR l=0.35u w=2.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=vgj}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vgj}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=avss}
T {replica: one memory finger at j / 16} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MK l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=nk}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=avdd}
T {cascode bias feed} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RK w=0.5u l=80u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=nk}
T {degeneration} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MBN l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=avss}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=avss}
T {cascode bias: long diode, one vdsat above the mirror gate} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MCF l=2u w=5.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=vcas}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=avdd}
T {memory cascode feed: j / 16} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RCF w=0.6875u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=nc}
T {degeneration} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MCT l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 1620 330 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 1620 300 0 1 {name=l36 lab=avss}
T {cascode replica: one finger at j / 16} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MCB l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l37 lab=ns}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 2020 330 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 2020 300 0 1 {name=l40 lab=avss}
T {triode under the replica: sets the memory drain near 0.2 v} 2040 350 0 0 0.2 0.2 {}
