v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -400 -300 0 0 {name=title only_toplevel=true place=header value="* divider whose load capacitor is labelled outp where every other label says out"}
C {vsource.sym} 0 0 0 0 {name=vin value=1}
C {lab_pin.sym} 0 -30 1 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 3 0 {name=l2 sig_type=std_logic lab=0}
C {res.sym} 120 0 0 0 {name=r1 value=1k m=1}
C {lab_pin.sym} 120 -30 1 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 3 0 {name=l4 sig_type=std_logic lab=out}
C {res.sym} 240 0 0 0 {name=r2 value=1k m=1}
C {lab_pin.sym} 240 -30 1 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 30 3 0 {name=l6 sig_type=std_logic lab=0}
C {capa.sym} 360 0 0 0 {name=c1 value=1p m=1}
C {lab_pin.sym} 360 -30 1 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 30 3 0 {name=l8 sig_type=std_logic lab=0}
