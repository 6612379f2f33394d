v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3-to-8 decoder of the reference} -1000 -1300 0 0 0.6 0.6 {}
T {sel_k is the NOR of pd and the three address lines that are low at code k, so every select is low while pd is high.} -1000 -1250 0 0 0.4 0.4 {}
T {An inverter after each select gives sel_k_b, and one more inverter of pd gives pd_b for the ladder's nfet switch.} -1000 -1220 0 0 0.4 0.4 {}
T {Netlisted on its own, the schematic reads its sizes from the parameter include that make writes from the sizes file.} -1000 -1190 0 0 0.4 0.4 {}
C {code_shown.sym} -1000 -1140 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {ipin.sym} -1000 -1000 0 0 {name=pin1 lab=b0}
C {ipin.sym} -1000 -960 0 0 {name=pin2 lab=b1}
C {ipin.sym} -1000 -920 0 0 {name=pin3 lab=b2}
C {ipin.sym} -1000 -880 0 0 {name=pin4 lab=pd}
C {opin.sym} -1000 -840 0 0 {name=pin5 lab=sel0}
C {opin.sym} -1000 -800 0 0 {name=pin6 lab=sel1}
C {opin.sym} -1000 -760 0 0 {name=pin7 lab=sel2}
C {opin.sym} -1000 -720 0 0 {name=pin8 lab=sel3}
C {opin.sym} -1000 -680 0 0 {name=pin9 lab=sel4}
C {opin.sym} -1000 -640 0 0 {name=pin10 lab=sel5}
C {opin.sym} -1000 -600 0 0 {name=pin11 lab=sel6}
C {opin.sym} -1000 -560 0 0 {name=pin12 lab=sel7}
C {opin.sym} -1000 -520 0 0 {name=pin13 lab=sel0_b}
C {opin.sym} -1000 -480 0 0 {name=pin14 lab=sel1_b}
C {opin.sym} -1000 -440 0 0 {name=pin15 lab=sel2_b}
C {opin.sym} -1000 -400 0 0 {name=pin16 lab=sel3_b}
C {opin.sym} -1000 -360 0 0 {name=pin17 lab=sel4_b}
C {opin.sym} -1000 -320 0 0 {name=pin18 lab=sel5_b}
C {opin.sym} -1000 -280 0 0 {name=pin19 lab=sel6_b}
C {opin.sym} -1000 -240 0 0 {name=pin20 lab=sel7_b}
C {opin.sym} -1000 -200 0 0 {name=pin21 lab=pd_b}
C {iopin.sym} -1000 -160 0 0 {name=pin22 lab=VDD}
C {iopin.sym} -1000 -120 0 0 {name=pin23 lab=VSS}
T {address inverters and pd_b} -560 -760 0 0 0.4 0.4 {}
C {vref_inv.sym} -500 -600 0 0 {name=xinv_b0}
C {lab_pin.sym} -560 -600 0 0 {name=l1 sig_type=std_logic lab=b0}
C {lab_pin.sym} -440 -600 0 1 {name=l2 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -500 -660 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -540 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {vref_inv.sym} -500 -400 0 0 {name=xinv_b1}
C {lab_pin.sym} -560 -400 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_pin.sym} -440 -400 0 1 {name=l6 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} -500 -460 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -340 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {vref_inv.sym} -500 -200 0 0 {name=xinv_b2}
C {lab_pin.sym} -560 -200 0 0 {name=l9 sig_type=std_logic lab=b2}
C {lab_pin.sym} -440 -200 0 1 {name=l10 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} -500 -260 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -140 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {vref_inv.sym} -500 0 0 0 {name=xinv_pd}
C {lab_pin.sym} -560 0 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} -440 0 0 1 {name=l14 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -500 -60 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 60 3 0 {name=l16 sig_type=std_logic lab=VSS}
T {selects, code b2 b1 b0} -60 -760 0 0 0.4 0.4 {}
T {000} -200 -610 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 -600 0 0 {name=xnor0}
C {lab_pin.sym} -60 -660 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 -620 0 0 {name=l18 sig_type=std_logic lab=b0}
C {lab_pin.sym} -60 -580 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 -540 0 0 {name=l20 sig_type=std_logic lab=b2}
C {lab_pin.sym} 60 -600 0 1 {name=l21 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 0 -700 1 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -500 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 -600 0 0 {name=xinv_sel0}
C {lab_pin.sym} 240 -600 0 0 {name=l24 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 360 -600 0 1 {name=l25 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 300 -660 1 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -540 3 0 {name=l27 sig_type=std_logic lab=VSS}
T {001} -200 -310 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 -300 0 0 {name=xnor1}
C {lab_pin.sym} -60 -360 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 -320 0 0 {name=l29 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -60 -280 0 0 {name=l30 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 -240 0 0 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} 60 -300 0 1 {name=l32 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 0 -400 1 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -200 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 -300 0 0 {name=xinv_sel1}
C {lab_pin.sym} 240 -300 0 0 {name=l35 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 360 -300 0 1 {name=l36 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 300 -360 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -240 3 0 {name=l38 sig_type=std_logic lab=VSS}
T {010} -200 -10 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 0 0 0 {name=xnor2}
C {lab_pin.sym} -60 -60 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 -20 0 0 {name=l40 sig_type=std_logic lab=b0}
C {lab_pin.sym} -60 20 0 0 {name=l41 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} -60 60 0 0 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 60 0 0 1 {name=l43 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 0 -100 1 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 0 0 0 {name=xinv_sel2}
C {lab_pin.sym} 240 0 0 0 {name=l46 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 360 0 0 1 {name=l47 sig_type=std_logic lab=sel2_b}
C {lab_pin.sym} 300 -60 1 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 60 3 0 {name=l49 sig_type=std_logic lab=VSS}
T {011} -200 290 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 300 0 0 {name=xnor3}
C {lab_pin.sym} -60 240 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 280 0 0 {name=l51 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -60 320 0 0 {name=l52 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} -60 360 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 60 300 0 1 {name=l54 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 0 200 1 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 400 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 300 0 0 {name=xinv_sel3}
C {lab_pin.sym} 240 300 0 0 {name=l57 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 360 300 0 1 {name=l58 sig_type=std_logic lab=sel3_b}
C {lab_pin.sym} 300 240 1 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 360 3 0 {name=l60 sig_type=std_logic lab=VSS}
T {100} -200 590 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 600 0 0 {name=xnor4}
C {lab_pin.sym} -60 540 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 580 0 0 {name=l62 sig_type=std_logic lab=b0}
C {lab_pin.sym} -60 620 0 0 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 660 0 0 {name=l64 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 60 600 0 1 {name=l65 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 0 500 1 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 700 3 0 {name=l67 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 600 0 0 {name=xinv_sel4}
C {lab_pin.sym} 240 600 0 0 {name=l68 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 360 600 0 1 {name=l69 sig_type=std_logic lab=sel4_b}
C {lab_pin.sym} 300 540 1 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 660 3 0 {name=l71 sig_type=std_logic lab=VSS}
T {101} -200 890 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 900 0 0 {name=xnor5}
C {lab_pin.sym} -60 840 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 880 0 0 {name=l73 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -60 920 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} -60 960 0 0 {name=l75 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 60 900 0 1 {name=l76 sig_type=std_logic lab=sel5}
C {lab_pin.sym} 0 800 1 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1000 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 900 0 0 {name=xinv_sel5}
C {lab_pin.sym} 240 900 0 0 {name=l79 sig_type=std_logic lab=sel5}
C {lab_pin.sym} 360 900 0 1 {name=l80 sig_type=std_logic lab=sel5_b}
C {lab_pin.sym} 300 840 1 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 960 3 0 {name=l82 sig_type=std_logic lab=VSS}
T {110} -200 1190 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 1200 0 0 {name=xnor6}
C {lab_pin.sym} -60 1140 0 0 {name=l83 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 1180 0 0 {name=l84 sig_type=std_logic lab=b0}
C {lab_pin.sym} -60 1220 0 0 {name=l85 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} -60 1260 0 0 {name=l86 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 60 1200 0 1 {name=l87 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 0 1100 1 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1300 3 0 {name=l89 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 1200 0 0 {name=xinv_sel6}
C {lab_pin.sym} 240 1200 0 0 {name=l90 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 360 1200 0 1 {name=l91 sig_type=std_logic lab=sel6_b}
C {lab_pin.sym} 300 1140 1 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1260 3 0 {name=l93 sig_type=std_logic lab=VSS}
T {111} -200 1490 0 0 0.4 0.4 {}
C {vref_nor4.sym} 0 1500 0 0 {name=xnor7}
C {lab_pin.sym} -60 1440 0 0 {name=l94 sig_type=std_logic lab=pd}
C {lab_pin.sym} -60 1480 0 0 {name=l95 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -60 1520 0 0 {name=l96 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} -60 1560 0 0 {name=l97 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 60 1500 0 1 {name=l98 sig_type=std_logic lab=sel7}
C {lab_pin.sym} 0 1400 1 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1600 3 0 {name=l100 sig_type=std_logic lab=VSS}
C {vref_inv.sym} 300 1500 0 0 {name=xinv_sel7}
C {lab_pin.sym} 240 1500 0 0 {name=l101 sig_type=std_logic lab=sel7}
C {lab_pin.sym} 360 1500 0 1 {name=l102 sig_type=std_logic lab=sel7_b}
C {lab_pin.sym} 300 1440 1 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1560 3 0 {name=l104 sig_type=std_logic lab=VSS}
