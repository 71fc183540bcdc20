v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_avdd lab=avdd}
C {iopin.sym} -400 30 0 0 {name=p_avss lab=avss}
C {ipin.sym} -400 60 0 0 {name=p_gp lab=gp}
C {ipin.sym} -400 90 0 0 {name=p_gn lab=gn}
C {opin.sym} -400 120 0 0 {name=p_cpp lab=cpp}
C {opin.sym} -400 150 0 0 {name=p_cpn lab=cpn}
C {ipin.sym} -400 180 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} -400 210 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -400 240 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -400 270 0 0 {name=p_cmp lab=cmp}
C {opin.sym} -400 300 0 0 {name=p_cmn lab=cmn}
T {output copies} -60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCP l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=np}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {copy: mm / 4} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MCN l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=nn}
C {lab_pin.sym} -20 190 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MKP l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=cpp}
C {lab_pin.sym} -20 380 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=np}
C {lab_pin.sym} 20 380 0 1 {name=l12 lab=avss}
T {copy cascode: mcs / 4} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MKN l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l13 lab=cpn}
C {lab_pin.sym} -20 570 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 20 600 0 1 {name=l15 lab=nn}
C {lab_pin.sym} 20 570 0 1 {name=l16 lab=avss}
T {common-mode feed-forward} 460 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSP l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 540 30 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=avss}
T {sense: mm / 4 on each side} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MSN l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l21 lab=ns}
C {lab_pin.sym} 500 190 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 540 220 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 540 190 0 1 {name=l24 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MKS l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l25 lab=dc}
C {lab_pin.sym} 500 380 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 540 410 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 540 380 0 1 {name=l28 lab=avss}
T {sense cascode: two sides} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 570 0 0 {name=MD l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 1 {name=l29 lab=dc}
C {lab_pin.sym} 500 570 0 0 {name=l30 lab=dc}
C {lab_pin.sym} 540 540 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 540 570 0 1 {name=l32 lab=avdd}
T {diode: twice each output} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 760 0 0 {name=MOP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l33 lab=cpp}
C {lab_pin.sym} 500 760 0 0 {name=l34 lab=dc}
C {lab_pin.sym} 540 730 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 540 760 0 1 {name=l36 lab=avdd}
T {returns the common mode to each copy} 560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 950 0 0 {name=MON l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 980 0 1 {name=l37 lab=cpn}
C {lab_pin.sym} 500 950 0 0 {name=l38 lab=dc}
C {lab_pin.sym} 540 920 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 540 950 0 1 {name=l40 lab=avdd}
C {capa.sym} 520 1140 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 520 1110 0 1 {name=l41 lab=dc}
C {lab_pin.sym} 520 1170 0 1 {name=l42 lab=avss}
T {wire estimate} 560 1180 0 0 0.2 0.2 {}
T {common-mode feedback} 980 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MFP l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l43 lab=nf}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=gp}
C {lab_pin.sym} 1060 30 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 1060 0 0 1 {name=l46 lab=avss}
T {sense: mm / 4 on each side} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 190 0 0 {name=MFN l=0.5u w=0.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 160 0 1 {name=l47 lab=nf}
C {lab_pin.sym} 1020 190 0 0 {name=l48 lab=gn}
C {lab_pin.sym} 1060 220 0 1 {name=l49 lab=avss}
C {lab_pin.sym} 1060 190 0 1 {name=l50 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=MKF l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l51 lab=fb}
C {lab_pin.sym} 1020 380 0 0 {name=l52 lab=vcas}
C {lab_pin.sym} 1060 410 0 1 {name=l53 lab=nf}
C {lab_pin.sym} 1060 380 0 1 {name=l54 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 570 0 0 {name=MFR l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 600 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 1020 570 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1060 540 0 1 {name=l57 lab=nfr}
C {lab_pin.sym} 1060 570 0 1 {name=l58 lab=avdd}
T {reference: 4 ib2 against j2 / 2 sensed} 1080 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 760 0 0 {name=RFR w=2u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 730 0 1 {name=l59 lab=avdd}
C {lab_pin.sym} 1040 790 0 1 {name=l60 lab=nfr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 950 0 0 {name=MFD l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 980 0 1 {name=l61 lab=fb}
C {lab_pin.sym} 1020 950 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 1060 920 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 1060 950 0 1 {name=l64 lab=avdd}
T {carries 5.3 ua plus half of the common mode} 1080 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MFOP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l65 lab=cmp}
C {lab_pin.sym} 1540 0 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 1580 -30 0 1 {name=l67 lab=avdd}
C {lab_pin.sym} 1580 0 0 1 {name=l68 lab=avdd}
T {mfd / 4 into each x node} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 190 0 0 {name=MFON l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 220 0 1 {name=l69 lab=cmn}
C {lab_pin.sym} 1540 190 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 1580 160 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 1580 190 0 1 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=MFSP l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l73 lab=cmp}
C {lab_pin.sym} 1540 380 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1580 410 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 1580 380 0 1 {name=l76 lab=avss}
T {cancels the balance current, 1.3 ua} 1600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 570 0 0 {name=MFSN l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 540 0 1 {name=l77 lab=cmn}
C {lab_pin.sym} 1540 570 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1580 600 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 1580 570 0 1 {name=l80 lab=avss}
