v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input NOR of the reference's decoder} -400 -640 0 0 0.6 0.6 {}
T {Four pfets in series from VDD to y and four nfets in parallel from y to VSS.} -400 -590 0 0 0.4 0.4 {}
T {Netlisted on its own, the schematic reads its sizes from the parameter include that make writes from the sizes file.} -400 -560 0 0 0.4 0.4 {}
C {code_shown.sym} -400 -510 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {ipin.sym} -400 -400 0 0 {name=pin1 lab=a}
C {ipin.sym} -400 -360 0 0 {name=pin2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=pin3 lab=c}
C {ipin.sym} -400 -280 0 0 {name=pin4 lab=d}
C {opin.sym} -400 -240 0 0 {name=pin5 lab=y}
C {iopin.sym} -400 -200 0 0 {name=pin6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=pin7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mpa
L=\{decoder_nor_p_l\}
W=\{decoder_nor_p_w\}
nf=\{decoder_nor_p_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -430 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 3 0 {name=l4 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mpb
L=\{decoder_nor_p_l\}
W=\{decoder_nor_p_w\}
nf=\{decoder_nor_p_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -330 1 0 {name=l6 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 3 0 {name=l8 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mpc
L=\{decoder_nor_p_l\}
W=\{decoder_nor_p_w\}
nf=\{decoder_nor_p_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 -230 1 0 {name=l10 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 3 0 {name=l12 sig_type=std_logic lab=stack3}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mpd
L=\{decoder_nor_p_l\}
W=\{decoder_nor_p_w\}
nf=\{decoder_nor_p_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -130 1 0 {name=l14 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 20 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 3 0 {name=l16 sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mna
L=\{decoder_nor_n_l\}
W=\{decoder_nor_n_w\}
nf=\{decoder_nor_n_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 70 1 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mnb
L=\{decoder_nor_n_l\}
W=\{decoder_nor_n_w\}
nf=\{decoder_nor_n_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 70 1 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mnc
L=\{decoder_nor_n_l\}
W=\{decoder_nor_n_w\}
nf=\{decoder_nor_n_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l25 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 70 1 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 130 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mnd
L=\{decoder_nor_n_l\}
W=\{decoder_nor_n_w\}
nf=\{decoder_nor_n_nf\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 70 1 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 130 3 0 {name=l32 sig_type=std_logic lab=VSS}
