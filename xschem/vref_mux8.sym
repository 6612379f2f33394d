v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -320 80 -320 {}
L 4 80 -320 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -320 {}
L 4 -100 -300 -80 -300 {}
L 4 -100 -280 -80 -280 {}
L 4 -100 -260 -80 -260 {}
L 4 -100 -240 -80 -240 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 80 -40 100 -40 {}
L 4 0 -340 0 -320 {}
L 4 0 220 0 240 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=in0 dir=inout}
B 5 -102.5 -282.5 -97.5 -277.5 {name=in1 dir=inout}
B 5 -102.5 -262.5 -97.5 -257.5 {name=in2 dir=inout}
B 5 -102.5 -242.5 -97.5 -237.5 {name=in3 dir=inout}
B 5 -102.5 -222.5 -97.5 -217.5 {name=in4 dir=inout}
B 5 -102.5 -202.5 -97.5 -197.5 {name=in5 dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=in6 dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=in7 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sel0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sel1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sel3 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sel4 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel5 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel6 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=sel7 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=sel0_b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=sel1_b dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=sel2_b dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=sel3_b dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=sel4_b dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=sel5_b dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=sel6_b dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=sel7_b dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=inout}
B 5 -2.5 -342.5 2.5 -337.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
T {in0} -75 -305 0 0 0.15 0.15 {}
T {in1} -75 -285 0 0 0.15 0.15 {}
T {in2} -75 -265 0 0 0.15 0.15 {}
T {in3} -75 -245 0 0 0.15 0.15 {}
T {in4} -75 -225 0 0 0.15 0.15 {}
T {in5} -75 -205 0 0 0.15 0.15 {}
T {in6} -75 -185 0 0 0.15 0.15 {}
T {in7} -75 -165 0 0 0.15 0.15 {}
T {sel0} -75 -125 0 0 0.15 0.15 {}
T {sel1} -75 -105 0 0 0.15 0.15 {}
T {sel2} -75 -85 0 0 0.15 0.15 {}
T {sel3} -75 -65 0 0 0.15 0.15 {}
T {sel4} -75 -45 0 0 0.15 0.15 {}
T {sel5} -75 -25 0 0 0.15 0.15 {}
T {sel6} -75 -5 0 0 0.15 0.15 {}
T {sel7} -75 15 0 0 0.15 0.15 {}
T {sel0_b} -75 55 0 0 0.15 0.15 {}
T {sel1_b} -75 75 0 0 0.15 0.15 {}
T {sel2_b} -75 95 0 0 0.15 0.15 {}
T {sel3_b} -75 115 0 0 0.15 0.15 {}
T {sel4_b} -75 135 0 0 0.15 0.15 {}
T {sel5_b} -75 155 0 0 0.15 0.15 {}
T {sel6_b} -75 175 0 0 0.15 0.15 {}
T {sel7_b} -75 195 0 0 0.15 0.15 {}
T {out} 75 -45 0 1 0.15 0.15 {}
T {VDD} 0 -315 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 205 0 0 0.15 0.15 {hcenter=true}
T {@name} 85 -340 0 0 0.2 0.2 {}
T {@symname} 85 -325 0 0 0.2 0.2 {}
