* write path of one bit
.subckt zss_wrpath d0 d1 d2 d3 ph0 ph90 ph180 ph270 oe s0 s1 s2 s3 s4 s5 s6 s7 pad vdd_ser vdd_drv vss
xser d0 d1 d2 d3 ph0 ph90 ph180 ph270 serial vdd_ser vss zss_ser4
xdrv serial oe s0 s1 s2 s3 s4 s5 s6 s7 pad vdd_drv vss zss_drv
.ends zss_wrpath
