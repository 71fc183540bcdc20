* current-mode sample-and-hold: two feedback memory cells, their bias and the 0.125 copy

.subckt sample_hold avdd avss xp xn s sb r rb ib vx vz cpp cpn cmp cmn
Xbias avdd avss ib vbn vbt xbias
Xp avdd avss xp xp gp s sb r rb ib vbt vx vz vbn fmc
Xn avdd avss xn xn gn s sb r rb ib vbt vx vz vbn fmc
Xcopy avdd avss gp gn cpp cpn vz vbn cmp cmn cmff
.ends
