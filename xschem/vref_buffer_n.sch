v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vrefn buffer: pfet pair in its own well on its source, nfet mirror load, nfet second stage on a pfet load} -600 -760 0 0 0.5 0.5 {}
T {Rz from the stage gate d1, then Cc to out. pd pulls ibias to VSS and vbp to VDD. Nothing sets d1 under pd, so the stage stays on against Mpd_out and out is not held at VDD.} -600 -710 0 0 0.3 0.3 {}
C {ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -610 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -580 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=pd}
C {iopin.sym} -500 -640 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -610 0 0 {name=p7 lab=VSS}
C {code_shown.sym} -300 -640 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {group.sym} -600 -460 0 0 {name=group1 text="bias mirrors"}
C {mirror_1out.sym} -300 -300 0 0 {name=xnmirror cell=vref_buffer_n_nmirror}
C {lab_pin.sym} -320 -360 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} -280 -360 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -320 -240 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -280 -240 0 0 {name=l11 lab=VSS}
C {mirror_1out.sym} 0 -300 0 0 {name=xpmirror cell=vref_buffer_n_pmirror}
C {lab_pin.sym} -20 -360 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 20 -360 0 0 {name=l13 lab=src}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 -240 0 0 {name=l15 lab=VDD}
C {group.sym} -600 -120 0 0 {name=group2 text="first stage"}
C {diff_pair.sym} -300 0 0 0 {name=xinput cell=vref_buffer_n_input}
C {lab_pin.sym} -320 -60 0 0 {name=l16 lab=d1}
C {lab_pin.sym} -280 -60 0 0 {name=l17 lab=d2}
C {lab_pin.sym} -360 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} -240 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} -320 60 0 0 {name=l20 lab=src}
C {lab_pin.sym} -280 60 0 0 {name=l21 lab=src}
C {mirror_1out.sym} 0 200 0 0 {name=xmirror_n cell=vref_buffer_n_mirror_n}
C {lab_pin.sym} -20 140 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 20 140 0 0 {name=l23 lab=d1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l25 lab=VSS}
C {group.sym} 500 -460 0 0 {name=group3 text="second stage and compensation"}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mload L=\{buffer_n_load_l\} W=\{buffer_n_load_w\} nf=\{buffer_n_load_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l26 lab=out}
C {lab_pin.sym} 620 -330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 620 -300 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=Mstage L=\{buffer_n_stage_l\} W=\{buffer_n_stage_w\} nf=\{buffer_n_stage_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l30 lab=out}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 580 -160 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 620 -160 0 0 {name=l33 lab=VSS}
C {res_ends.sym} 800 -200 0 0 {name=xrz cell=vref_buffer_n_rz}
C {lab_pin.sym} 800 -280 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 800 -120 0 0 {name=l35 lab=m}
C {lab_pin.sym} 850 -200 0 0 {name=l36 lab=VSS}
C {mim_1cap.sym} 1000 -200 0 0 {name=xcc cell=vref_buffer_n_cc}
C {lab_pin.sym} 1000 -260 0 0 {name=l37 lab=m}
C {lab_pin.sym} 980 -140 0 0 {name=l38 lab=out}
C {lab_pin.sym} 1020 -140 0 0 {name=l39 lab=VSS}
C {group.sym} 500 40 0 0 {name=group4 text="power-down"}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=Mpd_n L=\{buffer_n_pd_n_l\} W=\{buffer_n_pd_n_w\} nf=\{buffer_n_pd_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 620 190 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 620 160 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=Mpd_p L=\{buffer_n_pd_p_l\} W=\{buffer_n_pd_p_w\} nf=\{buffer_n_pd_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 820 130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l46 lab=pd_b}
C {lab_pin.sym} 820 160 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=Mpd_out L=\{buffer_n_pd_out_l\} W=\{buffer_n_pd_out_w\} nf=\{buffer_n_pd_out_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l48 lab=out}
C {lab_pin.sym} 1020 130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 160 0 0 {name=l50 lab=pd_b}
C {lab_pin.sym} 1020 160 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=Minverter_p L=\{buffer_n_inverter_p_l\} W=\{buffer_n_inverter_p_w\} nf=\{buffer_n_inverter_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l52 lab=pd_b}
C {lab_pin.sym} 620 290 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 620 320 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=Minverter_n L=\{buffer_n_inverter_n_l\} W=\{buffer_n_inverter_n_w\} nf=\{buffer_n_inverter_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l56 lab=pd_b}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 620 440 0 0 {name=l59 lab=VSS}
