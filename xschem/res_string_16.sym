v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@t0 @@t1 @@t2 @@t3 @@t4 @@t5 @@t6 @@t7 @@t8 @@t9 @@t10 @@t11 @@t12 @@t13 @@t14 @@t15 @@t16 @@VSS @cell"
template="name=x1 cell=res_string_16_l2p9"}
V {}
S {}
E {}
L 4 -40 -180 40 -180 {}
L 4 40 -180 40 180 {}
L 4 40 180 -40 180 {}
L 4 -40 180 -40 -180 {}
L 4 -60 -160 -40 -160 {}
L 4 -60 -140 -40 -140 {}
L 4 -60 -120 -40 -120 {}
L 4 -60 -100 -40 -100 {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 -60 100 -40 100 {}
L 4 -60 120 -40 120 {}
L 4 -60 140 -40 140 {}
L 4 -60 160 -40 160 {}
L 4 0 180 0 200 {}
B 5 -62.5 157.5 -57.5 162.5 {name=t0 dir=inout}
B 5 -62.5 137.5 -57.5 142.5 {name=t1 dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=t2 dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=t3 dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=t4 dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=t5 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=t6 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=t7 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=t8 dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=t9 dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=t10 dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=t11 dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=t12 dir=inout}
B 5 -62.5 -102.5 -57.5 -97.5 {name=t13 dir=inout}
B 5 -62.5 -122.5 -57.5 -117.5 {name=t14 dir=inout}
B 5 -62.5 -142.5 -57.5 -137.5 {name=t15 dir=inout}
B 5 -62.5 -162.5 -57.5 -157.5 {name=t16 dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {t0} -35 155 0 0 0.15 0.15 {}
T {t1} -35 135 0 0 0.15 0.15 {}
T {t2} -35 115 0 0 0.15 0.15 {}
T {t3} -35 95 0 0 0.15 0.15 {}
T {t4} -35 75 0 0 0.15 0.15 {}
T {t5} -35 55 0 0 0.15 0.15 {}
T {t6} -35 35 0 0 0.15 0.15 {}
T {t7} -35 15 0 0 0.15 0.15 {}
T {t8} -35 -5 0 0 0.15 0.15 {}
T {t9} -35 -25 0 0 0.15 0.15 {}
T {t10} -35 -45 0 0 0.15 0.15 {}
T {t11} -35 -65 0 0 0.15 0.15 {}
T {t12} -35 -85 0 0 0.15 0.15 {}
T {t13} -35 -105 0 0 0.15 0.15 {}
T {t14} -35 -125 0 0 0.15 0.15 {}
T {t15} -35 -145 0 0 0.15 0.15 {}
T {t16} -35 -165 0 0 0.15 0.15 {}
T {VSS} -10 165 0 0 0.15 0.15 {}
T {@name} 45 -180 0 0 0.2 0.2 {}
T {@cell} 45 -165 0 0 0.2 0.2 {}
