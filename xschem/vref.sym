v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -80 -60 -100 -60 {}
L 4 -80 -40 -100 -40 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vrefp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vrefn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {b0} -75 -65 0 0 0.2 0.2 {}
T {b1} -75 -45 0 0 0.2 0.2 {}
T {b2} -75 -25 0 0 0.2 0.2 {}
T {pd} -75 15 0 0 0.2 0.2 {}
T {vrefp} 75 -25 0 1 0.2 0.2 {}
T {vrefn} 75 15 0 1 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -105 0 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.2 0.2 {}
