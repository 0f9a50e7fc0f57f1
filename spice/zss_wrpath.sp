* write path of one bit
.subckt zss_wrpath d0 d1 d2 d3 ph0 ph90 ph180 ph270 dsign dm3 dm2 dm1 dm0 oe
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 puf2 puf1 puf0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pdf2 pdf1 pdf0
+ pad vdd_ser vdd_drv vss
xser d0 d1 d2 d3 ph0 ph90 ph180 ph270 dsign dm3 dm2 dm1 dm0 serial vdd_ser vss zss_ser4
xdrv serial oe pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 puf2 puf1 puf0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pdf2 pdf1 pdf0
+ pad vdd_drv vss zss_drv
.ends zss_wrpath
