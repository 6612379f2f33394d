v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -340 80 -340 {}
L 4 80 -340 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -340 {}
L 4 -100 -320 -80 -320 {}
L 4 -100 -300 -80 -300 {}
L 4 -100 -280 -80 -280 {}
L 4 -100 -240 -80 -240 {}
L 4 80 -320 100 -320 {}
L 4 80 -300 100 -300 {}
L 4 80 -280 100 -280 {}
L 4 80 -260 100 -260 {}
L 4 80 -240 100 -240 {}
L 4 80 -220 100 -220 {}
L 4 80 -200 100 -200 {}
L 4 80 -180 100 -180 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -360 0 -340 {}
L 4 0 80 0 100 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=b0 dir=in}
B 5 -102.5 -302.5 -97.5 -297.5 {name=b1 dir=in}
B 5 -102.5 -282.5 -97.5 -277.5 {name=b2 dir=in}
B 5 -102.5 -242.5 -97.5 -237.5 {name=pd dir=in}
B 5 97.5 -322.5 102.5 -317.5 {name=sel0 dir=out}
B 5 97.5 -302.5 102.5 -297.5 {name=sel1 dir=out}
B 5 97.5 -282.5 102.5 -277.5 {name=sel2 dir=out}
B 5 97.5 -262.5 102.5 -257.5 {name=sel3 dir=out}
B 5 97.5 -242.5 102.5 -237.5 {name=sel4 dir=out}
B 5 97.5 -222.5 102.5 -217.5 {name=sel5 dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=sel6 dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=sel7 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=sel0_b dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=sel1_b dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=sel2_b dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=sel3_b dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=sel4_b dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=sel5_b dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=sel6_b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=sel7_b dir=out}
B 5 97.5 37.5 102.5 42.5 {name=pd_b dir=out}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {b0} -75 -325 0 0 0.15 0.15 {}
T {b1} -75 -305 0 0 0.15 0.15 {}
T {b2} -75 -285 0 0 0.15 0.15 {}
T {pd} -75 -245 0 0 0.15 0.15 {}
T {sel0} 75 -325 0 1 0.15 0.15 {}
T {sel1} 75 -305 0 1 0.15 0.15 {}
T {sel2} 75 -285 0 1 0.15 0.15 {}
T {sel3} 75 -265 0 1 0.15 0.15 {}
T {sel4} 75 -245 0 1 0.15 0.15 {}
T {sel5} 75 -225 0 1 0.15 0.15 {}
T {sel6} 75 -205 0 1 0.15 0.15 {}
T {sel7} 75 -185 0 1 0.15 0.15 {}
T {sel0_b} 75 -145 0 1 0.15 0.15 {}
T {sel1_b} 75 -125 0 1 0.15 0.15 {}
T {sel2_b} 75 -105 0 1 0.15 0.15 {}
T {sel3_b} 75 -85 0 1 0.15 0.15 {}
T {sel4_b} 75 -65 0 1 0.15 0.15 {}
T {sel5_b} 75 -45 0 1 0.15 0.15 {}
T {sel6_b} 75 -25 0 1 0.15 0.15 {}
T {sel7_b} 75 -5 0 1 0.15 0.15 {}
T {pd_b} 75 35 0 1 0.15 0.15 {}
T {VDD} 0 -335 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 65 0 0 0.15 0.15 {hcenter=true}
T {@name} 85 -360 0 0 0.2 0.2 {}
T {@symname} 85 -345 0 0 0.2 0.2 {}
