* sampling latch
.subckt zss_slicer din vref clk cal tsign t5 t4 t3 t2 t1 t0 q qb vdd vss

* own clock buffer
* The slicer's tail and precharge hang behind two inverters, so the delay line sees one small gate
* and the divider's state never reaches the slicer's clock edge.
Nclkinvn clk_bar clk vss vss nmos_lvt l=20n nfin=2
Nclkinvp clk_bar clk vdd vdd pmos_lvt l=20n nfin=2
Nsamplen sample clk_bar vss vss nmos_lvt l=20n nfin=8
Nsamplep sample clk_bar vdd vdd pmos_lvt l=20n nfin=8

* input select, two fins to keep the gate time constant near 1 ps
* The reference side has an always-on copy of the pad gate, so both input gates see the same
* series resistance and kickback. Without it the slicer showed 7 mV of offset at ss_0c.
Ncalinvn calb cal vss vss nmos_rvt l=20n nfin=1
Ncalinvp calb cal vdd vdd pmos_rvt l=20n nfin=1
Npadn din calb data_gate vss nmos_lvt l=20n nfin=2
Npadp din cal data_gate vdd pmos_lvt l=20n nfin=2
Ncaln vref cal data_gate vss nmos_lvt l=20n nfin=2
Ncalp vref calb data_gate vdd pmos_lvt l=20n nfin=2
Nrefn vref vdd ref_gate vss nmos_lvt l=20n nfin=2
Nrefp vref vss ref_gate vdd pmos_lvt l=20n nfin=2

* input pair and tail
* The tail is seven times the pair, so the pair's sources stay near 15 mV and I/gm stays above 0.1 V at ss_0c.
Ntail tail sample vss vss nmos_slvt l=20n nfin=28
Nindata int_data data_gate tail vss nmos_slvt l=20n nfin=4
Ninref int_ref ref_gate tail vss nmos_slvt l=20n nfin=4

* regenerative pairs, two fins resolve 10 mV in 70 ps at ss_0c
Nlatndata out_data out_ref int_data vss nmos_lvt l=20n nfin=2
Nlatnref out_ref out_data int_ref vss nmos_lvt l=20n nfin=2
Nlatpdata out_data out_ref vdd vdd pmos_lvt l=20n nfin=2
Nlatpref out_ref out_data vdd vdd pmos_lvt l=20n nfin=2

* precharge, six fins on each integrating node
Npreoutdata out_data sample vdd vdd pmos_lvt l=20n nfin=2
Npreoutref out_ref sample vdd vdd pmos_lvt l=20n nfin=2
Npreintdata int_data sample vdd vdd pmos_lvt l=20n nfin=6
Npreintref int_ref sample vdd vdd pmos_lvt l=20n nfin=6
* The trim bank and its dummy have their own precharge. Recharged only through the steering
* switches, the bank held 75 mV under vdd at the end of a 120 ps precharge at ss_0c at full trim,
* which moved the trip point with the strobe's duty.
Nprebank bank sample vdd vdd pmos_lvt l=20n nfin=6
Npredummy dummy sample vdd vdd pmos_lvt l=20n nfin=6

* output buffers
* Inverters isolate the regenerative nodes from the output latch. Driven straight into a NAND latch,
* each node saw a load that depended on the stored bit, which gave 16 mV of hysteresis at ff_105c.
Nsetinvn set out_data vss vss nmos_lvt l=20n nfin=1
Nsetinvp set out_data vdd vdd pmos_lvt l=20n nfin=2
Nresetinvn reset out_ref vss vss nmos_lvt l=20n nfin=1
Nresetinvp reset out_ref vdd vdd pmos_lvt l=20n nfin=2

* output latch, four-fin series PMOS to match the two-fin NMOS
Nqn1 qb set vss vss nmos_lvt l=20n nfin=2
Nqn2 qb q vss vss nmos_lvt l=20n nfin=1
Nqp1 qb_mid set vdd vdd pmos_lvt l=20n nfin=4
Nqp2 qb q qb_mid vdd pmos_lvt l=20n nfin=4
Nqbn1 q reset vss vss nmos_lvt l=20n nfin=2
Nqbn2 q qb vss vss nmos_lvt l=20n nfin=1
Nqbp1 q_mid reset vdd vdd pmos_lvt l=20n nfin=4
Nqbp2 q qb q_mid vdd pmos_lvt l=20n nfin=4

* sign buffers
* Both polarities of the sign come from equal buffers, so the steering gates bounce alike.
* With tsign driving one side straight from the port, codes +0 and -0 were 10 mV apart at ff_105c.
Nsigninvn tsignb tsign vss vss nmos_lvt l=20n nfin=2
Nsigninvp tsignb tsign vdd vdd pmos_lvt l=20n nfin=2
Nsignbufn sign tsignb vss vss nmos_lvt l=20n nfin=2
Nsignbufp sign tsignb vdd vdd pmos_lvt l=20n nfin=2

* trim bit inverters, static, one fin
Nt0invn t0b t0 vss vss nmos_lvt l=20n nfin=1
Nt0invp t0b t0 vdd vdd pmos_lvt l=20n nfin=1
Nt1invn t1b t1 vss vss nmos_lvt l=20n nfin=1
Nt1invp t1b t1 vdd vdd pmos_lvt l=20n nfin=1
Nt2invn t2b t2 vss vss nmos_lvt l=20n nfin=1
Nt2invp t2b t2 vdd vdd pmos_lvt l=20n nfin=1
Nt3invn t3b t3 vss vss nmos_lvt l=20n nfin=1
Nt3invp t3b t3 vdd vdd pmos_lvt l=20n nfin=1
Nt4invn t4b t4 vss vss nmos_lvt l=20n nfin=1
Nt4invp t4b t4 vdd vdd pmos_lvt l=20n nfin=1
Nt5invn t5b t5 vss vss nmos_lvt l=20n nfin=1
Nt5invp t5b t5 vdd vdd pmos_lvt l=20n nfin=1

* sign steering, twelve fins so the bank follows its node during integration
* The trim bank goes to the side that tsign picks and an identical bank held off goes to the other,
* so both integrating nodes always carry the same switch and bus load and codes +0 and -0 agree.
* With tsign high the bank slows the data side, so a positive code raises the trip point of din.
Nbankdata int_data tsignb bank vdd pmos_slvt l=20n nfin=12
Nbankref int_ref sign bank vdd pmos_slvt l=20n nfin=12
Ndummydata int_data sign dummy vdd pmos_slvt l=20n nfin=12
Ndummyref int_ref tsignb dummy vdd pmos_slvt l=20n nfin=12

* trim capacitors, binary steps of 110 aF, switch fins growing with the capacitor
* A set bit ties the bottom plate to vdd. A clear bit leaves the capacitor in series with its plate
* node, which carries about 0.165 fF, so each value is solved for its step with that load. A plain
* switch on the top plate can't make a step this small once its node carries wire load. Steps of
* 80 aF gave only +-90 mV at ss_0c with the input pair at the common mode of calibration. Steps of
* 145 and 190 aF left the slicer without a decision at ss_0c with doubled wire loads.
C0 bank plate0 {0.201f*cscale}
C1 bank plate1 {0.330f*cscale}
C2 bank plate2 {0.568f*cscale}
C3 bank plate3 {1.022f*cscale}
C4 bank plate4 {1.912f*cscale}
C5 bank plate5 {3.678f*cscale}
Nsw0 plate0 t0b vdd vdd pmos_lvt l=20n nfin=1
Nsw1 plate1 t1b vdd vdd pmos_lvt l=20n nfin=1
Nsw2 plate2 t2b vdd vdd pmos_lvt l=20n nfin=1
Nsw3 plate3 t3b vdd vdd pmos_lvt l=20n nfin=2
Nsw4 plate4 t4b vdd vdd pmos_lvt l=20n nfin=3
Nsw5 plate5 t5b vdd vdd pmos_lvt l=20n nfin=6

* dummy bank, held off
Cdummy0 dummy dummy_plate0 {0.201f*cscale}
Cdummy1 dummy dummy_plate1 {0.330f*cscale}
Cdummy2 dummy dummy_plate2 {0.568f*cscale}
Cdummy3 dummy dummy_plate3 {1.022f*cscale}
Cdummy4 dummy dummy_plate4 {1.912f*cscale}
Cdummy5 dummy dummy_plate5 {3.678f*cscale}
Nswoff0 dummy_plate0 vdd vdd vdd pmos_lvt l=20n nfin=1
Nswoff1 dummy_plate1 vdd vdd vdd pmos_lvt l=20n nfin=1
Nswoff2 dummy_plate2 vdd vdd vdd pmos_lvt l=20n nfin=1
Nswoff3 dummy_plate3 vdd vdd vdd pmos_lvt l=20n nfin=2
Nswoff4 dummy_plate4 vdd vdd vdd pmos_lvt l=20n nfin=3
Nswoff5 dummy_plate5 vdd vdd vdd pmos_lvt l=20n nfin=6

* wire loads
Cclk_bar clk_bar vss {0.15f*wirex*cscale}
Csample sample vss {0.15f*wirex*cscale}
Ccalb calb vss {0.15f*wirex*cscale}
Cdata_gate data_gate vss {0.15f*wirex*cscale}
Cref_gate ref_gate vss {0.15f*wirex*cscale}
Ctail tail vss {0.15f*wirex*cscale}
Cint_data int_data vss {0.15f*wirex*cscale}
Cint_ref int_ref vss {0.15f*wirex*cscale}
Cout_data out_data vss {0.15f*wirex*cscale}
Cout_ref out_ref vss {0.15f*wirex*cscale}
Cset set vss {0.15f*wirex*cscale}
Creset reset vss {0.15f*wirex*cscale}
Cq_mid q_mid vss {0.15f*wirex*cscale}
Cqb_mid qb_mid vss {0.15f*wirex*cscale}
Cq q vss {0.15f*wirex*cscale}
Cqb qb vss {0.15f*wirex*cscale}
Ctsignb tsignb vss {0.15f*wirex*cscale}
Csign sign vss {0.15f*wirex*cscale}
Ct0b t0b vss {0.15f*wirex*cscale}
Ct1b t1b vss {0.15f*wirex*cscale}
Ct2b t2b vss {0.15f*wirex*cscale}
Ct3b t3b vss {0.15f*wirex*cscale}
Ct4b t4b vss {0.15f*wirex*cscale}
Ct5b t5b vss {0.15f*wirex*cscale}
Cbank bank vss {0.15f*wirex*cscale}
Cdummy dummy vss {0.15f*wirex*cscale}
Cplate0 plate0 vss {0.15f*wirex*cscale}
Cplate1 plate1 vss {0.15f*wirex*cscale}
Cplate2 plate2 vss {0.15f*wirex*cscale}
Cplate3 plate3 vss {0.15f*wirex*cscale}
Cplate4 plate4 vss {0.15f*wirex*cscale}
Cplate5 plate5 vss {0.15f*wirex*cscale}
Cdummy_plate0 dummy_plate0 vss {0.15f*wirex*cscale}
Cdummy_plate1 dummy_plate1 vss {0.15f*wirex*cscale}
Cdummy_plate2 dummy_plate2 vss {0.15f*wirex*cscale}
Cdummy_plate3 dummy_plate3 vss {0.15f*wirex*cscale}
Cdummy_plate4 dummy_plate4 vss {0.15f*wirex*cscale}
Cdummy_plate5 dummy_plate5 vss {0.15f*wirex*cscale}
.ends zss_slicer
