v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@in @@out @@en @@en_b @@VDD @@VSS @cell"
template="name=x1 cell=tgate_mux"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=en dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=en_b dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {in} -35 -5 0 0 0.15 0.15 {}
T {out} 35 -5 0 1 0.15 0.15 {}
T {en} -25 -35 0 0 0.15 0.15 {}
T {VDD} 10 -35 0 0 0.15 0.15 {}
T {en_b} -30 25 0 0 0.15 0.15 {}
T {VSS} 10 25 0 0 0.15 0.15 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {@cell} 45 -45 0 0 0.2 0.2 {}
