* write duty detector
.subckt zss_dcdet inp inn clk cal swap tsign t5 t4 t3 t2 t1 t0 q vdd vss

* two-pole low-pass of each strobe pad
* 10 kohm on a pad driven through about 50 ohm moves it by under 2 mV. The second stage has four
* times the first's resistance, so it loads the first little, and its 250 fF, large against the
* comparator's input gates, takes the kickback. The ladder's poles are 16.4 and 6.1 ns, and the ripple at the comparator is
* under 0.01 mV at tt.
Rp1 inp fp1 {10k*rscale}
Cp1 fp1 vss {1p*cscale}
Rp2 fp1 fp2 {40k*rscale}
Cp2 fp2 vss {250f*cscale}
Rn1 inn fn1 {10k*rscale}
Cn1 fn1 vss {1p*cscale}
Rn2 fn1 fn2 {40k*rscale}
Cn2 fn2 vss {250f*cscale}
Cfp1 fp1 vss {0.15f*wirex*cscale}
Cfp2 fp2 vss {0.15f*wirex*cscale}
Cfn1 fn1 vss {0.15f*wirex*cscale}
Cfn2 fn2 vss {0.15f*wirex*cscale}

* swap select
Nswinvn swapb swap vss vss nmos_lvt l=20n nfin=1
Nswinvp swapb swap vdd vdd pmos_lvt l=20n nfin=1
Cswapb swapb vss {0.15f*wirex*cscale}

* straight gates, fp2 to the comparator's data side and fn2 to its reference side
* Two fins each, as the slicer's own input gates, so the four paths have the same resistance.
Nstpn fp2 swapb cmp_data vss nmos_lvt l=20n nfin=2
Nstpp fp2 swap cmp_data vdd pmos_lvt l=20n nfin=2
Nstnn fn2 swapb cmp_ref vss nmos_lvt l=20n nfin=2
Nstnp fn2 swap cmp_ref vdd pmos_lvt l=20n nfin=2

* swapped gates
Nswpn fp2 swap cmp_ref vss nmos_lvt l=20n nfin=2
Nswpp fp2 swapb cmp_ref vdd pmos_lvt l=20n nfin=2
Nswnn fn2 swap cmp_data vss nmos_lvt l=20n nfin=2
Nswnp fn2 swapb cmp_data vdd pmos_lvt l=20n nfin=2
Ccmp_data cmp_data vss {0.15f*wirex*cscale}
Ccmp_ref cmp_ref vss {0.15f*wirex*cscale}

* comparator
xcmp cmp_data cmp_ref clk cal tsign t5 t4 t3 t2 t1 t0 q qb vdd vss zss_slicer
.ends zss_dcdet
