* sidsm: second-order switched-current delta-sigma modulator

.subckt sidsm avdd avss dvdd dvss iinp iinn iref phi1 phi2 rst bs

* supply current taps, read by the benches
vtap_int1 avdd avdd_int1 0
vtap_int2 avdd avdd_int2 0
vtap_dac avdd avdd_dac 0
vtap_dump avdd avdd_dump 0
vtap_cmp avdd avdd_cmp 0
vtap_bias avdd avdd_bias 0

* bias and clocks
xbias avdd_bias avss iref vx vz vbn vbcn vbp vbcp ib1a ib1b ib2a ib2b ibcmp ibdump bias
xclock dvdd dvss phi1 phi2 rst s1 s1b s2 s2b ra rab c1 c1b k kb ck rstb clockgen
xdump avdd_dump avss vx ibdump dump dump

* integrator 1's X nodes carry 6 pF of their own: the pins reach X through switches of a few
* kilohm at ss_cold, and the cells that sample without the pins must cross near those with them
xcx1p x1p avss cap_cmim w=64u l=64u m=1
xcx1n x1n avss cap_cmim w=64u l=64u m=1

* integrator 1 takes the pins and dac1, and its S/H-B copy feeds integrator 2
* copies that nothing reads cancel on the dump
xint1 avdd_int1 avss dvdd dvss x1p x1n s1 s1b s2 s2b ra rab c1 c1b dump ib1a ib1b vx vz
+ dump dump cb1p cb1n integrator
xint2 avdd_int2 avss dvdd dvss x2p x2n s1 s1b s2 s2b ra rab c1 c1b dump ib2a ib2b vx vz
+ ca2p ca2n dump dump integrator2

* integrator 2's X nodes: a small mim sets the loop crossover of its cells
xcx2p x2p avss cap_cmim w=26u l=26u m=1
xcx2n x2n avss cap_cmim w=26u l=26u m=1

* summing nodes in phi1, dump otherwise
xpinp x1p dump iinp c1 c1b avss steer
xpinn x1n dump iinn c1 c1b avss steer
xd1p x1p dump d1p c1 c1b avss steer
xd1n x1n dump d1n c1 c1b avss steer
xd2p x2p dump d2p c1 c1b avss steer
xd2n x2n dump d2n c1 c1b avss steer
xcopyp x2p dump cb1p c1 c1b avss steer
xcopyn x2n dump cb1n c1 c1b avss steer

* dac1 and dac2
xdac1a avdd_dac avss d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1b avdd_dac avss d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1c avdd_dac avss d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac1d avdd_dac avss d1p d1n d db vbn vbcn vbp vbcp dac_unit
xdac2 avdd_dac avss d2p d2n d db vbn vbcn vbp vbcp dac_unit

* quantizer: each cell inverts, so the S/H-A2 copy enters crossed
xcmp avdd_cmp avss dvdd dvss ca2n ca2p k kb ibcmp vx decision comparator
xreg q qn ck decision rstb dvdd dvss sg13g2_dfrbp_1

* dac drivers and output, each about 40 fF of switch gates
xmdp d qn dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1
xmdpp d qn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmdn db q dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1
xmdnp db q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbsn bs qn dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1
xmbsp bs qn dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1

* wire estimates
cwx1p x1p avss 30f
cwx1n x1n avss 30f
cwx2p x2p avss 30f
cwx2n x2n avss 30f
cwdump dump avss 50f
cws1 s1 dvss 30f
cws1b s1b dvss 30f
cws2 s2 dvss 30f
cws2b s2b dvss 30f
cwc1 c1 dvss 40f
cwc1b c1b dvss 40f
cwd d dvss 20f
cwdb db dvss 20f
cwvx vx avss 50f
.ends sidsm
