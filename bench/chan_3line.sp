* interposer channel, 4 mm

* One section is 0.2 mm of line, 20 in all. The line's own values are
* L = 1.34 nH and C = 536 fF (50 ohm, 6.7 ps/mm), 26 ohm at DC, tan d = 0.01.

* coupled section, victim v between neighbours a and b
.subckt chan_cell3 v1 a1 b1 v2 a2 b2

* victim series branch
Lv  v1 vl  55.4p
Rv  vl vr  1.30
Rvs1 vr vs 0.325
Lvs1 vr vs 17.24p
Rvs2 vs v2 0.455
Lvs2 vs v2 6.03p

* neighbour a series branch
La  a1 al  55.4p
Ra  al ar  1.30
Ras1 ar as 0.325
Las1 ar as 17.24p
Ras2 as a2 0.455
Las2 as a2 6.03p

* neighbour b series branch
Lb  b1 bl  55.4p
Rb  bl br  1.30
Rbs1 br bs 0.325
Lbs1 br bs 17.24p
Rbs2 bs b2 0.455
Lbs2 bs b2 6.03p

* ground and coupling capacitance
* The victim's two 3.22f coupling capacitors come out of its own 26.53f, so its
* total C stays that of a 50 ohm line while the neighbours are quiet.
Cv  v2 0 20.1f
Ca  a2 0 23.31f
Cb  b2 0 23.31f
Cva v2 a2 3.22f
Cvb v2 b2 3.22f

* dielectric loss branches
Rvd v2 vd 74.2k
Cvd vd 0  0.536f
Rad a2 ad 74.2k
Cad ad 0  0.536f
Rbd b2 bd 74.2k
Cbd bd 0  0.536f

* mutual inductance
* K is set on the external inductance alone, so M = 0.20 of the whole
* 67 pH a section at 4 GHz where the skin branches add the rest.
Kva Lv La 0.242
Kvb Lv Lb 0.242
.ends chan_cell3

* single section, same values as one line of chan_cell3 with quiet neighbours
.subckt chan_cell1 n1 n2
L1  n1 nl  55.4p
R1  nl nr  1.30
Rs1 nr ns  0.325
Ls1 nr ns  17.24p
Rs2 ns n2  0.455
Ls2 ns n2  6.03p
C1  n2 0   26.53f
Rd  n2 nd  74.2k
Cd  nd 0   0.536f
.ends chan_cell1

* three coupled lines without pads
.subckt chan_3line_bare vn an bn vf af bf
X1  vn  an  bn  v1  a1  b1  chan_cell3
X2  v1  a1  b1  v2  a2  b2  chan_cell3
X3  v2  a2  b2  v3  a3  b3  chan_cell3
X4  v3  a3  b3  v4  a4  b4  chan_cell3
X5  v4  a4  b4  v5  a5  b5  chan_cell3
X6  v5  a5  b5  v6  a6  b6  chan_cell3
X7  v6  a6  b6  v7  a7  b7  chan_cell3
X8  v7  a7  b7  v8  a8  b8  chan_cell3
X9  v8  a8  b8  v9  a9  b9  chan_cell3
X10 v9  a9  b9  v10 a10 b10 chan_cell3
X11 v10 a10 b10 v11 a11 b11 chan_cell3
X12 v11 a11 b11 v12 a12 b12 chan_cell3
X13 v12 a12 b12 v13 a13 b13 chan_cell3
X14 v13 a13 b13 v14 a14 b14 chan_cell3
X15 v14 a14 b14 v15 a15 b15 chan_cell3
X16 v15 a15 b15 v16 a16 b16 chan_cell3
X17 v16 a16 b16 v17 a17 b17 chan_cell3
X18 v17 a17 b17 v18 a18 b18 chan_cell3
X19 v18 a18 b18 v19 a19 b19 chan_cell3
X20 v19 a19 b19 vf  af  bf  chan_cell3
.ends chan_3line_bare

* single line without pads
.subckt chan_1line_bare n f
X1  n   n1  chan_cell1
X2  n1  n2  chan_cell1
X3  n2  n3  chan_cell1
X4  n3  n4  chan_cell1
X5  n4  n5  chan_cell1
X6  n5  n6  chan_cell1
X7  n6  n7  chan_cell1
X8  n7  n8  chan_cell1
X9  n8  n9  chan_cell1
X10 n9  n10 chan_cell1
X11 n10 n11 chan_cell1
X12 n11 n12 chan_cell1
X13 n12 n13 chan_cell1
X14 n13 n14 chan_cell1
X15 n14 n15 chan_cell1
X16 n15 n16 chan_cell1
X17 n16 n17 chan_cell1
X18 n17 n18 chan_cell1
X19 n18 n19 chan_cell1
X20 n19 f   chan_cell1
.ends chan_1line_bare

* victim and neighbours with pad and ESD loads
.subckt chan_3line vn an bn vf af bf
Xline vn an bn vf af bf chan_3line_bare
Cvn vn 0 150f
Can an 0 150f
Cbn bn 0 150f
Cvf vf 0 150f
Caf af 0 150f
Cbf bf 0 150f
.ends chan_3line

* strobe line with pad and ESD loads
.subckt chan_1line n f
Xline n f chan_1line_bare
Cn n 0 150f
Cf f 0 150f
.ends chan_1line
