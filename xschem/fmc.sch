v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_avdd lab=avdd}
C {iopin.sym} -400 -570 0 0 {name=p_avss lab=avss}
C {iopin.sym} -400 -540 0 0 {name=p_x lab=x}
C {ipin.sym} -400 -510 0 0 {name=p_xs lab=xs}
C {opin.sym} -400 -480 0 0 {name=p_g lab=g}
C {ipin.sym} -400 -450 0 0 {name=p_s lab=s}
C {ipin.sym} -400 -420 0 0 {name=p_sb lab=sb}
C {ipin.sym} -400 -390 0 0 {name=p_r lab=r}
C {ipin.sym} -400 -360 0 0 {name=p_rb lab=rb}
C {ipin.sym} -400 -330 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -400 -300 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} -400 -270 0 0 {name=p_vx lab=vx}
C {ipin.sym} -400 -240 0 0 {name=p_vz lab=vz}
C {ipin.sym} -400 -210 0 0 {name=p_vbn lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -490 0 0 {name=MJ l=1u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -580 0 0 {name=RJ w=5.5u l=20u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -310 0 0 {name=MM l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 240 -370 0 0 {name=Cw1 m=1 value=10f}
C {sg13g2_pr/cap_cmim.sym} 700 -580 0 0 {name=CM model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -470 0 0 {name=MRZ l=1u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -470 0 0 {name=MZ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -290 0 0 {name=MHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -170 0 0 {name=MHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 600 -580 0 0 {name=Cw2 m=1 value=5f}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MI l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MR l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -820 0 0 {name=MT l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -10 0 0 {name=ML l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -10 0 0 {name=MLR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -470 0 0 {name=MRFA l=0.5u w=5.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -290 0 0 {name=MFNA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -290 0 0 {name=MFPA l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -470 0 0 {name=MRFB l=0.5u w=5.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -290 0 0 {name=MFNB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -290 0 0 {name=MFPB l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -10 0 0 {name=M2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -10 0 0 {name=M4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -700 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -700 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 4100 -320 0 0 {name=Cw3 m=1 value=5f}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 -320 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -320 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -150 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 -150 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 -150 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -150 0 0 {name=MRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -290 0 0 {name=MRG l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -130 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -470 0 0 {name=MRZF l=1u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {memory} 40 -700 0 0 0.4 0.4 {}
C {lab_pin.sym} 100 -610 0 1 {name=l1 lab=avdd}
T {j degeneration: 0.15 v, lowers j noise} 140 -600 0 0 0.15 0.15 {}
N 100 -550 100 -520 {lab=nj}
C {lab_pin.sym} 60 -490 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 100 -490 0 1 {name=l3 lab=avdd}
T {j source: 11 ib, 154 ua} 140 -480 0 0 0.15 0.15 {}
N 100 -460 100 -400 {lab=x}
N 100 -400 100 -340 {lab=x}
N 100 -400 240 -400 {lab=x}
C {lab_pin.sym} 240 -400 0 1 {name=l4 lab=x}
C {lab_pin.sym} 240 -340 0 1 {name=l5 lab=avss}
T {wire estimate} 280 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 -310 0 0 {name=l6 lab=g}
C {lab_pin.sym} 100 -310 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 100 -280 0 1 {name=l8 lab=avss}
T {memory: about 0.3 v overdrive at j, 1 um for its output conductance} 140 -260 0 0 0.15 0.15 {}
T {memory capacitor and zero} 640 -700 0 0 0.4 0.4 {}
C {lab_pin.sym} 600 -610 0 0 {name=l9 lab=g}
C {lab_pin.sym} 600 -550 0 0 {name=l10 lab=avss}
T {wire estimate} 480 -530 0 0 0.15 0.15 {}
N 600 -610 700 -610 {lab=g}
T {memory capacitor: 5 pf, from the noise budget} 740 -600 0 0 0.15 0.15 {}
N 700 -550 700 -500 {lab=nz}
N 700 -500 1000 -500 {lab=nz}
N 1000 -500 1300 -500 {lab=nz}
C {lab_pin.sym} 660 -470 0 0 {name=l11 lab=g}
C {lab_pin.sym} 700 -470 0 1 {name=l12 lab=avss}
C {lab_pin.sym} 700 -440 0 1 {name=l13 lab=avss}
T {zero, tracking part: triode, gate on the memory gate, follows gm1} 640 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 -470 0 0 {name=l14 lab=vz}
C {lab_pin.sym} 1000 -470 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1000 -440 0 1 {name=l16 lab=avss}
T {zero, fixed part: gate at vz; with mrz the zero follows the square root of gm1} 940 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -470 0 0 {name=l17 lab=hz}
C {lab_pin.sym} 1300 -470 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 1300 -440 0 1 {name=l19 lab=avss}
T {shorts the zero in hold, keeps its noise off the gate} 1240 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -320 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 1300 -290 0 1 {name=l21 lab=avdd}
T {delays mz until the sampling gate has opened} 1340 -280 0 0 0.15 0.15 {}
N 1300 -260 1300 -230 {lab=hz}
N 1300 -230 1300 -200 {lab=hz}
N 1300 -230 1360 -230 {lab=hz}
C {lab_pin.sym} 1360 -230 0 1 {name=l22 lab=hz}
C {lab_pin.sym} 1300 -170 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1300 -140 0 1 {name=l24 lab=avss}
N 1260 -290 1230 -290 {lab=s}
N 1230 -290 1230 -230 {lab=s}
N 1230 -230 1230 -170 {lab=s}
N 1230 -170 1260 -170 {lab=s}
C {lab_pin.sym} 1230 -230 0 0 {name=l25 lab=s}
T {input pair and tail} 1700 -900 0 0 0.4 0.4 {}
C {lab_pin.sym} 2080 -820 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 2120 -850 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 2120 -820 0 1 {name=l28 lab=avdd}
T {tail: 4 ib, wide to stay saturated at ss_cold} 2160 -810 0 0 0.15 0.15 {}
N 2120 -790 2120 -760 {lab=nt}
N 1820 -760 2120 -760 {lab=nt}
N 2120 -760 2420 -760 {lab=nt}
N 1820 -760 1820 -730 {lab=nt}
N 2420 -760 2420 -730 {lab=nt}
C {lab_pin.sym} 1780 -700 0 0 {name=l29 lab=xs}
C {lab_pin.sym} 1820 -700 0 1 {name=l30 lab=nt}
T {input: area for offset, weak inversion, well on the source for headroom} 1500 -650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 -700 0 0 {name=l31 lab=vx}
C {lab_pin.sym} 2420 -700 0 1 {name=l32 lab=nt}
T {reference side: same as mi, holds x at vx} 2460 -690 0 0 0.15 0.15 {}
T {load and rf} 1700 -560 0 0 0.4 0.4 {}
N 1820 -670 1820 -580 {lab=a}
N 1820 -580 1820 -500 {lab=a}
N 1820 -500 1820 -40 {lab=a}
N 1820 -500 1960 -500 {lab=a}
C {lab_pin.sym} 1820 -580 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1920 -470 0 0 {name=l34 lab=vrg}
C {lab_pin.sym} 1960 -470 0 1 {name=l35 lab=cm}
T {rf half: weak-inversion triode, well on cm, sized against mrg for gm_pair x rf of 7 to 13} 1860 -420 0 0 0.15 0.15 {}
N 1960 -440 1960 -380 {lab=nfa}
N 1960 -380 1960 -320 {lab=nfa}
N 1960 -380 2100 -380 {lab=nfa}
N 2100 -380 2100 -320 {lab=nfa}
C {lab_pin.sym} 1920 -290 0 0 {name=l36 lab=avdd}
C {lab_pin.sym} 1960 -290 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 2060 -290 0 0 {name=l38 lab=avss}
C {lab_pin.sym} 2100 -290 0 1 {name=l39 lab=cm}
T {rf gate: an always-on tg of 20 times rf or more} 1860 -230 0 0 0.15 0.15 {}
N 1960 -260 2030 -260 {lab=cm}
N 2030 -260 2100 -260 {lab=cm}
N 2030 -260 2030 60 {lab=cm}
N 2420 -670 2420 -580 {lab=b}
N 2420 -580 2420 -500 {lab=b}
N 2420 -500 2420 -40 {lab=b}
N 2420 -500 2560 -500 {lab=b}
C {lab_pin.sym} 2420 -580 0 1 {name=l40 lab=b}
C {lab_pin.sym} 2520 -470 0 0 {name=l41 lab=vrg}
C {lab_pin.sym} 2560 -470 0 1 {name=l42 lab=cm}
T {rf half of the reference side} 2600 -460 0 0 0.15 0.15 {}
N 2560 -440 2560 -380 {lab=nfb}
N 2560 -380 2560 -320 {lab=nfb}
N 2560 -380 2700 -380 {lab=nfb}
N 2700 -380 2700 -320 {lab=nfb}
C {lab_pin.sym} 2520 -290 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 2560 -290 0 1 {name=l44 lab=avss}
C {lab_pin.sym} 2660 -290 0 0 {name=l45 lab=avss}
C {lab_pin.sym} 2700 -290 0 1 {name=l46 lab=cm}
T {as the rf gate of the a side} 2740 -280 0 0 0.15 0.15 {}
N 2560 -260 2630 -260 {lab=cm}
N 2630 -260 2700 -260 {lab=cm}
N 2630 -260 2630 60 {lab=cm}
C {lab_pin.sym} 1820 -10 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1820 20 0 1 {name=l48 lab=avss}
T {load: gate at cm, low gm against the pair for offset} 1700 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -10 0 1 {name=l49 lab=avss}
C {lab_pin.sym} 2420 20 0 1 {name=l50 lab=avss}
T {reference-side load, as ml} 2300 90 0 0 0.15 0.15 {}
N 1780 -10 1760 -10 {lab=cm}
N 1760 -10 1760 60 {lab=cm}
N 1760 60 2030 60 {lab=cm}
N 2030 60 2360 60 {lab=cm}
N 2360 60 2360 -10 {lab=cm}
N 2360 -10 2380 -10 {lab=cm}
N 2360 60 2630 60 {lab=cm}
C {lab_pin.sym} 2030 60 0 1 {name=l51 lab=cm}
C {lab_pin.sym} 2920 -320 0 1 {name=l52 lab=cm}
C {lab_pin.sym} 2920 -290 0 1 {name=l53 lab=cm}
T {rf gate diode: same length as rf and weakly inverted at ib / 4, so rf follows the pair gm} 2960 -280 0 0 0.15 0.15 {}
N 2880 -290 2860 -290 {lab=vrg}
N 2860 -290 2860 -230 {lab=vrg}
N 2860 -230 2920 -230 {lab=vrg}
N 2920 -260 2920 -230 {lab=vrg}
N 2920 -230 2920 -160 {lab=vrg}
C {lab_pin.sym} 2860 -230 0 0 {name=l54 lab=vrg}
C {lab_pin.sym} 2880 -130 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2920 -130 0 1 {name=l56 lab=avss}
C {lab_pin.sym} 2920 -100 0 1 {name=l57 lab=avss}
T {sink for mrg, ib / 4} 2960 -120 0 0 0.15 0.15 {}
T {gain stage} 3500 -900 0 0 0.4 0.4 {}
C {lab_pin.sym} 3520 -730 0 1 {name=l58 lab=avdd}
C {lab_pin.sym} 3520 -700 0 1 {name=l59 lab=avdd}
T {mirror diode} 3560 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -730 0 1 {name=l60 lab=avdd}
C {lab_pin.sym} 3920 -700 0 1 {name=l61 lab=avdd}
T {1:1, adds the reference side at v1} 3960 -690 0 0 0.15 0.15 {}
N 3480 -700 3460 -700 {lab=g4}
N 3460 -700 3460 -780 {lab=g4}
N 3460 -780 3860 -780 {lab=g4}
N 3860 -780 3860 -700 {lab=g4}
N 3860 -700 3880 -700 {lab=g4}
N 3520 -670 3520 -620 {lab=g4}
N 3520 -620 3460 -620 {lab=g4}
N 3460 -620 3460 -700 {lab=g4}
N 3520 -620 3520 -40 {lab=g4}
C {lab_pin.sym} 3480 -10 0 0 {name=l62 lab=b}
C {lab_pin.sym} 3520 -10 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 3520 20 0 1 {name=l64 lab=avss}
T {as m2, on the reference side} 3560 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3880 -10 0 0 {name=l65 lab=a}
C {lab_pin.sym} 3920 -10 0 1 {name=l66 lab=avss}
C {lab_pin.sym} 3920 20 0 1 {name=l67 lab=avss}
T {gain stage: same length as the loads, so it mirrors them} 3960 0 0 0 0.15 0.15 {}
N 3920 -670 3920 -350 {lab=v1}
N 3920 -350 3920 -40 {lab=v1}
N 3920 -350 4100 -350 {lab=v1}
C {lab_pin.sym} 4100 -290 0 1 {name=l68 lab=avss}
T {wire estimate} 4140 -310 0 0 0.15 0.15 {}
N 4100 -350 4400 -350 {lab=v1}
T {switches} 4400 -900 0 0 0.4 0.4 {}
C {lab_pin.sym} 4360 -320 0 0 {name=l69 lab=s}
C {lab_pin.sym} 4400 -320 0 1 {name=l70 lab=avss}
C {lab_pin.sym} 4560 -320 0 0 {name=l71 lab=sb}
C {lab_pin.sym} 4600 -320 0 1 {name=l72 lab=avdd}
T {sampling gate: g reaches 0.7 v at ss_cold; tg with msp} 4360 -420 0 0 0.15 0.15 {}
N 4400 -350 4600 -350 {lab=v1}
N 4400 -290 4400 -240 {lab=g}
N 4600 -290 4600 -240 {lab=g}
N 4400 -240 4600 -240 {lab=g}
N 4600 -240 4800 -240 {lab=g}
N 4800 -240 5000 -240 {lab=g}
C {lab_pin.sym} 4600 -240 0 0 {name=l73 lab=g}
C {lab_pin.sym} 4760 -150 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 4800 -150 0 1 {name=l75 lab=avss}
N 4800 -240 4800 -180 {lab=g}
N 4800 -120 4840 -120 {lab=g}
N 4840 -120 4840 -180 {lab=g}
N 4840 -180 4800 -180 {lab=g}
C {lab_pin.sym} 4960 -150 0 0 {name=l76 lab=s}
C {lab_pin.sym} 5000 -150 0 1 {name=l77 lab=avdd}
N 5000 -240 5000 -180 {lab=g}
N 5000 -120 5040 -120 {lab=g}
N 5040 -120 5040 -180 {lab=g}
N 5040 -180 5000 -180 {lab=g}
T {dummies: half size, take back the charge} 4760 -60 0 0 0.15 0.15 {}
N 5000 -240 5200 -240 {lab=g}
N 5200 -240 5400 -240 {lab=g}
C {lab_pin.sym} 5160 -150 0 0 {name=l78 lab=r}
C {lab_pin.sym} 5200 -150 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 5200 -120 0 1 {name=l80 lab=vz}
N 5200 -240 5200 -180 {lab=g}
C {lab_pin.sym} 5360 -150 0 0 {name=l81 lab=rb}
C {lab_pin.sym} 5400 -150 0 1 {name=l82 lab=avdd}
C {lab_pin.sym} 5400 -120 0 1 {name=l83 lab=vz}
N 5400 -240 5400 -180 {lab=g}
T {reset to vz, the memory gate at j, tg with mrp} 5160 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -550 0 0 {name=l84 lab=nj}
C {lab_pin.sym} 1000 -500 0 1 {name=l85 lab=nz}
C {lab_pin.sym} 2120 -760 0 1 {name=l86 lab=nt}
C {lab_pin.sym} 1960 -380 0 0 {name=l87 lab=nfa}
C {lab_pin.sym} 2560 -380 0 0 {name=l88 lab=nfb}
C {lab_pin.sym} 3460 -700 0 0 {name=l89 lab=g4}
C {lab_pin.sym} 3920 -350 0 1 {name=l90 lab=v1}
T {x lead} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CXR model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {part of x behind a resistor, 1 pf a cell: phase lead at the crossover} 140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 420 0 0 {name=MXR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series resistor, always on: puts a zero near twice the crossover} 140 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 270 0 0 {name=l91 lab=x}
N 100 330 100 390 {lab=nxr}
C {lab_pin.sym} 100 360 0 1 {name=l92 lab=nxr}
C {lab_pin.sym} 60 420 0 0 {name=l93 lab=avdd}
C {lab_pin.sym} 100 420 0 1 {name=l94 lab=avss}
C {lab_pin.sym} 100 450 0 1 {name=l95 lab=avss}
