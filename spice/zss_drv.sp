* segmented DQ driver
.subckt zss_drv din oe u0 u1 u2 u3 u4 u5 u6 u7 uf2 uf1 uf0 d0 d1 d2 d3 d4 d5 d6 d7 df2 df1 df0 pad vdd vss

* output enable gating
* The series pair of each shared gate has 2 fins against 4 on the parallel side, so every leg
* turns off 2 to 12 ps before it turns on. 12 fin inverters drive up and dn into eight legs.
* The fractional legs add 11 % to their load, 0.2 ps on the pad's edges at tt.
* oe and the leg selects are static, so their inverters are 1 fin.
Npe oeb oe vdd vdd pmos_lvt l=20n nfin=1
Nne oeb oe vss vss nmos_lvt l=20n nfin=1
Npua upb din vdd vdd pmos_lvt l=20n nfin=4
Npub upb oe vdd vdd pmos_lvt l=20n nfin=4
Nnua upb din ua vss nmos_lvt l=20n nfin=2
Nnub ua oe vss vss nmos_lvt l=20n nfin=2
Npu up upb vdd vdd pmos_lvt l=20n nfin=12
Nnu up upb vss vss nmos_lvt l=20n nfin=12
Npda da oeb vdd vdd pmos_lvt l=20n nfin=2
Npdb dnb din da vdd pmos_lvt l=20n nfin=2
Nnda dnb din vss vss nmos_lvt l=20n nfin=4
Nndb dnb oeb vss vss nmos_lvt l=20n nfin=4
Npd dn dnb vdd vdd pmos_lvt l=20n nfin=12
Nnd dn dnb vss vss nmos_lvt l=20n nfin=12
Coeb oeb vss {0.15f*wirex*cscale}
Cupb upb vss {0.15f*wirex*cscale}
Cua ua vss {0.15f*wirex*cscale}
Cup up vss {0.15f*wirex*cscale}
Cda da vss {0.15f*wirex*cscale}
Cdnb dnb vss {0.15f*wirex*cscale}
Cdn dn vss {0.15f*wirex*cscale}

* legs
* Each leg has a NAND2 on its pull-up gate and a NOR2 on its pull-down gate. Their series devices
* are the slow side, so the output device that turns off leads the one that turns on.
* 8 to 14 fin pre-drivers give 12 to 25 ps edges into 4 fF of output gate.
* 100 fin P and 80 fin N, each with 240 ohm in series, make about 400 ohm a leg at ss_105c, so eight
* legs give 50 ohm at the slow corners. The resistor takes most of the drop to keep the output
* resistance within 5 % from 20 to 80 % of swing.

* leg 0
Nps0 sb0 d0 vdd vdd pmos_lvt l=20n nfin=1
Nns0 sb0 d0 vss vss nmos_lvt l=20n nfin=1
Npa0 gp0 up vdd vdd pmos_lvt l=20n nfin=8
Npb0 gp0 u0 vdd vdd pmos_lvt l=20n nfin=8
Nna0 gp0 up hn0 vss nmos_lvt l=20n nfin=8
Nnb0 hn0 u0 vss vss nmos_lvt l=20n nfin=8
Npc0 hp0 sb0 vdd vdd pmos_lvt l=20n nfin=14
Npd0 gn0 dn hp0 vdd pmos_lvt l=20n nfin=14
Nnc0 gn0 dn vss vss nmos_lvt l=20n nfin=8
Nnd0 gn0 sb0 vss vss nmos_lvt l=20n nfin=8
Npp0 xp0 gp0 vdd vdd pmos_lvt l=20n nfin=100
Nnn0 xn0 gn0 vss vss nmos_lvt l=20n nfin=80
Rp0 xp0 pad {240*rscale}
Rn0 xn0 pad {240*rscale}
Csb0 sb0 vss {0.15f*wirex*cscale}
Cgp0 gp0 vss {0.15f*wirex*cscale}
Chn0 hn0 vss {0.15f*wirex*cscale}
Chp0 hp0 vss {0.15f*wirex*cscale}
Cgn0 gn0 vss {0.15f*wirex*cscale}
Cxp0 xp0 vss {0.15f*wirex*cscale}
Cxn0 xn0 vss {0.15f*wirex*cscale}

* leg 1
Nps1 sb1 d1 vdd vdd pmos_lvt l=20n nfin=1
Nns1 sb1 d1 vss vss nmos_lvt l=20n nfin=1
Npa1 gp1 up vdd vdd pmos_lvt l=20n nfin=8
Npb1 gp1 u1 vdd vdd pmos_lvt l=20n nfin=8
Nna1 gp1 up hn1 vss nmos_lvt l=20n nfin=8
Nnb1 hn1 u1 vss vss nmos_lvt l=20n nfin=8
Npc1 hp1 sb1 vdd vdd pmos_lvt l=20n nfin=14
Npd1 gn1 dn hp1 vdd pmos_lvt l=20n nfin=14
Nnc1 gn1 dn vss vss nmos_lvt l=20n nfin=8
Nnd1 gn1 sb1 vss vss nmos_lvt l=20n nfin=8
Npp1 xp1 gp1 vdd vdd pmos_lvt l=20n nfin=100
Nnn1 xn1 gn1 vss vss nmos_lvt l=20n nfin=80
Rp1 xp1 pad {240*rscale}
Rn1 xn1 pad {240*rscale}
Csb1 sb1 vss {0.15f*wirex*cscale}
Cgp1 gp1 vss {0.15f*wirex*cscale}
Chn1 hn1 vss {0.15f*wirex*cscale}
Chp1 hp1 vss {0.15f*wirex*cscale}
Cgn1 gn1 vss {0.15f*wirex*cscale}
Cxp1 xp1 vss {0.15f*wirex*cscale}
Cxn1 xn1 vss {0.15f*wirex*cscale}

* leg 2
Nps2 sb2 d2 vdd vdd pmos_lvt l=20n nfin=1
Nns2 sb2 d2 vss vss nmos_lvt l=20n nfin=1
Npa2 gp2 up vdd vdd pmos_lvt l=20n nfin=8
Npb2 gp2 u2 vdd vdd pmos_lvt l=20n nfin=8
Nna2 gp2 up hn2 vss nmos_lvt l=20n nfin=8
Nnb2 hn2 u2 vss vss nmos_lvt l=20n nfin=8
Npc2 hp2 sb2 vdd vdd pmos_lvt l=20n nfin=14
Npd2 gn2 dn hp2 vdd pmos_lvt l=20n nfin=14
Nnc2 gn2 dn vss vss nmos_lvt l=20n nfin=8
Nnd2 gn2 sb2 vss vss nmos_lvt l=20n nfin=8
Npp2 xp2 gp2 vdd vdd pmos_lvt l=20n nfin=100
Nnn2 xn2 gn2 vss vss nmos_lvt l=20n nfin=80
Rp2 xp2 pad {240*rscale}
Rn2 xn2 pad {240*rscale}
Csb2 sb2 vss {0.15f*wirex*cscale}
Cgp2 gp2 vss {0.15f*wirex*cscale}
Chn2 hn2 vss {0.15f*wirex*cscale}
Chp2 hp2 vss {0.15f*wirex*cscale}
Cgn2 gn2 vss {0.15f*wirex*cscale}
Cxp2 xp2 vss {0.15f*wirex*cscale}
Cxn2 xn2 vss {0.15f*wirex*cscale}

* leg 3
Nps3 sb3 d3 vdd vdd pmos_lvt l=20n nfin=1
Nns3 sb3 d3 vss vss nmos_lvt l=20n nfin=1
Npa3 gp3 up vdd vdd pmos_lvt l=20n nfin=8
Npb3 gp3 u3 vdd vdd pmos_lvt l=20n nfin=8
Nna3 gp3 up hn3 vss nmos_lvt l=20n nfin=8
Nnb3 hn3 u3 vss vss nmos_lvt l=20n nfin=8
Npc3 hp3 sb3 vdd vdd pmos_lvt l=20n nfin=14
Npd3 gn3 dn hp3 vdd pmos_lvt l=20n nfin=14
Nnc3 gn3 dn vss vss nmos_lvt l=20n nfin=8
Nnd3 gn3 sb3 vss vss nmos_lvt l=20n nfin=8
Npp3 xp3 gp3 vdd vdd pmos_lvt l=20n nfin=100
Nnn3 xn3 gn3 vss vss nmos_lvt l=20n nfin=80
Rp3 xp3 pad {240*rscale}
Rn3 xn3 pad {240*rscale}
Csb3 sb3 vss {0.15f*wirex*cscale}
Cgp3 gp3 vss {0.15f*wirex*cscale}
Chn3 hn3 vss {0.15f*wirex*cscale}
Chp3 hp3 vss {0.15f*wirex*cscale}
Cgn3 gn3 vss {0.15f*wirex*cscale}
Cxp3 xp3 vss {0.15f*wirex*cscale}
Cxn3 xn3 vss {0.15f*wirex*cscale}

* leg 4
Nps4 sb4 d4 vdd vdd pmos_lvt l=20n nfin=1
Nns4 sb4 d4 vss vss nmos_lvt l=20n nfin=1
Npa4 gp4 up vdd vdd pmos_lvt l=20n nfin=8
Npb4 gp4 u4 vdd vdd pmos_lvt l=20n nfin=8
Nna4 gp4 up hn4 vss nmos_lvt l=20n nfin=8
Nnb4 hn4 u4 vss vss nmos_lvt l=20n nfin=8
Npc4 hp4 sb4 vdd vdd pmos_lvt l=20n nfin=14
Npd4 gn4 dn hp4 vdd pmos_lvt l=20n nfin=14
Nnc4 gn4 dn vss vss nmos_lvt l=20n nfin=8
Nnd4 gn4 sb4 vss vss nmos_lvt l=20n nfin=8
Npp4 xp4 gp4 vdd vdd pmos_lvt l=20n nfin=100
Nnn4 xn4 gn4 vss vss nmos_lvt l=20n nfin=80
Rp4 xp4 pad {240*rscale}
Rn4 xn4 pad {240*rscale}
Csb4 sb4 vss {0.15f*wirex*cscale}
Cgp4 gp4 vss {0.15f*wirex*cscale}
Chn4 hn4 vss {0.15f*wirex*cscale}
Chp4 hp4 vss {0.15f*wirex*cscale}
Cgn4 gn4 vss {0.15f*wirex*cscale}
Cxp4 xp4 vss {0.15f*wirex*cscale}
Cxn4 xn4 vss {0.15f*wirex*cscale}

* leg 5
Nps5 sb5 d5 vdd vdd pmos_lvt l=20n nfin=1
Nns5 sb5 d5 vss vss nmos_lvt l=20n nfin=1
Npa5 gp5 up vdd vdd pmos_lvt l=20n nfin=8
Npb5 gp5 u5 vdd vdd pmos_lvt l=20n nfin=8
Nna5 gp5 up hn5 vss nmos_lvt l=20n nfin=8
Nnb5 hn5 u5 vss vss nmos_lvt l=20n nfin=8
Npc5 hp5 sb5 vdd vdd pmos_lvt l=20n nfin=14
Npd5 gn5 dn hp5 vdd pmos_lvt l=20n nfin=14
Nnc5 gn5 dn vss vss nmos_lvt l=20n nfin=8
Nnd5 gn5 sb5 vss vss nmos_lvt l=20n nfin=8
Npp5 xp5 gp5 vdd vdd pmos_lvt l=20n nfin=100
Nnn5 xn5 gn5 vss vss nmos_lvt l=20n nfin=80
Rp5 xp5 pad {240*rscale}
Rn5 xn5 pad {240*rscale}
Csb5 sb5 vss {0.15f*wirex*cscale}
Cgp5 gp5 vss {0.15f*wirex*cscale}
Chn5 hn5 vss {0.15f*wirex*cscale}
Chp5 hp5 vss {0.15f*wirex*cscale}
Cgn5 gn5 vss {0.15f*wirex*cscale}
Cxp5 xp5 vss {0.15f*wirex*cscale}
Cxn5 xn5 vss {0.15f*wirex*cscale}

* leg 6
Nps6 sb6 d6 vdd vdd pmos_lvt l=20n nfin=1
Nns6 sb6 d6 vss vss nmos_lvt l=20n nfin=1
Npa6 gp6 up vdd vdd pmos_lvt l=20n nfin=8
Npb6 gp6 u6 vdd vdd pmos_lvt l=20n nfin=8
Nna6 gp6 up hn6 vss nmos_lvt l=20n nfin=8
Nnb6 hn6 u6 vss vss nmos_lvt l=20n nfin=8
Npc6 hp6 sb6 vdd vdd pmos_lvt l=20n nfin=14
Npd6 gn6 dn hp6 vdd pmos_lvt l=20n nfin=14
Nnc6 gn6 dn vss vss nmos_lvt l=20n nfin=8
Nnd6 gn6 sb6 vss vss nmos_lvt l=20n nfin=8
Npp6 xp6 gp6 vdd vdd pmos_lvt l=20n nfin=100
Nnn6 xn6 gn6 vss vss nmos_lvt l=20n nfin=80
Rp6 xp6 pad {240*rscale}
Rn6 xn6 pad {240*rscale}
Csb6 sb6 vss {0.15f*wirex*cscale}
Cgp6 gp6 vss {0.15f*wirex*cscale}
Chn6 hn6 vss {0.15f*wirex*cscale}
Chp6 hp6 vss {0.15f*wirex*cscale}
Cgn6 gn6 vss {0.15f*wirex*cscale}
Cxp6 xp6 vss {0.15f*wirex*cscale}
Cxn6 xn6 vss {0.15f*wirex*cscale}

* leg 7
Nps7 sb7 d7 vdd vdd pmos_lvt l=20n nfin=1
Nns7 sb7 d7 vss vss nmos_lvt l=20n nfin=1
Npa7 gp7 up vdd vdd pmos_lvt l=20n nfin=8
Npb7 gp7 u7 vdd vdd pmos_lvt l=20n nfin=8
Nna7 gp7 up hn7 vss nmos_lvt l=20n nfin=8
Nnb7 hn7 u7 vss vss nmos_lvt l=20n nfin=8
Npc7 hp7 sb7 vdd vdd pmos_lvt l=20n nfin=14
Npd7 gn7 dn hp7 vdd pmos_lvt l=20n nfin=14
Nnc7 gn7 dn vss vss nmos_lvt l=20n nfin=8
Nnd7 gn7 sb7 vss vss nmos_lvt l=20n nfin=8
Npp7 xp7 gp7 vdd vdd pmos_lvt l=20n nfin=100
Nnn7 xn7 gn7 vss vss nmos_lvt l=20n nfin=80
Rp7 xp7 pad {240*rscale}
Rn7 xn7 pad {240*rscale}
Csb7 sb7 vss {0.15f*wirex*cscale}
Cgp7 gp7 vss {0.15f*wirex*cscale}
Chn7 hn7 vss {0.15f*wirex*cscale}
Chp7 hp7 vss {0.15f*wirex*cscale}
Cgn7 gn7 vss {0.15f*wirex*cscale}
Cxp7 xp7 vss {0.15f*wirex*cscale}
Cxn7 xn7 vss {0.15f*wirex*cscale}

* fractional legs
* Each is a whole leg scaled down, devices, resistor and pre-driver alike, so its edges and its
* share of the output resistance follow the whole legs at every corner. The NOR's series P side
* has 7, 3 and 2 fins for 7, 3.5 and 1.75, which keeps each leg's break-before-make within
* 0.3 ps of a whole leg's at tt, ss_0c and ff_0c. The 1/8 leg's P side has 12 fins for 12.5,
* and its resistor makes up the half fin at tt. The device carries a quarter of the leg's drop,
* so the leg follows an eighth to 0.3 % at the other corners. Both 1/8 legs are then made 0.8 %
* strong (20 ohm less), so that the carry from 4 7/8 to 5 legs, a whole leg less the three
* fractional ones, stays under the 2.5 % step. At exactly an eighth it measured 2.503 % at tt.

* 1/2 leg
Npsf2 sbf2 df2 vdd vdd pmos_lvt l=20n nfin=1
Nnsf2 sbf2 df2 vss vss nmos_lvt l=20n nfin=1
Npaf2 gpf2 up vdd vdd pmos_lvt l=20n nfin=4
Npbf2 gpf2 uf2 vdd vdd pmos_lvt l=20n nfin=4
Nnaf2 gpf2 up hnf2 vss nmos_lvt l=20n nfin=4
Nnbf2 hnf2 uf2 vss vss nmos_lvt l=20n nfin=4
Npcf2 hpf2 sbf2 vdd vdd pmos_lvt l=20n nfin=7
Npdf2 gnf2 dn hpf2 vdd pmos_lvt l=20n nfin=7
Nncf2 gnf2 dn vss vss nmos_lvt l=20n nfin=4
Nndf2 gnf2 sbf2 vss vss nmos_lvt l=20n nfin=4
Nppf2 xpf2 gpf2 vdd vdd pmos_lvt l=20n nfin=50
Nnnf2 xnf2 gnf2 vss vss nmos_lvt l=20n nfin=40
Rpf2 xpf2 pad {480*rscale}
Rnf2 xnf2 pad {480*rscale}
Csbf2 sbf2 vss {0.15f*wirex*cscale}
Cgpf2 gpf2 vss {0.15f*wirex*cscale}
Chnf2 hnf2 vss {0.15f*wirex*cscale}
Chpf2 hpf2 vss {0.15f*wirex*cscale}
Cgnf2 gnf2 vss {0.15f*wirex*cscale}
Cxpf2 xpf2 vss {0.15f*wirex*cscale}
Cxnf2 xnf2 vss {0.15f*wirex*cscale}

* 1/4 leg
Npsf1 sbf1 df1 vdd vdd pmos_lvt l=20n nfin=1
Nnsf1 sbf1 df1 vss vss nmos_lvt l=20n nfin=1
Npaf1 gpf1 up vdd vdd pmos_lvt l=20n nfin=2
Npbf1 gpf1 uf1 vdd vdd pmos_lvt l=20n nfin=2
Nnaf1 gpf1 up hnf1 vss nmos_lvt l=20n nfin=2
Nnbf1 hnf1 uf1 vss vss nmos_lvt l=20n nfin=2
Npcf1 hpf1 sbf1 vdd vdd pmos_lvt l=20n nfin=3
Npdf1 gnf1 dn hpf1 vdd pmos_lvt l=20n nfin=3
Nncf1 gnf1 dn vss vss nmos_lvt l=20n nfin=2
Nndf1 gnf1 sbf1 vss vss nmos_lvt l=20n nfin=2
Nppf1 xpf1 gpf1 vdd vdd pmos_lvt l=20n nfin=25
Nnnf1 xnf1 gnf1 vss vss nmos_lvt l=20n nfin=20
Rpf1 xpf1 pad {960*rscale}
Rnf1 xnf1 pad {960*rscale}
Csbf1 sbf1 vss {0.15f*wirex*cscale}
Cgpf1 gpf1 vss {0.15f*wirex*cscale}
Chnf1 hnf1 vss {0.15f*wirex*cscale}
Chpf1 hpf1 vss {0.15f*wirex*cscale}
Cgnf1 gnf1 vss {0.15f*wirex*cscale}
Cxpf1 xpf1 vss {0.15f*wirex*cscale}
Cxnf1 xnf1 vss {0.15f*wirex*cscale}

* 1/8 leg
Npsf0 sbf0 df0 vdd vdd pmos_lvt l=20n nfin=1
Nnsf0 sbf0 df0 vss vss nmos_lvt l=20n nfin=1
Npaf0 gpf0 up vdd vdd pmos_lvt l=20n nfin=1
Npbf0 gpf0 uf0 vdd vdd pmos_lvt l=20n nfin=1
Nnaf0 gpf0 up hnf0 vss nmos_lvt l=20n nfin=1
Nnbf0 hnf0 uf0 vss vss nmos_lvt l=20n nfin=1
Npcf0 hpf0 sbf0 vdd vdd pmos_lvt l=20n nfin=2
Npdf0 gnf0 dn hpf0 vdd pmos_lvt l=20n nfin=2
Nncf0 gnf0 dn vss vss nmos_lvt l=20n nfin=1
Nndf0 gnf0 sbf0 vss vss nmos_lvt l=20n nfin=1
Nppf0 xpf0 gpf0 vdd vdd pmos_lvt l=20n nfin=12
Nnnf0 xnf0 gnf0 vss vss nmos_lvt l=20n nfin=10
Rpf0 xpf0 pad {1875*rscale}
Rnf0 xnf0 pad {1900*rscale}
Csbf0 sbf0 vss {0.15f*wirex*cscale}
Cgpf0 gpf0 vss {0.15f*wirex*cscale}
Chnf0 hnf0 vss {0.15f*wirex*cscale}
Chpf0 hpf0 vss {0.15f*wirex*cscale}
Cgnf0 gnf0 vss {0.15f*wirex*cscale}
Cxpf0 xpf0 vss {0.15f*wirex*cscale}
Cxnf0 xnf0 vss {0.15f*wirex*cscale}
Cpad pad vss {0.15f*wirex*cscale}
.ends zss_drv
