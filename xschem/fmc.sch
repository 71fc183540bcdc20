v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_avdd lab=avdd}
C {iopin.sym} -400 30 0 0 {name=p_avss lab=avss}
C {iopin.sym} -400 60 0 0 {name=p_x lab=x}
C {ipin.sym} -400 90 0 0 {name=p_xs lab=xs}
C {opin.sym} -400 120 0 0 {name=p_g lab=g}
C {ipin.sym} -400 150 0 0 {name=p_s lab=s}
C {ipin.sym} -400 180 0 0 {name=p_sb lab=sb}
C {ipin.sym} -400 210 0 0 {name=p_r lab=r}
C {ipin.sym} -400 240 0 0 {name=p_rb lab=rb}
C {ipin.sym} -400 270 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -400 300 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} -400 330 0 0 {name=p_vx lab=vx}
C {ipin.sym} -400 360 0 0 {name=p_vz lab=vz}
C {ipin.sym} -400 390 0 0 {name=p_vbn lab=vbn}
T {memory} -60 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=1u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=nj}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {j source: 11 ib, 154 ua} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 190 0 0 {name=RJ w=5.5u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 160 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 0 220 0 1 {name=l6 lab=nj}
T {j degeneration: 0.15 v, lowers j noise} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MM l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l7 lab=x}
C {lab_pin.sym} -20 380 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=avss}
C {lab_pin.sym} 20 380 0 1 {name=l10 lab=avss}
T {memory: about 0.3 v overdrive at j, 1 um for its output conductance} 40 420 0 0 0.2 0.2 {}
C {capa.sym} 0 570 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 0 540 0 1 {name=l11 lab=x}
C {lab_pin.sym} 0 600 0 1 {name=l12 lab=avss}
T {wire estimate} 40 610 0 0 0.2 0.2 {}
T {memory capacitor and zero} 460 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CM model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=g}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=nz}
T {memory capacitor: 5 pf, from the noise budget} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MRZ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l15 lab=nz}
C {lab_pin.sym} 500 190 0 0 {name=l16 lab=g}
C {lab_pin.sym} 540 220 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 540 190 0 1 {name=l18 lab=avss}
T {zero, tracking part: triode, gate on the memory gate, follows gm1} 560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MZ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 1 {name=l19 lab=nz}
C {lab_pin.sym} 500 380 0 0 {name=l20 lab=hz}
C {lab_pin.sym} 540 410 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 540 380 0 1 {name=l22 lab=avss}
T {shorts the zero in hold, keeps its noise off the gate} 560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 570 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 1 {name=l23 lab=hz}
C {lab_pin.sym} 500 570 0 0 {name=l24 lab=s}
C {lab_pin.sym} 540 540 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 540 570 0 1 {name=l26 lab=avdd}
T {delays mz until the sampling gate has opened} 560 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=l27 lab=hz}
C {lab_pin.sym} 500 760 0 0 {name=l28 lab=s}
C {lab_pin.sym} 540 790 0 1 {name=l29 lab=avss}
C {lab_pin.sym} 540 760 0 1 {name=l30 lab=avss}
C {capa.sym} 520 950 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 520 920 0 1 {name=l31 lab=g}
C {lab_pin.sym} 520 980 0 1 {name=l32 lab=avss}
T {wire estimate} 560 990 0 0 0.2 0.2 {}
T {input pair} 980 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MI l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l33 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=xs}
C {lab_pin.sym} 1060 -30 0 1 {name=l35 lab=nt}
C {lab_pin.sym} 1060 0 0 1 {name=l36 lab=nt}
T {input: area for offset, weak inversion, well on the source for headroom} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 190 0 0 {name=MR l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l37 lab=b}
C {lab_pin.sym} 1020 190 0 0 {name=l38 lab=vx}
C {lab_pin.sym} 1060 160 0 1 {name=l39 lab=nt}
C {lab_pin.sym} 1060 190 0 1 {name=l40 lab=nt}
T {reference side: same as mi, holds x at vx} 1080 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 380 0 0 {name=MT l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l41 lab=nt}
C {lab_pin.sym} 1020 380 0 0 {name=l42 lab=vbt}
C {lab_pin.sym} 1060 350 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 1060 380 0 1 {name=l44 lab=avdd}
T {tail: 4 ib, wide to stay saturated at ss_cold} 1080 420 0 0 0.2 0.2 {}
T {first-stage load and rf} 1500 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=ML l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1540 0 0 0 {name=l46 lab=cm}
C {lab_pin.sym} 1580 30 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1580 0 0 1 {name=l48 lab=avss}
T {load: gate at cm, low gm against the pair for offset} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 190 0 0 {name=MLR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 1 {name=l49 lab=b}
C {lab_pin.sym} 1540 190 0 0 {name=l50 lab=cm}
C {lab_pin.sym} 1580 220 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 1580 190 0 1 {name=l52 lab=avss}
T {reference-side load, as ml} 1600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=MRFA l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l53 lab=a}
C {lab_pin.sym} 1540 380 0 0 {name=l54 lab=vrg}
C {lab_pin.sym} 1580 410 0 1 {name=l55 lab=nfa}
C {lab_pin.sym} 1580 380 0 1 {name=l56 lab=cm}
T {rf half: weak-inversion triode, well on cm, sized against mrg for gm_pair x rf of 10 to 20} 1600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 570 0 0 {name=MFNA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 540 0 1 {name=l57 lab=nfa}
C {lab_pin.sym} 1540 570 0 0 {name=l58 lab=avdd}
C {lab_pin.sym} 1580 600 0 1 {name=l59 lab=cm}
C {lab_pin.sym} 1580 570 0 1 {name=l60 lab=avss}
T {rf gate: 20 times rf or more} 1600 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 760 0 0 {name=MFPA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 1 {name=l61 lab=cm}
C {lab_pin.sym} 1540 760 0 0 {name=l62 lab=avss}
C {lab_pin.sym} 1580 790 0 1 {name=l63 lab=nfa}
C {lab_pin.sym} 1580 760 0 1 {name=l64 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 950 0 0 {name=MRFB l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 920 0 1 {name=l65 lab=b}
C {lab_pin.sym} 1540 950 0 0 {name=l66 lab=vrg}
C {lab_pin.sym} 1580 980 0 1 {name=l67 lab=nfb}
C {lab_pin.sym} 1580 950 0 1 {name=l68 lab=cm}
T {rf half of the reference side} 1600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1140 0 0 {name=MFNB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1110 0 1 {name=l69 lab=nfb}
C {lab_pin.sym} 1540 1140 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 1580 1170 0 1 {name=l71 lab=cm}
C {lab_pin.sym} 1580 1140 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1330 0 0 {name=MFPB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 1 {name=l73 lab=cm}
C {lab_pin.sym} 1540 1330 0 0 {name=l74 lab=avss}
C {lab_pin.sym} 1580 1360 0 1 {name=l75 lab=nfb}
C {lab_pin.sym} 1580 1330 0 1 {name=l76 lab=cm}
T {second stage} 2020 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l77 lab=v1}
C {lab_pin.sym} 2060 0 0 0 {name=l78 lab=a}
C {lab_pin.sym} 2100 30 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 2100 0 0 1 {name=l80 lab=avss}
T {gain stage: same length as the loads, so it mirrors them} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 190 0 0 {name=M4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 160 0 1 {name=l81 lab=g4}
C {lab_pin.sym} 2060 190 0 0 {name=l82 lab=b}
C {lab_pin.sym} 2100 220 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 2100 190 0 1 {name=l84 lab=avss}
T {as m2, on the reference side} 2120 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 380 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l85 lab=g4}
C {lab_pin.sym} 2060 380 0 0 {name=l86 lab=g4}
C {lab_pin.sym} 2100 350 0 1 {name=l87 lab=avdd}
C {lab_pin.sym} 2100 380 0 1 {name=l88 lab=avdd}
T {mirror diode} 2120 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 570 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 600 0 1 {name=l89 lab=v1}
C {lab_pin.sym} 2060 570 0 0 {name=l90 lab=g4}
C {lab_pin.sym} 2100 540 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 2100 570 0 1 {name=l92 lab=avdd}
T {1:1, adds the reference side at v1} 2120 610 0 0 0.2 0.2 {}
C {capa.sym} 2080 760 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2080 730 0 1 {name=l93 lab=v1}
C {lab_pin.sym} 2080 790 0 1 {name=l94 lab=avss}
T {wire estimate} 2120 800 0 0 0.2 0.2 {}
T {switches} 2540 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l93 lab=v1}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=s}
C {lab_pin.sym} 2620 30 0 1 {name=l95 lab=g}
C {lab_pin.sym} 2620 0 0 1 {name=l96 lab=avss}
T {sampling gate: g reaches 0.7 v at ss_cold} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 190 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l97 lab=v1}
C {lab_pin.sym} 2580 190 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 2620 160 0 1 {name=l99 lab=g}
C {lab_pin.sym} 2620 190 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 380 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l101 lab=g}
C {lab_pin.sym} 2580 380 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 2620 410 0 1 {name=l103 lab=g}
C {lab_pin.sym} 2620 380 0 1 {name=l104 lab=avss}
T {dummies: half size, take back the charge} 2640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 570 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 600 0 1 {name=l105 lab=g}
C {lab_pin.sym} 2580 570 0 0 {name=l106 lab=s}
C {lab_pin.sym} 2620 540 0 1 {name=l107 lab=g}
C {lab_pin.sym} 2620 570 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 760 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l109 lab=vz}
C {lab_pin.sym} 2580 760 0 0 {name=l110 lab=r}
C {lab_pin.sym} 2620 790 0 1 {name=l111 lab=g}
C {lab_pin.sym} 2620 760 0 1 {name=l112 lab=avss}
T {reset to vz, the memory gate at j} 2640 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 950 0 0 {name=MRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 980 0 1 {name=l113 lab=vz}
C {lab_pin.sym} 2580 950 0 0 {name=l114 lab=rb}
C {lab_pin.sym} 2620 920 0 1 {name=l115 lab=g}
C {lab_pin.sym} 2620 950 0 1 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1520 0 0 {name=MRG l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1490 0 1 {name=l200 lab=cm}
C {lab_pin.sym} 1540 1520 0 0 {name=l201 lab=vrg}
C {lab_pin.sym} 1580 1550 0 1 {name=l202 lab=vrg}
C {lab_pin.sym} 1580 1520 0 1 {name=l203 lab=cm}
T {rf gate diode: weak inversion at ib / 32, so rf follows the pair gm over temperature} 1600 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1710 0 0 {name=MSK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1680 0 1 {name=l204 lab=vrg}
C {lab_pin.sym} 1540 1710 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 1580 1740 0 1 {name=l206 lab=avss}
C {lab_pin.sym} 1580 1710 0 1 {name=l207 lab=avss}
T {sink for mrg} 1600 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=MRZF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l210 lab=nz}
C {lab_pin.sym} 500 1140 0 0 {name=l211 lab=vz}
C {lab_pin.sym} 540 1170 0 1 {name=l212 lab=avss}
C {lab_pin.sym} 540 1140 0 1 {name=l213 lab=avss}
T {zero, fixed part: gate at vz; with mrz the zero follows the square root of gm1} 560 1180 0 0 0.2 0.2 {}
