fmc_loop: feedback memory cell loop gain and input resistance while sampling
.include spice/sample_hold.spice
.include spice/sample_hold2.spice
.include spice/steer.spice
.include benches/fixture.sp

* phi1 at the operating point, reset released
.param phase_start=-20n reset_release=-1n
.param stage=1

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump

* the sampling S/H written out from its cells, with its p cell's loop broken at the amplifier
* input, which draws no current; S/H-B shares X and is held at its zero-signal level
.if (stage == 1)
vbiasa iba ib1a 0
vbiasb ibb ib1b 0
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0
xcxp xp 0 cap_cmim w=64u l=64u m=1
xcxn xn 0 cap_cmim w=64u l=64u m=1
xcellbias avdd 0 iba vbn_a vbt_a xbias
xdut avdd 0 xp xs gp s1 s1b ra rab iba vbt_a vx vz vbn_a fmc
xpair avdd 0 xn xn gn s1 s1b ra rab iba vbt_a vx vz vbn_a fmc
xcopy avdd 0 gp gn dump dump vz vbn_a dump dump cmff
xshb avdd 0 xp xn s2 s2b s1 s1b ibb vx vz dump dump cmp cmn sample_hold
.else
vbiasa iba ib2a 0
vbiasb ibb ib2b 0
vsink1a ib1a avdd 0
vsink1b ib1b avdd 0
xcxp xp 0 cap_cmim w=26u l=26u m=1
xcxn xn 0 cap_cmim w=26u l=26u m=1
xcellbias avdd 0 iba vbn_a vbt_a xbias
xdut avdd 0 xp xs gp s1 s1b ra rab iba vbt_a vx vz vbn_a fmc2
xpair avdd 0 xn xn gn s1 s1b ra rab iba vbt_a vx vz vbn_a fmc2
xcopy avdd 0 gp gn cpp cpn vz vbn_a dump dump cmff2
xcmp avdd 0 dvdd 0 cpn cpp k kb ibcmp vx decision comparator
cdecision decision 0 5f
xshb avdd 0 xp xn s2 s2b s1 s1b ibb vx vz dump dump cmp cmn sample_hold2
.endif
vinj xs xp dc 0 ac 1
xcmfp xp dump cmp c1 c1b 0 steer
xcmfn xn dump cmn c1 c1b 0 steer

* the pins (2 pF) or, with 0.1 pF, the copy and dac that feed a cell sampling without them
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
cdacp xp 0 50f
cdacn xn 0 50f
cwxp xp 0 50f
cwxn xn 0 50f

.control
set num_threads=1
set cases = ( int1a_lo int1a_mid int1a_hi int1b_lo int1b_mid int1b_hi int2_lo int2_mid int2_hi )
set stages = ( 1 1 1 1 1 1 2 2 2 )
set caps = ( 2p 2p 2p 0.1p 0.1p 0.1p 0.1p 0.1p 0.1p )
set currents = ( -90u 0 90u -90u 0 90u -22u 0 22u )
set raised = ( -89u 1u 91u -89u 1u 91u -21u 1u 23u )
set pm_worst = 180
set rin_worst = 0
set idx = 1
foreach name $cases
  alterparam stage = $stages[$idx]
  alterparam pin_cap = $caps[$idx]

  * input resistance and amplifier gain from two operating points 1 uA apart
  alterparam pin_start = $raised[$idx]
  reset
  op
  let vx_up = v(xp)
  set vx_up = "$&vx_up"
  let vg_up = v(gp)
  set vg_up = "$&vg_up"
  alterparam pin_start = $currents[$idx]
  reset
  op
  let rin = abs($vx_up - v(xp))/1e-6
  set rin = "$&rin"
  let gain = abs(($vg_up - v(gp))/($vx_up - v(xp)))

  * rf is one half, from a pair output to cm, in series with its transmission gate
  let gm1 = @n.xdut.xmm.nsg13_lv_nmos[gm]
  let gm_pair = @n.xdut.xmi.nsg13_lv_pmos[gm]
  let g_rf = @n.xdut.xmrfa.nsg13_lv_pmos[gds]
  let g_tg = @n.xdut.xmfna.nsg13_lv_nmos[gds] + @n.xdut.xmfpa.nsg13_lv_pmos[gds]
  let gm_pair_rf = gm_pair*(1/g_rf + 1/g_tg)
  let tg_ratio = g_tg/g_rf
  let gx = @n.xdut.xmm.nsg13_lv_nmos[gds] + @n.xdut.xmj.nsg13_lv_pmos[gds]
  let gm1_ms = gm1*1e3
  let gx_us = gx*1e6
  echo "gm1_ms_$name = $&gm1_ms"
  echo "gm_pair_rf_$name = $&gm_pair_rf"
  echo "tg_ratio_$name = $&tg_ratio"
  echo "gain_$name = $&gain"
  echo "gx_us_$name = $&gx_us"
  echo "nodes $name x $&v(xp) a $&v(xdut.a) b $&v(xdut.b) cm $&v(xdut.cm) g4 $&v(xdut.g4) gate $&v(gp) v1 $&v(xdut.v1) tail $&v(xdut.nt) vtail_sd"
  let vsd_tail = v(avdd) - v(xdut.nt)
  let vdsat_tail = @n.xdut.xmt.nsg13_lv_pmos[vdss]
  echo "tail $name vsd $&vsd_tail vdsat $&vdsat_tail"

  ac dec 40 1e4 1e10
  let t = -v(xp)/v(xs)
  let tdb = db(t)
  let tph = 180 + 180/pi*cph(t)
  let a1 = db((v(xdut.b) - v(xdut.a))/v(xs))
  meas ac a1_low find a1 at=1e7
  let a1_edge = a1_low - 3
  meas ac f_first when a1=a1_edge fall=1 from=1e7
  meas ac fc when tdb=0 fall=1
  meas ac pm_unwrapped find tph at=fc

  * other cells' amplifiers carry X onto the shared vx, which turns the phase of the
  * return ratio through more than 180 deg below the crossover, so the margin is wrapped
  let pm = pm_unwrapped - 360*floor((pm_unwrapped + 180)/360)
  let fc_mhz = fc/1e6
  echo "pm_$name = $&pm"
  echo "fc_mhz_$name = $&fc_mhz"
  let f_first_mhz = f_first/1e6
  echo "first_stage_pole_mhz_$name = $&f_first_mhz"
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
