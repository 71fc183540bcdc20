v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=avss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=x}
C {ipin.sym} -300 60 0 0 {name=p4 lab=xs}
C {opin.sym} -300 80 0 0 {name=p5 lab=g}
C {ipin.sym} -300 100 0 0 {name=p6 lab=s}
C {ipin.sym} -300 120 0 0 {name=p7 lab=sb}
C {ipin.sym} -300 140 0 0 {name=p8 lab=r}
C {ipin.sym} -300 160 0 0 {name=p9 lab=rb}
C {ipin.sym} -300 180 0 0 {name=p10 lab=vbp}
C {ipin.sym} -300 200 0 0 {name=p11 lab=vx}
C {ipin.sym} -300 220 0 0 {name=p12 lab=vcrf}
C {ipin.sym} -300 240 0 0 {name=p13 lab=vgj}
C {ipin.sym} -300 260 0 0 {name=p14 lab=vbn}
C {ipin.sym} -300 280 0 0 {name=p15 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MM l=0.35u w=34u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {memory: near weak inversion from j - 90 to j + 90 ua, gate 0.33 to 0.45 v} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCS l=0.4u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=nm}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avss}
T {cascode: cuts x conductance tenfold, source pole above 2 ghz} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MJ l=2u w=88u ng=176 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=nj}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avdd}
T {j source: 11 ib, 176 units} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RJ w=11u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=nj}
T {j degeneration: 0.15 v at j} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CM model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=g}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=nz}
T {memory capacitor: 6.5 pf, zero low enough for margin at j - 90 ua} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RZ w=1u l=5u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=nz}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=avss}
T {loop zero: about 1.5 kohm with 6.5 pf, near 16 mhz; sets kp = gm rz} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MZ l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=nz}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=hz}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=avss}
T {shorts rz in hold so its noise stays off the held gate} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=hz}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=s}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=avdd}
T {closes mz only after ms has opened} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=hz}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=s}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=avss}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=avss}
T {closes mz only after ms has opened} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MT1 l=2u w=17u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=sa}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=nt1}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=avdd}
T {tail: 2.1 ib, 30 ua} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RT1 w=2.125u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 1600 330 0 0 {name=l36 lab=nt1}
T {tail degeneration} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MT2 l=2u w=17u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l37 lab=sc}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2020 270 0 1 {name=l39 lab=nt2}
C {lab_pin.sym} 2020 300 0 1 {name=l40 lab=avdd}
T {tail: 2.1 ib, 30 ua} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RT2 w=2.125u l=40u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=nt2}
T {tail degeneration} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M1 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=xs}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=sa}
C {lab_pin.sym} 420 600 0 1 {name=l46 lab=sa}
T {pair: weak inversion for gm, 0.3 um for gds at low phase lag} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M2 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l47 lab=o}
C {lab_pin.sym} 780 600 0 0 {name=l48 lab=vx}
C {lab_pin.sym} 820 570 0 1 {name=l49 lab=sc}
C {lab_pin.sym} 820 600 0 1 {name=l50 lab=sc}
T {pair: matches m1 so x sits at vx} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MRF l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l51 lab=nf}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=vcrf}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=sa}
C {lab_pin.sym} 1220 600 0 1 {name=l54 lab=sa}
T {rf: triode at vcrf = 0.3 v, below 2/gm of the pair} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l55 lab=nf}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=avdd}
C {lab_pin.sym} 1620 630 0 1 {name=l57 lab=sc}
C {lab_pin.sym} 1620 600 0 1 {name=l58 lab=avss}
T {rf gate, always on} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l59 lab=nf}
C {lab_pin.sym} 1980 600 0 0 {name=l60 lab=avss}
C {lab_pin.sym} 2020 570 0 1 {name=l61 lab=sc}
C {lab_pin.sym} 2020 600 0 1 {name=l62 lab=avdd}
T {rf gate, always on} 2040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN1 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l63 lab=m1}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=d1}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=avss}
C {lab_pin.sym} 20 900 0 1 {name=l66 lab=avss}
T {mirror: long for matching, small for a high mirror pole} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN2 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l67 lab=m2}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 420 930 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 420 900 0 1 {name=l70 lab=avss}
T {mirror: long for matching, small for a high mirror pole} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MC1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l71 lab=d1}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 820 930 0 1 {name=l73 lab=m1}
C {lab_pin.sym} 820 900 0 1 {name=l74 lab=avss}
T {cascode: wide-swing, keeps o down to 0.25 v} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MC2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=o}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=m2}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=avss}
T {cascode: wide-swing, keeps o down to 0.25 v} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l79 lab=o}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=s}
C {lab_pin.sym} 1620 930 0 1 {name=l81 lab=g}
C {lab_pin.sym} 1620 900 0 1 {name=l82 lab=avss}
T {sampling switch: nmos only, gate below 0.6 v} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=g}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 2020 930 0 1 {name=l85 lab=g}
C {lab_pin.sym} 2020 900 0 1 {name=l86 lab=avss}
T {dummy: half of ms, takes back its charge} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l87 lab=vgj}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=r}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=g}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=avss}
T {reset to vgj: about 2 ns with the memory capacitor} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l91 lab=vgj}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=rb}
C {lab_pin.sym} 420 1170 0 1 {name=l93 lab=g}
C {lab_pin.sym} 420 1200 0 1 {name=l94 lab=avdd}
T {reset to vgj: about 2 ns with the memory capacitor} 440 1250 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 800 1170 0 0 {name=l95 lab=x}
C {lab_pin.sym} 800 1230 0 0 {name=l96 lab=avss}
T {wire estimate} 840 1250 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1200 1170 0 0 {name=l97 lab=g}
C {lab_pin.sym} 1200 1230 0 0 {name=l98 lab=avss}
T {wire estimate} 1240 1250 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1600 1170 0 0 {name=l99 lab=nm}
C {lab_pin.sym} 1600 1230 0 0 {name=l100 lab=avss}
T {wire estimate} 1640 1250 0 0 0.2 0.2 {}
