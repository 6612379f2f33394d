v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
C {vsource.sym} 0 0 0 0 {name=vvdd value=1
N 0 -30 0 -60 {lab=vdd
