fmc_loop: feedback memory cell loop gain and input resistance while sampling

.param cpin=2p cmimx=0.8p ibias=14u im=0

Vavdd avdd 0 {vdd}
Vh h 0 {dvdd}

* vx and vcrf stand in for the bias block
Vvx vx 0 0.45
Vcrf vcrf 0 0.3
Iib ib 0 {ibias}
Rib ib 0 10meg
Cib ib 0 1p

Xbias avdd 0 ib vgj vbn vcas xbias
XC1 avdd ib cap_cmim w=25.8u l=25.8u m=1
XC2 vgj 0 cap_cmim w=14.1u l=14.1u m=1

* the loop is broken at the amplifier input, which draws no current
Xdut avdd 0 x xs g h 0 0 h ib vx vcrf vgj vbn vcas fmc
Vinj xs x dc 0 ac 1

* the other cell on the node, held at the zero-signal level
Xother avdd 0 x x go 0 h h 0 ib vx vcrf vgj vbn vcas fmc
Xcopy avdd 0 g go cpp cpn vcas ib vgj cpp cpn cmff
Vcpp cpp 0 0.45
Vcpn cpn 0 0.45

* input pins (2 pF) or the next copy and dac (0.1 pF); integrator 1 adds a 0.8 pF mim on x
Cpin x 0 {cpin}
Rpin x 0 10meg
Cmimx x 0 {cmimx}
Iin 0 x {im}

.control
set num_threads=1
set cases = ( int1a_lo int1a_mid int1a_hi int1b_lo int1b_mid int1b_hi int2_lo int2_mid int2_hi )
compose cpins values 2e-12 2e-12 2e-12 1e-13 1e-13 1e-13 1e-13 1e-13 1e-13
compose mims values 8e-13 8e-13 8e-13 8e-13 8e-13 8e-13 0 0 0
compose ibs values 14e-6 14e-6 14e-6 14e-6 14e-6 14e-6 3.5e-6 3.5e-6 3.5e-6
let ims = vector(9)*0
let ims[0] = -90e-6
let ims[2] = 90e-6
let ims[3] = -90e-6
let ims[5] = 90e-6
let ims[6] = -22e-6
let ims[8] = 22e-6
set idx = 0
set pm_worst = 180
set rin_worst = 0
foreach name $cases
  let v_cpin = cpins[$idx]
  let v_mim = mims[$idx]
  let v_ib = ibs[$idx]
  let v_im = ims[$idx]
  let v_im2 = v_im + 1e-6
  alterparam cpin = $&v_cpin
  alterparam cmimx = $&v_mim
  alterparam ibias = $&v_ib

  * input resistance from two operating points 1 uA apart
  alterparam im = $&v_im2
  reset
  op
  let vx_up = v(x)
  set vx_up = "$&vx_up"
  alterparam im = $&v_im
  reset
  op
  let rin = abs($vx_up - v(x))/1e-6
  set rin = "$&rin"

  ac dec 40 1e4 1e10
  let t = -v(x)/v(xs)
  let tdb = db(t)
  let tph = 180 + 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac pm find tph at=fc
  let fc_mhz = fc/1e6
  echo "pm_$name = $&pm"
  echo "fc_mhz_$name = $&fc_mhz"
  echo "rin_$name = $rin"
  let low = ($&pm + $pm_worst - abs($&pm - $pm_worst))/2
  set pm_worst = "$&low"
  let high = ($rin + $rin_worst + abs($rin - $rin_worst))/2
  set rin_worst = "$&high"
  let next = $idx + 1
  set idx = "$&next"
end
echo "phase_margin_deg = $pm_worst"
echo "rin_ohm = $rin_worst"
.endc
.end
