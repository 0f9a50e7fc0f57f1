* ZQ calibration
.subckt zss_zq zq en cal sel tsign t5 t4 t3 t2 t1 t0 u0 u1 u2 u3 u4 u5 u6 u7 uf2 uf1 uf0
+ d0 d1 d2 d3 d4 d5 d6 d7 df2 df1 df0 clk cmp vdd vss

* enables
* The pad replica is on with sel low and the node replicas with sel high, so only the side
* being compared draws current. With en low only leakage flows.
Nenbn enb en vss vss nmos_lvt l=20n nfin=1
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1
Npadap padm enb vdd vdd pmos_lvt l=20n nfin=1
Npadbp pad_on sel padm vdd pmos_lvt l=20n nfin=1
Npadan pad_on enb vss vss nmos_lvt l=20n nfin=1
Npadbn pad_on sel vss vss nmos_lvt l=20n nfin=1
Nnodeap nodem enb vdd vdd pmos_lvt l=20n nfin=1
Nnodebp node_on selb nodem vdd pmos_lvt l=20n nfin=1
Nnodean node_on enb vss vss nmos_lvt l=20n nfin=1
Nnodebn node_on selb vss vss nmos_lvt l=20n nfin=1
Cenb enb vss {0.15f*wirex*cscale}
Cselb selb vss {0.15f*wirex*cscale}
Cpadm padm vss {0.15f*wirex*cscale}
Cpad_on pad_on vss {0.15f*wirex*cscale}
Cnodem nodem vss {0.15f*wirex*cscale}
Cnode_on node_on vss {0.15f*wirex*cscale}

* pad pull-up replica
* Each leg is the driver's at 1/8 width, so 400 ohm here is 50 ohm there. Whole legs have 12 P
* fins for 12.5, and the 1/2, 1/4 and 1/8 legs 6, 3 and 2 for 6.25, 3.1 and 1.5. Each resistor
* makes up its leg's rounding at tt. The device carries a quarter of the leg's drop at every
* corner, so the replica stays within 0.4 % of 8 times the driver from code 24 up at tt, ss_0c and
* ff_0c, and within 1.1 % at the smallest codes, where the 1/8 leg's rounding counts most.
* The leg gates are static, so 1 fin.
Nzua0 zug0 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub0 zug0 u0 vdd vdd pmos_lvt l=20n nfin=1
Nzuc0 zug0 pad_on zuh0 vss nmos_lvt l=20n nfin=1
Nzud0 zuh0 u0 vss vss nmos_lvt l=20n nfin=1
Nzup0 zux0 zug0 vdd vdd pmos_lvt l=20n nfin=12
Rzu0 zux0 zq {1895*rscale}
Czug0 zug0 vss {0.15f*wirex*cscale}
Czuh0 zuh0 vss {0.15f*wirex*cscale}
Czux0 zux0 vss {0.15f*wirex*cscale}
Nzua1 zug1 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub1 zug1 u1 vdd vdd pmos_lvt l=20n nfin=1
Nzuc1 zug1 pad_on zuh1 vss nmos_lvt l=20n nfin=1
Nzud1 zuh1 u1 vss vss nmos_lvt l=20n nfin=1
Nzup1 zux1 zug1 vdd vdd pmos_lvt l=20n nfin=12
Rzu1 zux1 zq {1895*rscale}
Czug1 zug1 vss {0.15f*wirex*cscale}
Czuh1 zuh1 vss {0.15f*wirex*cscale}
Czux1 zux1 vss {0.15f*wirex*cscale}
Nzua2 zug2 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub2 zug2 u2 vdd vdd pmos_lvt l=20n nfin=1
Nzuc2 zug2 pad_on zuh2 vss nmos_lvt l=20n nfin=1
Nzud2 zuh2 u2 vss vss nmos_lvt l=20n nfin=1
Nzup2 zux2 zug2 vdd vdd pmos_lvt l=20n nfin=12
Rzu2 zux2 zq {1895*rscale}
Czug2 zug2 vss {0.15f*wirex*cscale}
Czuh2 zuh2 vss {0.15f*wirex*cscale}
Czux2 zux2 vss {0.15f*wirex*cscale}
Nzua3 zug3 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub3 zug3 u3 vdd vdd pmos_lvt l=20n nfin=1
Nzuc3 zug3 pad_on zuh3 vss nmos_lvt l=20n nfin=1
Nzud3 zuh3 u3 vss vss nmos_lvt l=20n nfin=1
Nzup3 zux3 zug3 vdd vdd pmos_lvt l=20n nfin=12
Rzu3 zux3 zq {1895*rscale}
Czug3 zug3 vss {0.15f*wirex*cscale}
Czuh3 zuh3 vss {0.15f*wirex*cscale}
Czux3 zux3 vss {0.15f*wirex*cscale}
Nzua4 zug4 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub4 zug4 u4 vdd vdd pmos_lvt l=20n nfin=1
Nzuc4 zug4 pad_on zuh4 vss nmos_lvt l=20n nfin=1
Nzud4 zuh4 u4 vss vss nmos_lvt l=20n nfin=1
Nzup4 zux4 zug4 vdd vdd pmos_lvt l=20n nfin=12
Rzu4 zux4 zq {1895*rscale}
Czug4 zug4 vss {0.15f*wirex*cscale}
Czuh4 zuh4 vss {0.15f*wirex*cscale}
Czux4 zux4 vss {0.15f*wirex*cscale}
Nzua5 zug5 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub5 zug5 u5 vdd vdd pmos_lvt l=20n nfin=1
Nzuc5 zug5 pad_on zuh5 vss nmos_lvt l=20n nfin=1
Nzud5 zuh5 u5 vss vss nmos_lvt l=20n nfin=1
Nzup5 zux5 zug5 vdd vdd pmos_lvt l=20n nfin=12
Rzu5 zux5 zq {1895*rscale}
Czug5 zug5 vss {0.15f*wirex*cscale}
Czuh5 zuh5 vss {0.15f*wirex*cscale}
Czux5 zux5 vss {0.15f*wirex*cscale}
Nzua6 zug6 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub6 zug6 u6 vdd vdd pmos_lvt l=20n nfin=1
Nzuc6 zug6 pad_on zuh6 vss nmos_lvt l=20n nfin=1
Nzud6 zuh6 u6 vss vss nmos_lvt l=20n nfin=1
Nzup6 zux6 zug6 vdd vdd pmos_lvt l=20n nfin=12
Rzu6 zux6 zq {1895*rscale}
Czug6 zug6 vss {0.15f*wirex*cscale}
Czuh6 zuh6 vss {0.15f*wirex*cscale}
Czux6 zux6 vss {0.15f*wirex*cscale}
Nzua7 zug7 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzub7 zug7 u7 vdd vdd pmos_lvt l=20n nfin=1
Nzuc7 zug7 pad_on zuh7 vss nmos_lvt l=20n nfin=1
Nzud7 zuh7 u7 vss vss nmos_lvt l=20n nfin=1
Nzup7 zux7 zug7 vdd vdd pmos_lvt l=20n nfin=12
Rzu7 zux7 zq {1895*rscale}
Czug7 zug7 vss {0.15f*wirex*cscale}
Czuh7 zuh7 vss {0.15f*wirex*cscale}
Czux7 zux7 vss {0.15f*wirex*cscale}
Nzuaf2 zugf2 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzubf2 zugf2 uf2 vdd vdd pmos_lvt l=20n nfin=1
Nzucf2 zugf2 pad_on zuhf2 vss nmos_lvt l=20n nfin=1
Nzudf2 zuhf2 uf2 vss vss nmos_lvt l=20n nfin=1
Nzupf2 zuxf2 zugf2 vdd vdd pmos_lvt l=20n nfin=6
Rzuf2 zuxf2 zq {3789*rscale}
Czugf2 zugf2 vss {0.15f*wirex*cscale}
Czuhf2 zuhf2 vss {0.15f*wirex*cscale}
Czuxf2 zuxf2 vss {0.15f*wirex*cscale}
Nzuaf1 zugf1 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzubf1 zugf1 uf1 vdd vdd pmos_lvt l=20n nfin=1
Nzucf1 zugf1 pad_on zuhf1 vss nmos_lvt l=20n nfin=1
Nzudf1 zuhf1 uf1 vss vss nmos_lvt l=20n nfin=1
Nzupf1 zuxf1 zugf1 vdd vdd pmos_lvt l=20n nfin=3
Rzuf1 zuxf1 zq {7578*rscale}
Czugf1 zugf1 vss {0.15f*wirex*cscale}
Czuhf1 zuhf1 vss {0.15f*wirex*cscale}
Czuxf1 zuxf1 vss {0.15f*wirex*cscale}
Nzuaf0 zugf0 pad_on vdd vdd pmos_lvt l=20n nfin=1
Nzubf0 zugf0 uf0 vdd vdd pmos_lvt l=20n nfin=1
Nzucf0 zugf0 pad_on zuhf0 vss nmos_lvt l=20n nfin=1
Nzudf0 zuhf0 uf0 vss vss nmos_lvt l=20n nfin=1
Nzupf0 zuxf0 zugf0 vdd vdd pmos_lvt l=20n nfin=2
Rzuf0 zuxf0 zq {16273*rscale}
Czugf0 zugf0 vss {0.15f*wirex*cscale}
Czuhf0 zuhf0 vss {0.15f*wirex*cscale}
Czuxf0 zuxf0 vss {0.15f*wirex*cscale}

* node pull-up replica, a copy of the pad's
Nnua0 nug0 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub0 nug0 u0 vdd vdd pmos_lvt l=20n nfin=1
Nnuc0 nug0 node_on nuh0 vss nmos_lvt l=20n nfin=1
Nnud0 nuh0 u0 vss vss nmos_lvt l=20n nfin=1
Nnup0 nux0 nug0 vdd vdd pmos_lvt l=20n nfin=12
Rnu0 nux0 node {1895*rscale}
Cnug0 nug0 vss {0.15f*wirex*cscale}
Cnuh0 nuh0 vss {0.15f*wirex*cscale}
Cnux0 nux0 vss {0.15f*wirex*cscale}
Nnua1 nug1 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub1 nug1 u1 vdd vdd pmos_lvt l=20n nfin=1
Nnuc1 nug1 node_on nuh1 vss nmos_lvt l=20n nfin=1
Nnud1 nuh1 u1 vss vss nmos_lvt l=20n nfin=1
Nnup1 nux1 nug1 vdd vdd pmos_lvt l=20n nfin=12
Rnu1 nux1 node {1895*rscale}
Cnug1 nug1 vss {0.15f*wirex*cscale}
Cnuh1 nuh1 vss {0.15f*wirex*cscale}
Cnux1 nux1 vss {0.15f*wirex*cscale}
Nnua2 nug2 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub2 nug2 u2 vdd vdd pmos_lvt l=20n nfin=1
Nnuc2 nug2 node_on nuh2 vss nmos_lvt l=20n nfin=1
Nnud2 nuh2 u2 vss vss nmos_lvt l=20n nfin=1
Nnup2 nux2 nug2 vdd vdd pmos_lvt l=20n nfin=12
Rnu2 nux2 node {1895*rscale}
Cnug2 nug2 vss {0.15f*wirex*cscale}
Cnuh2 nuh2 vss {0.15f*wirex*cscale}
Cnux2 nux2 vss {0.15f*wirex*cscale}
Nnua3 nug3 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub3 nug3 u3 vdd vdd pmos_lvt l=20n nfin=1
Nnuc3 nug3 node_on nuh3 vss nmos_lvt l=20n nfin=1
Nnud3 nuh3 u3 vss vss nmos_lvt l=20n nfin=1
Nnup3 nux3 nug3 vdd vdd pmos_lvt l=20n nfin=12
Rnu3 nux3 node {1895*rscale}
Cnug3 nug3 vss {0.15f*wirex*cscale}
Cnuh3 nuh3 vss {0.15f*wirex*cscale}
Cnux3 nux3 vss {0.15f*wirex*cscale}
Nnua4 nug4 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub4 nug4 u4 vdd vdd pmos_lvt l=20n nfin=1
Nnuc4 nug4 node_on nuh4 vss nmos_lvt l=20n nfin=1
Nnud4 nuh4 u4 vss vss nmos_lvt l=20n nfin=1
Nnup4 nux4 nug4 vdd vdd pmos_lvt l=20n nfin=12
Rnu4 nux4 node {1895*rscale}
Cnug4 nug4 vss {0.15f*wirex*cscale}
Cnuh4 nuh4 vss {0.15f*wirex*cscale}
Cnux4 nux4 vss {0.15f*wirex*cscale}
Nnua5 nug5 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub5 nug5 u5 vdd vdd pmos_lvt l=20n nfin=1
Nnuc5 nug5 node_on nuh5 vss nmos_lvt l=20n nfin=1
Nnud5 nuh5 u5 vss vss nmos_lvt l=20n nfin=1
Nnup5 nux5 nug5 vdd vdd pmos_lvt l=20n nfin=12
Rnu5 nux5 node {1895*rscale}
Cnug5 nug5 vss {0.15f*wirex*cscale}
Cnuh5 nuh5 vss {0.15f*wirex*cscale}
Cnux5 nux5 vss {0.15f*wirex*cscale}
Nnua6 nug6 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub6 nug6 u6 vdd vdd pmos_lvt l=20n nfin=1
Nnuc6 nug6 node_on nuh6 vss nmos_lvt l=20n nfin=1
Nnud6 nuh6 u6 vss vss nmos_lvt l=20n nfin=1
Nnup6 nux6 nug6 vdd vdd pmos_lvt l=20n nfin=12
Rnu6 nux6 node {1895*rscale}
Cnug6 nug6 vss {0.15f*wirex*cscale}
Cnuh6 nuh6 vss {0.15f*wirex*cscale}
Cnux6 nux6 vss {0.15f*wirex*cscale}
Nnua7 nug7 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnub7 nug7 u7 vdd vdd pmos_lvt l=20n nfin=1
Nnuc7 nug7 node_on nuh7 vss nmos_lvt l=20n nfin=1
Nnud7 nuh7 u7 vss vss nmos_lvt l=20n nfin=1
Nnup7 nux7 nug7 vdd vdd pmos_lvt l=20n nfin=12
Rnu7 nux7 node {1895*rscale}
Cnug7 nug7 vss {0.15f*wirex*cscale}
Cnuh7 nuh7 vss {0.15f*wirex*cscale}
Cnux7 nux7 vss {0.15f*wirex*cscale}
Nnuaf2 nugf2 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnubf2 nugf2 uf2 vdd vdd pmos_lvt l=20n nfin=1
Nnucf2 nugf2 node_on nuhf2 vss nmos_lvt l=20n nfin=1
Nnudf2 nuhf2 uf2 vss vss nmos_lvt l=20n nfin=1
Nnupf2 nuxf2 nugf2 vdd vdd pmos_lvt l=20n nfin=6
Rnuf2 nuxf2 node {3789*rscale}
Cnugf2 nugf2 vss {0.15f*wirex*cscale}
Cnuhf2 nuhf2 vss {0.15f*wirex*cscale}
Cnuxf2 nuxf2 vss {0.15f*wirex*cscale}
Nnuaf1 nugf1 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnubf1 nugf1 uf1 vdd vdd pmos_lvt l=20n nfin=1
Nnucf1 nugf1 node_on nuhf1 vss nmos_lvt l=20n nfin=1
Nnudf1 nuhf1 uf1 vss vss nmos_lvt l=20n nfin=1
Nnupf1 nuxf1 nugf1 vdd vdd pmos_lvt l=20n nfin=3
Rnuf1 nuxf1 node {7578*rscale}
Cnugf1 nugf1 vss {0.15f*wirex*cscale}
Cnuhf1 nuhf1 vss {0.15f*wirex*cscale}
Cnuxf1 nuxf1 vss {0.15f*wirex*cscale}
Nnuaf0 nugf0 node_on vdd vdd pmos_lvt l=20n nfin=1
Nnubf0 nugf0 uf0 vdd vdd pmos_lvt l=20n nfin=1
Nnucf0 nugf0 node_on nuhf0 vss nmos_lvt l=20n nfin=1
Nnudf0 nuhf0 uf0 vss vss nmos_lvt l=20n nfin=1
Nnupf0 nuxf0 nugf0 vdd vdd pmos_lvt l=20n nfin=2
Rnuf0 nuxf0 node {16273*rscale}
Cnugf0 nugf0 vss {0.15f*wirex*cscale}
Cnuhf0 nuhf0 vss {0.15f*wirex*cscale}
Cnuxf0 nuxf0 vss {0.15f*wirex*cscale}

* node pull-down replica
* 10, 5, 2 and 1 N fins for 10, 5, 2.5 and 1.25, resistors rounded as on the pull-up side
Nnda0 ndb0 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb0 ndb0 d0 vdd vdd pmos_lvt l=20n nfin=1
Nndc0 ndb0 node_on ndh0 vss nmos_lvt l=20n nfin=1
Nndd0 ndh0 d0 vss vss nmos_lvt l=20n nfin=1
Nndp0 ndg0 ndb0 vdd vdd pmos_lvt l=20n nfin=1
Nndn0 ndg0 ndb0 vss vss nmos_lvt l=20n nfin=1
Nndo0 ndx0 ndg0 vss vss nmos_lvt l=20n nfin=10
Rnd0 ndx0 node {1920*rscale}
Cndb0 ndb0 vss {0.15f*wirex*cscale}
Cndh0 ndh0 vss {0.15f*wirex*cscale}
Cndg0 ndg0 vss {0.15f*wirex*cscale}
Cndx0 ndx0 vss {0.15f*wirex*cscale}
Nnda1 ndb1 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb1 ndb1 d1 vdd vdd pmos_lvt l=20n nfin=1
Nndc1 ndb1 node_on ndh1 vss nmos_lvt l=20n nfin=1
Nndd1 ndh1 d1 vss vss nmos_lvt l=20n nfin=1
Nndp1 ndg1 ndb1 vdd vdd pmos_lvt l=20n nfin=1
Nndn1 ndg1 ndb1 vss vss nmos_lvt l=20n nfin=1
Nndo1 ndx1 ndg1 vss vss nmos_lvt l=20n nfin=10
Rnd1 ndx1 node {1920*rscale}
Cndb1 ndb1 vss {0.15f*wirex*cscale}
Cndh1 ndh1 vss {0.15f*wirex*cscale}
Cndg1 ndg1 vss {0.15f*wirex*cscale}
Cndx1 ndx1 vss {0.15f*wirex*cscale}
Nnda2 ndb2 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb2 ndb2 d2 vdd vdd pmos_lvt l=20n nfin=1
Nndc2 ndb2 node_on ndh2 vss nmos_lvt l=20n nfin=1
Nndd2 ndh2 d2 vss vss nmos_lvt l=20n nfin=1
Nndp2 ndg2 ndb2 vdd vdd pmos_lvt l=20n nfin=1
Nndn2 ndg2 ndb2 vss vss nmos_lvt l=20n nfin=1
Nndo2 ndx2 ndg2 vss vss nmos_lvt l=20n nfin=10
Rnd2 ndx2 node {1920*rscale}
Cndb2 ndb2 vss {0.15f*wirex*cscale}
Cndh2 ndh2 vss {0.15f*wirex*cscale}
Cndg2 ndg2 vss {0.15f*wirex*cscale}
Cndx2 ndx2 vss {0.15f*wirex*cscale}
Nnda3 ndb3 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb3 ndb3 d3 vdd vdd pmos_lvt l=20n nfin=1
Nndc3 ndb3 node_on ndh3 vss nmos_lvt l=20n nfin=1
Nndd3 ndh3 d3 vss vss nmos_lvt l=20n nfin=1
Nndp3 ndg3 ndb3 vdd vdd pmos_lvt l=20n nfin=1
Nndn3 ndg3 ndb3 vss vss nmos_lvt l=20n nfin=1
Nndo3 ndx3 ndg3 vss vss nmos_lvt l=20n nfin=10
Rnd3 ndx3 node {1920*rscale}
Cndb3 ndb3 vss {0.15f*wirex*cscale}
Cndh3 ndh3 vss {0.15f*wirex*cscale}
Cndg3 ndg3 vss {0.15f*wirex*cscale}
Cndx3 ndx3 vss {0.15f*wirex*cscale}
Nnda4 ndb4 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb4 ndb4 d4 vdd vdd pmos_lvt l=20n nfin=1
Nndc4 ndb4 node_on ndh4 vss nmos_lvt l=20n nfin=1
Nndd4 ndh4 d4 vss vss nmos_lvt l=20n nfin=1
Nndp4 ndg4 ndb4 vdd vdd pmos_lvt l=20n nfin=1
Nndn4 ndg4 ndb4 vss vss nmos_lvt l=20n nfin=1
Nndo4 ndx4 ndg4 vss vss nmos_lvt l=20n nfin=10
Rnd4 ndx4 node {1920*rscale}
Cndb4 ndb4 vss {0.15f*wirex*cscale}
Cndh4 ndh4 vss {0.15f*wirex*cscale}
Cndg4 ndg4 vss {0.15f*wirex*cscale}
Cndx4 ndx4 vss {0.15f*wirex*cscale}
Nnda5 ndb5 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb5 ndb5 d5 vdd vdd pmos_lvt l=20n nfin=1
Nndc5 ndb5 node_on ndh5 vss nmos_lvt l=20n nfin=1
Nndd5 ndh5 d5 vss vss nmos_lvt l=20n nfin=1
Nndp5 ndg5 ndb5 vdd vdd pmos_lvt l=20n nfin=1
Nndn5 ndg5 ndb5 vss vss nmos_lvt l=20n nfin=1
Nndo5 ndx5 ndg5 vss vss nmos_lvt l=20n nfin=10
Rnd5 ndx5 node {1920*rscale}
Cndb5 ndb5 vss {0.15f*wirex*cscale}
Cndh5 ndh5 vss {0.15f*wirex*cscale}
Cndg5 ndg5 vss {0.15f*wirex*cscale}
Cndx5 ndx5 vss {0.15f*wirex*cscale}
Nnda6 ndb6 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb6 ndb6 d6 vdd vdd pmos_lvt l=20n nfin=1
Nndc6 ndb6 node_on ndh6 vss nmos_lvt l=20n nfin=1
Nndd6 ndh6 d6 vss vss nmos_lvt l=20n nfin=1
Nndp6 ndg6 ndb6 vdd vdd pmos_lvt l=20n nfin=1
Nndn6 ndg6 ndb6 vss vss nmos_lvt l=20n nfin=1
Nndo6 ndx6 ndg6 vss vss nmos_lvt l=20n nfin=10
Rnd6 ndx6 node {1920*rscale}
Cndb6 ndb6 vss {0.15f*wirex*cscale}
Cndh6 ndh6 vss {0.15f*wirex*cscale}
Cndg6 ndg6 vss {0.15f*wirex*cscale}
Cndx6 ndx6 vss {0.15f*wirex*cscale}
Nnda7 ndb7 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndb7 ndb7 d7 vdd vdd pmos_lvt l=20n nfin=1
Nndc7 ndb7 node_on ndh7 vss nmos_lvt l=20n nfin=1
Nndd7 ndh7 d7 vss vss nmos_lvt l=20n nfin=1
Nndp7 ndg7 ndb7 vdd vdd pmos_lvt l=20n nfin=1
Nndn7 ndg7 ndb7 vss vss nmos_lvt l=20n nfin=1
Nndo7 ndx7 ndg7 vss vss nmos_lvt l=20n nfin=10
Rnd7 ndx7 node {1920*rscale}
Cndb7 ndb7 vss {0.15f*wirex*cscale}
Cndh7 ndh7 vss {0.15f*wirex*cscale}
Cndg7 ndg7 vss {0.15f*wirex*cscale}
Cndx7 ndx7 vss {0.15f*wirex*cscale}
Nndaf2 ndbf2 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndbf2 ndbf2 df2 vdd vdd pmos_lvt l=20n nfin=1
Nndcf2 ndbf2 node_on ndhf2 vss nmos_lvt l=20n nfin=1
Nnddf2 ndhf2 df2 vss vss nmos_lvt l=20n nfin=1
Nndpf2 ndgf2 ndbf2 vdd vdd pmos_lvt l=20n nfin=1
Nndnf2 ndgf2 ndbf2 vss vss nmos_lvt l=20n nfin=1
Nndof2 ndxf2 ndgf2 vss vss nmos_lvt l=20n nfin=5
Rndf2 ndxf2 node {3840*rscale}
Cndbf2 ndbf2 vss {0.15f*wirex*cscale}
Cndhf2 ndhf2 vss {0.15f*wirex*cscale}
Cndgf2 ndgf2 vss {0.15f*wirex*cscale}
Cndxf2 ndxf2 vss {0.15f*wirex*cscale}
Nndaf1 ndbf1 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndbf1 ndbf1 df1 vdd vdd pmos_lvt l=20n nfin=1
Nndcf1 ndbf1 node_on ndhf1 vss nmos_lvt l=20n nfin=1
Nnddf1 ndhf1 df1 vss vss nmos_lvt l=20n nfin=1
Nndpf1 ndgf1 ndbf1 vdd vdd pmos_lvt l=20n nfin=1
Nndnf1 ndgf1 ndbf1 vss vss nmos_lvt l=20n nfin=1
Nndof1 ndxf1 ndgf1 vss vss nmos_lvt l=20n nfin=2
Rndf1 ndxf1 node {7118*rscale}
Cndbf1 ndbf1 vss {0.15f*wirex*cscale}
Cndhf1 ndhf1 vss {0.15f*wirex*cscale}
Cndgf1 ndgf1 vss {0.15f*wirex*cscale}
Cndxf1 ndxf1 vss {0.15f*wirex*cscale}
Nndaf0 ndbf0 node_on vdd vdd pmos_lvt l=20n nfin=1
Nndbf0 ndbf0 df0 vdd vdd pmos_lvt l=20n nfin=1
Nndcf0 ndbf0 node_on ndhf0 vss nmos_lvt l=20n nfin=1
Nnddf0 ndhf0 df0 vss vss nmos_lvt l=20n nfin=1
Nndpf0 ndgf0 ndbf0 vdd vdd pmos_lvt l=20n nfin=1
Nndnf0 ndgf0 ndbf0 vss vss nmos_lvt l=20n nfin=1
Nndof0 ndxf0 ndgf0 vss vss nmos_lvt l=20n nfin=1
Rndf0 ndxf0 node {14077*rscale}
Cndbf0 ndbf0 vss {0.15f*wirex*cscale}
Cndhf0 ndhf0 vss {0.15f*wirex*cscale}
Cndgf0 ndgf0 vss {0.15f*wirex*cscale}
Cndxf0 ndxf0 vss {0.15f*wirex*cscale}

* VDD/2
* Rail switches of 16 P and 12 N fins on 40 kohm halves hold VDD/2 within 0.25 mV at every corner.
* The capacitor takes the comparator's kickback. With the divider it sets a 10 ns time constant,
* so VDD/2 settles to 0.1 mV within 83 ns of en at tt and 119 ns at ss, inside the logic's 64 word
* clocks. Only the top switch opens with en low. The bottom one stays on to hold mid at vss, which
* turns the comparator's reference input off, since a floating mid rose to 0.65 V at ff_105c.
Ndivp divtop enb vdd vdd pmos_lvt l=20n nfin=16
Rdivtop divtop mid {40k*rscale}
Rdivbottom mid divbottom {40k*rscale}
Ndivn divbottom vdd vss vss nmos_lvt l=20n nfin=12
Cmid mid vss {500f*cscale}
Cmidwire mid vss {0.15f*wirex*cscale}
Cdivtop divtop vss {0.15f*wirex*cscale}
Cdivbottom divbottom vss {0.15f*wirex*cscale}

* input select, two fins as the slicer's own input gates
Nmuxpadn zq selb compare vss nmos_lvt l=20n nfin=2
Nmuxpadp zq sel compare vdd pmos_lvt l=20n nfin=2
Nmuxnoden node sel compare vss nmos_lvt l=20n nfin=2
Nmuxnodep node selb compare vdd pmos_lvt l=20n nfin=2
Czq zq vss {0.15f*wirex*cscale}
Cnode node vss {0.15f*wirex*cscale}
Ccompare compare vss {0.15f*wirex*cscale}

* comparator, its clock stopped with en low
Nclkap clkm clk vdd vdd pmos_lvt l=20n nfin=2
Nclkbp clkm en vdd vdd pmos_lvt l=20n nfin=2
Nclkan clkm clk clkh vss nmos_lvt l=20n nfin=2
Nclkbn clkh en vss vss nmos_lvt l=20n nfin=2
Ngatep gated clkm vdd vdd pmos_lvt l=20n nfin=2
Ngaten gated clkm vss vss nmos_lvt l=20n nfin=2
Cclkm clkm vss {0.15f*wirex*cscale}
Cclkh clkh vss {0.15f*wirex*cscale}
Cgated gated vss {0.15f*wirex*cscale}
Xcomparator compare mid gated cal tsign t5 t4 t3 t2 t1 t0 cmp cmpb vdd vss zss_slicer
Ccmpb cmpb vss {0.15f*wirex*cscale}

* output reset
* Pull cmp low with en low, so the stopped comparator's output latch has one state. Without it an
* operating point finds the latch balanced, with 26 uA through its two sides at ff_0c.
Ncmpreset cmp enb vss vss nmos_lvt l=20n nfin=2
.ends zss_zq
