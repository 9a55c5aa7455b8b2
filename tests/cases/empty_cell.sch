v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a port and nothing else, for the netlister's tests} 0 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
