noise: input-referred in-band noise of integrator 1, .noise estimate with kT/C folding
.include spice/sample_hold.spice
.include spice/steer.spice
.include benches/fixture.sp

* held states at ss_cold turn nan in gmin stepping unless newton steps are damped
.option nodedamping

* the states are set at the operating point: phi1 high, phi2 high, or reset
.param phase_start=1n reset_release=1

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump

* sinks meant for integrator 2 and the comparator, which are not in this bench
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0

* integrator 1 on shared X nodes
xa avdd 0 xp xn s1 s1b ra rab ib1a vx vz cap can dump dump sample_hold
xb avdd 0 xp xn s2 s2b 0 dvdd ib1b vx vz cbp cbn bmp bmn sample_hold
xcmp xp dump bmp c1 c1b 0 steer
xcmn xn dump bmn c1 c1b 0 steer
xcxp xp 0 cap_cmim w=64u l=64u m=1
xcxn xn 0 cap_cmim w=64u l=64u m=1
cwxp xp 0 50f
cwxn xn 0 50f
vcap cap dump 0
vcan can dump 0
vcbp cbp dump 0
vcbn cbn dump 0

* pins and dac1 reach X through meters, whose currents are the continuous noise from
* outside the S/H: dac1, its bias and the pin sources; the S/H cells' own low-frequency
* noise is left out there because each cell takes it in both sample and hold
xpinp mp dump iinp c1 c1b 0 steer
xpinn mn dump iinn c1 c1b 0 steer
xd1p mp dump d1p c1 c1b 0 steer
xd1n mn dump d1n c1 c1b 0 steer
vmeterp mp xp dc 0 ac 1
vmetern mn xn 0
hcontinuous continuous 0 poly(2) vmeterp vmetern 0 0.5 -0.5

* dac1 with its drivers, the register holding 0
vq q 0 0
vqn qn 0 {dvdd}
xmdp d qn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdpp d qn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmdn db q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdnp db q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xdac1a avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1b avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1c avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1d avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit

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
rholdap xa.gp hap 1e15 noisy=0
rholdan xa.gn han 1e15 noisy=0
rholdbp xb.gp hbp 1e15 noisy=0
rholdbn xb.gn hbn 1e15 noisy=0

.control
set num_threads=1
set wr_singlescale

* no transient op, because 10 us leaves a gate held through 1g unsettled and hides a failed op
optran 1 1 1 0 0 0

* zero state of S/H-B: S/H-A reset, S/H-B sampling, pins and dac on the dump
op
let gate = v(xb.gp)
set holdbp = "$&gate"
let gate = v(xb.gn)
set holdbn = "$&gate"

* phi1: S/H-A samples the pins, dac1 and the holding S/H-B
alterparam reset_release = -1n
alterparam phase_start = -20n
reset
alter vholdbp dc=$holdbp
alter vholdbn dc=$holdbn
alter rholdbp resistance=1g
alter rholdbn resistance=1g
op
let gate = v(xa.gp)
set holdap = "$&gate"
let gate = v(xa.gn)
set holdan = "$&gate"

* dc transfer from the differential test current, one side at a time
* ops with the test current on do not converge at ss_cold, so tf takes the slope at zero
tf v(held_a) itestp
let gain = transfer_function
set plus_a = "$&gain"
tf v(held_a) itestn
let gain = transfer_function
set minus_a = "$&gain"
noise v(held_a) itestp dec 10 1 100g
let total = onoise_total
set total_a = "$&total"
setplot previous

* continuous part, in the same state
noise v(continuous) vmeterp dec 10 1 100k
setplot previous
wrdata noise_continuous.txt onoise_spectrum

* phi2: S/H-B samples the holding S/H-A, pins and dac on the dump
alterparam phase_start = -70n
reset
alter vholdap dc=$holdap
alter vholdan dc=$holdan
alter rholdap resistance=1g
alter rholdan resistance=1g
tf v(held_b) itestp
let gain = transfer_function
set plus_b = "$&gain"
tf v(held_b) itestn
let gain = transfer_function
set minus_b = "$&gain"
noise v(held_b) itestp dec 10 1 100g
let total = onoise_total
set total_b = "$&total"
setplot previous

let transfer_a = $plus_a - $minus_a
let transfer_b = $plus_b - $minus_b
set transfer_a = "$&transfer_a"
set transfer_b = "$&transfer_b"
setplot new
unset wr_singlescale
compose summary values $total_a $transfer_a $total_b $transfer_b
wrdata noise_summary.txt summary
let sampled_a_na = $total_a / abs($transfer_a) * 1e9
let sampled_b_na = $total_b / abs($transfer_b) * 1e9
echo "sampled_a_na = $&sampled_a_na"
echo "sampled_b_na = $&sampled_b_na"
.endc
.end
