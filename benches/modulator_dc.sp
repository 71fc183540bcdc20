modulator_dc: the whole modulator at a dc input, 256 bits after reset
.include spice/sample_hold.spice
.include spice/sample_hold2.spice
.include spice/steer.spice
.include spice/integrator.spice
.include spice/integrator2.spice
.include spice/sidsm.spice

.param fs=28u iref_nominal=14u period=97.65625n
.csparam supply={vdd}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input pins: current sources with 10 Mohm and 2 pF
iinp 0 iinp dc {dcin*fs}
rinp iinp 0 10meg
cinp iinp 0 2p
iinn 0 iinn dc {-dcin*fs}
rinn iinn 0 10meg
cinn iinn 0 2p

* reference current with 10 Mohm and 1 pF
iref 0 iref dc {iref_nominal}
rref iref 0 10meg
cref iref 0 1p

* phases and reset through dvdd inverters, 0.2 ns edges
vphi1b phi1b 0 pulse({dvdd} 0 1n 0.2n 0.2n 46n {period})
vphi2b phi2b 0 pulse({dvdd} 0 49.8n 0.2n 0.2n 46n {period})
vrstb rstb 0 pwl(0 0 {5*period-40n} 0 {5*period-39.8n} {dvdd})
xdrv1n phi1 phi1b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv1p phi1 phi1b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrv2n phi2 phi2b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv2p phi2 phi2b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrvrn rst rstb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvrp rst rstb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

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
