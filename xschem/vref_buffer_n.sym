v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 20 -100 20 {}
L 4 80 0 100 0 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 0 -60 0 -80 {}
L 4 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=ibias dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=pd dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {in} -75 -25 0 0 0.2 0.2 {}
T {inn} -75 15 0 0 0.2 0.2 {}
T {out} 75 -5 0 1 0.2 0.2 {}
T {ibias} -40 45 0 0 0.2 0.2 {hcenter=true}
T {pd} 0 45 0 0 0.2 0.2 {hcenter=true}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
