v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@top1 @@bot @@body @cell"
template="name=x1 cell=mim_miller_w15p7_c4"}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 0 -40 0 -60 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=bot dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=body dir=inout}
T {top1} -12 -35 0 0 0.15 0.15 {}
T {bot} -32 25 0 0 0.15 0.15 {}
T {body} 8 25 0 0 0.15 0.15 {}
T {@name} 75 -60 0 0 0.2 0.2 {}
T {@cell} 75 -45 0 0 0.2 0.2 {}
T {made by xschem/mim_symbols.py} -70 45 0 0 0.1 0.1 {}
