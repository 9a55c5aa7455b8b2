v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode-connected NMOS with an rppd load, for the netlister's tests} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -100 100 0 1 {name=p2 lab=vss}
N -100 -100 20 -100 {lab=top}
C {sg13g2_pr/rppd.sym} 20 -70 0 0 {name=R1 w=0.5u l=10u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 20 -40 20 -30 {lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -20 -35 {lab=mid}
N -20 -35 20 -35 {lab=mid}
N 20 30 20 100 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 40 100 {lab=vss}
N -100 100 40 100 {lab=vss}
C {devices/lab_wire.sym} 20 -35 0 0 {name=l1 sig_type=std_logic lab=mid}
