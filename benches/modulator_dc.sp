modulator_dc: the whole modulator at a dc input, 256 bits after reset
.include spice/sample_hold.spice
.include spice/steer.spice
.include spice/integrator.spice
.include spice/sidsm.spice
.include benches/fixture.sp

.param fs=28u pin_start={dcin*fs}
.csparam supply={vdd}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xdut avdd 0 dvdd 0 iinp iinn iref phi1 phi2 rst bs sidsm

* bs into a register-sized load
cbs bs 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bs) v(phi1) v(rst) v(iinp) v(iinn) v(avdd) i(vavdd) i(v.xdut.vtap_int1) i(v.xdut.vtap_int2)
+ i(v.xdut.vtap_dac) i(v.xdut.vtap_dump) i(v.xdut.vtap_cmp) i(v.xdut.vtap_bias)
tran 2n 25.7u
let tstart = 6*97.65625n
let tstop = 25.6u
meas tran iavdd avg i(vavdd) from=$&tstart to=$&tstop
meas tran iint1 avg i(v.xdut.vtap_int1) from=$&tstart to=$&tstop
meas tran iint2 avg i(v.xdut.vtap_int2) from=$&tstart to=$&tstop
meas tran idac avg i(v.xdut.vtap_dac) from=$&tstart to=$&tstop
meas tran idump avg i(v.xdut.vtap_dump) from=$&tstart to=$&tstop
meas tran icmp avg i(v.xdut.vtap_cmp) from=$&tstart to=$&tstop
meas tran ibias avg i(v.xdut.vtap_bias) from=$&tstart to=$&tstop
let analog_power_mw = -iavdd*supply*1e3
let int1_ua = iint1*1e6
let int2_ua = iint2*1e6
let dac_ua = idac*1e6
let dump_ua = idump*1e6
let comparator_ua = icmp*1e6
let bias_ua = ibias*1e6
echo "analog_power_mw = $&analog_power_mw"
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "dac_ua = $&dac_ua"
echo "dump_ua = $&dump_ua"
echo "comparator_ua = $&comparator_ua"
echo "bias_ua = $&bias_ua"
wrdata modulator_dc.txt v(bs) v(phi1) v(rst) v(iinp) v(iinn)
.endc
.end
