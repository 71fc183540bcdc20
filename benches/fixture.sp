* defaults; a deck sets its own after the .include, since the last definition wins
.param period=97.65625n phase_start=1n reset_release={5*period-40n}
.param stretch=0 stretch_period=0
.param pin_start=0 pin_end={pin_start} pin_step_at=1 pin_cap=2p
.param iref_nominal=14u

* phases through dvdd inverters, 0.2 ns edges
vphi1 phi1_pulse 0 pulse({dvdd} 0 {phase_start} 0.2n 0.2n 46n {period})
vphi2 phi2_pulse 0 pulse({dvdd} 0 {phase_start+48.8n} 0.2n 0.2n 46n {period})
xdrv1n phi1 phi1_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv1p phi1 phi1_in dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrv2n phi2 phi2_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdrv2p phi2 phi2_in dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1

* stretch=1 keeps phi1 high and phi2 low from the phi1 window of period stretch_period on
* each source is the mirror image of its phase's pulse from that window, so the sums hold still
vstretch1 phi1_in phi1_pulse pulse(0 {-stretch*dvdd} {phase_start+stretch_period*period+46.2n} 0.2n 0.2n
+ {period-46.4n} {period})
vstretch2 phi2_in phi2_pulse pulse(0 {stretch*dvdd} {phase_start+stretch_period*period+48.8n} 0.2n 0.2n
+ 46n {period})

* reset, high until reset_release; a negative reset_release holds it low from the start
vrst rst_in 0 pulse(0 {dvdd} {reset_release} 0.2n 0.2n 1 2)
xdrvrn rst rst_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvrp rst rst_in dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* input pins: i into iinp and -i into iinn, stepping from pin_start to pin_end at pin_step_at
iinp 0 iinp pwl(0 {pin_start} {pin_step_at} {pin_start} {pin_step_at+1n} {pin_end})
rinp iinp 0 10meg
cinp iinp 0 {pin_cap}
iinn 0 iinn pwl(0 {-pin_start} {pin_step_at} {-pin_start} {pin_step_at+1n} {-pin_end})
rinn iinn 0 10meg
cinn iinn 0 {pin_cap}

* reference current from the host
iref 0 iref dc {iref_nominal}
rref iref 0 10meg
cref iref 0 1p
