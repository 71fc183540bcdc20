* current-mode sample-and-hold: two feedback memory cells, their bias and the 0.125 copy

.subckt sample_hold avdd avss xp xn s sb r rb ib vx vcrf cpp cpn cmp cmn
Xbias avdd avss ib vgj vbn vcas xbias
Xp avdd avss xp xp gp s sb r rb ib vx vcrf vgj vbn vcas fmc
Xn avdd avss xn xn gn s sb r rb ib vx vcrf vgj vbn vcas fmc
Xcopy avdd avss gp gn cpp cpn vcas ib vgj cmp cmn cmff

* bias filters: 1 pF from the j gates to avdd, 0.3 pF on the zero-signal gate level
XC1 avdd ib cap_cmim w=25.8u l=25.8u m=1
XC2 vgj avss cap_cmim w=14.1u l=14.1u m=1
.ends
