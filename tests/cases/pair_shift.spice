* pair cells with a known source in series with g1, for the pair bench's test
* The test renames each real cell to NAME_core and sets shift_n and shift_p.
.subckt npair_w4_l0p5 d1 d2 g1 g2 s VSS
vshift g1_core g1 {shift_n}
xcore d1 d2 g1_core g2 s VSS npair_w4_l0p5_core
.ends npair_w4_l0p5

.subckt ppair_w4_l0p5 d1 d2 g1 g2 s well
vshift g1_core g1 {shift_p}
xcore d1 d2 g1_core g2 s well ppair_w4_l0p5_core
.ends ppair_w4_l0p5
