v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@d0 @@d1 @@s @@body @cell"
template="name=x1 cell=nmirror_w2_l1_1to1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=d0 dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=d1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=body dir=inout}
T {d0} -25 -35 0 0 0.15 0.15 {}
T {d1} 15 -35 0 0 0.15 0.15 {}
T {s} -23 25 0 0 0.15 0.15 {}
T {body} 10 25 0 0 0.15 0.15 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {@cell} 45 -45 0 0 0.2 0.2 {}
