* strobe receiver
.subckt zss_dqsrx inp inn lclk cal en out outb vdd vss

* self-biased amplifier, lvt pairs for speed at ss with rail-to-rail inputs
Nbias_n bias inp tail_n vss nmos_lvt l=20n nfin=8
Nbias_p bias inp tail_p vdd pmos_lvt l=20n nfin=8
Namp_n amp inn tail_n vss nmos_lvt l=20n nfin=8
Namp_p amp inn tail_p vdd pmos_lvt l=20n nfin=8
Ntail_n tail_n bias vss vss nmos_lvt l=20n nfin=16
Ntail_p tail_p bias vdd vdd pmos_lvt l=20n nfin=16

* mode decode (run = en and not cal, local = en and cal)
Ncalb_n calb cal vss vss nmos_rvt l=20n nfin=1
Ncalb_p calb cal vdd vdd pmos_rvt l=20n nfin=1
Nenb_n enb en vss vss nmos_rvt l=20n nfin=1
Nenb_p enb en vdd vdd pmos_rvt l=20n nfin=1
Nrun_n1 run enb vss vss nmos_rvt l=20n nfin=1
Nrun_n2 run cal vss vss nmos_rvt l=20n nfin=1
Nrun_p1 run_x enb vdd vdd pmos_rvt l=20n nfin=1
Nrun_p2 run cal run_x vdd pmos_rvt l=20n nfin=1
Nlocal_n1 local enb vss vss nmos_rvt l=20n nfin=1
Nlocal_n2 local calb vss vss nmos_rvt l=20n nfin=1
Nlocal_p1 local_x enb vdd vdd pmos_rvt l=20n nfin=1
Nlocal_p2 local calb local_x vdd pmos_rvt l=20n nfin=1

* strobe select, out = amp.run + lclk.local so that en low parks out low
Nsa_p sel_a amp vdd vdd pmos_lvt l=20n nfin=3
Nsa_pr sel_a run vdd vdd pmos_rvt l=20n nfin=1
Nsa_n sel_a amp sa1 vss nmos_lvt l=20n nfin=4
Nsa_nr sa1 run vss vss nmos_rvt l=20n nfin=4
Nsl_p sel_l lclk vdd vdd pmos_rvt l=20n nfin=2
Nsl_pr sel_l local vdd vdd pmos_rvt l=20n nfin=1
Nsl_n sel_l lclk sl1 vss nmos_rvt l=20n nfin=2
Nsl_nr sl1 local vss vss nmos_rvt l=20n nfin=2

* output stage sized for nine delay-line inputs
Nout_pa out sel_a vdd vdd pmos_lvt l=20n nfin=8
Nout_pl out sel_l vdd vdd pmos_lvt l=20n nfin=8
Nout_na out sel_a mx1 vss nmos_lvt l=20n nfin=7
Nout_nl mx1 sel_l vss vss nmos_lvt l=20n nfin=7

* complement
Noutb_n outb out vss vss nmos_lvt l=20n nfin=2
Noutb_p outb out vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cbias bias vss {0.15f*wirex*cscale}
Camp amp vss {0.15f*wirex*cscale}
Ctail_n tail_n vss {0.15f*wirex*cscale}
Ctail_p tail_p vss {0.15f*wirex*cscale}
Ccalb calb vss {0.15f*wirex*cscale}
Cenb enb vss {0.15f*wirex*cscale}
Crun run vss {0.15f*wirex*cscale}
Crun_x run_x vss {0.15f*wirex*cscale}
Clocal local vss {0.15f*wirex*cscale}
Clocal_x local_x vss {0.15f*wirex*cscale}
Csel_a sel_a vss {0.15f*wirex*cscale}
Csa1 sa1 vss {0.15f*wirex*cscale}
Csel_l sel_l vss {0.15f*wirex*cscale}
Csl1 sl1 vss {0.15f*wirex*cscale}
Cmx1 mx1 vss {0.15f*wirex*cscale}
Cout out vss {0.15f*wirex*cscale}
Coutb outb vss {0.15f*wirex*cscale}
.ends zss_dqsrx
