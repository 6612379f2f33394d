v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@top1 @@top2 @@top3 @@bot1 @@bot2 @@bot3 @@body @cell"
template="name=x1 cell=mim_binary_w5_c1_2_4"}
V {}
S {}
E {}
L 4 -150 -40 150 -40 {}
L 4 150 -40 150 40 {}
L 4 150 40 -150 40 {}
L 4 -150 40 -150 -40 {}
L 4 -40 -40 -40 -60 {}
L 4 0 -40 0 -60 {}
L 4 40 -40 40 -60 {}
L 4 -60 40 -60 60 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 60 40 60 60 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=top1 dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=top2 dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=top3 dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=bot1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=bot2 dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=bot3 dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=body dir=inout}
T {top1} -52 -35 0 0 0.15 0.15 {}
T {top2} -12 -35 0 0 0.15 0.15 {}
T {top3} 28 -35 0 0 0.15 0.15 {}
T {bot1} -72 25 0 0 0.15 0.15 {}
T {bot2} -32 25 0 0 0.15 0.15 {}
T {bot3} 8 25 0 0 0.15 0.15 {}
T {body} 48 25 0 0 0.15 0.15 {}
T {@name} 155 -60 0 0 0.2 0.2 {}
T {@cell} 155 -45 0 0 0.2 0.2 {}
T {made by xschem/mim_symbols.py} -150 45 0 0 0.1 0.1 {}
