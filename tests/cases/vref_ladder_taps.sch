v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -800 -900 0 0 {name=title only_toplevel=true place=header value="* tap voltages of the reference's ladder, switches on, VDD across the string
* a test case: the ladder's symbol placed with its own schematic below it
* probes: p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7"}
C {group.sym} -800 -700 0 0 {name=group1 text="supplies"}
C {vsource.sym} -760 -600 0 0 {name=vvdd value=1.8}
C {lab_pin.sym} -760 -630 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -570 3 0 {name=l2 sig_type=std_logic lab=0}
C {group.sym} -560 -700 0 0 {name=group2 text="device under test: pd low, pd_b high"}
C {vref_ladder.sym} -400 -100 0 0 {name=xdut}
C {lab_pin.sym} -480 -260 0 0 {name=l3 sig_type=std_logic lab=p0}
C {lab_pin.sym} -480 -240 0 0 {name=l4 sig_type=std_logic lab=p1}
C {lab_pin.sym} -480 -220 0 0 {name=l5 sig_type=std_logic lab=p2}
C {lab_pin.sym} -480 -200 0 0 {name=l6 sig_type=std_logic lab=p3}
C {lab_pin.sym} -480 -180 0 0 {name=l7 sig_type=std_logic lab=p4}
C {lab_pin.sym} -480 -160 0 0 {name=l8 sig_type=std_logic lab=p5}
C {lab_pin.sym} -480 -140 0 0 {name=l9 sig_type=std_logic lab=p6}
C {lab_pin.sym} -480 -120 0 0 {name=l10 sig_type=std_logic lab=p7}
C {lab_pin.sym} -480 60 0 0 {name=l11 sig_type=std_logic lab=n0}
C {lab_pin.sym} -480 40 0 0 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} -480 20 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} -480 0 0 0 {name=l14 sig_type=std_logic lab=n3}
C {lab_pin.sym} -480 -20 0 0 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} -480 -40 0 0 {name=l16 sig_type=std_logic lab=n5}
C {lab_pin.sym} -480 -60 0 0 {name=l17 sig_type=std_logic lab=n6}
C {lab_pin.sym} -480 -80 0 0 {name=l18 sig_type=std_logic lab=n7}
C {lab_pin.sym} -320 -120 0 1 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} -320 -80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -300 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 100 3 0 {name=l22 sig_type=std_logic lab=0}
C {code_shown.sym} -800 200 0 0 {name=control only_toplevel=true value=".control
op
print v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc"}
