dac1 full scale and compliance against 2 iref
.include spice/sample_hold.spice
.include spice/steer.spice
.include benches/fixture.sp

* phi1 at the operating point, reset released: dac1 feeds the X nodes of a sampling S/H-A1
.param phase_start=-20n reset_release=-1n
.csparam dvdd_level={dvdd}

* supplies, split so that dac and bias currents print apart
vbias avdd_bias 0 {vdd}
vdac avdd_dac 0 {vdd}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias, clocks and the dump
xbias avdd_bias 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink1b ib1b avdd 0
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0

* S/H-A1 sampling, with the x-node mim and wires
xa avdd 0 xp xn s1 s1b ra rab ib1a vx vz dump dump dump dump sample_hold
xcxp xp 0 cap_cmim w=64u l=64u m=1
xcxn xn 0 cap_cmim w=64u l=64u m=1
cwxp xp 0 50f
cwxn xn 0 50f

* register state and the dac drivers
vq q 0 {dvdd}
vqn qn 0 0
xmdp d qn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdpp d qn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmdn db q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmdnp db q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* dac1
xu1 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu2 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu3 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu4 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit

* outputs through meters and the swept offset to the steering switches, so that they sit
* at the X nodes' own level plus the offset; vip and vin read the currents
vip outp mp 0
vin outn mn 0
voffset offset 0 0
eoffp mp sp offset 0 1
eoffn mn sn offset 0 1
xd1p xp dump sp c1 c1b 0 steer
xd1n xn dump sn c1 c1b 0 steer

.control
set num_threads=1
let fs_nominal = 2 * 14u

* d = 1
dc voffset -0.05 0.05 0.05
let id1 = (i(vip) - i(vin)) / 2
let idd_dac = -i(vdac)[1]
let idd_bias = -i(vbias)[1]
let vx_level = v(vx)[1]
let vz_level = v(vz)[1]
let xp_level = v(xp)[1]

* d = 0
alter vq dc = 0
alter vqn dc = $&dvdd_level
dc voffset -0.05 0.05 0.05
let id0 = (i(vip) - i(vin)) / 2

let fs = (id0[1] - dc1.id1[1]) / 2
let fs_error_pct = abs(fs - fs_nominal) / fs_nominal * 100

let change = vector(6)
let change[0] = abs(dc1.id1[0] - dc1.id1[1])
let change[1] = abs(dc1.id1[2] - dc1.id1[1])
let change[2] = abs(dc1.id1[2] - dc1.id1[0])
let change[3] = abs(id0[0] - id0[1])
let change[4] = abs(id0[2] - id0[1])
let change[5] = abs(id0[2] - id0[0])
let compliance_pct = vecmax(change) / fs * 100

let fs_ua = fs * 1e6
let idd_dac_ua = dc1.idd_dac * 1e6
let idd_bias_ua = dc1.idd_bias * 1e6
echo "fs_ua = $&fs_ua"
echo "fs_error_pct = $&fs_error_pct"
echo "compliance_pct = $&compliance_pct"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_bias_ua = $&idd_bias_ua"
let vx_v = dc1.vx_level
let vz_v = dc1.vz_level
let xp_v = dc1.xp_level
echo "vx_v = $&vx_v"
echo "vz_v = $&vz_v"
echo "xp_v = $&xp_v"
.endc
.end
