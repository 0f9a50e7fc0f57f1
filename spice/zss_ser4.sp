* quarter-rate 4:1 serialiser
.subckt zss_ser4 d0 d1 d2 d3 ph0 ph90 ph180 ph270 tsign t3 t2 t1 t0 out vdd vss

* phase buffers, 2 then 4 fins for about 10 ps edges into four mux gates
Npb0a pb0 ph0 vdd vdd pmos_lvt l=20n nfin=2
Nnb0a pb0 ph0 vss vss nmos_lvt l=20n nfin=2
Npb0b c0 pb0 vdd vdd pmos_lvt l=20n nfin=4
Nnb0b c0 pb0 vss vss nmos_lvt l=20n nfin=4
Npb1a pb1 ph90 vdd vdd pmos_lvt l=20n nfin=2
Nnb1a pb1 ph90 vss vss nmos_lvt l=20n nfin=2
Npb1b c1 pb1 vdd vdd pmos_lvt l=20n nfin=4
Nnb1b c1 pb1 vss vss nmos_lvt l=20n nfin=4
Npb2a pb2 ph180 vdd vdd pmos_lvt l=20n nfin=2
Nnb2a pb2 ph180 vss vss nmos_lvt l=20n nfin=2
Npb2b c2 pb2 vdd vdd pmos_lvt l=20n nfin=4
Nnb2b c2 pb2 vss vss nmos_lvt l=20n nfin=4
Npb3a pb3 ph270 vdd vdd pmos_lvt l=20n nfin=2
Nnb3a pb3 ph270 vss vss nmos_lvt l=20n nfin=2
Npb3b c3 pb3 vdd vdd pmos_lvt l=20n nfin=4
Nnb3b c3 pb3 vss vss nmos_lvt l=20n nfin=4
Cpb0 pb0 vss {0.15f*wirex*cscale}
Cc0 c0 vss {0.15f*wirex*cscale}
Cpb1 pb1 vss {0.15f*wirex*cscale}
Cc1 c1 vss {0.15f*wirex*cscale}
Cpb2 pb2 vss {0.15f*wirex*cscale}
Cc2 c2 vss {0.15f*wirex*cscale}
Cpb3 pb3 vss {0.15f*wirex*cscale}
Cc3 c3 vss {0.15f*wirex*cscale}


* duty trim
* The sign steers the code's load to one pair of phase buffers, ph0 and ph180 for a positive code
* (tsign low) and ph90 and ph270 for a negative one, so ph90 and ph270 move against ph0 and ph180
* either way, and at code 0 all four buffers carry the same switched-off units. Bit k switches 2^k
* identical units onto the first inverter's output of both buffers of its pair, so the step is one
* unit at every code and the trim is monotonic by construction. A unit is a 1 fin nmos and a 1 fin
* pmos varactor, so that both edges of the phase are delayed alike (the nmos one takes charge while
* the node is high, the pmos one while it is low). One fin is the smallest unit, and it moves a phase
* by about 0.30 ps at ff_0c and 0.41 ps at ss_0c. The range this gives (8.9 ps of split either way
* at ff_0c) covers the untrimmed split of 6 to 8 ps with room for the detector's residual offset.
* A unit is on with its nmos varactor's line at vss and its pmos varactor's line at vdd. One line
* serves both phases of a pair, which are in antiphase, so the charge that they couple into it cancels.
Nsgninvn tsignb tsign vss vss nmos_lvt l=20n nfin=1
Nsgninvp tsignb tsign vdd vdd pmos_lvt l=20n nfin=1
Nsgnbufn sign tsignb vss vss nmos_lvt l=20n nfin=1
Nsgnbufp sign tsignb vdd vdd pmos_lvt l=20n nfin=1
Ctsignb tsignb vss {0.15f*wirex*cscale}
Csign sign vss {0.15f*wirex*cscale}

* ph0 and ph180 selects, a NAND and an inverter of 2^k fins for bit k
Nsan3t san3 t3 vdd vdd pmos_lvt l=20n nfin=8
Nsan3s san3 tsignb vdd vdd pmos_lvt l=20n nfin=8
Nsax3t san3 t3 sax3 vss nmos_lvt l=20n nfin=8
Nsax3s sax3 tsignb vss vss nmos_lvt l=20n nfin=8
Nsap3n sap3 san3 vss vss nmos_lvt l=20n nfin=8
Nsap3p sap3 san3 vdd vdd pmos_lvt l=20n nfin=8
Csan3 san3 vss {0.15f*wirex*cscale}
Csax3 sax3 vss {0.15f*wirex*cscale}
Csap3 sap3 vss {0.15f*wirex*cscale}
Nsan2t san2 t2 vdd vdd pmos_lvt l=20n nfin=4
Nsan2s san2 tsignb vdd vdd pmos_lvt l=20n nfin=4
Nsax2t san2 t2 sax2 vss nmos_lvt l=20n nfin=4
Nsax2s sax2 tsignb vss vss nmos_lvt l=20n nfin=4
Nsap2n sap2 san2 vss vss nmos_lvt l=20n nfin=4
Nsap2p sap2 san2 vdd vdd pmos_lvt l=20n nfin=4
Csan2 san2 vss {0.15f*wirex*cscale}
Csax2 sax2 vss {0.15f*wirex*cscale}
Csap2 sap2 vss {0.15f*wirex*cscale}
Nsan1t san1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nsan1s san1 tsignb vdd vdd pmos_lvt l=20n nfin=2
Nsax1t san1 t1 sax1 vss nmos_lvt l=20n nfin=2
Nsax1s sax1 tsignb vss vss nmos_lvt l=20n nfin=2
Nsap1n sap1 san1 vss vss nmos_lvt l=20n nfin=2
Nsap1p sap1 san1 vdd vdd pmos_lvt l=20n nfin=2
Csan1 san1 vss {0.15f*wirex*cscale}
Csax1 sax1 vss {0.15f*wirex*cscale}
Csap1 sap1 vss {0.15f*wirex*cscale}
Nsan0t san0 t0 vdd vdd pmos_lvt l=20n nfin=1
Nsan0s san0 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nsax0t san0 t0 sax0 vss nmos_lvt l=20n nfin=1
Nsax0s sax0 tsignb vss vss nmos_lvt l=20n nfin=1
Nsap0n sap0 san0 vss vss nmos_lvt l=20n nfin=1
Nsap0p sap0 san0 vdd vdd pmos_lvt l=20n nfin=1
Csan0 san0 vss {0.15f*wirex*cscale}
Csax0 sax0 vss {0.15f*wirex*cscale}
Csap0 sap0 vss {0.15f*wirex*cscale}

* ph90 and ph270 selects, a NAND and an inverter of 2^k fins for bit k
Nsbn3t sbn3 t3 vdd vdd pmos_lvt l=20n nfin=8
Nsbn3s sbn3 sign vdd vdd pmos_lvt l=20n nfin=8
Nsbx3t sbn3 t3 sbx3 vss nmos_lvt l=20n nfin=8
Nsbx3s sbx3 sign vss vss nmos_lvt l=20n nfin=8
Nsbp3n sbp3 sbn3 vss vss nmos_lvt l=20n nfin=8
Nsbp3p sbp3 sbn3 vdd vdd pmos_lvt l=20n nfin=8
Csbn3 sbn3 vss {0.15f*wirex*cscale}
Csbx3 sbx3 vss {0.15f*wirex*cscale}
Csbp3 sbp3 vss {0.15f*wirex*cscale}
Nsbn2t sbn2 t2 vdd vdd pmos_lvt l=20n nfin=4
Nsbn2s sbn2 sign vdd vdd pmos_lvt l=20n nfin=4
Nsbx2t sbn2 t2 sbx2 vss nmos_lvt l=20n nfin=4
Nsbx2s sbx2 sign vss vss nmos_lvt l=20n nfin=4
Nsbp2n sbp2 sbn2 vss vss nmos_lvt l=20n nfin=4
Nsbp2p sbp2 sbn2 vdd vdd pmos_lvt l=20n nfin=4
Csbn2 sbn2 vss {0.15f*wirex*cscale}
Csbx2 sbx2 vss {0.15f*wirex*cscale}
Csbp2 sbp2 vss {0.15f*wirex*cscale}
Nsbn1t sbn1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nsbn1s sbn1 sign vdd vdd pmos_lvt l=20n nfin=2
Nsbx1t sbn1 t1 sbx1 vss nmos_lvt l=20n nfin=2
Nsbx1s sbx1 sign vss vss nmos_lvt l=20n nfin=2
Nsbp1n sbp1 sbn1 vss vss nmos_lvt l=20n nfin=2
Nsbp1p sbp1 sbn1 vdd vdd pmos_lvt l=20n nfin=2
Csbn1 sbn1 vss {0.15f*wirex*cscale}
Csbx1 sbx1 vss {0.15f*wirex*cscale}
Csbp1 sbp1 vss {0.15f*wirex*cscale}
Nsbn0t sbn0 t0 vdd vdd pmos_lvt l=20n nfin=1
Nsbn0s sbn0 sign vdd vdd pmos_lvt l=20n nfin=1
Nsbx0t sbn0 t0 sbx0 vss nmos_lvt l=20n nfin=1
Nsbx0s sbx0 sign vss vss nmos_lvt l=20n nfin=1
Nsbp0n sbp0 sbn0 vss vss nmos_lvt l=20n nfin=1
Nsbp0p sbp0 sbn0 vdd vdd pmos_lvt l=20n nfin=1
Csbn0 sbn0 vss {0.15f*wirex*cscale}
Csbx0 sbx0 vss {0.15f*wirex*cscale}
Csbp0 sbp0 vss {0.15f*wirex*cscale}

* pb0 units
Nvpb0n3 san3 pb0 san3 vss nmos_lvt l=20n nfin=8
Nvpb0p3 sap3 pb0 sap3 vdd pmos_lvt l=20n nfin=8
Nvpb0n2 san2 pb0 san2 vss nmos_lvt l=20n nfin=4
Nvpb0p2 sap2 pb0 sap2 vdd pmos_lvt l=20n nfin=4
Nvpb0n1 san1 pb0 san1 vss nmos_lvt l=20n nfin=2
Nvpb0p1 sap1 pb0 sap1 vdd pmos_lvt l=20n nfin=2
Nvpb0n0 san0 pb0 san0 vss nmos_lvt l=20n nfin=1
Nvpb0p0 sap0 pb0 sap0 vdd pmos_lvt l=20n nfin=1

* pb2 units
Nvpb2n3 san3 pb2 san3 vss nmos_lvt l=20n nfin=8
Nvpb2p3 sap3 pb2 sap3 vdd pmos_lvt l=20n nfin=8
Nvpb2n2 san2 pb2 san2 vss nmos_lvt l=20n nfin=4
Nvpb2p2 sap2 pb2 sap2 vdd pmos_lvt l=20n nfin=4
Nvpb2n1 san1 pb2 san1 vss nmos_lvt l=20n nfin=2
Nvpb2p1 sap1 pb2 sap1 vdd pmos_lvt l=20n nfin=2
Nvpb2n0 san0 pb2 san0 vss nmos_lvt l=20n nfin=1
Nvpb2p0 sap0 pb2 sap0 vdd pmos_lvt l=20n nfin=1

* pb1 units
Nvpb1n3 sbn3 pb1 sbn3 vss nmos_lvt l=20n nfin=8
Nvpb1p3 sbp3 pb1 sbp3 vdd pmos_lvt l=20n nfin=8
Nvpb1n2 sbn2 pb1 sbn2 vss nmos_lvt l=20n nfin=4
Nvpb1p2 sbp2 pb1 sbp2 vdd pmos_lvt l=20n nfin=4
Nvpb1n1 sbn1 pb1 sbn1 vss nmos_lvt l=20n nfin=2
Nvpb1p1 sbp1 pb1 sbp1 vdd pmos_lvt l=20n nfin=2
Nvpb1n0 sbn0 pb1 sbn0 vss nmos_lvt l=20n nfin=1
Nvpb1p0 sbp0 pb1 sbp0 vdd pmos_lvt l=20n nfin=1

* pb3 units
Nvpb3n3 sbn3 pb3 sbn3 vss nmos_lvt l=20n nfin=8
Nvpb3p3 sbp3 pb3 sbp3 vdd pmos_lvt l=20n nfin=8
Nvpb3n2 sbn2 pb3 sbn2 vss nmos_lvt l=20n nfin=4
Nvpb3p2 sbp2 pb3 sbp2 vdd pmos_lvt l=20n nfin=4
Nvpb3n1 sbn1 pb3 sbn1 vss nmos_lvt l=20n nfin=2
Nvpb3p1 sbp1 pb3 sbp1 vdd pmos_lvt l=20n nfin=2
Nvpb3n0 sbn0 pb3 sbn0 vss nmos_lvt l=20n nfin=1
Nvpb3p0 sbp0 pb3 sbp0 vdd pmos_lvt l=20n nfin=1

* latch clocks
* The latches take ph0 and ph180 through their own 1 fin inverters, so the four mux phases carry equal loads.
Npk0 lk0 ph0 vdd vdd pmos_lvt l=20n nfin=1
Nnk0 lk0 ph0 vss vss nmos_lvt l=20n nfin=1
Npk2 lk2 ph180 vdd vdd pmos_lvt l=20n nfin=1
Nnk2 lk2 ph180 vss vss nmos_lvt l=20n nfin=1
Clk0 lk0 vss {0.15f*wirex*cscale}
Clk2 lk2 vss {0.15f*wirex*cscale}

* retime d2 while ph0 is high, 2 fin path and 1 fin keeper
Npl2i1 ul2 d2 vdd vdd pmos_lvt l=20n nfin=2
Npl2i2 ml2 lk0 ul2 vdd pmos_lvt l=20n nfin=2
Nnl2i2 ml2 lk2 vl2 vss nmos_lvt l=20n nfin=2
Nnl2i1 vl2 d2 vss vss nmos_lvt l=20n nfin=2
Npl2o e2 ml2 vdd vdd pmos_lvt l=20n nfin=2
Nnl2o e2 ml2 vss vss nmos_lvt l=20n nfin=2
Npl2f1 wl2 e2 vdd vdd pmos_lvt l=20n nfin=1
Npl2f2 ml2 lk2 wl2 vdd pmos_lvt l=20n nfin=1
Nnl2f2 ml2 lk0 xl2 vss nmos_lvt l=20n nfin=1
Nnl2f1 xl2 e2 vss vss nmos_lvt l=20n nfin=1
Cul2 ul2 vss {0.15f*wirex*cscale}
Cvl2 vl2 vss {0.15f*wirex*cscale}
Cml2 ml2 vss {0.15f*wirex*cscale}
Ce2 e2 vss {0.15f*wirex*cscale}
Cwl2 wl2 vss {0.15f*wirex*cscale}
Cxl2 xl2 vss {0.15f*wirex*cscale}

* retime d3 while ph0 is high, then while ph180 is high
Npl3i1 ul3 d3 vdd vdd pmos_lvt l=20n nfin=2
Npl3i2 ml3 lk0 ul3 vdd pmos_lvt l=20n nfin=2
Nnl3i2 ml3 lk2 vl3 vss nmos_lvt l=20n nfin=2
Nnl3i1 vl3 d3 vss vss nmos_lvt l=20n nfin=2
Npl3o f3 ml3 vdd vdd pmos_lvt l=20n nfin=2
Nnl3o f3 ml3 vss vss nmos_lvt l=20n nfin=2
Npl3f1 wl3 f3 vdd vdd pmos_lvt l=20n nfin=1
Npl3f2 ml3 lk2 wl3 vdd pmos_lvt l=20n nfin=1
Nnl3f2 ml3 lk0 xl3 vss nmos_lvt l=20n nfin=1
Nnl3f1 xl3 f3 vss vss nmos_lvt l=20n nfin=1
Cul3 ul3 vss {0.15f*wirex*cscale}
Cvl3 vl3 vss {0.15f*wirex*cscale}
Cml3 ml3 vss {0.15f*wirex*cscale}
Cf3 f3 vss {0.15f*wirex*cscale}
Cwl3 wl3 vss {0.15f*wirex*cscale}
Cxl3 xl3 vss {0.15f*wirex*cscale}
Npl4i1 ul4 f3 vdd vdd pmos_lvt l=20n nfin=2
Npl4i2 ml4 lk2 ul4 vdd pmos_lvt l=20n nfin=2
Nnl4i2 ml4 lk0 vl4 vss nmos_lvt l=20n nfin=2
Nnl4i1 vl4 f3 vss vss nmos_lvt l=20n nfin=2
Npl4o e3 ml4 vdd vdd pmos_lvt l=20n nfin=2
Nnl4o e3 ml4 vss vss nmos_lvt l=20n nfin=2
Npl4f1 wl4 e3 vdd vdd pmos_lvt l=20n nfin=1
Npl4f2 ml4 lk0 wl4 vdd pmos_lvt l=20n nfin=1
Nnl4f2 ml4 lk2 xl4 vss nmos_lvt l=20n nfin=1
Nnl4f1 xl4 e3 vss vss nmos_lvt l=20n nfin=1
Cul4 ul4 vss {0.15f*wirex*cscale}
Cvl4 vl4 vss {0.15f*wirex*cscale}
Cml4 ml4 vss {0.15f*wirex*cscale}
Ce3 e3 vss {0.15f*wirex*cscale}
Cwl4 wl4 vss {0.15f*wirex*cscale}
Cxl4 xl4 vss {0.15f*wirex*cscale}

* 4:1 mux
* Bit k pulls mux low while ph(k+3) and ph(k) are high, and high while ph(k+1) and ph(k+2) are low.
* The phase that opens the window is placed in the middle of each stack, so the node next to mux
* has followed the previous bit. 3 fin N and 4 fin P give equal rise and fall at out.
Nnm0a mux c3 sn0 vss nmos_lvt l=20n nfin=3
Nnm0b sn0 c0 tn0 vss nmos_lvt l=20n nfin=3
Nnm0c tn0 d0 vss vss nmos_lvt l=20n nfin=3
Npm0a mux c1 sp0 vdd pmos_lvt l=20n nfin=4
Npm0b sp0 c2 tp0 vdd pmos_lvt l=20n nfin=4
Npm0c tp0 d0 vdd vdd pmos_lvt l=20n nfin=4
Nnm1a mux c0 sn1 vss nmos_lvt l=20n nfin=3
Nnm1b sn1 c1 tn1 vss nmos_lvt l=20n nfin=3
Nnm1c tn1 d1 vss vss nmos_lvt l=20n nfin=3
Npm1a mux c2 sp1 vdd pmos_lvt l=20n nfin=4
Npm1b sp1 c3 tp1 vdd pmos_lvt l=20n nfin=4
Npm1c tp1 d1 vdd vdd pmos_lvt l=20n nfin=4
Nnm2a mux c1 sn2 vss nmos_lvt l=20n nfin=3
Nnm2b sn2 c2 tn2 vss nmos_lvt l=20n nfin=3
Nnm2c tn2 e2 vss vss nmos_lvt l=20n nfin=3
Npm2a mux c3 sp2 vdd pmos_lvt l=20n nfin=4
Npm2b sp2 c0 tp2 vdd pmos_lvt l=20n nfin=4
Npm2c tp2 e2 vdd vdd pmos_lvt l=20n nfin=4
Nnm3a mux c2 sn3 vss nmos_lvt l=20n nfin=3
Nnm3b sn3 c3 tn3 vss nmos_lvt l=20n nfin=3
Nnm3c tn3 e3 vss vss nmos_lvt l=20n nfin=3
Npm3a mux c0 sp3 vdd pmos_lvt l=20n nfin=4
Npm3b sp3 c1 tp3 vdd pmos_lvt l=20n nfin=4
Npm3c tp3 e3 vdd vdd pmos_lvt l=20n nfin=4
Csn0 sn0 vss {0.15f*wirex*cscale}
Ctn0 tn0 vss {0.15f*wirex*cscale}
Csp0 sp0 vss {0.15f*wirex*cscale}
Ctp0 tp0 vss {0.15f*wirex*cscale}
Csn1 sn1 vss {0.15f*wirex*cscale}
Ctn1 tn1 vss {0.15f*wirex*cscale}
Csp1 sp1 vss {0.15f*wirex*cscale}
Ctp1 tp1 vss {0.15f*wirex*cscale}
Csn2 sn2 vss {0.15f*wirex*cscale}
Ctn2 tn2 vss {0.15f*wirex*cscale}
Csp2 sp2 vss {0.15f*wirex*cscale}
Ctp2 tp2 vss {0.15f*wirex*cscale}
Csn3 sn3 vss {0.15f*wirex*cscale}
Ctn3 tn3 vss {0.15f*wirex*cscale}
Csp3 sp3 vss {0.15f*wirex*cscale}
Ctp3 tp3 vss {0.15f*wirex*cscale}
Cmux mux vss {0.15f*wirex*cscale}

* output inverter, 4 fins into the driver's gating
Npo out mux vdd vdd pmos_lvt l=20n nfin=4
Nno out mux vss vss nmos_lvt l=20n nfin=4
Cout out vss {0.15f*wirex*cscale}
.ends zss_ser4
