v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@d0 @@d1 @@d2 @@s @@body @cell"
template="name=x1 cell=nmirror_w2_l1_1to2to4"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -40 -60 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 40 -60 40 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=d0 dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=d1 dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=d2 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=body dir=inout}
T {d0} -45 -35 0 0 0.15 0.15 {}
T {d1} -5 -35 0 0 0.15 0.15 {}
T {d2} 35 -35 0 0 0.15 0.15 {}
T {s} -23 25 0 0 0.15 0.15 {}
T {body} 10 25 0 0 0.15 0.15 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@cell} 65 -45 0 0 0.2 0.2 {}
