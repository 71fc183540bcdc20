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
C {opin.sym} -400 120 0 0 {name=p_vbt lab=vbt}
T {ib diode and feed} -60 -110 0 0 0.3 0.3 {}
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
T {feed: one unit, ib} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 570 0 0 {name=RF w=0.5u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 540 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 0 600 0 1 {name=l12 lab=nf}
T {degeneration as in the j source} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 0 790 0 1 {name=l14 lab=ib}
T {filter} 40 800 0 0 0.2 0.2 {}
T {tail bias} 460 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MND l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=avss}
T {nmos diode at ib, also the copy block's vbn} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MNT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l19 lab=vbt}
C {lab_pin.sym} 500 190 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 540 220 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 540 190 0 1 {name=l22 lab=avss}
T {ib / 2 into the tail diode} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=MPT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l23 lab=vbt}
C {lab_pin.sym} 500 380 0 0 {name=l24 lab=vbt}
C {lab_pin.sym} 540 350 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 540 380 0 1 {name=l26 lab=avdd}
T {tail diode: mt / 16, low saturation voltage without degeneration} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 570 0 0 {name=CN model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 520 540 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 520 600 0 1 {name=l28 lab=avss}
T {filters} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 760 0 0 {name=CT model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 520 790 0 1 {name=l30 lab=vbt}
