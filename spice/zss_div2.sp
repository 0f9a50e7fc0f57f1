* strobe divide by two
.subckt zss_div2 clock clockb rstb q qb m mb rclk vdd vss

* clock buffers, each matched to a slicer's own
Nclkinvn clk_bar clock vss vss nmos_lvt l=20n nfin=2
Nclkinvp clk_bar clock vdd vdd pmos_lvt l=20n nfin=2
Nclkn clk clk_bar vss vss nmos_lvt l=20n nfin=8
Nclkp clk clk_bar vdd vdd pmos_lvt l=20n nfin=8
Nclkbinvn clkb_bar clockb vss vss nmos_lvt l=20n nfin=2
Nclkbinvp clkb_bar clockb vdd vdd pmos_lvt l=20n nfin=2
Nclkbn clkb clkb_bar vss vss nmos_lvt l=20n nfin=8
Nclkbp clkb clkb_bar vdd vdd pmos_lvt l=20n nfin=8

* reset inverter, static, one fin
Nrstinvn rst rstb vss vss nmos_rvt l=20n nfin=1
Nrstinvp rst rstb vdd vdd pmos_rvt l=20n nfin=1

* master latch, open while clk is low
* Two-fin input stages and one-fin feedback, so the input always overrides the held state.
Nmasterinp1 master_in_p qb vdd vdd pmos_lvt l=20n nfin=2
Nmasterinp2 master clk master_in_p vdd pmos_lvt l=20n nfin=2
Nmasterinn2 master clkb master_in_n vss nmos_lvt l=20n nfin=2
Nmasterinn1 master_in_n qb vss vss nmos_lvt l=20n nfin=2
Nmasternorp1 m_nor_mid rst vdd vdd pmos_lvt l=20n nfin=4
Nmasternorp2 m master m_nor_mid vdd pmos_lvt l=20n nfin=4
Nmasternorn1 m master vss vss nmos_lvt l=20n nfin=2
Nmasternorn2 m rst vss vss nmos_lvt l=20n nfin=2
Nmasterfbp1 master_fb_p m vdd vdd pmos_lvt l=20n nfin=1
Nmasterfbp2 master clkb master_fb_p vdd pmos_lvt l=20n nfin=1
Nmasterfbn2 master clk master_fb_n vss nmos_lvt l=20n nfin=1
Nmasterfbn1 master_fb_n m vss vss nmos_lvt l=20n nfin=1

* slave latch, open while clk is high
Nslaveinp1 slave_in_p m vdd vdd pmos_lvt l=20n nfin=2
Nslaveinp2 slave clkb slave_in_p vdd pmos_lvt l=20n nfin=2
Nslaveinn2 slave clk slave_in_n vss nmos_lvt l=20n nfin=2
Nslaveinn1 slave_in_n m vss vss nmos_lvt l=20n nfin=2
Nslavenorp1 q_nor_mid rst vdd vdd pmos_lvt l=20n nfin=4
Nslavenorp2 q slave q_nor_mid vdd pmos_lvt l=20n nfin=4
Nslavenorn1 q slave vss vss nmos_lvt l=20n nfin=2
Nslavenorn2 q rst vss vss nmos_lvt l=20n nfin=2
Nslavefbp1 slave_fb_p q vdd vdd pmos_lvt l=20n nfin=1
Nslavefbp2 slave clk slave_fb_p vdd pmos_lvt l=20n nfin=1
Nslavefbn2 slave clkb slave_fb_n vss nmos_lvt l=20n nfin=1
Nslavefbn1 slave_fb_n q vss vss nmos_lvt l=20n nfin=1

* complementary outputs, three-fin PMOS to drive a stage clock with even edges
Nmbn mb m vss vss nmos_lvt l=20n nfin=2
Nmbp mb m vdd vdd pmos_lvt l=20n nfin=3
Nqbn qb q vss vss nmos_lvt l=20n nfin=2
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=3

* rclk, the master output buffered for the logic's clock input: the routed root buffer behind 3 fF.
* Two fins at m move its edges 1.1 ps later at ss_0c; one fin would halve that and add 6 ps to rclk.
* Six fins drive that load 23 ps after m with 16 ps edges (20 to 80 %) at ss_0c, 13 ps after m at ff_0c.
Nrclkinvn rclk_bar m vss vss nmos_lvt l=20n nfin=2
Nrclkinvp rclk_bar m vdd vdd pmos_lvt l=20n nfin=2
Nrclkn rclk rclk_bar vss vss nmos_lvt l=20n nfin=6
Nrclkp rclk rclk_bar vdd vdd pmos_lvt l=20n nfin=6

* wire loads
Cclk_bar clk_bar vss {0.15f*wirex*cscale}
Cclk clk vss {0.15f*wirex*cscale}
Cclkb_bar clkb_bar vss {0.15f*wirex*cscale}
Cclkb clkb vss {0.15f*wirex*cscale}
Crst rst vss {0.15f*wirex*cscale}
Cmaster master vss {0.15f*wirex*cscale}
Cmaster_in_p master_in_p vss {0.15f*wirex*cscale}
Cmaster_in_n master_in_n vss {0.15f*wirex*cscale}
Cmaster_fb_p master_fb_p vss {0.15f*wirex*cscale}
Cmaster_fb_n master_fb_n vss {0.15f*wirex*cscale}
Cm_nor_mid m_nor_mid vss {0.15f*wirex*cscale}
Cslave slave vss {0.15f*wirex*cscale}
Cslave_in_p slave_in_p vss {0.15f*wirex*cscale}
Cslave_in_n slave_in_n vss {0.15f*wirex*cscale}
Cslave_fb_p slave_fb_p vss {0.15f*wirex*cscale}
Cslave_fb_n slave_fb_n vss {0.15f*wirex*cscale}
Cq_nor_mid q_nor_mid vss {0.15f*wirex*cscale}
Cm m vss {0.15f*wirex*cscale}
Cmb mb vss {0.15f*wirex*cscale}
Cq q vss {0.15f*wirex*cscale}
Cqb qb vss {0.15f*wirex*cscale}
Crclk_bar rclk_bar vss {0.15f*wirex*cscale}
.ends zss_div2
