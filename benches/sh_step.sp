sh_step: settling of the held charge after input steps, integrator-1 and integrator-2 cells
.include spice/sample_hold.spice
.include spice/steer.spice
.include spice/integrator.spice
.include spice/sample_hold2.spice
.include spice/integrator2.spice
.include benches/fixture.sp

* the cell samples the start current once, and the step comes in the next phi1
.param stage=1
.param reset_release=0.5n pin_step_at={phase_start+60n} stretch_period=1
.csparam save_from={phase_start+period-3n}
.csparam normal_stop={phase_start+period+48.4n}
.csparam long_stop={phase_start+period+0.4n+4*46n}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump

* an integrator as in the modulator: its S/H-A is the cell under test, and S/H-B samples it
* in phi2 and returns it in phi1, so the pins give the step between two held states
.if (stage == 1)
xint avdd 0 dvdd 0 xp xn s1 s1b s2 s2b ra rab c1 c1b dump ib1a ib1b vx vz
+ dump dump dump dump integrator
xcxp xp 0 cap_cmim w=64u l=64u m=1
xcxn xn 0 cap_cmim w=64u l=64u m=1
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0
.else
xint avdd 0 dvdd 0 xp xn s1 s1b s2 s2b ra rab c1 c1b dump ib2a ib2b vx vz
+ cap can dump dump integrator2
xcxp xp 0 cap_cmim w=26u l=26u m=1
xcxn xn 0 cap_cmim w=26u l=26u m=1
vsink1a ib1a avdd 0
vsink1b ib1b avdd 0
xcmp avdd 0 dvdd 0 can cap k kb ibcmp vx decision comparator
cdecision decision 0 5f
.endif

* pins in phi1, dac estimate and wires
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
cdacp xp 0 50f
cdacn xn 0 50f
cwxp xp 0 30f
cwxn xn 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( int1_cross int1_low int1_high int2_low int2_high )
set stages = ( 1 1 1 2 2 )
set caps = ( 2p 2p 2p 0.1p 0.1p )
set starts = ( -20u -41u 41u 2u -2u )
set steps = ( 40u -48u 48u -24u 24u )
set idx = 1
foreach name $cases
  alterparam stage = $stages[$idx]
  alterparam pin_cap = $caps[$idx]
  alterparam pin_start = $starts[$idx]
  alterparam pin_end = $steps[$idx]

  * the normal window, then the same case with the measured window four times as long
  alterparam stretch = 0
  reset
  save v(xint.xa.gp) v(xint.xa.xp.nz) v(xint.xa.gn) v(xint.xa.xn.nz) v(s1)
  tran 0.1n $&normal_stop $&save_from 0.2n
  let held = v(xint.xa.gp) - v(xint.xa.xp.nz) - v(xint.xa.gn) + v(xint.xa.xn.nz)
  wrdata sh_step_{$name}.txt held v(s1)
  alterparam stretch = 1
  reset
  save v(xint.xa.gp) v(xint.xa.xp.nz) v(xint.xa.gn) v(xint.xa.xn.nz) v(s1)
  tran 0.1n $&long_stop $&save_from 0.2n
  let held = v(xint.xa.gp) - v(xint.xa.xp.nz) - v(xint.xa.gn) + v(xint.xa.xn.nz)
  wrdata sh_step_{$name}_long.txt held v(s1)

  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
