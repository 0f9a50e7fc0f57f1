* ASAP7 standard cells for the lane's logic-side loads and drives
*
* Transistors copied from DFFHQNx1_ASAP7_75t_R in the kit's asap7sc7p5t_28_R.cdl. The kit's own
* netlists name their devices MM*, which the osdi BSIM-CMG models do not take, so each device here is
* renamed N* and the fin count alone sets its width, as in the project's cells.
*
* Copyright 2022 Lawrence T. Clark, Vinay Vashishtha, or Arizona State University
*
* Redistribution and use in source and binary forms, with or without
* modification, are permitted provided that the following conditions are met:
*
* 1. Redistributions of source code must retain the above copyright notice,
* this list of conditions and the following disclaimer.
*
* 2. Redistributions in binary form must reproduce the above copyright
* notice, this list of conditions and the following disclaimer in the
* documentation and/or other materials provided with the distribution.
*
* 3. Neither the name of the copyright holder nor the names of its
* contributors may be used to endorse or promote products derived from this
* software without specific prior written permission.
*
* THIS SOFTWARE IS PROVIDED BY THE COPYRIGHT HOLDERS AND CONTRIBUTORS "AS IS"
* AND ANY EXPRESS OR IMPLIED WARRANTIES, INCLUDING, BUT NOT LIMITED TO, THE
* IMPLIED WARRANTIES OF MERCHANTABILITY AND FITNESS FOR A PARTICULAR PURPOSE
* ARE DISCLAIMED. IN NO EVENT SHALL THE COPYRIGHT HOLDER OR CONTRIBUTORS BE
* LIABLE FOR ANY DIRECT, INDIRECT, INCIDENTAL, SPECIAL, EXEMPLARY, OR
* CONSEQUENTIAL DAMAGES (INCLUDING, BUT NOT LIMITED TO, PROCUREMENT OF
* SUBSTITUTE GOODS OR SERVICES; LOSS OF USE, DATA, OR PROFITS; OR BUSINESS
* INTERRUPTION) HOWEVER CAUSED AND ON ANY THEORY OF LIABILITY, WHETHER IN
* CONTRACT, STRICT LIABILITY, OR TORT (INCLUDING NEGLIGENCE OR OTHERWISE)
* ARISING IN ANY WAY OUT OF THE USE OF THIS SOFTWARE, EVEN IF ADVISED OF THE
* POSSIBILITY OF SUCH DAMAGE.

* flip-flop, kit port order
.subckt DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS
NM24 QN SH VSS VSS nmos_rvt l=20n nfin=3
NM23 clkb clkn VSS VSS nmos_rvt l=20n nfin=2
NM20 clkn CLK VSS VSS nmos_rvt l=20n nfin=2
NM17 SH clkn pd5 VSS nmos_rvt l=20n nfin=1
NM16 pd5 SS VSS VSS nmos_rvt l=20n nfin=1
NM14 SS SH VSS VSS nmos_rvt l=20n nfin=1
NM12 MS clkb SH VSS nmos_rvt l=20n nfin=1
NM9 MH clkb pd3 VSS nmos_rvt l=20n nfin=1
NM8 pd3 MS VSS VSS nmos_rvt l=20n nfin=1
NM6 MS MH VSS VSS nmos_rvt l=20n nfin=1
NM5 pd1 D VSS VSS nmos_rvt l=20n nfin=3
NM4 MH clkn pd1 VSS nmos_rvt l=20n nfin=3
NM25 QN SH VDD VDD pmos_rvt l=20n nfin=3
NM22 clkb clkn VDD VDD pmos_rvt l=20n nfin=2
NM21 clkn CLK VDD VDD pmos_rvt l=20n nfin=2
NM19 pd4 SS VDD VDD pmos_rvt l=20n nfin=1
NM18 SH clkb pd4 VDD pmos_rvt l=20n nfin=1
NM15 SS SH VDD VDD pmos_rvt l=20n nfin=1
NM13 MS clkn SH VDD pmos_rvt l=20n nfin=1
NM11 pd2 MS VDD VDD pmos_rvt l=20n nfin=1
NM10 MH clkn pd2 VDD pmos_rvt l=20n nfin=1
NM7 MS MH VDD VDD pmos_rvt l=20n nfin=1
NM1 MH clkb pu1 VDD pmos_rvt l=20n nfin=3
NM3 pu1 D VDD VDD pmos_rvt l=20n nfin=3
.ends DFFHQNx1_ASAP7_75t_R

* output stage of DFFHQNx1_ASAP7_75t_R (NM24, NM25), its input SH brought out
.subckt flop_output SH QN VDD VSS
NM24 QN SH VSS VSS nmos_rvt l=20n nfin=3
NM25 QN SH VDD VDD pmos_rvt l=20n nfin=3
.ends flop_output
