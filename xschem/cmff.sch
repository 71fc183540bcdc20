v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=gp}
C {ipin.sym} -300 60 0 0 {name=p4 lab=gn}
C {opin.sym} -300 80 0 0 {name=p5 lab=cpp}
C {opin.sym} -300 100 0 0 {name=p6 lab=cpn}
C {ipin.sym} -300 120 0 0 {name=p7 lab=vcas}
C {ipin.sym} -300 140 0 0 {name=p8 lab=vbp}
C {ipin.sym} -300 160 0 0 {name=p9 lab=vgj}
C {opin.sym} -300 180 0 0 {name=p10 lab=cmp}
C {opin.sym} -300 200 0 0 {name=p11 lab=cmn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCP l=0.35u w=4.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=np}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {copy: two memory fingers, 1/8} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCN l=0.35u w=4.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=nn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avss}
T {copy: two memory fingers, 1/8} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MKP l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=cpp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=np}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
T {copy cascode: two cascode fingers, drain as in the memory} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MKN l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=cpn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=nn}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=avss}
T {copy cascode: two cascode fingers, drain as in the memory} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSP l=0.35u w=2.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=avss}
T {common mode: one finger, 1/16} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSN l=0.35u w=2.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=ns}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=avss}
T {common mode: one finger, 1/16} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MKS l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=dc}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=avss}
T {common-mode cascode: two fingers for two sides} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=dc}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=dc}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=avdd}
T {common-mode diode: 19 ua at j} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MOP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=cpp}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=dc}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=avdd}
T {common-mode output, 1:1 with md} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MON l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=cpn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=dc}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=avdd}
T {common-mode output, 1:1 with md} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MFT l=2u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=ft}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=nft}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=avdd}
T {feedback tail: 2 ib} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RFT w=2u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=nft}
T {degeneration} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MFP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=fs}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=ft}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=avdd}
T {sense: weak inversion, gate near 0.4 v} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MFN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=fs}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=ft}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=avdd}
T {sense: same as mfp} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MFR l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=vgj}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=ft}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=avdd}
T {reference: both sense devices in one} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MFD l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=fs}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=fs}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=avss}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=avss}
T {sense diode: two output units} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MFOP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=cmp}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=fs}
C {lab_pin.sym} 1620 630 0 1 {name=l65 lab=avss}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=avss}
T {sink: half the sense current, long to match} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MFON l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=cmn}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=fs}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=avss}
T {sink: same as mfop} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MFSP l=2u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=cmp}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=nfsp}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=avdd}
T {source: cancels the sink at balance} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RFSP w=0.5u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 400 930 0 0 {name=l76 lab=nfsp}
T {degeneration} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MFSN l=2u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l77 lab=cmn}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 820 870 0 1 {name=l79 lab=nfsn}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=avdd}
T {source: same as mfsp} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RFSN w=0.5u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 1200 930 0 0 {name=l82 lab=nfsn}
T {degeneration} 1240 950 0 0 0.2 0.2 {}
C {capa.sym} 1600 900 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1600 870 0 0 {name=l83 lab=dc}
C {lab_pin.sym} 1600 930 0 0 {name=l84 lab=avss}
T {wire estimate} 1640 950 0 0 0.2 0.2 {}
