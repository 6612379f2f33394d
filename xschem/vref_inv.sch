v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter of the reference's decoder} -400 -440 0 0 0.6 0.6 {}
T {Netlisted on its own, the schematic reads its sizes from the parameter include that make writes from the sizes file.} -400 -390 0 0 0.4 0.4 {}
C {code_shown.sym} -400 -340 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {ipin.sym} -400 -200 0 0 {name=pin1 lab=a}
C {opin.sym} -400 -160 0 0 {name=pin2 lab=y}
C {iopin.sym} -400 -120 0 0 {name=pin3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=pin4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mp
L=\{decoder_inverter_p_l\}
W=\{decoder_inverter_p_w\}
nf=\{decoder_inverter_p_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -230 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 3 0 {name=l4 sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=Mn
L=\{decoder_inverter_n_l\}
W=\{decoder_inverter_n_w\}
nf=\{decoder_inverter_n_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -110 1 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -50 3 0 {name=l8 sig_type=std_logic lab=VSS}
