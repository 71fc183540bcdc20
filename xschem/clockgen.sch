v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c1 rises with a but falls only after the delayed copy ad, so the sampling switches open
about 0.6 ns before the summing-node switches} -300 -230 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=dvss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=phi1}
C {ipin.sym} -300 60 0 0 {name=p4 lab=phi2}
C {ipin.sym} -300 80 0 0 {name=p5 lab=rst}
C {opin.sym} -300 100 0 0 {name=p6 lab=s1}
C {opin.sym} -300 120 0 0 {name=p7 lab=s1b}
C {opin.sym} -300 140 0 0 {name=p8 lab=s2}
C {opin.sym} -300 160 0 0 {name=p9 lab=s2b}
C {opin.sym} -300 180 0 0 {name=p10 lab=ra}
C {opin.sym} -300 200 0 0 {name=p11 lab=rab}
C {opin.sym} -300 220 0 0 {name=p12 lab=c1}
C {opin.sym} -300 240 0 0 {name=p13 lab=c1b}
C {opin.sym} -300 260 0 0 {name=p14 lab=k}
C {opin.sym} -300 280 0 0 {name=p15 lab=kb}
C {opin.sym} -300 300 0 0 {name=p16 lab=ck}
C {opin.sym} -300 320 0 0 {name=p17 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 30 20 70 {}
N 20 70 20 120 {}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=rsn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=dvdd}
N 20 0 20 -30 {}
T {local reset only} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=rst}
N 20 180 20 200 {}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=dvss}
N 20 150 20 180 {}
T {local reset only} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 30 320 70 {}
N 320 70 320 120 {}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=ra}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=rsn}
N 320 -30 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=dvdd}
N 320 0 320 -30 {}
T {s/h-a reset switches} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=rsn}
N 320 180 320 200 {}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=dvss}
N 320 150 320 180 {}
T {s/h-a reset switches} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 30 620 70 {}
N 620 70 620 120 {}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=rab}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=ra}
N 620 -30 620 -50 {}
C {lab_pin.sym} 620 -50 0 1 {name=l19 lab=dvdd}
N 620 0 620 -30 {}
T {s/h-a reset switches} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=ra}
N 620 180 620 200 {}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=dvss}
N 620 150 620 180 {}
T {s/h-a reset switches} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 30 920 70 {}
N 920 70 920 120 {}
C {lab_pin.sym} 920 70 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=ra}
N 920 -30 920 -50 {}
C {lab_pin.sym} 920 -50 0 1 {name=l27 lab=dvdd}
N 920 0 920 -30 {}
T {one register pin} 940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l30 lab=ra}
N 920 180 920 200 {}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=dvss}
N 920 150 920 180 {}
T {one register pin} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 530 20 570 {}
N 20 570 20 620 {}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=phi1}
N 20 470 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=dvdd}
N 20 500 20 470 {}
T {drives two stages} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 530 170 550 {}
C {lab_pin.sym} 170 550 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 130 500 0 0 {name=l38 lab=rsn}
N 170 470 170 450 {}
C {lab_pin.sym} 170 450 0 1 {name=l39 lab=dvdd}
N 170 500 170 470 {}
T {drives two stages} 190 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l42 lab=phi1}
N 20 680 20 720 {}
N 20 720 20 770 {}
C {lab_pin.sym} 20 720 0 0 {name=l43 lab=na}
N 20 650 90 650 {}
C {lab_pin.sym} 90 650 0 1 {name=l44 lab=dvss}
T {series pair, drives two stages} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=rsn}
N 20 830 20 850 {}
C {lab_pin.sym} 20 850 0 1 {name=l47 lab=dvss}
N 20 800 20 830 {}
T {series pair, drives two stages} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MPS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 530 470 570 {}
N 470 570 470 620 {}
C {lab_pin.sym} 470 570 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 430 500 0 0 {name=l50 lab=n1}
N 470 470 470 450 {}
C {lab_pin.sym} 470 450 0 1 {name=l51 lab=dvdd}
N 470 500 470 470 {}
T {150 fF in about 0.3 ns} 490 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 650 0 0 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 650 0 0 {name=l54 lab=n1}
N 470 680 470 700 {}
C {lab_pin.sym} 470 700 0 1 {name=l55 lab=dvss}
N 470 650 470 680 {}
T {150 fF in about 0.3 ns} 490 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 770 530 770 570 {}
N 770 570 770 620 {}
C {lab_pin.sym} 770 570 0 0 {name=l57 lab=a}
C {lab_pin.sym} 730 500 0 0 {name=l58 lab=n1}
N 770 470 770 450 {}
C {lab_pin.sym} 770 450 0 1 {name=l59 lab=dvdd}
N 770 500 770 470 {}
T {fans out to three gates} 790 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 650 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 650 0 0 {name=l62 lab=n1}
N 770 680 770 700 {}
C {lab_pin.sym} 770 700 0 1 {name=l63 lab=dvss}
N 770 650 770 680 {}
T {fans out to three gates} 790 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 500 0 0 {name=MPS1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1070 530 1070 570 {}
N 1070 570 1070 620 {}
C {lab_pin.sym} 1070 570 0 0 {name=l65 lab=s1b}
C {lab_pin.sym} 1030 500 0 0 {name=l66 lab=a}
N 1070 470 1070 450 {}
C {lab_pin.sym} 1070 450 0 1 {name=l67 lab=dvdd}
N 1070 500 1070 470 {}
T {150 fF in about 0.3 ns} 1090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 650 0 0 {name=MNS1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 650 0 0 {name=l70 lab=a}
N 1070 680 1070 700 {}
C {lab_pin.sym} 1070 700 0 1 {name=l71 lab=dvss}
N 1070 650 1070 680 {}
T {150 fF in about 0.3 ns} 1090 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 500 0 0 {name=MPD1 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1370 530 1370 570 {}
N 1370 570 1370 620 {}
C {lab_pin.sym} 1370 570 0 0 {name=l73 lab=d1}
C {lab_pin.sym} 1330 500 0 0 {name=l74 lab=a}
N 1370 470 1370 450 {}
C {lab_pin.sym} 1370 450 0 1 {name=l75 lab=dvdd}
N 1370 500 1370 470 {}
T {long channel sets the c1 lag} 1390 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 650 0 0 {name=MND1 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 650 0 0 {name=l78 lab=a}
N 1370 680 1370 700 {}
C {lab_pin.sym} 1370 700 0 1 {name=l79 lab=dvss}
N 1370 650 1370 680 {}
T {long channel sets the c1 lag} 1390 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=MPD2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1670 530 1670 570 {}
N 1670 570 1670 620 {}
C {lab_pin.sym} 1670 570 0 0 {name=l81 lab=ad}
C {lab_pin.sym} 1630 500 0 0 {name=l82 lab=d1}
N 1670 470 1670 450 {}
C {lab_pin.sym} 1670 450 0 1 {name=l83 lab=dvdd}
N 1670 500 1670 470 {}
T {long channel sets the c1 lag} 1690 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 650 0 0 {name=MND2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 650 0 0 {name=l86 lab=d1}
N 1670 680 1670 700 {}
C {lab_pin.sym} 1670 700 0 1 {name=l87 lab=dvss}
N 1670 650 1670 680 {}
T {long channel sets the c1 lag} 1690 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 500 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 530 1970 570 {}
N 1970 570 1970 620 {}
C {lab_pin.sym} 1970 570 0 0 {name=l89 lab=cx}
C {lab_pin.sym} 1930 500 0 0 {name=l90 lab=a}
N 1970 470 1970 450 {}
C {lab_pin.sym} 1970 450 0 1 {name=l91 lab=dvdd}
N 1970 500 1970 470 {}
T {series pair, drives c1 stages} 1990 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 650 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 680 1970 720 {}
N 1970 720 1970 770 {}
C {lab_pin.sym} 1970 720 0 0 {name=l93 lab=c1n}
C {lab_pin.sym} 1930 650 0 0 {name=l94 lab=ad}
N 1970 650 2040 650 {}
C {lab_pin.sym} 2040 650 0 1 {name=l96 lab=dvdd}
T {series pair, drives c1 stages} 1990 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 800 0 0 {name=MNE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 800 0 0 {name=l98 lab=a}
N 1970 830 1970 850 {}
C {lab_pin.sym} 1970 850 0 1 {name=l99 lab=dvss}
N 1970 800 1970 830 {}
T {drives c1 stages} 1990 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 770 2120 750 {}
C {lab_pin.sym} 2120 750 0 1 {name=l101 lab=c1n}
C {lab_pin.sym} 2080 800 0 0 {name=l102 lab=ad}
N 2120 830 2120 850 {}
C {lab_pin.sym} 2120 850 0 1 {name=l103 lab=dvss}
N 2120 800 2120 830 {}
T {drives c1 stages} 2140 870 0 0 0.2 0.2 {}
T {c1 and c1b overlap at both edges, so a pin or dac output is never left open} 2380 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l_MPCPd lab=c1p}
C {lab_pin.sym} 2380 500 0 0 {name=l_MPCPg lab=c1n}
C {lab_pin.sym} 2420 470 0 1 {name=l_MPCPs lab=dvdd}
N 2420 500 2440 500 {}
C {lab_pin.sym} 2440 500 0 1 {name=l_MPCPb lab=dvdd}
T {inverts c1n for the c1b gate} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 650 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l_MNCPd lab=c1p}
C {lab_pin.sym} 2380 650 0 0 {name=l_MNCPg lab=c1n}
C {lab_pin.sym} 2420 680 0 1 {name=l_MNCPs lab=dvss}
N 2420 650 2440 650 {}
C {lab_pin.sym} 2440 650 0 1 {name=l_MNCPb lab=dvss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=MPC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l_MPC1d lab=c1}
C {lab_pin.sym} 2680 500 0 0 {name=l_MPC1g lab=c1n}
C {lab_pin.sym} 2720 470 0 1 {name=l_MPC1s lab=dvdd}
N 2720 500 2740 500 {}
C {lab_pin.sym} 2740 500 0 1 {name=l_MPC1b lab=dvdd}
T {c1: nand of c1n and c1b, 250 fF in 0.3 ns} 2760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 650 0 0 {name=MPC1X l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 680 0 1 {name=l_MPC1Xd lab=c1}
C {lab_pin.sym} 2680 650 0 0 {name=l_MPC1Xg lab=c1b}
C {lab_pin.sym} 2720 620 0 1 {name=l_MPC1Xs lab=dvdd}
N 2720 650 2740 650 {}
C {lab_pin.sym} 2740 650 0 1 {name=l_MPC1Xb lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MNC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l_MNC1d lab=c1}
C {lab_pin.sym} 2680 800 0 0 {name=l_MNC1g lab=c1n}
C {lab_pin.sym} 2720 830 0 1 {name=l_MNC1s lab=nc1}
N 2720 800 2740 800 {}
C {lab_pin.sym} 2740 800 0 1 {name=l_MNC1b lab=dvss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 950 0 0 {name=MNC1X l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 920 0 1 {name=l_MNC1Xd lab=nc1}
C {lab_pin.sym} 2680 950 0 0 {name=l_MNC1Xg lab=c1b}
C {lab_pin.sym} 2720 980 0 1 {name=l_MNC1Xs lab=dvss}
N 2720 950 2740 950 {}
C {lab_pin.sym} 2740 950 0 1 {name=l_MNC1Xb lab=dvss}
T {c1 falls only once c1b is high} 2760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MPC1B l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=l_MPC1Bd lab=c1b}
C {lab_pin.sym} 2980 500 0 0 {name=l_MPC1Bg lab=c1p}
C {lab_pin.sym} 3020 470 0 1 {name=l_MPC1Bs lab=dvdd}
N 3020 500 3040 500 {}
C {lab_pin.sym} 3040 500 0 1 {name=l_MPC1Bb lab=dvdd}
T {c1b: nand of c1p and c1} 3060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 650 0 0 {name=MPC1BX l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 680 0 1 {name=l_MPC1BXd lab=c1b}
C {lab_pin.sym} 2980 650 0 0 {name=l_MPC1BXg lab=c1}
C {lab_pin.sym} 3020 620 0 1 {name=l_MPC1BXs lab=dvdd}
N 3020 650 3040 650 {}
C {lab_pin.sym} 3040 650 0 1 {name=l_MPC1BXb lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNC1B l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l_MNC1Bd lab=c1b}
C {lab_pin.sym} 2980 800 0 0 {name=l_MNC1Bg lab=c1p}
C {lab_pin.sym} 3020 830 0 1 {name=l_MNC1Bs lab=nc1b}
N 3020 800 3040 800 {}
C {lab_pin.sym} 3040 800 0 1 {name=l_MNC1Bb lab=dvss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 950 0 0 {name=MNC1BX l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 920 0 1 {name=l_MNC1BXd lab=nc1b}
C {lab_pin.sym} 2980 950 0 0 {name=l_MNC1BXg lab=c1}
C {lab_pin.sym} 3020 980 0 1 {name=l_MNC1BXs lab=dvss}
N 3020 950 3040 950 {}
C {lab_pin.sym} 3040 950 0 1 {name=l_MNC1BXb lab=dvss}
T {c1b falls only once c1 is high} 3060 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1130 20 1170 {}
N 20 1170 20 1220 {}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=bx}
C {lab_pin.sym} -20 1100 0 0 {name=l130 lab=phi2}
N 20 1070 20 1050 {}
C {lab_pin.sym} 20 1050 0 1 {name=l131 lab=dvdd}
N 20 1100 20 1070 {}
T {series pair, drives two stages} 40 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1280 20 1320 {}
N 20 1320 20 1370 {}
C {lab_pin.sym} 20 1320 0 0 {name=l133 lab=n2}
C {lab_pin.sym} -20 1250 0 0 {name=l134 lab=rst}
N 20 1250 90 1250 {}
C {lab_pin.sym} 90 1250 0 1 {name=l136 lab=dvdd}
T {series pair, drives two stages} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l138 lab=phi2}
N 20 1430 20 1450 {}
C {lab_pin.sym} 20 1450 0 1 {name=l139 lab=dvss}
N 20 1400 20 1430 {}
T {drives two stages} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1400 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 1370 170 1350 {}
C {lab_pin.sym} 170 1350 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 130 1400 0 0 {name=l142 lab=rst}
N 170 1430 170 1450 {}
C {lab_pin.sym} 170 1450 0 1 {name=l143 lab=dvss}
N 170 1400 170 1430 {}
T {drives two stages} 190 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=MPS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 1130 470 1170 {}
N 470 1170 470 1220 {}
C {lab_pin.sym} 470 1170 0 0 {name=l145 lab=s2}
C {lab_pin.sym} 430 1100 0 0 {name=l146 lab=n2}
N 470 1070 470 1050 {}
C {lab_pin.sym} 470 1050 0 1 {name=l147 lab=dvdd}
N 470 1100 470 1070 {}
T {150 fF in about 0.3 ns} 490 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1250 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1250 0 0 {name=l150 lab=n2}
N 470 1280 470 1300 {}
C {lab_pin.sym} 470 1300 0 1 {name=l151 lab=dvss}
N 470 1250 470 1280 {}
T {150 fF in about 0.3 ns} 490 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1100 0 0 {name=MPBX l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 770 1130 770 1170 {}
N 770 1170 770 1220 {}
C {lab_pin.sym} 770 1170 0 0 {name=l153 lab=s2x}
C {lab_pin.sym} 730 1100 0 0 {name=l154 lab=n2}
N 770 1070 770 1050 {}
C {lab_pin.sym} 770 1050 0 1 {name=l155 lab=dvdd}
N 770 1100 770 1070 {}
T {predriver for s2b} 790 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1250 0 0 {name=MNBX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1250 0 0 {name=l158 lab=n2}
N 770 1280 770 1300 {}
C {lab_pin.sym} 770 1300 0 1 {name=l159 lab=dvss}
N 770 1250 770 1280 {}
T {predriver for s2b} 790 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1100 0 0 {name=MPS2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1070 1130 1070 1170 {}
N 1070 1170 1070 1220 {}
C {lab_pin.sym} 1070 1170 0 0 {name=l161 lab=s2b}
C {lab_pin.sym} 1030 1100 0 0 {name=l162 lab=s2x}
N 1070 1070 1070 1050 {}
C {lab_pin.sym} 1070 1050 0 1 {name=l163 lab=dvdd}
N 1070 1100 1070 1070 {}
T {150 fF in about 0.3 ns} 1090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1250 0 0 {name=MNS2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1250 0 0 {name=l166 lab=s2x}
N 1070 1280 1070 1300 {}
C {lab_pin.sym} 1070 1300 0 1 {name=l167 lab=dvss}
N 1070 1250 1070 1280 {}
T {150 fF in about 0.3 ns} 1090 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1100 0 0 {name=MPK l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1370 1130 1370 1170 {}
N 1370 1170 1370 1220 {}
C {lab_pin.sym} 1370 1170 0 0 {name=l169 lab=k}
C {lab_pin.sym} 1330 1100 0 0 {name=l170 lab=phi2}
N 1370 1070 1370 1050 {}
C {lab_pin.sym} 1370 1050 0 1 {name=l171 lab=dvdd}
N 1370 1100 1370 1070 {}
T {50 fF comparator reset} 1390 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1250 0 0 {name=MNK l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 1250 0 0 {name=l174 lab=phi2}
N 1370 1280 1370 1300 {}
C {lab_pin.sym} 1370 1300 0 1 {name=l175 lab=dvss}
N 1370 1250 1370 1280 {}
T {50 fF comparator reset} 1390 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1100 0 0 {name=MPKB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1670 1130 1670 1170 {}
N 1670 1170 1670 1220 {}
C {lab_pin.sym} 1670 1170 0 0 {name=l177 lab=kb}
C {lab_pin.sym} 1630 1100 0 0 {name=l178 lab=k}
N 1670 1070 1670 1050 {}
C {lab_pin.sym} 1670 1050 0 1 {name=l179 lab=dvdd}
N 1670 1100 1670 1070 {}
T {50 fF comparator reset} 1690 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1250 0 0 {name=MNKB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 1250 0 0 {name=l182 lab=k}
N 1670 1280 1670 1300 {}
C {lab_pin.sym} 1670 1300 0 1 {name=l183 lab=dvss}
N 1670 1250 1670 1280 {}
T {50 fF comparator reset} 1690 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 1100 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1970 1130 1970 1170 {}
N 1970 1170 1970 1220 {}
C {lab_pin.sym} 1970 1170 0 0 {name=l185 lab=ck}
C {lab_pin.sym} 1930 1100 0 0 {name=l186 lab=phi2}
N 1970 1070 1970 1050 {}
C {lab_pin.sym} 1970 1050 0 1 {name=l187 lab=dvdd}
N 1970 1100 1970 1070 {}
T {one register clock pin} 1990 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1250 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 1250 0 0 {name=l190 lab=phi2}
N 1970 1280 1970 1300 {}
C {lab_pin.sym} 1970 1300 0 1 {name=l191 lab=dvss}
N 1970 1250 1970 1280 {}
T {one register clock pin} 1990 1320 0 0 0.2 0.2 {}
C {capa.sym} 0 1700 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 1670 0 0 {name=l193 lab=s1}
C {lab_pin.sym} 0 1730 0 0 {name=l194 lab=dvss}
T {wire estimate} 40 1750 0 0 0.2 0.2 {}
C {capa.sym} 300 1700 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 300 1670 0 0 {name=l195 lab=s1b}
C {lab_pin.sym} 300 1730 0 0 {name=l196 lab=dvss}
T {wire estimate} 340 1750 0 0 0.2 0.2 {}
C {capa.sym} 600 1700 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 600 1670 0 0 {name=l197 lab=c1}
C {lab_pin.sym} 600 1730 0 0 {name=l198 lab=dvss}
T {wire estimate} 640 1750 0 0 0.2 0.2 {}
C {capa.sym} 900 1700 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 900 1670 0 0 {name=l199 lab=c1b}
C {lab_pin.sym} 900 1730 0 0 {name=l200 lab=dvss}
T {wire estimate} 940 1750 0 0 0.2 0.2 {}
