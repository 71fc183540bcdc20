* sidsm integrator: S/H-A and S/H-B on one pair of X nodes

.subckt integrator avdd avss dvdd dvss xp xn sa sab sb sbb ra rab c1 c1b dump iba ibb vx vz
+ cap can cbp cbn
* the two cells share X, so no switch resistance sits in the transmission path
xa avdd avss xp xn sa sab ra rab iba vx vz cap can dump dump sample_hold
xb avdd avss xp xn sb sbb dvss dvdd ibb vx vz cbp cbn cmp cmn sample_hold

* common-mode feedback from the held S/H-B, only while S/H-A samples
xcmp xp dump cmp c1 c1b avss steer
xcmn xn dump cmn c1 c1b avss steer

* wire estimates
cwxp xp avss 20f
cwxn xn avss 20f
.ends integrator
