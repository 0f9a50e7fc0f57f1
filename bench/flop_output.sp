* flop output stage
* The output inverter of the kit's DFFHQNx1_ASAP7_75t_R (3 fins each side), which drives every static
* control of the lane as the logic's flops would.
.subckt flop_output SH QN VDD VSS
NM24 QN SH VSS VSS nmos_rvt l=20n nfin=3
NM25 QN SH VDD VDD pmos_rvt l=20n nfin=3
.ends flop_output
