sh_step: settling of the memory gate after input steps, integrator-1 and integrator-2 cells

.include spice/sample_hold.spice

.param period=97.66n
.param ibias=14u istart=-20u iend=20u cpin=2p cmimx=0.8p

.subckt clockbuf in out outb dvdd
XP1 outb in dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 outb in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP2 out outb dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 out outb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt pinswitch a b on onb avdd
XN a on b 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XP a onb b avdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* vx and vcrf stand in for the bias block
Vvx vx 0 0.45
Vcrf vcrf 0 0.3

* ib from the host-side current source model, one for each cell
Iibd ibd 0 {ibias}
Ribd ibd 0 10meg
Cibd ibd 0 1p
Iibl ibl 0 {ibias}
Ribl ibl 0 10meg
Cibl ibl 0 1p

* phases; s1 and s2 open 0.3 ns before their phase ends, and lead their complements by one
* inverter so that the dummy and the bottom-plate switch act only after the sampling switch opens
Vq1 q1 0 PULSE({dvdd} 0 45.9n 0.2n 0.2n 51.46n {period})
Vqs1 qs1 0 PULSE(0 {dvdd} 45.6n 0.2n 0.2n 51.76n {period})
Vqs2 qs2 0 PULSE({dvdd} 0 48.73n 0.2n 0.2n 45.5n {period})
Xck1 q1 phi1 phi1b dvdd clockbuf
Xcks1 qs1 s1b s1 dvdd clockbuf
Xcks2 qs2 s2b s2 dvdd clockbuf

* input pins: on x in phi1, on the termination otherwise; the step comes in phi2
Iinp 0 inp PWL(0 {istart} 60n {istart} 61n {iend})
Iinn 0 inn PWL(0 {-istart} 60n {-istart} 61n {-iend})
Rinp inp 0 10meg
Cinp inp 0 {cpin}
Rinn inn 0 10meg
Cinn inn 0 {cpin}
Xswp inp xpd phi1 phi1b avdd pinswitch
Xswn inn xnd phi1 phi1b avdd pinswitch
Xtrp inp vx phi1b phi1 avdd pinswitch
Xtrn inn vx phi1b phi1 avdd pinswitch

* dac estimate, and the x-node mim of integrator 1 (none in integrator 2)
Cdacp xpd 0 50f
Cdacn xnd 0 50f
Cmimp xpd 0 {cmimx}
Cmimn xnd 0 {cmimx}

* the cell under test samples in phi1; the load samples in phi2 and is reset in phi1
Xdut avdd 0 xpd xnd s1 s1b 0 dvdd ibd vx vcrf cpd cnd vx vx sample_hold
Xload avdd 0 xpd xnd s2 s2b phi1 phi1b ibl vx vcrf cpl cnl vx vx sample_hold
Vcpd cpd 0 0.45
Vcnd cnd 0 0.45
Vcpl cpl 0 0.45
Vcnl cnl 0 0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( int1_cross int1_low int1_high int2_low int2_high )
compose ibs values 14e-6 14e-6 14e-6 3.5e-6 3.5e-6
compose cpins values 2e-12 2e-12 2e-12 1e-13 1e-13
compose mims values 8e-13 8e-13 8e-13 0 0
let starts = vector(5)*0
let starts[0] = -20e-6
let starts[1] = -41e-6
let starts[2] = 41e-6
let starts[3] = 2e-6
let starts[4] = -2e-6
let ends = vector(5)*0
let ends[0] = 20e-6
let ends[1] = -89e-6
let ends[2] = 89e-6
let ends[3] = -22e-6
let ends[4] = 22e-6
set idx = 0
foreach name $cases
  let v_ib = ibs[$idx]
  let v_cpin = cpins[$idx]
  let v_mim = mims[$idx]
  let v_start = starts[$idx]
  let v_end = ends[$idx]
  alterparam ibias = $&v_ib
  alterparam cpin = $&v_cpin
  alterparam cmimx = $&v_mim
  alterparam istart = $&v_start
  alterparam iend = $&v_end
  reset
  save xdut.gp s1
  tran 0.05n 150n 85n 0.1n
  wrdata sh_step_{$name}.txt v(xdut.gp) v(s1)
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
