bias_startup: the running modulator after a supply ramp, against a run from its working point
.include spice/sample_hold.spice
.include spice/sample_hold2.spice
.include spice/steer.spice
.include spice/integrator.spice
.include spice/integrator2.spice
.include spice/sidsm.spice

.param fs=28u iref_nominal=14u period=97.65625n
.param ramp=1 ramp_time={tramp}
.csparam stop_time={tramp+6u}

* supplies: ramp=0 starts at the working point, ramp=1 rises from zero over tramp
vavdd avdd 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd*(1-ramp)} {ramp_time} {dvdd})

* input pins at zero input, 10 Mohm and 2 pF each
rinp iinp 0 10meg
cinp iinp 0 2p
rinn iinn 0 10meg
cinn iinn 0 2p

* reference current present from the start
iref 0 iref dc {iref_nominal}
rref iref 0 10meg
cref iref 0 1p

* phases through dvdd inverters, reset released after five periods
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
