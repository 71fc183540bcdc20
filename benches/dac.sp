dac1 full scale and compliance against 2 iref

* supplies, split so that dac and bias currents print apart
vbias avdd_bias 0 {vdd}
vdac avdd_dac 0 {vdd}
vdvdd dvdd_level 0 {dvdd}
vd d 0 {dvdd}
edb db 0 dvdd_level d 1

* iref from the host, with its source impedance
iref 0 iref 14u
rref iref 0 10meg
cref iref 0 1p

xbias avdd_bias 0 iref vx vcrf vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias

* sample-and-hold, comparator and dump bias pins at a pmos diode level
vib1a ib1a 0 {vdd - 0.5}
vib1b ib1b 0 {vdd - 0.5}
vib2a ib2a 0 {vdd - 0.5}
vib2b ib2b 0 {vdd - 0.5}
vibcmp ibcmp 0 {vdd - 0.5}
vibdump ibdump 0 {vdd - 0.5}

* dac1
xu1 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu2 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu3 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit
xu4 avdd_dac 0 outp outn d db vbn vbcn vbp vbcp dac_unit

* outputs held at vx minus the swept offset; vip and vin read the currents into them
voffset offset 0 0
ep hp 0 vx offset 1
en hn 0 vx offset 1
vip outp hp 0
vin outn hn 0

.control
set num_threads=1
let fs_nominal = 2 * 14u

* d = 1
dc voffset -0.05 0.05 0.05
let id1 = (i(vip) - i(vin)) / 2
let idd_dac = -i(vdac)[1]
let idd_bias = -i(vbias)[1]
let vx_level = v(vx)[1]
let vcrf_level = v(vcrf)[1]

* d = 0
alter vd dc = 0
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
let vcrf_v = dc1.vcrf_level
echo "vx_v = $&vx_v"
echo "vcrf_v = $&vcrf_v"
.endc
.end
