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
