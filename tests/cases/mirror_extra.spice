* mirror cells with a known extra output current, for the mirror bench's test
* The test renames each real cell to NAME_core and sets extra_n and extra_p, the
* extra current as a fraction of the output's own.

* nfet: extra_n of I2 more into d2
.subckt nmirror_w2_l1_1to2to4 d0 d1 d2 s VSS
vsense d2 d2_core 0
fextra d2 s vsense {extra_n}
xcore d0 d1 d2_core s VSS nmirror_w2_l1_1to2to4_core
.ends nmirror_w2_l1_1to2to4

* pfet: extra_p of I1 more out of d1
.subckt pmirror_w1_l8_cross d0 d1 s well
vsense d1_core d1 0
fextra s d1 vsense {extra_p}
xcore d0 d1_core s well pmirror_w1_l8_cross_core
.ends pmirror_w1_l8_cross
