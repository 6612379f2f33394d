v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias of the reference, with its start-up latch and power-down} -600 -760 0 0 0.5 0.5 {}
T {core_p (d0, d1) and out_p (d2, d3) share one matched mirror; core_nk has eight times the fingers of core_n} -600 -710 0 0 0.3 0.3 {}
T {and sits on the resistor, so the current is about n UT ln 8 / R a branch. st_b holds the latch released once the core runs.} -600 -680 0 0 0.3 0.3 {}
C {opin.sym} -600 -600 0 0 {name=p1 lab=ibias_p}
C {opin.sym} -600 -570 0 0 {name=p2 lab=ibias_n}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=pd}
C {iopin.sym} -500 -600 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -570 0 0 {name=p5 lab=VSS}
C {code_shown.sym} -200 -600 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {group.sym} -600 -480 0 0 {name=group1 text="core"}
C {mirror_3out.sym} 0 -400 0 0 {name=xpmirror cell=vref_bias_pmirror}
C {lab_pin.sym} -60 -460 0 0 {name=l1 lab=np}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 -460 0 0 {name=l3 lab=ibias_p}
C {lab_pin.sym} 60 -460 0 0 {name=l4 lab=ibias_n}
C {lab_pin.sym} -20 -340 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=Mcore_n L=\{bias_core_n_l\} W=\{bias_core_n_w\} nf=\{bias_core_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l7 lab=nb}
C {lab_pin.sym} -320 -200 0 0 {name=l8 lab=nb}
C {lab_pin.sym} -280 -170 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -280 -200 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mcore_nk L=\{bias_core_nk_l\} W=\{bias_core_nk_w\} nf=\{bias_core_nk_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=np}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 20 -170 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 20 -200 0 0 {name=l14 lab=VSS}
C {res_ends.sym} 300 -200 0 0 {name=xresistor cell=vref_bias_resistor}
C {lab_pin.sym} 300 -280 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 300 -120 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 350 -200 0 0 {name=l17 lab=VSS}
C {group.sym} -600 -60 0 0 {name=group2 text="start-up latch"}
C {sky130_fd_pr/nfet_01v8.sym} -600 60 0 0 {name=Mstart_inject L=\{bias_start_inject_l\} W=\{bias_start_inject_w\} nf=\{bias_start_inject_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 30 0 0 {name=l18 lab=np}
C {lab_pin.sym} -620 60 0 0 {name=l19 lab=st}
C {lab_pin.sym} -580 90 0 0 {name=l20 lab=start_en}
C {lab_pin.sym} -580 60 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=Mstart_enable L=\{bias_start_enable_l\} W=\{bias_start_enable_w\} nf=\{bias_start_enable_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l22 lab=start_en}
C {lab_pin.sym} -620 200 0 0 {name=l23 lab=pd_b}
C {lab_pin.sym} -580 230 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -580 200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Mstart_reset L=\{bias_start_reset_l\} W=\{bias_start_reset_w\} nf=\{bias_start_reset_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l26 lab=st}
C {lab_pin.sym} -420 200 0 0 {name=l27 lab=nb}
C {lab_pin.sym} -380 230 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 60 0 0 {name=Mstart_set L=\{bias_start_set_l\} W=\{bias_start_set_w\} nf=\{bias_start_set_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l30 lab=st}
C {lab_pin.sym} -220 60 0 0 {name=l31 lab=pd_b}
C {lab_pin.sym} -180 30 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -180 60 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Mstart_inverter_p L=\{bias_start_inverter_p_l\} W=\{bias_start_inverter_p_w\} nf=\{bias_start_inverter_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l34 lab=st_b}
C {lab_pin.sym} -20 60 0 0 {name=l35 lab=st}
C {lab_pin.sym} 20 30 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mstart_inverter_n L=\{bias_start_inverter_n_l\} W=\{bias_start_inverter_n_w\} nf=\{bias_start_inverter_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l38 lab=st_b}
C {lab_pin.sym} -20 200 0 0 {name=l39 lab=st}
C {lab_pin.sym} 20 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l41 lab=VSS}
T {start_hold: six long pfets in series from VDD to st, gates on st_b} 200 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=Mstart_hold1 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l42 lab=hold1}
C {lab_pin.sym} 180 60 0 0 {name=l43 lab=st_b}
C {lab_pin.sym} 220 30 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=Mstart_hold2 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l46 lab=hold2}
C {lab_pin.sym} 180 160 0 0 {name=l47 lab=st_b}
C {lab_pin.sym} 220 130 0 0 {name=l48 lab=hold1}
C {lab_pin.sym} 220 160 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=Mstart_hold3 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l50 lab=hold3}
C {lab_pin.sym} 180 260 0 0 {name=l51 lab=st_b}
C {lab_pin.sym} 220 230 0 0 {name=l52 lab=hold2}
C {lab_pin.sym} 220 260 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=Mstart_hold4 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l54 lab=hold4}
C {lab_pin.sym} 380 60 0 0 {name=l55 lab=st_b}
C {lab_pin.sym} 420 30 0 0 {name=l56 lab=hold3}
C {lab_pin.sym} 420 60 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=Mstart_hold5 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l58 lab=hold5}
C {lab_pin.sym} 380 160 0 0 {name=l59 lab=st_b}
C {lab_pin.sym} 420 130 0 0 {name=l60 lab=hold4}
C {lab_pin.sym} 420 160 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=Mstart_hold6 L=\{bias_start_hold_l\} W=\{bias_start_hold_w\} nf=\{bias_start_hold_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l62 lab=st}
C {lab_pin.sym} 380 260 0 0 {name=l63 lab=st_b}
C {lab_pin.sym} 420 230 0 0 {name=l64 lab=hold5}
C {lab_pin.sym} 420 260 0 0 {name=l65 lab=VDD}
C {group.sym} -600 340 0 0 {name=group3 text="power-down"}
C {sky130_fd_pr/nfet_01v8.sym} -600 560 0 0 {name=Mpd_n L=\{bias_pd_n_l\} W=\{bias_pd_n_w\} nf=\{bias_pd_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 530 0 0 {name=l66 lab=nb}
C {lab_pin.sym} -620 560 0 0 {name=l67 lab=pd}
C {lab_pin.sym} -580 590 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} -580 560 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 440 0 0 {name=Mpd_p L=\{bias_pd_p_l\} W=\{bias_pd_p_w\} nf=\{bias_pd_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l70 lab=np}
C {lab_pin.sym} -420 440 0 0 {name=l71 lab=pd_b}
C {lab_pin.sym} -380 410 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -380 440 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 440 0 0 {name=Minverter_p L=\{bias_inverter_p_l\} W=\{bias_inverter_p_w\} nf=\{bias_inverter_p_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l74 lab=pd_b}
C {lab_pin.sym} -220 440 0 0 {name=l75 lab=pd}
C {lab_pin.sym} -180 410 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} -180 440 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 560 0 0 {name=Minverter_n L=\{bias_inverter_n_l\} W=\{bias_inverter_n_w\} nf=\{bias_inverter_n_nf\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 530 0 0 {name=l78 lab=pd_b}
C {lab_pin.sym} -220 560 0 0 {name=l79 lab=pd}
C {lab_pin.sym} -180 590 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} -180 560 0 0 {name=l81 lab=VSS}
