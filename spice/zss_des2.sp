* one to two deserialiser
.subckt zss_des2 d clk2 clk2b q0 q1 vdd vss

* capture clocks, four inverters each
* The stages take their bits about 45 ps after the divider's edges at ss_0c. A slicer at full trim
* settles up to 100 ps after its clock there, while each stage has about 200 ps of hold to spare.
Nclk2inv1n clk2_1 clk2 vss vss nmos_lvt l=20n nfin=1
Nclk2inv1p clk2_1 clk2 vdd vdd pmos_lvt l=20n nfin=1
Nclk2inv2n clk2_2 clk2_1 vss vss nmos_lvt l=20n nfin=1
Nclk2inv2p clk2_2 clk2_1 vdd vdd pmos_lvt l=20n nfin=1
Nclk2inv3n clk2_3 clk2_2 vss vss nmos_lvt l=20n nfin=1
Nclk2inv3p clk2_3 clk2_2 vdd vdd pmos_lvt l=20n nfin=1
Nclk2inv4n even_clk clk2_3 vss vss nmos_lvt l=20n nfin=2
Nclk2inv4p even_clk clk2_3 vdd vdd pmos_lvt l=20n nfin=2
Nclk2binv1n clk2b_1 clk2b vss vss nmos_lvt l=20n nfin=1
Nclk2binv1p clk2b_1 clk2b vdd vdd pmos_lvt l=20n nfin=1
Nclk2binv2n clk2b_2 clk2b_1 vss vss nmos_lvt l=20n nfin=1
Nclk2binv2p clk2b_2 clk2b_1 vdd vdd pmos_lvt l=20n nfin=1
Nclk2binv3n clk2b_3 clk2b_2 vss vss nmos_lvt l=20n nfin=1
Nclk2binv3p clk2b_3 clk2b_2 vdd vdd pmos_lvt l=20n nfin=1
Nclk2binv4n odd_clk clk2b_3 vss vss nmos_lvt l=20n nfin=2
Nclk2binv4p odd_clk clk2b_3 vdd vdd pmos_lvt l=20n nfin=2

* even flop on clk2, two fins on clocked and series devices, one-fin rvt keepers
* True single-phase flops need no complementary clock, so the skew between clk2 and clk2b can't race them.
* Weak keepers hold the nodes that a plain single-phase flop leaves floating. Without them the
* operating point of a deck with both stages and the divider did not converge at ss_0c.
Neven1p1 even_x1 d vdd vdd pmos_lvt l=20n nfin=2
Neven1p2 even_a even_clk even_x1 vdd pmos_lvt l=20n nfin=2
Neven1n even_a d vss vss nmos_lvt l=20n nfin=1
Neven2p even_b even_clk vdd vdd pmos_lvt l=20n nfin=1
Neven2n1 even_b even_a even_x2 vss nmos_lvt l=20n nfin=2
Neven2n2 even_x2 even_clk vss vss nmos_lvt l=20n nfin=2
Neven3p even_qb even_b vdd vdd pmos_lvt l=20n nfin=2
Neven3n1 even_qb even_clk even_x3 vss nmos_lvt l=20n nfin=2
Neven3n2 even_x3 even_b vss vss nmos_lvt l=20n nfin=2
Nevenoutn q0 even_qb vss vss nmos_lvt l=20n nfin=1
Nevenoutp q0 even_qb vdd vdd pmos_lvt l=20n nfin=1
Nevenkeepa even_a even_b vdd vdd pmos_rvt l=20n nfin=1
Nevenkeepb even_b even_qb vdd vdd pmos_rvt l=20n nfin=1
Nevenkeepqn even_qb q0 vss vss nmos_rvt l=20n nfin=1
Nevenkeepqp even_qb q0 vdd vdd pmos_rvt l=20n nfin=1

* odd flop on clk2b, same sizes
Nodd1p1 odd_x1 d vdd vdd pmos_lvt l=20n nfin=2
Nodd1p2 odd_a odd_clk odd_x1 vdd pmos_lvt l=20n nfin=2
Nodd1n odd_a d vss vss nmos_lvt l=20n nfin=1
Nodd2p odd_b odd_clk vdd vdd pmos_lvt l=20n nfin=1
Nodd2n1 odd_b odd_a odd_x2 vss nmos_lvt l=20n nfin=2
Nodd2n2 odd_x2 odd_clk vss vss nmos_lvt l=20n nfin=2
Nodd3p odd_qb odd_b vdd vdd pmos_lvt l=20n nfin=2
Nodd3n1 odd_qb odd_clk odd_x3 vss nmos_lvt l=20n nfin=2
Nodd3n2 odd_x3 odd_b vss vss nmos_lvt l=20n nfin=2
Noddoutn q1 odd_qb vss vss nmos_lvt l=20n nfin=1
Noddoutp q1 odd_qb vdd vdd pmos_lvt l=20n nfin=1
Noddkeepa odd_a odd_b vdd vdd pmos_rvt l=20n nfin=1
Noddkeepb odd_b odd_qb vdd vdd pmos_rvt l=20n nfin=1
Noddkeepqn odd_qb q1 vss vss nmos_rvt l=20n nfin=1
Noddkeepqp odd_qb q1 vdd vdd pmos_rvt l=20n nfin=1

* wire loads
Cclk2_1 clk2_1 vss {0.15f*wirex*cscale}
Cclk2_2 clk2_2 vss {0.15f*wirex*cscale}
Cclk2_3 clk2_3 vss {0.15f*wirex*cscale}
Ceven_clk even_clk vss {0.15f*wirex*cscale}
Cclk2b_1 clk2b_1 vss {0.15f*wirex*cscale}
Cclk2b_2 clk2b_2 vss {0.15f*wirex*cscale}
Cclk2b_3 clk2b_3 vss {0.15f*wirex*cscale}
Codd_clk odd_clk vss {0.15f*wirex*cscale}
Ceven_x1 even_x1 vss {0.15f*wirex*cscale}
Ceven_a even_a vss {0.15f*wirex*cscale}
Ceven_b even_b vss {0.15f*wirex*cscale}
Ceven_x2 even_x2 vss {0.15f*wirex*cscale}
Ceven_x3 even_x3 vss {0.15f*wirex*cscale}
Ceven_qb even_qb vss {0.15f*wirex*cscale}
Cq0 q0 vss {0.15f*wirex*cscale}
Codd_x1 odd_x1 vss {0.15f*wirex*cscale}
Codd_a odd_a vss {0.15f*wirex*cscale}
Codd_b odd_b vss {0.15f*wirex*cscale}
Codd_x2 odd_x2 vss {0.15f*wirex*cscale}
Codd_x3 odd_x3 vss {0.15f*wirex*cscale}
Codd_qb odd_qb vss {0.15f*wirex*cscale}
Cq1 q1 vss {0.15f*wirex*cscale}
.ends zss_des2
