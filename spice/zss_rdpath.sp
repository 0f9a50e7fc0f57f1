* read path of one bit
.subckt zss_rdpath din strobe c0 c1 c2 c3 c4 c5 c6 c7 v5 v4 v3 v2 v1 v0 cal
+ rsign r5 r4 r3 r2 r1 r0 fsign f5 f4 f3 f2 f1 f0 rstb q0 q1 q2 q3 rclk
+ vdd_dly vdd_vref vdd_slicer vdd_div vdd_des vss

* strobe delay
xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd_dly vss zss_dly

* threshold
xvref v5 v4 v3 v2 v1 v0 vref vdd_vref vss zss_vref

* slicers on both strobe edges
xrise din vref clk cal rsign r5 r4 r3 r2 r1 r0 rise riseb vdd_slicer vss zss_slicer
xfall din vref clkb cal fsign f5 f4 f3 f2 f1 f0 fall fallb vdd_slicer vss zss_slicer

* divided strobe, and rclk to the logic: the master output buffered, on whose rising edge the four
* 1:2 outputs hold a nibble in order
xdiv clk clkb rstb div divb master masterb rclk vdd_div vss zss_div2

* 1:2 stages, each clocked half a strobe period after its slicer decides
xdesr rise master masterb q0 q2 vdd_des vss zss_des2
xdesf fall div divb q1 q3 vdd_des vss zss_des2
.ends zss_rdpath
