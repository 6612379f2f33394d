v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 3 0 {name=l2 sig_type=std_logic lab=0}
C {mirror_1out.sym} 200 0 0 0 {name=x1 cell=nmirror_w2_l1_1to1}
C {lab_pin.sym} 180 -60 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 60 3 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 60 3 0 {name=l5 sig_type=std_logic lab=0}
