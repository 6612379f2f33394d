v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 3 0 {name=l2 sig_type=std_logic lab=0}
C {no_such_symbol.sym} 200 0 0 0 {name=x1 cell=npair_w4_l0p5}
