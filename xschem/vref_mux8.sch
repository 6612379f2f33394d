v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8:1 multiplexer of the reference} -1000 -1100 0 0 0.6 0.6 {}
T {Transmission gate k joins in_k to out while sel_k is high and sel_k_b low.} -1000 -1050 0 0 0.4 0.4 {}
T {Netlisted on its own, the schematic reads the gate's cell from the parameter include that make writes from the sizes file.} -1000 -1020 0 0 0.4 0.4 {}
C {code_shown.sym} -1000 -970 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {iopin.sym} -1000 -840 0 0 {name=pin1 lab=in0}
C {iopin.sym} -1000 -800 0 0 {name=pin2 lab=in1}
C {iopin.sym} -1000 -760 0 0 {name=pin3 lab=in2}
C {iopin.sym} -1000 -720 0 0 {name=pin4 lab=in3}
C {iopin.sym} -1000 -680 0 0 {name=pin5 lab=in4}
C {iopin.sym} -1000 -640 0 0 {name=pin6 lab=in5}
C {iopin.sym} -1000 -600 0 0 {name=pin7 lab=in6}
C {iopin.sym} -1000 -560 0 0 {name=pin8 lab=in7}
C {ipin.sym} -1000 -520 0 0 {name=pin9 lab=sel0}
C {ipin.sym} -1000 -480 0 0 {name=pin10 lab=sel1}
C {ipin.sym} -1000 -440 0 0 {name=pin11 lab=sel2}
C {ipin.sym} -1000 -400 0 0 {name=pin12 lab=sel3}
C {ipin.sym} -1000 -360 0 0 {name=pin13 lab=sel4}
C {ipin.sym} -1000 -320 0 0 {name=pin14 lab=sel5}
C {ipin.sym} -1000 -280 0 0 {name=pin15 lab=sel6}
C {ipin.sym} -1000 -240 0 0 {name=pin16 lab=sel7}
C {ipin.sym} -1000 -200 0 0 {name=pin17 lab=sel0_b}
C {ipin.sym} -1000 -160 0 0 {name=pin18 lab=sel1_b}
C {ipin.sym} -1000 -120 0 0 {name=pin19 lab=sel2_b}
C {ipin.sym} -1000 -80 0 0 {name=pin20 lab=sel3_b}
C {ipin.sym} -1000 -40 0 0 {name=pin21 lab=sel4_b}
C {ipin.sym} -1000 0 0 0 {name=pin22 lab=sel5_b}
C {ipin.sym} -1000 40 0 0 {name=pin23 lab=sel6_b}
C {ipin.sym} -1000 80 0 0 {name=pin24 lab=sel7_b}
C {iopin.sym} -1000 120 0 0 {name=pin25 lab=out}
C {iopin.sym} -1000 160 0 0 {name=pin26 lab=VDD}
C {iopin.sym} -1000 200 0 0 {name=pin27 lab=VSS}
C {tgate.sym} 0 -800 0 0 {name=xgate0 cell=vref_mux_tgate}
C {lab_pin.sym} -60 -800 0 0 {name=l1 sig_type=std_logic lab=in0}
C {lab_pin.sym} 60 -800 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -860 1 0 {name=l3 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -20 -740 3 0 {name=l4 sig_type=std_logic lab=sel0_b}
C {lab_pin.sym} 20 -860 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -740 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 -600 0 0 {name=xgate1 cell=vref_mux_tgate}
C {lab_pin.sym} -60 -600 0 0 {name=l7 sig_type=std_logic lab=in1}
C {lab_pin.sym} 60 -600 0 1 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -660 1 0 {name=l9 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -20 -540 3 0 {name=l10 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 20 -660 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -540 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 -400 0 0 {name=xgate2 cell=vref_mux_tgate}
C {lab_pin.sym} -60 -400 0 0 {name=l13 sig_type=std_logic lab=in2}
C {lab_pin.sym} 60 -400 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -460 1 0 {name=l15 sig_type=std_logic lab=sel2}
C {lab_pin.sym} -20 -340 3 0 {name=l16 sig_type=std_logic lab=sel2_b}
C {lab_pin.sym} 20 -460 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -340 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 -200 0 0 {name=xgate3 cell=vref_mux_tgate}
C {lab_pin.sym} -60 -200 0 0 {name=l19 sig_type=std_logic lab=in3}
C {lab_pin.sym} 60 -200 0 1 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -260 1 0 {name=l21 sig_type=std_logic lab=sel3}
C {lab_pin.sym} -20 -140 3 0 {name=l22 sig_type=std_logic lab=sel3_b}
C {lab_pin.sym} 20 -260 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 0 0 0 {name=xgate4 cell=vref_mux_tgate}
C {lab_pin.sym} -60 0 0 0 {name=l25 sig_type=std_logic lab=in4}
C {lab_pin.sym} 60 0 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -60 1 0 {name=l27 sig_type=std_logic lab=sel4}
C {lab_pin.sym} -20 60 3 0 {name=l28 sig_type=std_logic lab=sel4_b}
C {lab_pin.sym} 20 -60 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 200 0 0 {name=xgate5 cell=vref_mux_tgate}
C {lab_pin.sym} -60 200 0 0 {name=l31 sig_type=std_logic lab=in5}
C {lab_pin.sym} 60 200 0 1 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 140 1 0 {name=l33 sig_type=std_logic lab=sel5}
C {lab_pin.sym} -20 260 3 0 {name=l34 sig_type=std_logic lab=sel5_b}
C {lab_pin.sym} 20 140 1 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 400 0 0 {name=xgate6 cell=vref_mux_tgate}
C {lab_pin.sym} -60 400 0 0 {name=l37 sig_type=std_logic lab=in6}
C {lab_pin.sym} 60 400 0 1 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 340 1 0 {name=l39 sig_type=std_logic lab=sel6}
C {lab_pin.sym} -20 460 3 0 {name=l40 sig_type=std_logic lab=sel6_b}
C {lab_pin.sym} 20 340 1 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 460 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {tgate.sym} 0 600 0 0 {name=xgate7 cell=vref_mux_tgate}
C {lab_pin.sym} -60 600 0 0 {name=l43 sig_type=std_logic lab=in7}
C {lab_pin.sym} 60 600 0 1 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 540 1 0 {name=l45 sig_type=std_logic lab=sel7}
C {lab_pin.sym} -20 660 3 0 {name=l46 sig_type=std_logic lab=sel7_b}
C {lab_pin.sym} 20 540 1 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 3 0 {name=l48 sig_type=std_logic lab=VSS}
