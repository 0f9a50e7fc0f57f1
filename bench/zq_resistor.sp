* ZQ resistor
* The external 400 ohm +-1 % part from the ZQ pad to vss, with 150 fF of pad and ESD capacitance.
* It is an off-die part, so rscale does not apply. The bench takes the tolerance against the
* corner: rzq is 404 ohm at the slow corners, 396 ohm at the fast ones and 400 ohm at tt.
.subckt zq_resistor zq vss rzq=400
Rzq zq vss {rzq}
Czq zq vss 150f
.ends zq_resistor
