* input stage of a delay line, as a strobe receiver load
.subckt dly_input in out vdd vss
Nin_n out in vss vss nmos_rvt l=20n nfin=1
Nin_p out in vdd vdd pmos_rvt l=20n nfin=1
Cout out vss {0.15f*wirex*cscale}
.ends dly_input
