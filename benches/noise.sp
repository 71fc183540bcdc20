noise: input-referred in-band noise of integrator 1, .noise estimate with kT/C folding
.include spice/sample_hold.spice
.include spice/steer.spice
.include spice/sidsm.spice

.param iref_nominal=14u
.csparam delta=1u
.csparam high={dvdd}

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref dc {iref_nominal}
rref iref 0 10meg
cref iref 0 1p
xbias avdd 0 iref vx vcrf vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
* sinks meant for integrator 2 and the comparator, which are not in this bench
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0
xdump avdd 0 vx ibdump dump dump

* phase levels, set per state by alter
vsa sa 0 0
vsab sab 0 0
vsb sb 0 0
vsbb sbb 0 0
vra ra 0 0
vrab rab 0 0
vc1 c1 0 0
vc1b c1b 0 0
vd d 0 0
vdb db 0 0

* integrator 1 on shared X nodes
xa avdd 0 xp xn sa sab ra rab ib1a vx vcrf cap can dump dump sample_hold
xb avdd 0 xp xn sb sbb 0 dvdd ib1b vx vcrf cbp cbn bmp bmn sample_hold
xcmp xp dump bmp c1 c1b 0 steer
xcmn xn dump bmn c1 c1b 0 steer
cwxp xp 0 20f
cwxn xn 0 20f
vcap cap dump 0
vcan can dump 0
vcbp cbp dump 0
vcbn cbn dump 0

* input pins with their 10 Mohm sources, and dac1
rinp iinp 0 10meg
cinp iinp 0 2p
rinn iinn 0 10meg
cinn iinn 0 2p
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
xd1p xp dump d1p c1 c1b 0 steer
xd1n xn dump d1n c1 c1b 0 steer
xdac1a avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1b avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1c avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1d avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit

* continuous noise into the summing node from outside the S/H: dac1, its bias and the pin
* sources, read as the short-circuit current into two noiseless meters at vx; the S/H cells'
* own low-frequency noise is left out here because each cell takes it in both sample and hold
xbiasc avdd 0 irefc vxc vcrfc vbnc vbcnc vbpc vbcpc ib1ac ib1bc ib2ac ib2bc ibcmpc ibdumpc bias
irefc 0 irefc dc {iref_nominal}
rrefc irefc 0 10meg
crefc irefc 0 1p
rinpc iinpc 0 10meg
rinnc iinnc 0 10meg
xpinpc mp dumpc iinpc c1 c1b 0 steer
xpinnc mn dumpc iinnc c1 c1b 0 steer
xd1pc mp dumpc d1pc c1 c1b 0 steer
xd1nc mn dumpc d1nc c1 c1b 0 steer
xdac1ac avdd 0 d1pc d1nc d db vbnc vbcnc vbpc vbcpc dac_unit
xdac1bc avdd 0 d1pc d1nc d db vbnc vbcnc vbpc vbcpc dac_unit
xdac1cc avdd 0 d1pc d1nc d db vbnc vbcnc vbpc vbcpc dac_unit
xdac1dc avdd 0 d1pc d1nc d db vbnc vbcnc vbpc vbcpc dac_unit
vmeterp mp 0 dc 0.45 ac 1
vmetern mn 0 0.45
vdumpc dumpc 0 0.45
hcontinuous continuous 0 poly(2) vmeterp vmetern 0 0.5 -0.5
vbiasc1 ib1ac avdd 0
vbiasc2 ib1bc avdd 0
vbiasc3 ib2ac avdd 0
vbiasc4 ib2bc avdd 0
vbiasc5 ibcmpc avdd 0
vbiasc6 ibdumpc avdd 0

* held value: the gate less the zero-resistor node, because the charge on the memory
* capacitor, not the instantaneous gate voltage, is what the opening switch keeps
bheld_a held_a 0 v = v(xa.gp) - v(xa.xp.nz) - v(xa.gn) + v(xa.xn.nz)
bheld_b held_b 0 v = v(xb.gp) - v(xb.xp.nz) - v(xb.gn) + v(xb.xn.nz)

* test current at X for the transfer; holding gates tied through noiseless resistors
itestp 0 xp dc 0 ac 1
itestn 0 xn dc 0
vholdap hap 0 0
vholdan han 0 0
vholdbp hbp 0 0
vholdbn hbn 0 0
rholdap xa.gp hap 1g noisy=0
rholdan xa.gn han 1g noisy=0
rholdbp xb.gp hbp 1g noisy=0
rholdbn xb.gn hbn 1g noisy=0

.control
set num_threads=1
set wr_singlescale

* zero state of S/H-B: S/H-A reset, S/H-B sampling, pins and dac on the dump
alter vra dc=$&high
alter vrab dc=0
alter vsb dc=$&high
alter vsbb dc=0
alter vc1b dc=$&high
alter vdb dc=$&high
alter rholdap resistance=1e15
alter rholdan resistance=1e15
alter rholdbp resistance=1e15
alter rholdbn resistance=1e15
op
let gate = v(xb.gp)
set holdbp = "$&gate"
let gate = v(xb.gn)
set holdbn = "$&gate"
let gate = v(xa.gp)
set holdap = "$&gate"
let gate = v(xa.gn)
set holdan = "$&gate"

* phi1: S/H-A samples the pins, dac1 and the holding S/H-B
alter vra dc=0
alter vrab dc=$&high
alter vsb dc=0
alter vsbb dc=$&high
alter vsa dc=$&high
alter vsab dc=0
alter vc1 dc=$&high
alter vc1b dc=0
alter vholdbp dc=$holdbp
alter vholdbn dc=$holdbn
alter rholdbp resistance=1g
alter rholdbn resistance=1g
alter itestp dc=$&delta
alter itestn dc=-$&delta
op
let gate = v(held_a)
set plus_a = "$&gate"
alter itestp dc=-$&delta
alter itestn dc=$&delta
op
let gate = v(held_a)
set minus_a = "$&gate"
alter itestp dc=0
alter itestn dc=0
op
let gate = v(xa.gp)
set holdap = "$&gate"
let gate = v(xa.gn)
set holdan = "$&gate"
noise v(held_a) itestp dec 10 1 100g
let total = onoise_total
set total_a = "$&total"
setplot previous


* phi2: S/H-B samples the holding S/H-A, pins and dac on the dump
alter vsa dc=0
alter vsab dc=$&high
alter vsb dc=$&high
alter vsbb dc=0
alter vc1 dc=0
alter vc1b dc=$&high
alter rholdbp resistance=1e15
alter rholdbn resistance=1e15
alter vholdap dc=$holdap
alter vholdan dc=$holdan
alter rholdap resistance=1g
alter rholdan resistance=1g
alter itestp dc=$&delta
alter itestn dc=-$&delta
op
let gate = v(held_b)
set plus_b = "$&gate"
alter itestp dc=-$&delta
alter itestn dc=$&delta
op
let gate = v(held_b)
set minus_b = "$&gate"
alter itestp dc=0
alter itestn dc=0
noise v(held_b) itestp dec 10 1 100g
let total = onoise_total
set total_b = "$&total"
setplot previous

let transfer_a = ($plus_a - $minus_a) / (2 * $&delta)
let transfer_b = ($plus_b - $minus_b) / (2 * $&delta)
set transfer_a = "$&transfer_a"
set transfer_b = "$&transfer_b"
setplot new
unset wr_singlescale
compose summary values $total_a $transfer_a $total_b $transfer_b
wrdata noise_summary.txt summary
set wr_singlescale

* continuous part, phi1 state
alter vc1 dc=$&high
alter vc1b dc=0
noise v(continuous) vmeterp dec 10 1 100k
setplot previous
wrdata noise_continuous.txt onoise_spectrum
let sampled_a_na = $total_a / abs($transfer_a) * 1e9
let sampled_b_na = $total_b / abs($transfer_b) * 1e9
echo "sampled_a_na = $&sampled_a_na"
echo "sampled_b_na = $&sampled_b_na"
.endc
.end
