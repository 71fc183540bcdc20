quantizer: comparator resolve time through the S/H-A2 copy path, with the loop's clocks
.include spice/sample_hold.spice

.param period=97.66n
.param first=-20u second=200n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* the bias block is not in this bench: vx, vcrf and the bias currents come from bench sources
vvx vx 0 0.45
vcrf vcrf 0 0.3
iiba iba 0 3.5u
riba iba 0 10meg
ciba iba 0 1p
iibb ibb 0 3.5u
ribb ibb 0 10meg
cibb ibb 0 1p
iibc ibc 0 14u
ribc ibc 0 10meg
cibc ibc 0 1p

* phases and reset through dvdd inverters, 0.2 ns edges; rst falls in phi2
vphi1b phi1b 0 pulse({dvdd} 0 1n 0.2n 0.2n 46n {period})
vphi2b phi2b 0 pulse({dvdd} 0 49.8n 0.2n 0.2n 46n {period})
vrstb rstb_src 0 pwl(0 0 {4*period-40n} 0 {4*period-39.8n} {dvdd})
xdrv1n phi1 phi1b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv1p phi1 phi1b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrv2n phi2 phi2b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv2p phi2 phi2b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrvrn rst rstb_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvrp rst rstb_src dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstb clockgen

* rest of the modulator's clock loads
cls1 s1 0 120f
cls1b s1b 0 120f
cls2 s2 0 120f
cls2b s2b 0 120f
clc1 c1 0 230f
clc1b c1b 0 230f
clra ra 0 50f
clrab rab 0 50f

* input sources with 10 Mohm and 2 pF, changing in phi2
iinp 0 inp pwl(0 {first} {4*period+70n} {first} {4*period+71n} {second})
rinp inp 0 10meg
cinp inp 0 2p
iinn 0 inn pwl(0 {-first} {4*period+70n} {-first} {4*period+71n} {-second})
rinn inn 0 10meg
cinn inn 0 2p

* sources onto X in phi1, onto the termination at vx otherwise
xswpn inp c1 xp 0 sg13_lv_nmos w=4u l=0.13u ng=1
xswpp inp c1b xp dvdd sg13_lv_pmos w=8u l=0.13u ng=1
xswnn inn c1 xn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xswnp inn c1b xn dvdd sg13_lv_pmos w=8u l=0.13u ng=1
xtrpn inp c1b vx 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtrpp inp c1 vx dvdd sg13_lv_pmos w=8u l=0.13u ng=1
xtrnn inn c1b vx 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtrnp inn c1 vx dvdd sg13_lv_pmos w=8u l=0.13u ng=1

* S/H-A2 with the comparator copy; S/H-B2 on the same X nodes holds X in phi2
* S/H-B2 is reset while S/H-A2 samples, so that S/H-A2 holds the input alone and not a running sum
xsha avdd 0 xp xn s1 s1b ra rab iba vx vcrf cpp cpn vx vx sample_hold
xshb avdd 0 xp xn s2 s2b s1 s1b ibb vx vcrf vx vx vx vx sample_hold

* x-node wire estimates
cwxp xp 0 50f
cwxn xn 0 50f

* each cell inverts, so the copy enters crossed
xcmp avdd 0 dvdd 0 cpn cpp k kb ibc vx out comparator
xreg q qn ck out rstb dvdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(k) v(phi2)

* pos: -20 uA decided, then +200 nA; neg: the opposite
tran 0.1n 586.5n
wrdata quantizer_pos.txt v(out) v(k) v(phi2)

alterparam first = 20u
alterparam second = -200n
reset
save v(out) v(k) v(phi2)
tran 0.1n 586.5n
wrdata quantizer_neg.txt v(out) v(k) v(phi2)
.endc
.end
