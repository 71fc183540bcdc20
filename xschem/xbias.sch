v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_avdd lab=avdd}
C {iopin.sym} -400 30 0 0 {name=p_avss lab=avss}
C {iopin.sym} -400 60 0 0 {name=p_ib lab=ib}
C {opin.sym} -400 90 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -400 120 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} -400 150 0 0 {name=p_vbnc lab=vbnc}
T {ib diode and feeds} -60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {ib diode: one unit of the j source} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 190 0 0 {name=RB w=0.5u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 160 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 0 220 0 1 {name=l6 lab=nb}
T {degeneration as in the j source} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MFA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -20 380 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=nf}
C {lab_pin.sym} 20 380 0 1 {name=l10 lab=avdd}
T {feeds: one unit each} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 570 0 0 {name=MFC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l11 lab=vbnc}
C {lab_pin.sym} -20 570 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 20 540 0 1 {name=l13 lab=nf}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=avdd}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=RF w=1u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 730 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 0 790 0 1 {name=l16 lab=nf}
T {shared degeneration of the two feeds} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 0 1170 0 1 {name=l18 lab=ib}
T {filter} 40 1180 0 0 0.2 0.2 {}
T {amplifier bias} 460 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MTD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 540 0 0 1 {name=l22 lab=avss}
T {tail diode: half of mt} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MPS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l23 lab=vbpc}
C {lab_pin.sym} 500 190 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 540 220 0 1 {name=l25 lab=avss}
C {lab_pin.sym} 540 190 0 1 {name=l26 lab=avss}
T {ib / 2 into the pmos cascode diode} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=MPC l=2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l27 lab=vbpc}
C {lab_pin.sym} 500 380 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 540 350 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 540 380 0 1 {name=l30 lab=avdd}
T {n2 about 0.3 v under avdd} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 570 0 0 {name=MNC l=6u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 540 0 1 {name=l31 lab=vbnc}
C {lab_pin.sym} 500 570 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 540 600 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 540 570 0 1 {name=l34 lab=avss}
T {n2 near 0.25 v} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 760 0 0 {name=CN model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 520 790 0 1 {name=l36 lab=avss}
T {filters} 560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 950 0 0 {name=CP model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 520 980 0 1 {name=l38 lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} 520 1140 0 0 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1110 0 1 {name=l39 lab=vbnc}
C {lab_pin.sym} 520 1170 0 1 {name=l40 lab=avss}
