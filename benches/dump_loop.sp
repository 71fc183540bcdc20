dump_loop: loop gains of the dump with the modulator's loads, and its supply current
.include spice/sample_hold.spice
.include spice/integrator.spice
.include spice/steer.spice
.include build/bench/dump_open.spice
.include benches/fixture.sp

* reset held, so that every S/H-A sits at its zero-signal level and the gates of the sampling
* S/H-Bs are driven, which gives the operating point a unique state; phi2 at the start
.param phase_start=-70n reset_release=1
.param inject_v_sg=0 inject_i_sg=0 inject_v_vg=0 inject_i_vg=0
.csparam current_from={3*period}
.csparam stop_time={4*period}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsupply avdd avdd_dump 0

* bias and clocks
xbias avdd 0 iref vx vcrf vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen

* the dump, opened at the gates of its output devices (sg) and of its common-gate device (vg)
* for double injection: a series source and a shunt current source at each, one of them
* active in each ac run
xdump driven_sg load_sg driven_vg load_vg avdd_dump 0 vx ibdump dump dump_open
vdriven_sg join_sg driven_sg 0
vinject_sg join_load_sg join_sg dc 0 ac {inject_v_sg}
vload_sg join_load_sg load_sg 0
iinject_sg 0 join_sg dc 0 ac {inject_i_sg}
vdriven_vg join_vg driven_vg 0
vinject_vg join_load_vg join_vg dc 0 ac {inject_v_vg}
vload_vg join_load_vg load_vg 0
iinject_vg 0 join_vg dc 0 ac {inject_i_vg}

* both integrators, the comparator and the summing-node steering of the modulator
xcx1p x1p 0 cap_cmim w=23u l=23u m=1
xcx1n x1n 0 cap_cmim w=23u l=23u m=1
xint1 avdd 0 dvdd 0 x1p x1n s1 s1b s2 s2b ra rab c1 c1b dump ib1a ib1b vx vcrf
+ dump dump cb1p cb1n integrator
xint2 avdd 0 dvdd 0 x2p x2n s1 s1b s2 s2b ra rab c1 c1b dump ib2a ib2b vx vcrf
+ ca2p ca2n dump dump integrator
xcmp avdd 0 dvdd 0 ca2n ca2p k kb ibcmp vx decision comparator
cdecision decision 0 5f
xpinp x1p dump iinp c1 c1b 0 steer
xpinn x1n dump iinn c1 c1b 0 steer
xd1p x1p dump d1p c1 c1b 0 steer
xd1n x1n dump d1n c1 c1b 0 steer
xd2p x2p dump d2p c1 c1b 0 steer
xd2n x2n dump d2n c1 c1b 0 steer
xcopyp x2p dump cb1p c1 c1b 0 steer
xcopyn x2n dump cb1n c1 c1b 0 steer

* dac1 and dac2 with the register holding 0
vd d 0 0
vdb db 0 {dvdd}
xdac1a avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1b avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1c avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1d avdd 0 d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac2 avdd 0 d2p d2n d db vbn vbcn vbp vbcp dac_unit

* wire estimates of the top level
cwx1p x1p 0 30f
cwx1n x1n 0 30f
cwx2p x2p 0 30f
cwx2n x2n 0 30f
cwdump dump 0 50f
cwvx vx 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current over the fourth period, with the clocks running
save i(vsupply)
tran 0.1n $&stop_time 0 0.5n
meas tran supply avg i(vsupply) from=$&current_from to=$&stop_time
let dump_ua = supply*1e6
echo "dump_ua = $&dump_ua"

* phi2 holds the pins and both dacs on the dump node; clockgen keeps the phi1 steering off
* while reset is high, so phi1 cannot be reached at this operating point
set cases = ( phi2_sg phi2_vg )
set points = ( sg vg )
set idx = 1
foreach name $cases
  set point = $points[$idx]

  * voltage injection, then current injection, at the same operating point
  alterparam inject_v_$point = 1
  reset
  ac dec 40 1e3 1e10
  let tv = -v(driven_$point)/v(load_$point)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  set voltage_plot = $curplot
  alterparam inject_v_$point = 0
  alterparam inject_i_$point = 1
  reset
  ac dec 40 1e3 1e10
  let ti = i(vdriven_$point)/i(vload_$point)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  let tv_re = {$voltage_plot}.tv_re
  let tv_im = {$voltage_plot}.tv_im
  wrdata dump_loop_{$name}.txt tv_re tv_im ti_re ti_im
  alterparam inject_i_$point = 0
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
