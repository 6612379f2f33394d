v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Programmable reference: the ladder, the decoder, two 8:1 multiplexers, the bias and two unity-gain buffers} -800 -900 0 0 0.5 0.5 {}
T {The code b2 b1 b0 selects tap p(k) for vrefp and its mirror image n(k) for vrefn. pd turns off the string, the bias and the buffers' first stages. The output stages stay on.} -800 -850 0 0 0.3 0.3 {}
C {ipin.sym} -800 -780 0 0 {name=p1 lab=b0}
C {ipin.sym} -800 -750 0 0 {name=p2 lab=b1}
C {ipin.sym} -800 -720 0 0 {name=p3 lab=b2}
C {ipin.sym} -800 -690 0 0 {name=p4 lab=pd}
C {opin.sym} -700 -780 0 0 {name=p5 lab=vrefp}
C {opin.sym} -700 -750 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -700 -720 0 0 {name=p7 lab=VDD}
C {iopin.sym} -700 -690 0 0 {name=p8 lab=VSS}
C {code_shown.sym} -500 -780 0 0 {name=sizes only_toplevel=true value=".include vref_sizes.spice"}
C {vref_ladder.sym} -600 -200 0 0 {name=xladder}
C {lab_pin.sym} -680 -360 0 0 {name=l9 lab=p0}
C {lab_pin.sym} -680 -340 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -680 -320 0 0 {name=l11 lab=p2}
C {lab_pin.sym} -680 -300 0 0 {name=l12 lab=p3}
C {lab_pin.sym} -680 -280 0 0 {name=l13 lab=p4}
C {lab_pin.sym} -680 -260 0 0 {name=l14 lab=p5}
C {lab_pin.sym} -680 -240 0 0 {name=l15 lab=p6}
C {lab_pin.sym} -680 -220 0 0 {name=l16 lab=p7}
C {lab_pin.sym} -680 -40 0 0 {name=l17 lab=n0}
C {lab_pin.sym} -680 -60 0 0 {name=l18 lab=n1}
C {lab_pin.sym} -680 -80 0 0 {name=l19 lab=n2}
C {lab_pin.sym} -680 -100 0 0 {name=l20 lab=n3}
C {lab_pin.sym} -680 -120 0 0 {name=l21 lab=n4}
C {lab_pin.sym} -680 -140 0 0 {name=l22 lab=n5}
C {lab_pin.sym} -680 -160 0 0 {name=l23 lab=n6}
C {lab_pin.sym} -680 -180 0 0 {name=l24 lab=n7}
C {lab_pin.sym} -520 -220 0 0 {name=l25 lab=pd}
C {lab_pin.sym} -520 -180 0 0 {name=l26 lab=pd_b}
C {lab_pin.sym} -600 -400 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -600 0 0 0 {name=l28 lab=VSS}
C {vref_decoder.sym} -600 500 0 0 {name=xdecoder}
C {lab_pin.sym} -700 180 0 0 {name=l29 lab=b0}
C {lab_pin.sym} -700 200 0 0 {name=l30 lab=b1}
C {lab_pin.sym} -700 220 0 0 {name=l31 lab=b2}
C {lab_pin.sym} -700 260 0 0 {name=l32 lab=pd}
C {lab_pin.sym} -500 180 0 0 {name=l33 lab=sel0}
C {lab_pin.sym} -500 200 0 0 {name=l34 lab=sel1}
C {lab_pin.sym} -500 220 0 0 {name=l35 lab=sel2}
C {lab_pin.sym} -500 240 0 0 {name=l36 lab=sel3}
C {lab_pin.sym} -500 260 0 0 {name=l37 lab=sel4}
C {lab_pin.sym} -500 280 0 0 {name=l38 lab=sel5}
C {lab_pin.sym} -500 300 0 0 {name=l39 lab=sel6}
C {lab_pin.sym} -500 320 0 0 {name=l40 lab=sel7}
C {lab_pin.sym} -500 360 0 0 {name=l41 lab=sel0_b}
C {lab_pin.sym} -500 380 0 0 {name=l42 lab=sel1_b}
C {lab_pin.sym} -500 400 0 0 {name=l43 lab=sel2_b}
C {lab_pin.sym} -500 420 0 0 {name=l44 lab=sel3_b}
C {lab_pin.sym} -500 440 0 0 {name=l45 lab=sel4_b}
C {lab_pin.sym} -500 460 0 0 {name=l46 lab=sel5_b}
C {lab_pin.sym} -500 480 0 0 {name=l47 lab=sel6_b}
C {lab_pin.sym} -500 500 0 0 {name=l48 lab=sel7_b}
C {lab_pin.sym} -500 540 0 0 {name=l49 lab=pd_b}
C {lab_pin.sym} -600 140 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -600 600 0 0 {name=l51 lab=VSS}
C {vref_mux8.sym} 0 -300 0 0 {name=xmux_p}
C {lab_pin.sym} -100 -600 0 0 {name=l52 lab=p0}
C {lab_pin.sym} -100 -580 0 0 {name=l53 lab=p1}
C {lab_pin.sym} -100 -560 0 0 {name=l54 lab=p2}
C {lab_pin.sym} -100 -540 0 0 {name=l55 lab=p3}
C {lab_pin.sym} -100 -520 0 0 {name=l56 lab=p4}
C {lab_pin.sym} -100 -500 0 0 {name=l57 lab=p5}
C {lab_pin.sym} -100 -480 0 0 {name=l58 lab=p6}
C {lab_pin.sym} -100 -460 0 0 {name=l59 lab=p7}
C {lab_pin.sym} -100 -420 0 0 {name=l60 lab=sel0}
C {lab_pin.sym} -100 -400 0 0 {name=l61 lab=sel1}
C {lab_pin.sym} -100 -380 0 0 {name=l62 lab=sel2}
C {lab_pin.sym} -100 -360 0 0 {name=l63 lab=sel3}
C {lab_pin.sym} -100 -340 0 0 {name=l64 lab=sel4}
C {lab_pin.sym} -100 -320 0 0 {name=l65 lab=sel5}
C {lab_pin.sym} -100 -300 0 0 {name=l66 lab=sel6}
C {lab_pin.sym} -100 -280 0 0 {name=l67 lab=sel7}
C {lab_pin.sym} -100 -240 0 0 {name=l68 lab=sel0_b}
C {lab_pin.sym} -100 -220 0 0 {name=l69 lab=sel1_b}
C {lab_pin.sym} -100 -200 0 0 {name=l70 lab=sel2_b}
C {lab_pin.sym} -100 -180 0 0 {name=l71 lab=sel3_b}
C {lab_pin.sym} -100 -160 0 0 {name=l72 lab=sel4_b}
C {lab_pin.sym} -100 -140 0 0 {name=l73 lab=sel5_b}
C {lab_pin.sym} -100 -120 0 0 {name=l74 lab=sel6_b}
C {lab_pin.sym} -100 -100 0 0 {name=l75 lab=sel7_b}
C {lab_pin.sym} 100 -340 0 0 {name=l76 lab=in_p}
C {lab_pin.sym} 0 -640 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 0 -60 0 0 {name=l78 lab=VSS}
C {vref_mux8.sym} 0 300 0 0 {name=xmux_n}
C {lab_pin.sym} -100 0 0 0 {name=l79 lab=n0}
C {lab_pin.sym} -100 20 0 0 {name=l80 lab=n1}
C {lab_pin.sym} -100 40 0 0 {name=l81 lab=n2}
C {lab_pin.sym} -100 60 0 0 {name=l82 lab=n3}
C {lab_pin.sym} -100 80 0 0 {name=l83 lab=n4}
C {lab_pin.sym} -100 100 0 0 {name=l84 lab=n5}
C {lab_pin.sym} -100 120 0 0 {name=l85 lab=n6}
C {lab_pin.sym} -100 140 0 0 {name=l86 lab=n7}
C {lab_pin.sym} -100 180 0 0 {name=l87 lab=sel0}
C {lab_pin.sym} -100 200 0 0 {name=l88 lab=sel1}
C {lab_pin.sym} -100 220 0 0 {name=l89 lab=sel2}
C {lab_pin.sym} -100 240 0 0 {name=l90 lab=sel3}
C {lab_pin.sym} -100 260 0 0 {name=l91 lab=sel4}
C {lab_pin.sym} -100 280 0 0 {name=l92 lab=sel5}
C {lab_pin.sym} -100 300 0 0 {name=l93 lab=sel6}
C {lab_pin.sym} -100 320 0 0 {name=l94 lab=sel7}
C {lab_pin.sym} -100 360 0 0 {name=l95 lab=sel0_b}
C {lab_pin.sym} -100 380 0 0 {name=l96 lab=sel1_b}
C {lab_pin.sym} -100 400 0 0 {name=l97 lab=sel2_b}
C {lab_pin.sym} -100 420 0 0 {name=l98 lab=sel3_b}
C {lab_pin.sym} -100 440 0 0 {name=l99 lab=sel4_b}
C {lab_pin.sym} -100 460 0 0 {name=l100 lab=sel5_b}
C {lab_pin.sym} -100 480 0 0 {name=l101 lab=sel6_b}
C {lab_pin.sym} -100 500 0 0 {name=l102 lab=sel7_b}
C {lab_pin.sym} 100 260 0 0 {name=l103 lab=in_n}
C {lab_pin.sym} 0 -40 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 0 540 0 0 {name=l105 lab=VSS}
C {vref_bias.sym} 400 0 0 0 {name=xbias}
C {lab_pin.sym} 500 -20 0 0 {name=l106 lab=ibias_p}
C {lab_pin.sym} 500 20 0 0 {name=l107 lab=ibias_n}
C {lab_pin.sym} 300 0 0 0 {name=l108 lab=pd}
C {lab_pin.sym} 400 -80 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=l110 lab=VSS}
C {vref_buffer_p.sym} 800 -300 0 0 {name=xbuffer_p}
C {lab_pin.sym} 700 -320 0 0 {name=l111 lab=in_p}
C {lab_pin.sym} 700 -280 0 0 {name=l112 lab=vrefp}
C {lab_pin.sym} 900 -300 0 0 {name=l113 lab=vrefp}
C {lab_pin.sym} 760 -220 0 0 {name=l114 lab=ibias_p}
C {lab_pin.sym} 800 -220 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 800 -380 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 840 -220 0 0 {name=l117 lab=VSS}
C {vref_buffer_n.sym} 800 300 0 0 {name=xbuffer_n}
C {lab_pin.sym} 700 280 0 0 {name=l118 lab=in_n}
C {lab_pin.sym} 700 320 0 0 {name=l119 lab=vrefn}
C {lab_pin.sym} 900 300 0 0 {name=l120 lab=vrefn}
C {lab_pin.sym} 760 380 0 0 {name=l121 lab=ibias_n}
C {lab_pin.sym} 800 380 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 800 220 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 840 380 0 0 {name=l124 lab=VSS}
