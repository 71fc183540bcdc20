sh_transfer: clocked transmission of an integrator-1 S/H-A into its S/H-B, over integrator 1's range
.include spice/sample_hold.spice
.include spice/steer.spice
.include benches/fixture.sp

* the pins set the state in the first phi1 and are zero in the second, where the cell
* samples its own state back from S/H-B and holds it into S/H-B again
.param reset_release=0.5n pin_step_at={phase_start+60n} pin_end=0
.csparam first_end={phase_start+period}
.csparam sample_end={phase_start+period+46n}
.csparam hold_end={phase_start+period+94.5n}
.csparam stop_time={phase_start+period+95.5n}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsupply avdd avdd_dut 0

* bias, clocks and the dump
xbias avdd 0 iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd 0 phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstn clockgen
xdump avdd 0 vx ibdump dump dump
vsink2a ib2a avdd 0
vsink2b ib2b avdd 0
vsinkcmp ibcmp avdd 0

* integrator 1 as in the modulator, with meters in the X ports of S/H-A
xa avdd_dut 0 xpa xna s1 s1b ra rab ib1a vx vz dump dump dump dump sample_hold
vmp xp xpa 0
vmn xn xna 0
xb avdd 0 xp xn s2 s2b 0 dvdd ib1b vx vz dump dump cmp cmn sample_hold
xcmp xp dump cmp c1 c1b 0 steer
xcmn xn dump cmn c1 c1b 0 steer
xcxp xp 0 cap_cmim w=64u l=64u m=1
xcxn xn 0 cap_cmim w=64u l=64u m=1

* pins in phi1, dac estimate and wires
xpinp xp dump iinp c1 c1b 0 steer
xpinn xn dump iinn c1 c1b 0 steer
cdacp xp 0 50f
cdacn xn 0 50f
cwxp xp 0 50f
cwxn xn 0 50f

.control
set num_threads=1

* nine states within the input range, zero first, then the rest of integrator 1's range
set levels = ( 0 -20u -15u -10u -5u 5u 10u 15u 20u -90u -67.5u -45u -22.5u 22.5u 45u 67.5u 90u )
set small = ( 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 )
set worst_small = 0
set worst_all = 0
set idx = 1
foreach level $levels
  alterparam pin_start = $level
  reset
  save i(vmp) i(vmn) i(vsupply)
  tran 0.1n $&stop_time 0 0.5n

  * current into S/H-A as it samples, and out of it into S/H-B as S/H-B samples
  meas tran p_in find i(vmp) at=$&sample_end
  meas tran n_in find i(vmn) at=$&sample_end
  meas tran p_out find i(vmp) at=$&hold_end
  meas tran n_out find i(vmn) at=$&hold_end
  let i_in = (p_in - n_in)/2
  let i_out = -(p_out - n_out)/2
  let err = abs(i_out + i_in)
  let in_ua = i_in*1e6
  let err_na = err*1e9
  echo "# pins $level: i_in $&in_ua uA, abs(i_out + i_in) $&err_na nA"

  let high = (err + $worst_all + abs(err - $worst_all))/2
  set worst_all = "$&high"
  let counted = err*$small[$idx]
  let high = (counted + $worst_small + abs(counted - $worst_small))/2
  set worst_small = "$&high"
  if $idx = 1
    meas tran idd avg i(vsupply) from=0 to=$&first_end
    let supply_ua = idd*1e6
    set supply_ua = "$&supply_ua"
  end
  let next = $idx + 1
  set idx = "$&next"
end

let error_pct = $worst_small/20e-6*100
let error_pct_int1 = $worst_all/90e-6*100
echo "error_pct = $&error_pct"
echo "error_pct_int1 = $&error_pct_int1"
echo "dut_supply_ua = $supply_ua"
.endc
.end
