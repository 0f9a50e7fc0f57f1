* sampling latch
.subckt zss_slicer din vref clk cal tsign t5 t4 t3 t2 t1 t0 q qb vdd vss

* own clock buffer
* The first inverter matches the divider's. The second drives the 100-fin tail, so it has 20 fins.
Nclkinvn clk_bar clk vss vss nmos_lvt l=20n nfin=2
Nclkinvp clk_bar clk vdd vdd pmos_lvt l=20n nfin=2
Nsamplen sample clk_bar vss vss nmos_lvt l=20n nfin=20
Nsamplep sample clk_bar vdd vdd pmos_lvt l=20n nfin=20

* input select, two fins to keep the gate time constant near 1 ps
* The reference side has an always-on copy of the pad gate, so both input gates see the same
* series resistance and kickback.
Ncalinvn calb cal vss vss nmos_rvt l=20n nfin=1
Ncalinvp calb cal vdd vdd pmos_rvt l=20n nfin=1
Npadn din calb data_gate vss nmos_lvt l=20n nfin=2
Npadp din cal data_gate vdd pmos_lvt l=20n nfin=2
Ncaln vref cal data_gate vss nmos_lvt l=20n nfin=2
Ncalp vref calb data_gate vdd pmos_lvt l=20n nfin=2
Nrefn vref vdd ref_gate vss nmos_lvt l=20n nfin=2
Nrefp vref vss ref_gate vdd pmos_lvt l=20n nfin=2

* input pair and tail
* Twenty fins so the fixed wire loads are a small part of each integrating node, and the full bank
* still leaves 25 ps of the phase at 0.32 V at ss_0c with doubled wire loads. The tail is five
* times the pair.
Ntail tail sample vss vss nmos_slvt l=20n nfin=100
Nindata int_data data_gate tail vss nmos_slvt l=20n nfin=20
Ninref int_ref ref_gate tail vss nmos_slvt l=20n nfin=20

* regenerative pairs
* slvt NMOS start the regeneration after a smaller fall of the integrating nodes, about 7 ps sooner
* at full trim than lvt.
Nlatndata out_data out_ref int_data vss nmos_slvt l=20n nfin=5
Nlatnref out_ref out_data int_ref vss nmos_slvt l=20n nfin=5
Nlatpdata out_data out_ref vdd vdd pmos_lvt l=20n nfin=3
Nlatpref out_ref out_data vdd vdd pmos_lvt l=20n nfin=3

* precharge
* Twelve fins on each integrating node recharge the full bank within the precharge phase.
Npreoutdata out_data sample vdd vdd pmos_lvt l=20n nfin=2
Npreoutref out_ref sample vdd vdd pmos_lvt l=20n nfin=2
Npreintdata int_data sample vdd vdd pmos_lvt l=20n nfin=12
Npreintref int_ref sample vdd vdd pmos_lvt l=20n nfin=12

* output buffers
* Inverters isolate the regenerative nodes from the output latch, whose load would otherwise
* depend on the stored bit.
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
* Both polarities of the sign come from equal buffers, so the two banks' selects switch alike.
Nsigninvn tsignb tsign vss vss nmos_lvt l=20n nfin=2
Nsigninvp tsignb tsign vdd vdd pmos_lvt l=20n nfin=2
Nsignbufn sign tsignb vss vss nmos_lvt l=20n nfin=2
Nsignbufp sign tsignb vdd vdd pmos_lvt l=20n nfin=2

* data bank select
* A set bit with tsign high ties its plate on the data side to vdd, which slows that side and raises
* the trip point of din. Each select is a NAND of the bit and the side's sign.
Ndataselp0 select_data0 t0 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp0 select_data0 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln0 select_data0 t0 select_data0_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn0 select_data0_stack sign vss vss nmos_lvt l=20n nfin=1
Ndataselp1 select_data1 t1 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp1 select_data1 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln1 select_data1 t1 select_data1_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn1 select_data1_stack sign vss vss nmos_lvt l=20n nfin=1
Ndataselp2 select_data2 t2 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp2 select_data2 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln2 select_data2 t2 select_data2_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn2 select_data2_stack sign vss vss nmos_lvt l=20n nfin=1
Ndataselp3 select_data3 t3 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp3 select_data3 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln3 select_data3 t3 select_data3_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn3 select_data3_stack sign vss vss nmos_lvt l=20n nfin=1
Ndataselp4 select_data4 t4 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp4 select_data4 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln4 select_data4 t4 select_data4_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn4 select_data4_stack sign vss vss nmos_lvt l=20n nfin=1
Ndataselp5 select_data5 t5 vdd vdd pmos_lvt l=20n nfin=1
Ndataselsignp5 select_data5 sign vdd vdd pmos_lvt l=20n nfin=1
Ndataseln5 select_data5 t5 select_data5_stack vss nmos_lvt l=20n nfin=1
Ndataselsignn5 select_data5_stack sign vss vss nmos_lvt l=20n nfin=1

* data bank, binary steps of 225 aF with bit 0 at 180 aF
* A clear bit leaves its capacitor in series with its plate node, so each value is solved for its
* step with 0.30 fF on the plate, between the plate's load with 1x and 2x wires. Switch fins grow
* with the capacitor. Every plate is tied to vdd through one fin while sample is low, so a clear
* plate floats only during the evaluation.
Cdata0 int_data plate_data0 {0.339f*cscale}
Ndatasw0 plate_data0 select_data0 vdd vdd pmos_lvt l=20n nfin=1
Ndatatie0 plate_data0 sample vdd vdd pmos_lvt l=20n nfin=1
Cdata1 int_data plate_data1 {0.656f*cscale}
Ndatasw1 plate_data1 select_data1 vdd vdd pmos_lvt l=20n nfin=1
Ndatatie1 plate_data1 sample vdd vdd pmos_lvt l=20n nfin=1
Cdata2 int_data plate_data2 {1.137f*cscale}
Ndatasw2 plate_data2 select_data2 vdd vdd pmos_lvt l=20n nfin=2
Ndatatie2 plate_data2 sample vdd vdd pmos_lvt l=20n nfin=1
Cdata3 int_data plate_data3 {2.062f*cscale}
Ndatasw3 plate_data3 select_data3 vdd vdd pmos_lvt l=20n nfin=4
Ndatatie3 plate_data3 sample vdd vdd pmos_lvt l=20n nfin=1
Cdata4 int_data plate_data4 {3.878f*cscale}
Ndatasw4 plate_data4 select_data4 vdd vdd pmos_lvt l=20n nfin=8
Ndatatie4 plate_data4 sample vdd vdd pmos_lvt l=20n nfin=1
Cdata5 int_data plate_data5 {7.488f*cscale}
Ndatasw5 plate_data5 select_data5 vdd vdd pmos_lvt l=20n nfin=14
Ndatatie5 plate_data5 sample vdd vdd pmos_lvt l=20n nfin=1

* reference bank select
Nrefselp0 select_ref0 t0 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp0 select_ref0 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln0 select_ref0 t0 select_ref0_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn0 select_ref0_stack tsignb vss vss nmos_lvt l=20n nfin=1
Nrefselp1 select_ref1 t1 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp1 select_ref1 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln1 select_ref1 t1 select_ref1_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn1 select_ref1_stack tsignb vss vss nmos_lvt l=20n nfin=1
Nrefselp2 select_ref2 t2 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp2 select_ref2 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln2 select_ref2 t2 select_ref2_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn2 select_ref2_stack tsignb vss vss nmos_lvt l=20n nfin=1
Nrefselp3 select_ref3 t3 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp3 select_ref3 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln3 select_ref3 t3 select_ref3_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn3 select_ref3_stack tsignb vss vss nmos_lvt l=20n nfin=1
Nrefselp4 select_ref4 t4 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp4 select_ref4 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln4 select_ref4 t4 select_ref4_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn4 select_ref4_stack tsignb vss vss nmos_lvt l=20n nfin=1
Nrefselp5 select_ref5 t5 vdd vdd pmos_lvt l=20n nfin=1
Nrefselsignp5 select_ref5 tsignb vdd vdd pmos_lvt l=20n nfin=1
Nrefseln5 select_ref5 t5 select_ref5_stack vss nmos_lvt l=20n nfin=1
Nrefselsignn5 select_ref5_stack tsignb vss vss nmos_lvt l=20n nfin=1

* reference bank, as the data bank
Cref0 int_ref plate_ref0 {0.339f*cscale}
Nrefsw0 plate_ref0 select_ref0 vdd vdd pmos_lvt l=20n nfin=1
Nreftie0 plate_ref0 sample vdd vdd pmos_lvt l=20n nfin=1
Cref1 int_ref plate_ref1 {0.656f*cscale}
Nrefsw1 plate_ref1 select_ref1 vdd vdd pmos_lvt l=20n nfin=1
Nreftie1 plate_ref1 sample vdd vdd pmos_lvt l=20n nfin=1
Cref2 int_ref plate_ref2 {1.137f*cscale}
Nrefsw2 plate_ref2 select_ref2 vdd vdd pmos_lvt l=20n nfin=2
Nreftie2 plate_ref2 sample vdd vdd pmos_lvt l=20n nfin=1
Cref3 int_ref plate_ref3 {2.062f*cscale}
Nrefsw3 plate_ref3 select_ref3 vdd vdd pmos_lvt l=20n nfin=4
Nreftie3 plate_ref3 sample vdd vdd pmos_lvt l=20n nfin=1
Cref4 int_ref plate_ref4 {3.878f*cscale}
Nrefsw4 plate_ref4 select_ref4 vdd vdd pmos_lvt l=20n nfin=8
Nreftie4 plate_ref4 sample vdd vdd pmos_lvt l=20n nfin=1
Cref5 int_ref plate_ref5 {7.488f*cscale}
Nrefsw5 plate_ref5 select_ref5 vdd vdd pmos_lvt l=20n nfin=14
Nreftie5 plate_ref5 sample vdd vdd pmos_lvt l=20n nfin=1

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
Cselect_data0 select_data0 vss {0.15f*wirex*cscale}
Cselect_data0_stack select_data0_stack vss {0.15f*wirex*cscale}
Cselect_data1 select_data1 vss {0.15f*wirex*cscale}
Cselect_data1_stack select_data1_stack vss {0.15f*wirex*cscale}
Cselect_data2 select_data2 vss {0.15f*wirex*cscale}
Cselect_data2_stack select_data2_stack vss {0.15f*wirex*cscale}
Cselect_data3 select_data3 vss {0.15f*wirex*cscale}
Cselect_data3_stack select_data3_stack vss {0.15f*wirex*cscale}
Cselect_data4 select_data4 vss {0.15f*wirex*cscale}
Cselect_data4_stack select_data4_stack vss {0.15f*wirex*cscale}
Cselect_data5 select_data5 vss {0.15f*wirex*cscale}
Cselect_data5_stack select_data5_stack vss {0.15f*wirex*cscale}
Cplate_data0 plate_data0 vss {0.15f*wirex*cscale}
Cplate_data1 plate_data1 vss {0.15f*wirex*cscale}
Cplate_data2 plate_data2 vss {0.15f*wirex*cscale}
Cplate_data3 plate_data3 vss {0.15f*wirex*cscale}
Cplate_data4 plate_data4 vss {0.15f*wirex*cscale}
Cplate_data5 plate_data5 vss {0.15f*wirex*cscale}
Cselect_ref0 select_ref0 vss {0.15f*wirex*cscale}
Cselect_ref0_stack select_ref0_stack vss {0.15f*wirex*cscale}
Cselect_ref1 select_ref1 vss {0.15f*wirex*cscale}
Cselect_ref1_stack select_ref1_stack vss {0.15f*wirex*cscale}
Cselect_ref2 select_ref2 vss {0.15f*wirex*cscale}
Cselect_ref2_stack select_ref2_stack vss {0.15f*wirex*cscale}
Cselect_ref3 select_ref3 vss {0.15f*wirex*cscale}
Cselect_ref3_stack select_ref3_stack vss {0.15f*wirex*cscale}
Cselect_ref4 select_ref4 vss {0.15f*wirex*cscale}
Cselect_ref4_stack select_ref4_stack vss {0.15f*wirex*cscale}
Cselect_ref5 select_ref5 vss {0.15f*wirex*cscale}
Cselect_ref5_stack select_ref5_stack vss {0.15f*wirex*cscale}
Cplate_ref0 plate_ref0 vss {0.15f*wirex*cscale}
Cplate_ref1 plate_ref1 vss {0.15f*wirex*cscale}
Cplate_ref2 plate_ref2 vss {0.15f*wirex*cscale}
Cplate_ref3 plate_ref3 vss {0.15f*wirex*cscale}
Cplate_ref4 plate_ref4 vss {0.15f*wirex*cscale}
Cplate_ref5 plate_ref5 vss {0.15f*wirex*cscale}
.ends zss_slicer
