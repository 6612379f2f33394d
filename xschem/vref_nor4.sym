v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 60 -40 60 {}
L 4 40 0 60 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=a dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=c dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=d dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {a} -35 -65 0 0 0.15 0.15 {}
T {b} -35 -25 0 0 0.15 0.15 {}
T {c} -35 15 0 0 0.15 0.15 {}
T {d} -35 55 0 0 0.15 0.15 {}
T {y} 35 -5 0 1 0.15 0.15 {}
T {VDD} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 65 0 0 0.15 0.15 {hcenter=true}
T {NOR4} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 45 -100 0 0 0.2 0.2 {}
T {@symname} 45 -85 0 0 0.2 0.2 {}
