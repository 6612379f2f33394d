v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@top1 @@top2 @@bot1 @@bot2 @@body @cell"
template="name=x1 cell=mim_pair_w8_c4_4"}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 110 -40 110 40 {}
L 4 110 40 -110 40 {}
L 4 -110 40 -110 -40 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
L 4 -40 40 -40 60 {}
L 4 0 40 0 60 {}
L 4 40 40 40 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=top1 dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=top2 dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=bot1 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=bot2 dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=body dir=inout}
T {top1} -32 -35 0 0 0.15 0.15 {}
T {top2} 8 -35 0 0 0.15 0.15 {}
T {bot1} -52 25 0 0 0.15 0.15 {}
T {bot2} -12 25 0 0 0.15 0.15 {}
T {body} 28 25 0 0 0.15 0.15 {}
T {@name} 115 -60 0 0 0.2 0.2 {}
T {@cell} 115 -45 0 0 0.2 0.2 {}
T {made by xschem/mim_symbols.py} -110 45 0 0 0.1 0.1 {}
