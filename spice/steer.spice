* nmos steering pair: a to x while c is high, a to dump otherwise
* both ends sit near vx, where an nmos alone has over 0.6 V of drive

.subckt steer x dump a c cb avss
* 4 um: about 250 ohm at vx, small next to the 10 Mohm sources
xmsum x c a avss sg13_lv_nmos w=4u l=0.13u ng=1
xmdump dump cb a avss sg13_lv_nmos w=4u l=0.13u ng=1
.ends steer
