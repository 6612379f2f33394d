* MIM arrays replaced by ideal capacitors of known value, for the MIM bench's test
* The test sets the parameters; a coupling from top1 to the other bottom plates must not
* reach any other capacitor's figure.
.subckt mim_miller_w15p7_c4 top1 bot VSS
c1 top1 bot {c_miller}
cb bot VSS {b_miller}
ct top1 VSS 5f
.ends mim_miller_w15p7_c4

.subckt mim_miller_w15p7_c4_d0 top1 bot VSS
c1 top1 bot {c_miller0}
cb bot VSS {b_miller0}
ct top1 VSS 5f
.ends mim_miller_w15p7_c4_d0

.subckt mim_pair_w8_c4_4 top1 top2 bot1 bot2 VSS
c1 top1 bot1 {c_pair1}
c2 top2 bot2 {c_pair2}
cx top1 bot2 1f
cb1 bot1 VSS {b_pair1}
cb2 bot2 VSS {b_pair2}
.ends mim_pair_w8_c4_4

.subckt mim_binary_w5_c1_2_4 top1 top2 top3 bot1 bot2 bot3 VSS
c1 top1 bot1 {c_binary1}
c2 top2 bot2 {c_binary2}
c3 top3 bot3 {c_binary3}
cx top1 bot3 1f
cb1 bot1 VSS {b_binary1}
cb2 bot2 VSS {b_binary2}
cb3 bot3 VSS {b_binary3}
.ends mim_binary_w5_c1_2_4
