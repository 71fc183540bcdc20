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
C {ipin.sym} -400 180 0 0 {name=p_vz lab=vz}
C {ipin.sym} -400 210 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -400 240 0 0 {name=p_cmp lab=cmp}
C {opin.sym} -400 270 0 0 {name=p_cmn lab=cmn}
T {output copies} -60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCP l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cpp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {copy: mm / 4} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MCN l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=cpn}
C {lab_pin.sym} -20 190 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=avss}
T {common-mode feed-forward} 460 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSP l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=dc}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=avss}
T {sense: mm / 4 on each side} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MSN l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l13 lab=dc}
C {lab_pin.sym} 500 190 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 540 220 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 540 190 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 570 0 0 {name=MD l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 1 {name=l17 lab=dc}
C {lab_pin.sym} 500 570 0 0 {name=l18 lab=dc}
C {lab_pin.sym} 540 540 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 540 570 0 1 {name=l20 lab=avdd}
T {diode: twice each output} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 760 0 0 {name=MOP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l21 lab=cpp}
C {lab_pin.sym} 500 760 0 0 {name=l22 lab=dc}
C {lab_pin.sym} 540 730 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 540 760 0 1 {name=l24 lab=avdd}
T {returns the common mode to each copy} 560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 950 0 0 {name=MON l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 980 0 1 {name=l25 lab=cpn}
C {lab_pin.sym} 500 950 0 0 {name=l26 lab=dc}
C {lab_pin.sym} 540 920 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 540 950 0 1 {name=l28 lab=avdd}
C {capa.sym} 520 1140 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 520 1110 0 1 {name=l29 lab=dc}
C {lab_pin.sym} 520 1170 0 1 {name=l30 lab=avss}
T {wire estimate} 560 1180 0 0 0.2 0.2 {}
T {common-mode feedback} 980 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MFP l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l31 lab=fb}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 1060 30 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 1060 0 0 1 {name=l34 lab=avss}
T {sense: the held gates, mm / 4 each} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 190 0 0 {name=MFN l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 160 0 1 {name=l35 lab=fb}
C {lab_pin.sym} 1020 190 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 1060 220 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 1060 190 0 1 {name=l38 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 570 0 0 {name=MRA l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 540 0 1 {name=l39 lab=fr}
C {lab_pin.sym} 1020 570 0 0 {name=l40 lab=vz}
C {lab_pin.sym} 1060 600 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 1060 570 0 1 {name=l42 lab=avss}
T {reference: the same copies at vz, the gate at j2} 1080 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 760 0 0 {name=MRB l=1u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l43 lab=fr}
C {lab_pin.sym} 1020 760 0 0 {name=l44 lab=vz}
C {lab_pin.sym} 1060 790 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 1060 760 0 1 {name=l46 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MRD l=1u w=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l47 lab=fr}
C {lab_pin.sym} 1540 0 0 0 {name=l48 lab=fr}
C {lab_pin.sym} 1580 -30 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 1580 0 0 1 {name=l50 lab=avdd}
T {reference diode} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 190 0 0 {name=MRM l=1u w=1.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 220 0 1 {name=l51 lab=fb}
C {lab_pin.sym} 1540 190 0 0 {name=l52 lab=fr}
C {lab_pin.sym} 1580 160 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 1580 190 0 1 {name=l54 lab=avdd}
T {7/8 of the reference into fb} 1600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=MFD l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 1540 380 0 0 {name=l56 lab=fb}
C {lab_pin.sym} 1580 350 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 1580 380 0 1 {name=l58 lab=avdd}
T {carries 1/8 of the reference plus the common-mode error} 1600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MFOP l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l59 lab=cmp}
C {lab_pin.sym} 2060 0 0 0 {name=l60 lab=fb}
C {lab_pin.sym} 2100 -30 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 2100 0 0 1 {name=l62 lab=avdd}
T {mfd / 2 into each x node: leak of 1/4 a period} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 190 0 0 {name=MFON l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 220 0 1 {name=l63 lab=cmn}
C {lab_pin.sym} 2060 190 0 0 {name=l64 lab=fb}
C {lab_pin.sym} 2100 160 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 2100 190 0 1 {name=l66 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 380 0 0 {name=MFSP l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l67 lab=cmp}
C {lab_pin.sym} 2060 380 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 2100 410 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 2100 380 0 1 {name=l70 lab=avss}
T {cancels the balance current, 1.2 ua} 2120 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 570 0 0 {name=MFSN l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 540 0 1 {name=l71 lab=cmn}
C {lab_pin.sym} 2060 570 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 2100 600 0 1 {name=l73 lab=avss}
C {lab_pin.sym} 2100 570 0 1 {name=l74 lab=avss}
