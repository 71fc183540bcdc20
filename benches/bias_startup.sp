bias_startup: the running modulator after a supply ramp, against a run from its working point
.include spice/sample_hold.spice
.include spice/steer.spice
.include spice/integrator.spice
.include spice/sidsm.spice
.include benches/fixture.sp

.param ramp=1 ramp_time={tramp}
.csparam stop_time={tramp+6u}

* supplies: ramp=0 starts at the working point, ramp=1 rises from zero over tramp
vavdd avdd 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd*(1-ramp)} {ramp_time} {dvdd})

xdut avdd 0 dvdd 0 iinp iinn iref phi1 phi2 rst bs sidsm
cbs bs 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi1) v(phi2) v(xdut.vx) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(v.xdut.vtap_int1) i(v.xdut.vtap_int2)

* working point
alterparam ramp=0
reset
tran 2n 2u
wrdata bias_startup_reference.txt v(phi1) v(phi2) v(xdut.vx) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(v.xdut.vtap_int1) i(v.xdut.vtap_int2)

* supply ramp
alterparam ramp=1
reset
tran 2n $&stop_time
wrdata bias_startup_ramp.txt v(phi1) v(phi2) v(xdut.vx) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(v.xdut.vtap_int1) i(v.xdut.vtap_int2)
.endc
.end
