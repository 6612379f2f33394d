v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
L 4 -60 -160 -80 -160 {}
L 4 -60 -140 -80 -140 {}
L 4 -60 -120 -80 -120 {}
L 4 -60 -100 -80 -100 {}
L 4 -60 -80 -80 -80 {}
L 4 -60 -60 -80 -60 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 160 -80 160 {}
L 4 -60 140 -80 140 {}
L 4 -60 120 -80 120 {}
L 4 -60 100 -80 100 {}
L 4 -60 80 -80 80 {}
L 4 -60 60 -80 60 {}
L 4 -60 40 -80 40 {}
L 4 -60 20 -80 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -180 0 -200 {}
L 4 0 180 0 200 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=p0 dir=out}
B 5 -82.5 -142.5 -77.5 -137.5 {name=p1 dir=out}
B 5 -82.5 -122.5 -77.5 -117.5 {name=p2 dir=out}
B 5 -82.5 -102.5 -77.5 -97.5 {name=p3 dir=out}
B 5 -82.5 -82.5 -77.5 -77.5 {name=p4 dir=out}
B 5 -82.5 -62.5 -77.5 -57.5 {name=p5 dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=p6 dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p7 dir=out}
B 5 -82.5 157.5 -77.5 162.5 {name=n0 dir=out}
B 5 -82.5 137.5 -77.5 142.5 {name=n1 dir=out}
B 5 -82.5 117.5 -77.5 122.5 {name=n2 dir=out}
B 5 -82.5 97.5 -77.5 102.5 {name=n3 dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=n4 dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=n5 dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=n6 dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=n7 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=pd dir=in}
B 5 77.5 17.5 82.5 22.5 {name=pd_b dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {p0} -55 -165 0 0 0.15 0.15 {}
T {p1} -55 -145 0 0 0.15 0.15 {}
T {p2} -55 -125 0 0 0.15 0.15 {}
T {p3} -55 -105 0 0 0.15 0.15 {}
T {p4} -55 -85 0 0 0.15 0.15 {}
T {p5} -55 -65 0 0 0.15 0.15 {}
T {p6} -55 -45 0 0 0.15 0.15 {}
T {p7} -55 -25 0 0 0.15 0.15 {}
T {n0} -55 155 0 0 0.15 0.15 {}
T {n1} -55 135 0 0 0.15 0.15 {}
T {n2} -55 115 0 0 0.15 0.15 {}
T {n3} -55 95 0 0 0.15 0.15 {}
T {n4} -55 75 0 0 0.15 0.15 {}
T {n5} -55 55 0 0 0.15 0.15 {}
T {n6} -55 35 0 0 0.15 0.15 {}
T {n7} -55 15 0 0 0.15 0.15 {}
T {pd} 55 -25 0 1 0.15 0.15 {}
T {pd_b} 55 15 0 1 0.15 0.15 {}
T {VDD} 0 -175 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 165 0 0 0.15 0.15 {hcenter=true}
T {@name} 65 -200 0 0 0.2 0.2 {}
T {@symname} 65 -185 0 0 0.2 0.2 {}
