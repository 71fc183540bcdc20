quantizer: comparator resolve time through the S/H-A2 copy path, with the loop's clocks
.include spice/sample_hold.spice
.include spice/steer.spice
.include spice/sample_hold2.spice
.include benches/fixture.sp

* rst falls in phi2; the pins change in phi2 after the first decision
.param reset_release={2*period-40n} pin_step_at={2*period+70n} pin_cap=0.1p
.param pin_start=-20u pin_end=200n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink1a ib1a avdd 0
vsink1b ib1b avdd 0

* rest of the modulator's clock loads
cls1 s1 0 120f
cls1b s1b 0 120f
cls2 s2 0 120f
cls2b s2b 0 120f
clc1 c1 0 230f
clc1b c1b 0 230f
clra ra 0 50f
clrab rab 0 50f

* the pins stand for integrator 2's inputs, on X in phi1 and on the dump otherwise
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer

* S/H-A2 with the comparator copy; S/H-B2 on the same X nodes holds X in phi2
* S/H-B2 is reset while S/H-A2 samples, so that S/H-A2 holds the input alone and not a running sum
xsha avdd 0 xp xn s1 s1b ra rab ib2a vx vz cpp cpn dump dump sample_hold2
xshb avdd 0 xp xn s2 s2b s1 s1b ib2b vx vz dump dump cmp cmn sample_hold2
xcmfp xp dump cmp c1 c1b 0 steer
xcmfn xn dump cmn c1 c1b 0 steer

* x-node mim as in the modulator, and wire estimates
xcxp xp 0 cap_cmim w=26u l=26u m=1
xcxn xn 0 cap_cmim w=26u l=26u m=1
cwxp xp 0 50f
cwxn xn 0 50f

* each cell inverts, so the copy enters crossed
xcmp avdd 0 dvdd 0 cpn cpp k kb ibcmp vx out comparator
xreg q qn ck out rstn dvdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(k) v(phi2)

* pos: -20 uA decided, then +200 nA; neg: the opposite
tran 0.1n 390.5n
wrdata quantizer_pos.txt v(out) v(k) v(phi2)

alterparam pin_start = 20u
alterparam pin_end = -200n
reset
save v(out) v(k) v(phi2)
tran 0.1n 390.5n
wrdata quantizer_neg.txt v(out) v(k) v(phi2)
.endc
.end
