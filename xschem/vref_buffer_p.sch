v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vrefp buffer: nfet pair folded into pfet sources, wide-swing nfet cascode mirror, pfet second stage} -600 -760 0 0 0.5 0.5 {}
T {Rz from the stage gate c1, then Cc to out. pd pulls ibias to VSS and vbp to VDD. Nothing sets c1 under pd, so the stage stays on against Mpd_out and out is not held at VSS.} -600 -710 0 0 0.3 0.3 {}
C {ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -610 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -580 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=pd}
C {iopin.sym} -500 -640 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -610 0 0 {name=p7 lab=VSS}
C {code_shown.sym} -300 -640 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {group.sym} -600 -460 0 0 {name=group1 text="bias mirrors"}
C {mirror_3out.sym} -300 -300 0 0 {name=xnmirror cell=vref_buffer_p_nmirror}
C {lab_pin.sym} -360 -360 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} -320 -360 0 0 {name=l9 lab=src}
C {lab_pin.sym} -280 -360 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -240 -360 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} -320 -240 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -280 -240 0 0 {name=l13 lab=VSS}
C {mirror_3out.sym} 0 -300 0 0 {name=xpmirror cell=vref_buffer_p_pmirror}
C {lab_pin.sym} -60 -360 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} -20 -360 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 20 -360 0 0 {name=l16 lab=a2}
C {lab_pin.sym} 60 -360 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} -20 -240 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 -240 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mbias_cp L=\{buffer_p_bias_cp_l\} W=\{buffer_p_bias_cp_w\} nf=\{buffer_p_bias_cp_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 320 -370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -340 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 320 -340 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=Mbias_cn L=\{buffer_p_bias_cn_l\} W=\{buffer_p_bias_cn_w\} nf=\{buffer_p_bias_cn_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -250 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 320 -190 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 280 -220 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 320 -220 0 0 {name=l27 lab=VSS}
C {group.sym} -600 -120 0 0 {name=group2 text="first stage"}
C {diff_pair.sym} -300 0 0 0 {name=xinput cell=vref_buffer_p_input}
C {lab_pin.sym} -320 -60 0 0 {name=l28 lab=a1}
C {lab_pin.sym} -280 -60 0 0 {name=l29 lab=a2}
C {lab_pin.sym} -360 0 0 0 {name=l30 lab=in}
C {lab_pin.sym} -240 0 0 0 {name=l31 lab=inn}
C {lab_pin.sym} -320 60 0 0 {name=l32 lab=src}
C {lab_pin.sym} -280 60 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mcascode_pa L=\{buffer_p_cascode_p_l\} W=\{buffer_p_cascode_p_w\} nf=\{buffer_p_cascode_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l36 lab=vcp}
C {lab_pin.sym} 20 0 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mcascode_pb L=\{buffer_p_cascode_p_l\} W=\{buffer_p_cascode_p_w\} nf=\{buffer_p_cascode_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 220 -30 0 0 {name=l39 lab=a2}
C {lab_pin.sym} 180 0 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 220 0 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mcascode_na L=\{buffer_p_cascode_n_l\} W=\{buffer_p_cascode_n_w\} nf=\{buffer_p_cascode_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l42 lab=c1}
C {lab_pin.sym} 20 190 0 0 {name=l43 lab=b1}
C {lab_pin.sym} -20 160 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 20 160 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=Mcascode_nb L=\{buffer_p_cascode_n_l\} W=\{buffer_p_cascode_n_w\} nf=\{buffer_p_cascode_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l46 lab=c2}
C {lab_pin.sym} 220 190 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 180 160 0 0 {name=l48 lab=vcn}
C {lab_pin.sym} 220 160 0 0 {name=l49 lab=VSS}
C {diff_pair.sym} 100 340 0 0 {name=xmirror_n cell=vref_buffer_p_mirror_n}
C {lab_pin.sym} 80 280 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 120 280 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 40 340 0 0 {name=l52 lab=c2}
C {lab_pin.sym} 160 340 0 0 {name=l53 lab=c2}
C {lab_pin.sym} 80 400 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l55 lab=VSS}
C {group.sym} 500 -460 0 0 {name=group3 text="second stage and compensation"}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mstage L=\{buffer_p_stage_l\} W=\{buffer_p_stage_w\} nf=\{buffer_p_stage_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l56 lab=out}
C {lab_pin.sym} 620 -330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l58 lab=c1}
C {lab_pin.sym} 620 -300 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=Msink L=\{buffer_p_sink_l\} W=\{buffer_p_sink_w\} nf=\{buffer_p_sink_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l60 lab=out}
C {lab_pin.sym} 620 -130 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 580 -160 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 620 -160 0 0 {name=l63 lab=VSS}
C {res_ends.sym} 800 -200 0 0 {name=xrz cell=vref_buffer_p_rz}
C {lab_pin.sym} 800 -280 0 0 {name=l64 lab=c1}
C {lab_pin.sym} 800 -120 0 0 {name=l65 lab=m}
C {lab_pin.sym} 850 -200 0 0 {name=l66 lab=VSS}
C {mim_1cap.sym} 1000 -200 0 0 {name=xcc cell=vref_buffer_p_cc}
C {lab_pin.sym} 1000 -260 0 0 {name=l67 lab=m}
C {lab_pin.sym} 980 -140 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1020 -140 0 0 {name=l69 lab=VSS}
C {group.sym} 500 40 0 0 {name=group4 text="power-down"}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=Mpd_n L=\{buffer_p_pd_n_l\} W=\{buffer_p_pd_n_w\} nf=\{buffer_p_pd_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 620 190 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 620 160 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=Mpd_p L=\{buffer_p_pd_p_l\} W=\{buffer_p_pd_p_w\} nf=\{buffer_p_pd_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 820 130 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l76 lab=pd_b}
C {lab_pin.sym} 820 160 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=Mpd_out L=\{buffer_p_pd_out_l\} W=\{buffer_p_pd_out_w\} nf=\{buffer_p_pd_out_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l78 lab=out}
C {lab_pin.sym} 1020 190 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1020 160 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=Minverter_p L=\{buffer_p_inverter_p_l\} W=\{buffer_p_inverter_p_w\} nf=\{buffer_p_inverter_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l82 lab=pd_b}
C {lab_pin.sym} 620 290 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 620 320 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=Minverter_n L=\{buffer_p_inverter_n_l\} W=\{buffer_p_inverter_n_w\} nf=\{buffer_p_inverter_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l86 lab=pd_b}
C {lab_pin.sym} 620 470 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l88 lab=pd}
C {lab_pin.sym} 620 440 0 0 {name=l89 lab=VSS}
