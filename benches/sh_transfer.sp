sh_transfer: clocked transmission of the sample-and-hold into a sampling load, integrator-1 bias

.include spice/sample_hold.spice

.param period=97.66n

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
Vsupply avdd avdd_dut 0

* vx and vcrf stand in for the bias block
Vvx vx 0 0.45
Vcrf vcrf 0 0.3

* ib from the host-side current source model, one for each cell
Iibd ibd 0 14u
Ribd ibd 0 10meg
Cibd ibd 0 1p
Iibl ibl 0 14u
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

* input pins: on x in phi1, on the termination otherwise
Iinp 0 inp PWL(0 -20u 261.98n -20u 262.98n -15u 457.30n -15u 458.30n -10u 652.62n -10u 653.62n -5u 847.94n -5u 848.94n 0u 1043.26n 0u 1044.26n 5u 1238.58n 5u 1239.58n 10u 1433.90n 10u 1434.90n 15u 1629.22n 15u 1630.22n 20u)
Iinn 0 inn PWL(0 20u 261.98n 20u 262.98n 15u 457.30n 15u 458.30n 10u 652.62n 10u 653.62n 5u 847.94n 5u 848.94n -0u 1043.26n -0u 1044.26n -5u 1238.58n -5u 1239.58n -10u 1433.90n -10u 1434.90n -15u 1629.22n -15u 1630.22n -20u)
Rinp inp 0 10meg
Cinp inp 0 2p
Rinn inn 0 10meg
Cinn inn 0 2p
Xswp inp xpd phi1 phi1b avdd pinswitch
Xswn inn xnd phi1 phi1b avdd pinswitch
Xtrp inp vx phi1b phi1 avdd pinswitch
Xtrn inn vx phi1b phi1 avdd pinswitch

* dac1 estimate and the 0.8 pF x-node mim that integrator 1 carries
Cdacp xpd 0 50f
Cdacn xnd 0 50f
XCxp xpd 0 cap_cmim w=23.1u l=23.1u m=1
XCxn xnd 0 cap_cmim w=23.1u l=23.1u m=1

* the cell under test samples in phi1; the load samples in phi2 and is reset in phi1
Xdut avdd_dut 0 xpd xnd s1 s1b 0 dvdd ibd vx vcrf cpd cnd vx vx sample_hold
Vmp xpd xpl 0
Vmn xnd xnl 0
Xload avdd 0 xpl xnl s2 s2b phi1 phi1b ibl vx vcrf cpl cnl vx vx sample_hold
Vcpd cpd 0 0.45
Vcnd cnd 0 0.45
Vcpl cpl 0 0.45
Vcnl cnl 0 0.45

.control
set num_threads=1
save i(vmp) i(vmn) i(vsupply)
tran 0.05n 1855.5n 0 0.2n
let iout = (i(vmp) - i(vmn))/2
set worst = 0
set idx = 0
foreach level -20e-6 -15e-6 -10e-6 -5e-6 0 5e-6 10e-6 15e-6 20e-6
  let tk = (2*$idx + 2)*97.66e-9 + 94.4e-9
  meas tran iout_k find iout at=$&tk
  let err = abs(iout_k + $level)
  let high = (err + $worst + abs(err - $worst))/2
  set worst = "$&high"
  let next = $idx + 1
  set idx = "$&next"
end
let error_pct = $worst/20e-6*100
echo "error_pct = $&error_pct"
meas tran idd avg i(vsupply) from=1660.22n to=1757.88n
let supply_ua = idd*1e6
echo "dut_supply_ua = $&supply_ua"
.endc
.end
