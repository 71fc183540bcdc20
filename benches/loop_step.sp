loop_step: held-current step a period of integrator 1 with zero input
.include spice/sample_hold.spice
.include spice/steer.spice
.include benches/fixture.sp

.param reset_release={3*period-40n} periods=13
.csparam stop_time={phase_start+periods*period}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias, clocks and the dump
xbias avdd 0 iref vx vcrf vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0

* integrator 1 written out from its S/Hs, with meters in the X ports of S/H-B
xa avdd 0 xp xn s1 s1b ra rab ib1a vx vcrf dump dump dump dump sample_hold
xb avdd 0 xpb xnb s2 s2b 0 dvdd ib1b vx vcrf cbp cbn cmp cmn sample_hold
vmbp xpb xp 0
vmbn xnb xn 0
xcmp xp dump cmp c1 c1b 0 steer
xcmn xn dump cmn c1 c1b 0 steer
cwxp xp 0 20f
cwxn xn 0 20f

* the X capacitors, wires and pins of the modulator
xcxp xp 0 cap_cmim w=23u l=23u m=1
xcxn xn 0 cap_cmim w=23u l=23u m=1
cwxtp xp 0 30f
cwxtn xn 0 30f
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer

* dac1 is parked on the dump, so that the input is zero and its switches still load X
xd1p xp dump d1p 0 dvdd 0 steer
xd1n xn dump d1n 0 dvdd 0 steer
xdac1a avdd 0 d1p d1n dvdd 0 vbn vbcn vbp vbcp dac_unit
xdac1b avdd 0 d1p d1n dvdd 0 vbn vbcn vbp vbcp dac_unit
xdac1c avdd 0 d1p d1n dvdd 0 vbn vbcn vbp vbcp dac_unit
xdac1d avdd 0 d1p d1n dvdd 0 vbn vbcn vbp vbcp dac_unit

* the S/H-B copy goes to integrator 2's X node in the modulator, a node held at vx
xcopyp dump dump cbp c1 c1b 0 steer
xcopyn dump dump cbn c1 c1b 0 steer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi1) i(vmbp) i(vmbn)
tran 0.1n $&stop_time 0 0.5n
wrdata loop_step.txt v(phi1) i(vmbp) i(vmbn)
.endc
.end
