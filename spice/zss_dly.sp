* strobe delay line
* The steps are varactors of 3 fins a unit rather than switched capacitors, because the fixed wire
* load of each switch node would break the binary weights at the carries. Bits 4 to 7 put 2^k/16
* units on each of the sixteen identical stages and bits 0 to 3 put one unit on a stage each.
* Stages 1 to 7 and 16 carry only pmos varactors (rising-edge load), stages 8 to 15 only nmos
* (falling-edge load), so that the rising and the falling strobe edge meet equal loads, equally
* spaced along the line. A carry moves only the units of bits 0 to 3, and only between stages of
* the same kind, so code + 1 adds one unit and the line is monotonic by construction.
* ngspice's operating point fails on the zero-biased varactors, so a deck that holds this line
* must start its transient with uic (.option rshunt=1e9 alone is not always enough).
.subckt zss_dly in c0 c1 c2 c3 c4 c5 c6 c7 out outb vdd vss

* input stage, small because the receiver drives nine of them
Nin_n n0 in vss vss nmos_rvt l=20n nfin=1
Nin_p n0 in vdd vdd pmos_rvt l=20n nfin=1

* code buffers, each bit's drive in proportion to its load
* Every bit's edge must reach its varactors with the same shape, so that the units that a carry takes off
* a stage and those it puts on move together. Driven straight from the logic's flops, bit 7 rose 28 ps
* after bits 0 to 6 fell at the 127 to 128 carry at ss_0c, and a strobe pulse in flight lost 15 ps.
* The nmos varactors' complements follow the pmos drive, one inverter later.
Nci7_n ci7 c7 vss vss nmos_rvt l=20n nfin=4
Nci7_p ci7 c7 vdd vdd pmos_rvt l=20n nfin=4
Ncp7_n cp7 ci7 vss vss nmos_rvt l=20n nfin=8
Ncp7_p cp7 ci7 vdd vdd pmos_rvt l=20n nfin=8
Ncb7_n cb7 cp7 vss vss nmos_rvt l=20n nfin=8
Ncb7_p cb7 cp7 vdd vdd pmos_rvt l=20n nfin=8
Nci6_n ci6 c6 vss vss nmos_rvt l=20n nfin=2
Nci6_p ci6 c6 vdd vdd pmos_rvt l=20n nfin=2
Ncp6_n cp6 ci6 vss vss nmos_rvt l=20n nfin=4
Ncp6_p cp6 ci6 vdd vdd pmos_rvt l=20n nfin=4
Ncb6_n cb6 cp6 vss vss nmos_rvt l=20n nfin=4
Ncb6_p cb6 cp6 vdd vdd pmos_rvt l=20n nfin=4
Nci5_n ci5 c5 vss vss nmos_rvt l=20n nfin=1
Nci5_p ci5 c5 vdd vdd pmos_rvt l=20n nfin=1
Ncp5_n cp5 ci5 vss vss nmos_rvt l=20n nfin=2
Ncp5_p cp5 ci5 vdd vdd pmos_rvt l=20n nfin=2
Ncb5_n cb5 cp5 vss vss nmos_rvt l=20n nfin=2
Ncb5_p cb5 cp5 vdd vdd pmos_rvt l=20n nfin=2
Nci4_n ci4 c4 vss vss nmos_rvt l=20n nfin=1
Nci4_p ci4 c4 vdd vdd pmos_rvt l=20n nfin=1
Ncp4_n cp4 ci4 vss vss nmos_rvt l=20n nfin=1
Ncp4_p cp4 ci4 vdd vdd pmos_rvt l=20n nfin=1
Ncb4_n cb4 cp4 vss vss nmos_rvt l=20n nfin=1
Ncb4_p cb4 cp4 vdd vdd pmos_rvt l=20n nfin=1
Nci3_n ci3 c3 vss vss nmos_rvt l=20n nfin=1
Nci3_p ci3 c3 vdd vdd pmos_rvt l=20n nfin=1
Ncp3_n cp3 ci3 vss vss nmos_rvt l=20n nfin=1
Ncp3_p cp3 ci3 vdd vdd pmos_rvt l=20n nfin=1
Ncb3_n cb3 cp3 vss vss nmos_rvt l=20n nfin=1
Ncb3_p cb3 cp3 vdd vdd pmos_rvt l=20n nfin=1
Nci2_n ci2 c2 vss vss nmos_rvt l=20n nfin=1
Nci2_p ci2 c2 vdd vdd pmos_rvt l=20n nfin=1
Ncp2_n cp2 ci2 vss vss nmos_rvt l=20n nfin=1
Ncp2_p cp2 ci2 vdd vdd pmos_rvt l=20n nfin=1
Ncb2_n cb2 cp2 vss vss nmos_rvt l=20n nfin=1
Ncb2_p cb2 cp2 vdd vdd pmos_rvt l=20n nfin=1
Nci1_n ci1 c1 vss vss nmos_rvt l=20n nfin=1
Nci1_p ci1 c1 vdd vdd pmos_rvt l=20n nfin=1
Ncp1_n cp1 ci1 vss vss nmos_rvt l=20n nfin=1
Ncp1_p cp1 ci1 vdd vdd pmos_rvt l=20n nfin=1
Ncb1_n cb1 cp1 vss vss nmos_rvt l=20n nfin=1
Ncb1_p cb1 cp1 vdd vdd pmos_rvt l=20n nfin=1
Nci0_n ci0 c0 vss vss nmos_rvt l=20n nfin=1
Nci0_p ci0 c0 vdd vdd pmos_rvt l=20n nfin=1
Ncp0_n cp0 ci0 vss vss nmos_rvt l=20n nfin=1
Ncp0_p cp0 ci0 vdd vdd pmos_rvt l=20n nfin=1

* sixteen loaded stages and an unloaded seventeenth, so the last loaded node drives the same gate
Ns1_n n1 n0 vss vss nmos_rvt l=20n nfin=2
Ns1_p n1 n0 vdd vdd pmos_rvt l=20n nfin=2
Ns2_n n2 n1 vss vss nmos_rvt l=20n nfin=2
Ns2_p n2 n1 vdd vdd pmos_rvt l=20n nfin=2
Ns3_n n3 n2 vss vss nmos_rvt l=20n nfin=2
Ns3_p n3 n2 vdd vdd pmos_rvt l=20n nfin=2
Ns4_n n4 n3 vss vss nmos_rvt l=20n nfin=2
Ns4_p n4 n3 vdd vdd pmos_rvt l=20n nfin=2
Ns5_n n5 n4 vss vss nmos_rvt l=20n nfin=2
Ns5_p n5 n4 vdd vdd pmos_rvt l=20n nfin=2
Ns6_n n6 n5 vss vss nmos_rvt l=20n nfin=2
Ns6_p n6 n5 vdd vdd pmos_rvt l=20n nfin=2
Ns7_n n7 n6 vss vss nmos_rvt l=20n nfin=2
Ns7_p n7 n6 vdd vdd pmos_rvt l=20n nfin=2
Ns8_n n8 n7 vss vss nmos_rvt l=20n nfin=2
Ns8_p n8 n7 vdd vdd pmos_rvt l=20n nfin=2
Ns9_n n9 n8 vss vss nmos_rvt l=20n nfin=2
Ns9_p n9 n8 vdd vdd pmos_rvt l=20n nfin=2
Ns10_n n10 n9 vss vss nmos_rvt l=20n nfin=2
Ns10_p n10 n9 vdd vdd pmos_rvt l=20n nfin=2
Ns11_n n11 n10 vss vss nmos_rvt l=20n nfin=2
Ns11_p n11 n10 vdd vdd pmos_rvt l=20n nfin=2
Ns12_n n12 n11 vss vss nmos_rvt l=20n nfin=2
Ns12_p n12 n11 vdd vdd pmos_rvt l=20n nfin=2
Ns13_n n13 n12 vss vss nmos_rvt l=20n nfin=2
Ns13_p n13 n12 vdd vdd pmos_rvt l=20n nfin=2
Ns14_n n14 n13 vss vss nmos_rvt l=20n nfin=2
Ns14_p n14 n13 vdd vdd pmos_rvt l=20n nfin=2
Ns15_n n15 n14 vss vss nmos_rvt l=20n nfin=2
Ns15_p n15 n14 vdd vdd pmos_rvt l=20n nfin=2
Ns16_n n16 n15 vss vss nmos_rvt l=20n nfin=2
Ns16_p n16 n15 vdd vdd pmos_rvt l=20n nfin=2
Ns17_n n17 n16 vss vss nmos_rvt l=20n nfin=2
Ns17_p n17 n16 vdd vdd pmos_rvt l=20n nfin=2

* stage 1 loads
Nv1_7 cp7 n1 cp7 vdd pmos_slvt l=20n nfin=24
Nv1_6 cp6 n1 cp6 vdd pmos_slvt l=20n nfin=12
Nv1_5 cp5 n1 cp5 vdd pmos_slvt l=20n nfin=6
Nv1_4 cp4 n1 cp4 vdd pmos_slvt l=20n nfin=3
Nv1_3 cp3 n1 cp3 vdd pmos_slvt l=20n nfin=3

* stage 2 loads
Nv2_7 cp7 n2 cp7 vdd pmos_slvt l=20n nfin=24
Nv2_6 cp6 n2 cp6 vdd pmos_slvt l=20n nfin=12
Nv2_5 cp5 n2 cp5 vdd pmos_slvt l=20n nfin=6
Nv2_4 cp4 n2 cp4 vdd pmos_slvt l=20n nfin=3
Nv2_3 cp3 n2 cp3 vdd pmos_slvt l=20n nfin=3

* stage 3 loads
Nv3_7 cp7 n3 cp7 vdd pmos_slvt l=20n nfin=24
Nv3_6 cp6 n3 cp6 vdd pmos_slvt l=20n nfin=12
Nv3_5 cp5 n3 cp5 vdd pmos_slvt l=20n nfin=6
Nv3_4 cp4 n3 cp4 vdd pmos_slvt l=20n nfin=3
Nv3_3 cp3 n3 cp3 vdd pmos_slvt l=20n nfin=3

* stage 4 loads
Nv4_7 cp7 n4 cp7 vdd pmos_slvt l=20n nfin=24
Nv4_6 cp6 n4 cp6 vdd pmos_slvt l=20n nfin=12
Nv4_5 cp5 n4 cp5 vdd pmos_slvt l=20n nfin=6
Nv4_4 cp4 n4 cp4 vdd pmos_slvt l=20n nfin=3
Nv4_3 cp3 n4 cp3 vdd pmos_slvt l=20n nfin=3

* stage 5 loads
Nv5_7 cp7 n5 cp7 vdd pmos_slvt l=20n nfin=24
Nv5_6 cp6 n5 cp6 vdd pmos_slvt l=20n nfin=12
Nv5_5 cp5 n5 cp5 vdd pmos_slvt l=20n nfin=6
Nv5_4 cp4 n5 cp4 vdd pmos_slvt l=20n nfin=3
Nv5_2 cp2 n5 cp2 vdd pmos_slvt l=20n nfin=3

* stage 6 loads
Nv6_7 cp7 n6 cp7 vdd pmos_slvt l=20n nfin=24
Nv6_6 cp6 n6 cp6 vdd pmos_slvt l=20n nfin=12
Nv6_5 cp5 n6 cp5 vdd pmos_slvt l=20n nfin=6
Nv6_4 cp4 n6 cp4 vdd pmos_slvt l=20n nfin=3
Nv6_2 cp2 n6 cp2 vdd pmos_slvt l=20n nfin=3

* stage 7 loads
Nv7_7 cp7 n7 cp7 vdd pmos_slvt l=20n nfin=24
Nv7_6 cp6 n7 cp6 vdd pmos_slvt l=20n nfin=12
Nv7_5 cp5 n7 cp5 vdd pmos_slvt l=20n nfin=6
Nv7_4 cp4 n7 cp4 vdd pmos_slvt l=20n nfin=3
Nv7_1 cp1 n7 cp1 vdd pmos_slvt l=20n nfin=3

* stage 8 loads
Nv8_7 cb7 n8 cb7 vss nmos_slvt l=20n nfin=24
Nv8_6 cb6 n8 cb6 vss nmos_slvt l=20n nfin=12
Nv8_5 cb5 n8 cb5 vss nmos_slvt l=20n nfin=6
Nv8_4 cb4 n8 cb4 vss nmos_slvt l=20n nfin=3
Nv8_3 cb3 n8 cb3 vss nmos_slvt l=20n nfin=3

* stage 9 loads
Nv9_7 cb7 n9 cb7 vss nmos_slvt l=20n nfin=24
Nv9_6 cb6 n9 cb6 vss nmos_slvt l=20n nfin=12
Nv9_5 cb5 n9 cb5 vss nmos_slvt l=20n nfin=6
Nv9_4 cb4 n9 cb4 vss nmos_slvt l=20n nfin=3
Nv9_3 cb3 n9 cb3 vss nmos_slvt l=20n nfin=3

* stage 10 loads
Nv10_7 cb7 n10 cb7 vss nmos_slvt l=20n nfin=24
Nv10_6 cb6 n10 cb6 vss nmos_slvt l=20n nfin=12
Nv10_5 cb5 n10 cb5 vss nmos_slvt l=20n nfin=6
Nv10_4 cb4 n10 cb4 vss nmos_slvt l=20n nfin=3
Nv10_3 cb3 n10 cb3 vss nmos_slvt l=20n nfin=3

* stage 11 loads
Nv11_7 cb7 n11 cb7 vss nmos_slvt l=20n nfin=24
Nv11_6 cb6 n11 cb6 vss nmos_slvt l=20n nfin=12
Nv11_5 cb5 n11 cb5 vss nmos_slvt l=20n nfin=6
Nv11_4 cb4 n11 cb4 vss nmos_slvt l=20n nfin=3
Nv11_3 cb3 n11 cb3 vss nmos_slvt l=20n nfin=3

* stage 12 loads
Nv12_7 cb7 n12 cb7 vss nmos_slvt l=20n nfin=24
Nv12_6 cb6 n12 cb6 vss nmos_slvt l=20n nfin=12
Nv12_5 cb5 n12 cb5 vss nmos_slvt l=20n nfin=6
Nv12_4 cb4 n12 cb4 vss nmos_slvt l=20n nfin=3
Nv12_2 cb2 n12 cb2 vss nmos_slvt l=20n nfin=3

* stage 13 loads
Nv13_7 cb7 n13 cb7 vss nmos_slvt l=20n nfin=24
Nv13_6 cb6 n13 cb6 vss nmos_slvt l=20n nfin=12
Nv13_5 cb5 n13 cb5 vss nmos_slvt l=20n nfin=6
Nv13_4 cb4 n13 cb4 vss nmos_slvt l=20n nfin=3
Nv13_2 cb2 n13 cb2 vss nmos_slvt l=20n nfin=3

* stage 14 loads
Nv14_7 cb7 n14 cb7 vss nmos_slvt l=20n nfin=24
Nv14_6 cb6 n14 cb6 vss nmos_slvt l=20n nfin=12
Nv14_5 cb5 n14 cb5 vss nmos_slvt l=20n nfin=6
Nv14_4 cb4 n14 cb4 vss nmos_slvt l=20n nfin=3

* stage 15 loads
Nv15_7 cb7 n15 cb7 vss nmos_slvt l=20n nfin=24
Nv15_6 cb6 n15 cb6 vss nmos_slvt l=20n nfin=12
Nv15_5 cb5 n15 cb5 vss nmos_slvt l=20n nfin=6
Nv15_4 cb4 n15 cb4 vss nmos_slvt l=20n nfin=3
Nv15_1 cb1 n15 cb1 vss nmos_slvt l=20n nfin=3

* stage 16 loads
Nv16_7 cp7 n16 cp7 vdd pmos_slvt l=20n nfin=24
Nv16_6 cp6 n16 cp6 vdd pmos_slvt l=20n nfin=12
Nv16_5 cp5 n16 cp5 vdd pmos_slvt l=20n nfin=6
Nv16_4 cp4 n16 cp4 vdd pmos_slvt l=20n nfin=3
Nv16_0 cp0 n16 cp0 vdd pmos_slvt l=20n nfin=3

* outputs for a slicer and a divider clock each, the pass gate matching the extra inverter of out
Na_n na n17 vss vss nmos_rvt l=20n nfin=2
Na_p na n17 vdd vdd pmos_rvt l=20n nfin=2
Nout_n out na vss vss nmos_rvt l=20n nfin=4
Nout_p out na vdd vdd pmos_rvt l=20n nfin=4
Npass_n n17 vdd nt vss nmos_rvt l=20n nfin=2
Npass_p n17 vss nt vdd pmos_rvt l=20n nfin=2
Noutb_n outb nt vss vss nmos_rvt l=20n nfin=4
Noutb_p outb nt vdd vdd pmos_rvt l=20n nfin=4

* wire loads
Cn0 n0 vss {0.15f*wirex*cscale}
Cn1 n1 vss {0.15f*wirex*cscale}
Cn2 n2 vss {0.15f*wirex*cscale}
Cn3 n3 vss {0.15f*wirex*cscale}
Cn4 n4 vss {0.15f*wirex*cscale}
Cn5 n5 vss {0.15f*wirex*cscale}
Cn6 n6 vss {0.15f*wirex*cscale}
Cn7 n7 vss {0.15f*wirex*cscale}
Cn8 n8 vss {0.15f*wirex*cscale}
Cn9 n9 vss {0.15f*wirex*cscale}
Cn10 n10 vss {0.15f*wirex*cscale}
Cn11 n11 vss {0.15f*wirex*cscale}
Cn12 n12 vss {0.15f*wirex*cscale}
Cn13 n13 vss {0.15f*wirex*cscale}
Cn14 n14 vss {0.15f*wirex*cscale}
Cn15 n15 vss {0.15f*wirex*cscale}
Cn16 n16 vss {0.15f*wirex*cscale}
Cn17 n17 vss {0.15f*wirex*cscale}
Cci7 ci7 vss {0.15f*wirex*cscale}
Ccp7 cp7 vss {0.15f*wirex*cscale}
Cci6 ci6 vss {0.15f*wirex*cscale}
Ccp6 cp6 vss {0.15f*wirex*cscale}
Cci5 ci5 vss {0.15f*wirex*cscale}
Ccp5 cp5 vss {0.15f*wirex*cscale}
Cci4 ci4 vss {0.15f*wirex*cscale}
Ccp4 cp4 vss {0.15f*wirex*cscale}
Cci3 ci3 vss {0.15f*wirex*cscale}
Ccp3 cp3 vss {0.15f*wirex*cscale}
Cci2 ci2 vss {0.15f*wirex*cscale}
Ccp2 cp2 vss {0.15f*wirex*cscale}
Cci1 ci1 vss {0.15f*wirex*cscale}
Ccp1 cp1 vss {0.15f*wirex*cscale}
Cci0 ci0 vss {0.15f*wirex*cscale}
Ccp0 cp0 vss {0.15f*wirex*cscale}
Ccb7 cb7 vss {0.15f*wirex*cscale}
Ccb6 cb6 vss {0.15f*wirex*cscale}
Ccb5 cb5 vss {0.15f*wirex*cscale}
Ccb4 cb4 vss {0.15f*wirex*cscale}
Ccb3 cb3 vss {0.15f*wirex*cscale}
Ccb2 cb2 vss {0.15f*wirex*cscale}
Ccb1 cb1 vss {0.15f*wirex*cscale}
Cna na vss {0.15f*wirex*cscale}
Cnt nt vss {0.15f*wirex*cscale}
Cout out vss {0.15f*wirex*cscale}
Coutb outb vss {0.15f*wirex*cscale}
.ends zss_dly
