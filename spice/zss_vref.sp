* reference voltage ladder
.subckt zss_vref v5 v4 v3 v2 v1 v0 vref vdd vss

* ladder
* 126 units of 238.1 ohm put the 64 taps between 0.25 and 0.75 of vdd and draw 31 uA at ff.
Rtop vdd tap63 {7500*rscale}
R63 tap63 tap62 {238.1*rscale}
R62 tap62 tap61 {238.1*rscale}
R61 tap61 tap60 {238.1*rscale}
R60 tap60 tap59 {238.1*rscale}
R59 tap59 tap58 {238.1*rscale}
R58 tap58 tap57 {238.1*rscale}
R57 tap57 tap56 {238.1*rscale}
R56 tap56 tap55 {238.1*rscale}
R55 tap55 tap54 {238.1*rscale}
R54 tap54 tap53 {238.1*rscale}
R53 tap53 tap52 {238.1*rscale}
R52 tap52 tap51 {238.1*rscale}
R51 tap51 tap50 {238.1*rscale}
R50 tap50 tap49 {238.1*rscale}
R49 tap49 tap48 {238.1*rscale}
R48 tap48 tap47 {238.1*rscale}
R47 tap47 tap46 {238.1*rscale}
R46 tap46 tap45 {238.1*rscale}
R45 tap45 tap44 {238.1*rscale}
R44 tap44 tap43 {238.1*rscale}
R43 tap43 tap42 {238.1*rscale}
R42 tap42 tap41 {238.1*rscale}
R41 tap41 tap40 {238.1*rscale}
R40 tap40 tap39 {238.1*rscale}
R39 tap39 tap38 {238.1*rscale}
R38 tap38 tap37 {238.1*rscale}
R37 tap37 tap36 {238.1*rscale}
R36 tap36 tap35 {238.1*rscale}
R35 tap35 tap34 {238.1*rscale}
R34 tap34 tap33 {238.1*rscale}
R33 tap33 tap32 {238.1*rscale}
R32 tap32 tap31 {238.1*rscale}
R31 tap31 tap30 {238.1*rscale}
R30 tap30 tap29 {238.1*rscale}
R29 tap29 tap28 {238.1*rscale}
R28 tap28 tap27 {238.1*rscale}
R27 tap27 tap26 {238.1*rscale}
R26 tap26 tap25 {238.1*rscale}
R25 tap25 tap24 {238.1*rscale}
R24 tap24 tap23 {238.1*rscale}
R23 tap23 tap22 {238.1*rscale}
R22 tap22 tap21 {238.1*rscale}
R21 tap21 tap20 {238.1*rscale}
R20 tap20 tap19 {238.1*rscale}
R19 tap19 tap18 {238.1*rscale}
R18 tap18 tap17 {238.1*rscale}
R17 tap17 tap16 {238.1*rscale}
R16 tap16 tap15 {238.1*rscale}
R15 tap15 tap14 {238.1*rscale}
R14 tap14 tap13 {238.1*rscale}
R13 tap13 tap12 {238.1*rscale}
R12 tap12 tap11 {238.1*rscale}
R11 tap11 tap10 {238.1*rscale}
R10 tap10 tap9 {238.1*rscale}
R9 tap9 tap8 {238.1*rscale}
R8 tap8 tap7 {238.1*rscale}
R7 tap7 tap6 {238.1*rscale}
R6 tap6 tap5 {238.1*rscale}
R5 tap5 tap4 {238.1*rscale}
R4 tap4 tap3 {238.1*rscale}
R3 tap3 tap2 {238.1*rscale}
R2 tap2 tap1 {238.1*rscale}
R1 tap1 tap0 {238.1*rscale}
Rbottom tap0 vss {7500*rscale}

* code inverters, static, one fin
Nv0invn v0b v0 vss vss nmos_rvt l=20n nfin=1
Nv0invp v0b v0 vdd vdd pmos_rvt l=20n nfin=1
Nv1invn v1b v1 vss vss nmos_rvt l=20n nfin=1
Nv1invp v1b v1 vdd vdd pmos_rvt l=20n nfin=1
Nv2invn v2b v2 vss vss nmos_rvt l=20n nfin=1
Nv2invp v2b v2 vdd vdd pmos_rvt l=20n nfin=1
Nv3invn v3b v3 vss vss nmos_rvt l=20n nfin=1
Nv3invp v3b v3 vdd vdd pmos_rvt l=20n nfin=1
Nv4invn v4b v4 vss vss nmos_rvt l=20n nfin=1
Nv4invp v4b v4 vdd vdd pmos_rvt l=20n nfin=1
Nv5invn v5b v5 vss vss nmos_rvt l=20n nfin=1
Nv5invp v5b v5 vdd vdd pmos_rvt l=20n nfin=1

* lower half tree, two-fin pass devices
* Taps 0 to 31 sit at or below vdd/2, where NMOS pass devices keep their overdrive.
Nlow1_0a tap0 v0b low1_0 vss nmos_lvt l=20n nfin=2
Nlow1_0b tap1 v0 low1_0 vss nmos_lvt l=20n nfin=2
Nlow1_1a tap2 v0b low1_1 vss nmos_lvt l=20n nfin=2
Nlow1_1b tap3 v0 low1_1 vss nmos_lvt l=20n nfin=2
Nlow1_2a tap4 v0b low1_2 vss nmos_lvt l=20n nfin=2
Nlow1_2b tap5 v0 low1_2 vss nmos_lvt l=20n nfin=2
Nlow1_3a tap6 v0b low1_3 vss nmos_lvt l=20n nfin=2
Nlow1_3b tap7 v0 low1_3 vss nmos_lvt l=20n nfin=2
Nlow1_4a tap8 v0b low1_4 vss nmos_lvt l=20n nfin=2
Nlow1_4b tap9 v0 low1_4 vss nmos_lvt l=20n nfin=2
Nlow1_5a tap10 v0b low1_5 vss nmos_lvt l=20n nfin=2
Nlow1_5b tap11 v0 low1_5 vss nmos_lvt l=20n nfin=2
Nlow1_6a tap12 v0b low1_6 vss nmos_lvt l=20n nfin=2
Nlow1_6b tap13 v0 low1_6 vss nmos_lvt l=20n nfin=2
Nlow1_7a tap14 v0b low1_7 vss nmos_lvt l=20n nfin=2
Nlow1_7b tap15 v0 low1_7 vss nmos_lvt l=20n nfin=2
Nlow1_8a tap16 v0b low1_8 vss nmos_lvt l=20n nfin=2
Nlow1_8b tap17 v0 low1_8 vss nmos_lvt l=20n nfin=2
Nlow1_9a tap18 v0b low1_9 vss nmos_lvt l=20n nfin=2
Nlow1_9b tap19 v0 low1_9 vss nmos_lvt l=20n nfin=2
Nlow1_10a tap20 v0b low1_10 vss nmos_lvt l=20n nfin=2
Nlow1_10b tap21 v0 low1_10 vss nmos_lvt l=20n nfin=2
Nlow1_11a tap22 v0b low1_11 vss nmos_lvt l=20n nfin=2
Nlow1_11b tap23 v0 low1_11 vss nmos_lvt l=20n nfin=2
Nlow1_12a tap24 v0b low1_12 vss nmos_lvt l=20n nfin=2
Nlow1_12b tap25 v0 low1_12 vss nmos_lvt l=20n nfin=2
Nlow1_13a tap26 v0b low1_13 vss nmos_lvt l=20n nfin=2
Nlow1_13b tap27 v0 low1_13 vss nmos_lvt l=20n nfin=2
Nlow1_14a tap28 v0b low1_14 vss nmos_lvt l=20n nfin=2
Nlow1_14b tap29 v0 low1_14 vss nmos_lvt l=20n nfin=2
Nlow1_15a tap30 v0b low1_15 vss nmos_lvt l=20n nfin=2
Nlow1_15b tap31 v0 low1_15 vss nmos_lvt l=20n nfin=2
Nlow2_0a low1_0 v1b low2_0 vss nmos_lvt l=20n nfin=2
Nlow2_0b low1_1 v1 low2_0 vss nmos_lvt l=20n nfin=2
Nlow2_1a low1_2 v1b low2_1 vss nmos_lvt l=20n nfin=2
Nlow2_1b low1_3 v1 low2_1 vss nmos_lvt l=20n nfin=2
Nlow2_2a low1_4 v1b low2_2 vss nmos_lvt l=20n nfin=2
Nlow2_2b low1_5 v1 low2_2 vss nmos_lvt l=20n nfin=2
Nlow2_3a low1_6 v1b low2_3 vss nmos_lvt l=20n nfin=2
Nlow2_3b low1_7 v1 low2_3 vss nmos_lvt l=20n nfin=2
Nlow2_4a low1_8 v1b low2_4 vss nmos_lvt l=20n nfin=2
Nlow2_4b low1_9 v1 low2_4 vss nmos_lvt l=20n nfin=2
Nlow2_5a low1_10 v1b low2_5 vss nmos_lvt l=20n nfin=2
Nlow2_5b low1_11 v1 low2_5 vss nmos_lvt l=20n nfin=2
Nlow2_6a low1_12 v1b low2_6 vss nmos_lvt l=20n nfin=2
Nlow2_6b low1_13 v1 low2_6 vss nmos_lvt l=20n nfin=2
Nlow2_7a low1_14 v1b low2_7 vss nmos_lvt l=20n nfin=2
Nlow2_7b low1_15 v1 low2_7 vss nmos_lvt l=20n nfin=2
Nlow3_0a low2_0 v2b low3_0 vss nmos_lvt l=20n nfin=2
Nlow3_0b low2_1 v2 low3_0 vss nmos_lvt l=20n nfin=2
Nlow3_1a low2_2 v2b low3_1 vss nmos_lvt l=20n nfin=2
Nlow3_1b low2_3 v2 low3_1 vss nmos_lvt l=20n nfin=2
Nlow3_2a low2_4 v2b low3_2 vss nmos_lvt l=20n nfin=2
Nlow3_2b low2_5 v2 low3_2 vss nmos_lvt l=20n nfin=2
Nlow3_3a low2_6 v2b low3_3 vss nmos_lvt l=20n nfin=2
Nlow3_3b low2_7 v2 low3_3 vss nmos_lvt l=20n nfin=2
Nlow4_0a low3_0 v3b low4_0 vss nmos_lvt l=20n nfin=2
Nlow4_0b low3_1 v3 low4_0 vss nmos_lvt l=20n nfin=2
Nlow4_1a low3_2 v3b low4_1 vss nmos_lvt l=20n nfin=2
Nlow4_1b low3_3 v3 low4_1 vss nmos_lvt l=20n nfin=2
Nlow5_0a low4_0 v4b low vss nmos_lvt l=20n nfin=2
Nlow5_0b low4_1 v4 low vss nmos_lvt l=20n nfin=2

* upper half tree, two-fin pass devices
* Taps 32 to 63 sit at or above vdd/2, where PMOS pass devices keep their overdrive.
Nhigh1_0a tap32 v0 high1_0 vdd pmos_lvt l=20n nfin=2
Nhigh1_0b tap33 v0b high1_0 vdd pmos_lvt l=20n nfin=2
Nhigh1_1a tap34 v0 high1_1 vdd pmos_lvt l=20n nfin=2
Nhigh1_1b tap35 v0b high1_1 vdd pmos_lvt l=20n nfin=2
Nhigh1_2a tap36 v0 high1_2 vdd pmos_lvt l=20n nfin=2
Nhigh1_2b tap37 v0b high1_2 vdd pmos_lvt l=20n nfin=2
Nhigh1_3a tap38 v0 high1_3 vdd pmos_lvt l=20n nfin=2
Nhigh1_3b tap39 v0b high1_3 vdd pmos_lvt l=20n nfin=2
Nhigh1_4a tap40 v0 high1_4 vdd pmos_lvt l=20n nfin=2
Nhigh1_4b tap41 v0b high1_4 vdd pmos_lvt l=20n nfin=2
Nhigh1_5a tap42 v0 high1_5 vdd pmos_lvt l=20n nfin=2
Nhigh1_5b tap43 v0b high1_5 vdd pmos_lvt l=20n nfin=2
Nhigh1_6a tap44 v0 high1_6 vdd pmos_lvt l=20n nfin=2
Nhigh1_6b tap45 v0b high1_6 vdd pmos_lvt l=20n nfin=2
Nhigh1_7a tap46 v0 high1_7 vdd pmos_lvt l=20n nfin=2
Nhigh1_7b tap47 v0b high1_7 vdd pmos_lvt l=20n nfin=2
Nhigh1_8a tap48 v0 high1_8 vdd pmos_lvt l=20n nfin=2
Nhigh1_8b tap49 v0b high1_8 vdd pmos_lvt l=20n nfin=2
Nhigh1_9a tap50 v0 high1_9 vdd pmos_lvt l=20n nfin=2
Nhigh1_9b tap51 v0b high1_9 vdd pmos_lvt l=20n nfin=2
Nhigh1_10a tap52 v0 high1_10 vdd pmos_lvt l=20n nfin=2
Nhigh1_10b tap53 v0b high1_10 vdd pmos_lvt l=20n nfin=2
Nhigh1_11a tap54 v0 high1_11 vdd pmos_lvt l=20n nfin=2
Nhigh1_11b tap55 v0b high1_11 vdd pmos_lvt l=20n nfin=2
Nhigh1_12a tap56 v0 high1_12 vdd pmos_lvt l=20n nfin=2
Nhigh1_12b tap57 v0b high1_12 vdd pmos_lvt l=20n nfin=2
Nhigh1_13a tap58 v0 high1_13 vdd pmos_lvt l=20n nfin=2
Nhigh1_13b tap59 v0b high1_13 vdd pmos_lvt l=20n nfin=2
Nhigh1_14a tap60 v0 high1_14 vdd pmos_lvt l=20n nfin=2
Nhigh1_14b tap61 v0b high1_14 vdd pmos_lvt l=20n nfin=2
Nhigh1_15a tap62 v0 high1_15 vdd pmos_lvt l=20n nfin=2
Nhigh1_15b tap63 v0b high1_15 vdd pmos_lvt l=20n nfin=2
Nhigh2_0a high1_0 v1 high2_0 vdd pmos_lvt l=20n nfin=2
Nhigh2_0b high1_1 v1b high2_0 vdd pmos_lvt l=20n nfin=2
Nhigh2_1a high1_2 v1 high2_1 vdd pmos_lvt l=20n nfin=2
Nhigh2_1b high1_3 v1b high2_1 vdd pmos_lvt l=20n nfin=2
Nhigh2_2a high1_4 v1 high2_2 vdd pmos_lvt l=20n nfin=2
Nhigh2_2b high1_5 v1b high2_2 vdd pmos_lvt l=20n nfin=2
Nhigh2_3a high1_6 v1 high2_3 vdd pmos_lvt l=20n nfin=2
Nhigh2_3b high1_7 v1b high2_3 vdd pmos_lvt l=20n nfin=2
Nhigh2_4a high1_8 v1 high2_4 vdd pmos_lvt l=20n nfin=2
Nhigh2_4b high1_9 v1b high2_4 vdd pmos_lvt l=20n nfin=2
Nhigh2_5a high1_10 v1 high2_5 vdd pmos_lvt l=20n nfin=2
Nhigh2_5b high1_11 v1b high2_5 vdd pmos_lvt l=20n nfin=2
Nhigh2_6a high1_12 v1 high2_6 vdd pmos_lvt l=20n nfin=2
Nhigh2_6b high1_13 v1b high2_6 vdd pmos_lvt l=20n nfin=2
Nhigh2_7a high1_14 v1 high2_7 vdd pmos_lvt l=20n nfin=2
Nhigh2_7b high1_15 v1b high2_7 vdd pmos_lvt l=20n nfin=2
Nhigh3_0a high2_0 v2 high3_0 vdd pmos_lvt l=20n nfin=2
Nhigh3_0b high2_1 v2b high3_0 vdd pmos_lvt l=20n nfin=2
Nhigh3_1a high2_2 v2 high3_1 vdd pmos_lvt l=20n nfin=2
Nhigh3_1b high2_3 v2b high3_1 vdd pmos_lvt l=20n nfin=2
Nhigh3_2a high2_4 v2 high3_2 vdd pmos_lvt l=20n nfin=2
Nhigh3_2b high2_5 v2b high3_2 vdd pmos_lvt l=20n nfin=2
Nhigh3_3a high2_6 v2 high3_3 vdd pmos_lvt l=20n nfin=2
Nhigh3_3b high2_7 v2b high3_3 vdd pmos_lvt l=20n nfin=2
Nhigh4_0a high3_0 v3 high4_0 vdd pmos_lvt l=20n nfin=2
Nhigh4_0b high3_1 v3b high4_0 vdd pmos_lvt l=20n nfin=2
Nhigh4_1a high3_2 v3 high4_1 vdd pmos_lvt l=20n nfin=2
Nhigh4_1b high3_3 v3b high4_1 vdd pmos_lvt l=20n nfin=2
Nhigh5_0a high4_0 v4 high vdd pmos_lvt l=20n nfin=2
Nhigh5_0b high4_1 v4b high vdd pmos_lvt l=20n nfin=2

* half select, transmission gates because the output crosses vdd/2
Nlown low v5b vref vss nmos_lvt l=20n nfin=2
Nlowp low v5 vref vdd pmos_lvt l=20n nfin=2
Nhighn high v5 vref vss nmos_lvt l=20n nfin=2
Nhighp high v5b vref vdd pmos_lvt l=20n nfin=2

* decoupling
* Both slicers kick the shared reference, so it carries a large capacitor. A full-scale code
* change then takes about 36 ns to settle within 1 mV at ss_0c, which training allows.
Cdecouple vref vss {100f*cscale}

* wire loads
Ctap0 tap0 vss {0.15f*wirex*cscale}
Ctap1 tap1 vss {0.15f*wirex*cscale}
Ctap2 tap2 vss {0.15f*wirex*cscale}
Ctap3 tap3 vss {0.15f*wirex*cscale}
Ctap4 tap4 vss {0.15f*wirex*cscale}
Ctap5 tap5 vss {0.15f*wirex*cscale}
Ctap6 tap6 vss {0.15f*wirex*cscale}
Ctap7 tap7 vss {0.15f*wirex*cscale}
Ctap8 tap8 vss {0.15f*wirex*cscale}
Ctap9 tap9 vss {0.15f*wirex*cscale}
Ctap10 tap10 vss {0.15f*wirex*cscale}
Ctap11 tap11 vss {0.15f*wirex*cscale}
Ctap12 tap12 vss {0.15f*wirex*cscale}
Ctap13 tap13 vss {0.15f*wirex*cscale}
Ctap14 tap14 vss {0.15f*wirex*cscale}
Ctap15 tap15 vss {0.15f*wirex*cscale}
Ctap16 tap16 vss {0.15f*wirex*cscale}
Ctap17 tap17 vss {0.15f*wirex*cscale}
Ctap18 tap18 vss {0.15f*wirex*cscale}
Ctap19 tap19 vss {0.15f*wirex*cscale}
Ctap20 tap20 vss {0.15f*wirex*cscale}
Ctap21 tap21 vss {0.15f*wirex*cscale}
Ctap22 tap22 vss {0.15f*wirex*cscale}
Ctap23 tap23 vss {0.15f*wirex*cscale}
Ctap24 tap24 vss {0.15f*wirex*cscale}
Ctap25 tap25 vss {0.15f*wirex*cscale}
Ctap26 tap26 vss {0.15f*wirex*cscale}
Ctap27 tap27 vss {0.15f*wirex*cscale}
Ctap28 tap28 vss {0.15f*wirex*cscale}
Ctap29 tap29 vss {0.15f*wirex*cscale}
Ctap30 tap30 vss {0.15f*wirex*cscale}
Ctap31 tap31 vss {0.15f*wirex*cscale}
Ctap32 tap32 vss {0.15f*wirex*cscale}
Ctap33 tap33 vss {0.15f*wirex*cscale}
Ctap34 tap34 vss {0.15f*wirex*cscale}
Ctap35 tap35 vss {0.15f*wirex*cscale}
Ctap36 tap36 vss {0.15f*wirex*cscale}
Ctap37 tap37 vss {0.15f*wirex*cscale}
Ctap38 tap38 vss {0.15f*wirex*cscale}
Ctap39 tap39 vss {0.15f*wirex*cscale}
Ctap40 tap40 vss {0.15f*wirex*cscale}
Ctap41 tap41 vss {0.15f*wirex*cscale}
Ctap42 tap42 vss {0.15f*wirex*cscale}
Ctap43 tap43 vss {0.15f*wirex*cscale}
Ctap44 tap44 vss {0.15f*wirex*cscale}
Ctap45 tap45 vss {0.15f*wirex*cscale}
Ctap46 tap46 vss {0.15f*wirex*cscale}
Ctap47 tap47 vss {0.15f*wirex*cscale}
Ctap48 tap48 vss {0.15f*wirex*cscale}
Ctap49 tap49 vss {0.15f*wirex*cscale}
Ctap50 tap50 vss {0.15f*wirex*cscale}
Ctap51 tap51 vss {0.15f*wirex*cscale}
Ctap52 tap52 vss {0.15f*wirex*cscale}
Ctap53 tap53 vss {0.15f*wirex*cscale}
Ctap54 tap54 vss {0.15f*wirex*cscale}
Ctap55 tap55 vss {0.15f*wirex*cscale}
Ctap56 tap56 vss {0.15f*wirex*cscale}
Ctap57 tap57 vss {0.15f*wirex*cscale}
Ctap58 tap58 vss {0.15f*wirex*cscale}
Ctap59 tap59 vss {0.15f*wirex*cscale}
Ctap60 tap60 vss {0.15f*wirex*cscale}
Ctap61 tap61 vss {0.15f*wirex*cscale}
Ctap62 tap62 vss {0.15f*wirex*cscale}
Ctap63 tap63 vss {0.15f*wirex*cscale}
Cv0b v0b vss {0.15f*wirex*cscale}
Cv1b v1b vss {0.15f*wirex*cscale}
Cv2b v2b vss {0.15f*wirex*cscale}
Cv3b v3b vss {0.15f*wirex*cscale}
Cv4b v4b vss {0.15f*wirex*cscale}
Cv5b v5b vss {0.15f*wirex*cscale}
Clow1_0 low1_0 vss {0.15f*wirex*cscale}
Clow1_1 low1_1 vss {0.15f*wirex*cscale}
Clow1_2 low1_2 vss {0.15f*wirex*cscale}
Clow1_3 low1_3 vss {0.15f*wirex*cscale}
Clow1_4 low1_4 vss {0.15f*wirex*cscale}
Clow1_5 low1_5 vss {0.15f*wirex*cscale}
Clow1_6 low1_6 vss {0.15f*wirex*cscale}
Clow1_7 low1_7 vss {0.15f*wirex*cscale}
Clow1_8 low1_8 vss {0.15f*wirex*cscale}
Clow1_9 low1_9 vss {0.15f*wirex*cscale}
Clow1_10 low1_10 vss {0.15f*wirex*cscale}
Clow1_11 low1_11 vss {0.15f*wirex*cscale}
Clow1_12 low1_12 vss {0.15f*wirex*cscale}
Clow1_13 low1_13 vss {0.15f*wirex*cscale}
Clow1_14 low1_14 vss {0.15f*wirex*cscale}
Clow1_15 low1_15 vss {0.15f*wirex*cscale}
Chigh1_0 high1_0 vss {0.15f*wirex*cscale}
Chigh1_1 high1_1 vss {0.15f*wirex*cscale}
Chigh1_2 high1_2 vss {0.15f*wirex*cscale}
Chigh1_3 high1_3 vss {0.15f*wirex*cscale}
Chigh1_4 high1_4 vss {0.15f*wirex*cscale}
Chigh1_5 high1_5 vss {0.15f*wirex*cscale}
Chigh1_6 high1_6 vss {0.15f*wirex*cscale}
Chigh1_7 high1_7 vss {0.15f*wirex*cscale}
Chigh1_8 high1_8 vss {0.15f*wirex*cscale}
Chigh1_9 high1_9 vss {0.15f*wirex*cscale}
Chigh1_10 high1_10 vss {0.15f*wirex*cscale}
Chigh1_11 high1_11 vss {0.15f*wirex*cscale}
Chigh1_12 high1_12 vss {0.15f*wirex*cscale}
Chigh1_13 high1_13 vss {0.15f*wirex*cscale}
Chigh1_14 high1_14 vss {0.15f*wirex*cscale}
Chigh1_15 high1_15 vss {0.15f*wirex*cscale}
Clow2_0 low2_0 vss {0.15f*wirex*cscale}
Clow2_1 low2_1 vss {0.15f*wirex*cscale}
Clow2_2 low2_2 vss {0.15f*wirex*cscale}
Clow2_3 low2_3 vss {0.15f*wirex*cscale}
Clow2_4 low2_4 vss {0.15f*wirex*cscale}
Clow2_5 low2_5 vss {0.15f*wirex*cscale}
Clow2_6 low2_6 vss {0.15f*wirex*cscale}
Clow2_7 low2_7 vss {0.15f*wirex*cscale}
Chigh2_0 high2_0 vss {0.15f*wirex*cscale}
Chigh2_1 high2_1 vss {0.15f*wirex*cscale}
Chigh2_2 high2_2 vss {0.15f*wirex*cscale}
Chigh2_3 high2_3 vss {0.15f*wirex*cscale}
Chigh2_4 high2_4 vss {0.15f*wirex*cscale}
Chigh2_5 high2_5 vss {0.15f*wirex*cscale}
Chigh2_6 high2_6 vss {0.15f*wirex*cscale}
Chigh2_7 high2_7 vss {0.15f*wirex*cscale}
Clow3_0 low3_0 vss {0.15f*wirex*cscale}
Clow3_1 low3_1 vss {0.15f*wirex*cscale}
Clow3_2 low3_2 vss {0.15f*wirex*cscale}
Clow3_3 low3_3 vss {0.15f*wirex*cscale}
Chigh3_0 high3_0 vss {0.15f*wirex*cscale}
Chigh3_1 high3_1 vss {0.15f*wirex*cscale}
Chigh3_2 high3_2 vss {0.15f*wirex*cscale}
Chigh3_3 high3_3 vss {0.15f*wirex*cscale}
Clow4_0 low4_0 vss {0.15f*wirex*cscale}
Clow4_1 low4_1 vss {0.15f*wirex*cscale}
Chigh4_0 high4_0 vss {0.15f*wirex*cscale}
Chigh4_1 high4_1 vss {0.15f*wirex*cscale}
Clow low vss {0.15f*wirex*cscale}
Chigh high vss {0.15f*wirex*cscale}
Cvref vref vss {0.15f*wirex*cscale}
.ends zss_vref
