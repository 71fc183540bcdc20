* integrator-2 sample-and-hold: the integrator-1 cell with quarter-size memories and copies

.subckt sample_hold2 avdd avss xp xn s sb r rb ib vx vz cpp cpn cmp cmn
Xbias avdd avss ib vbn vbpc vbnc xbias
Xp avdd avss xp xp gp s sb r rb ib vx vz vbn vbpc vbnc fmc2
Xn avdd avss xn xn gn s sb r rb ib vx vz vbn vbpc vbnc fmc2
Xcopy avdd avss gp gn cpp cpn vz vbn cmp cmn cmff2
.ends
