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
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -80 0 -100 0 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias_p dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ibias_n dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {ibias_p} 75 -25 0 1 0.2 0.2 {}
T {ibias_n} 75 15 0 1 0.2 0.2 {}
T {pd} -75 -5 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
