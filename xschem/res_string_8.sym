v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@t0 @@t1 @@t2 @@t3 @@t4 @@t5 @@t6 @@t7 @@t8 @@VSS @cell"
template="name=x1 cell=res_string_8_l5p8"}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -100 {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 0 100 0 120 {}
B 5 -62.5 77.5 -57.5 82.5 {name=t0 dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=t1 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=t2 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=t3 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=t4 dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=t5 dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=t6 dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=t7 dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=t8 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {t0} -35 75 0 0 0.15 0.15 {}
T {t1} -35 55 0 0 0.15 0.15 {}
T {t2} -35 35 0 0 0.15 0.15 {}
T {t3} -35 15 0 0 0.15 0.15 {}
T {t4} -35 -5 0 0 0.15 0.15 {}
T {t5} -35 -25 0 0 0.15 0.15 {}
T {t6} -35 -45 0 0 0.15 0.15 {}
T {t7} -35 -65 0 0 0.15 0.15 {}
T {t8} -35 -85 0 0 0.15 0.15 {}
T {VSS} -10 85 0 0 0.15 0.15 {}
T {@name} 45 -100 0 0 0.2 0.2 {}
T {@cell} 45 -85 0 0 0.2 0.2 {}
