* integrator-2 sample-and-hold: the integrator-1 cell at a quarter of its currents

.subckt sample_hold2 avdd avss xp xn s sb r rb ib vx vz cpp cpn cmp cmn
Xbias avdd avss ib vbn vbt xbias
Xp avdd avss xp xp gp s sb r rb ib vbt vx vz vbn fmc2
Xn avdd avss xn xn gn s sb r rb ib vbt vx vz vbn fmc2
Xcopy avdd avss gp gn cpp cpn vz vbn cmp cmn cmff2
.ends
