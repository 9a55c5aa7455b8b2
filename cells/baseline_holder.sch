v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline_holder: out against the replica level vbl, integrated on C_bl, sinks the excess standing current at corr} -2000 -640 0 0 0.6 0.6 {}
T {Crossing near 1 kHz with 89 deg. At power-up the timer keeps the fast transconductor on hold for about 40 us,
then disconnects it and the slow one alone holds the baseline.} -2000 -580 0 0 0.3 0.3 {}
T {bias and replica level} -1960 -500 0 0 0.4 0.4 {}
T {start-up timer} -1620 -500 0 0 0.4 0.4 {}
T {start-up transconductor} -1180 -500 0 0 0.4 0.4 {}
T {slow transconductor} -420 -500 0 0 0.4 0.4 {}
T {C_bl and correction sink} 350 -500 0 0 0.4 0.4 {}
T {XMPB, XMVB 1u/8u x4
matched pair, sets vbl
to 0.1 V with XRB} -2000 -220 0 0 0.2 0.2 {}
T {XRB1..4 1u/186.5u
RL-wide segments,
192 kOhm in all} -1900 0 0 0 0.2 0.2 {}
T {XMTT 0.5u/20u, XCT 2.94 pF
vt ramps from the bias
start, en falls about 91 us
after the ramp starts} -1480 -300 0 0 0.2 0.2 {}
T {XMINP 4u/0.5u, XMINN 0.3u/8u
strong PMOS, en falls near
vdd - |VTp|, which tracks
the timer over corners} -1480 220 0 0 0.2 0.2 {}
T {XMENP 0.3u/4u, XMENN 2u/0.13u
enb rises only once en is
below the switches' threshold} -1480 310 0 0 0.2 0.2 {}
T {XMSW 4u/0.5u
cuts the fast tail} -940 -380 0 0 0.2 0.2 {}
T {XMTB 4u/8u x4
2 uA, slews C_bl
by 50 mV/us} -940 -300 0 0 0.2 0.2 {}
T {XMF1, XMF2 4u/2u
small, to keep the load
on out light} -900 -100 0 0 0.2 0.2 {}
T {XMFD, XMFC 4u/16u
long for a low Vds error} -1060 260 0 0 0.2 0.2 {}
T {XMFS1, XMFS2 0.5u/0.13u
short for a high threshold,
stacked so the open switch
leaks little into hold at 85 C} -690 260 0 0 0.2 0.2 {}
T {XMT 0.5u/60u
9 nA, sets the
1 kHz crossing} -100 -380 0 0 0.2 0.2 {}
T {XM1, XM2 1u/40u
long and narrow, so the tail
sits above the stacked diodes
at ss_cold} -300 -130 0 0 0.2 0.2 {}
T {XMD* 1u/20u
cascode mirrors, keep the
nA diodes' Vds matched} -240 260 0 0 0.2 0.2 {}
T {XMPE, XMPEC 4u/8u} -340 -300 0 0 0.2 0.2 {}
T {XCBL1, XCBL2 115u/115u
40 pF} 330 60 0 0 0.2 0.2 {}
T {XMC 2u/8u
degenerated; long and narrow so
its leakage at ff_hot stays under
the 0.1 uA it must reach there} 830 -170 0 0 0.2 0.2 {}
T {XRC 1u/250u
66 kOhm, 0.17 V at the
2.5 uA top of the range,
leaves XMC 50 mV at ff_hot} 810 90 0 0 0.2 0.2 {}
N -2000 -420 -1900 -420 {lab=vdd}
N -1900 -420 -1860 -420 {lab=vdd}
N -1860 -420 -1700 -420 {lab=vdd}
N -1700 -420 -1660 -420 {lab=vdd}
N -1660 -420 -1500 -420 {lab=vdd}
N -1500 -420 -1460 -420 {lab=vdd}
N -1460 -420 -1380 -420 {lab=vdd}
N -1380 -420 -1340 -420 {lab=vdd}
N -1340 -420 -1280 -420 {lab=vdd}
N -1280 -420 -1240 -420 {lab=vdd}
N -1240 -420 -1000 -420 {lab=vdd}
N -1000 -420 -960 -420 {lab=vdd}
N -960 -420 -440 -420 {lab=vdd}
N -440 -420 -400 -420 {lab=vdd}
N -400 -420 -160 -420 {lab=vdd}
N -160 -420 -120 -420 {lab=vdd}
N -120 -420 80 -420 {lab=vdd}
N 80 -420 120 -420 {lab=vdd}
N -2000 420 -1700 420 {lab=vss}
N -1700 420 -1500 420 {lab=vss}
N -1500 420 -1380 420 {lab=vss}
N -1380 420 -1340 420 {lab=vss}
N -1340 420 -1280 420 {lab=vss}
N -1280 420 -1240 420 {lab=vss}
N -1240 420 -1120 420 {lab=vss}
N -1120 420 -1080 420 {lab=vss}
N -1080 420 -920 420 {lab=vss}
N -920 420 -880 420 {lab=vss}
N -880 420 -400 420 {lab=vss}
N -400 420 -260 420 {lab=vss}
N -260 420 -60 420 {lab=vss}
N -60 420 80 420 {lab=vss}
N 80 420 390 420 {lab=vss}
N 390 420 490 420 {lab=vss}
N 490 420 590 420 {lab=vss}
N 590 420 790 420 {lab=vss}
N -1860 -370 -1860 -420 {lab=vdd}
N -1860 -340 -1900 -340 {lab=vdd}
N -1900 -340 -1900 -420 {lab=vdd}
N -1700 -370 -1700 -420 {lab=vdd}
N -1700 -340 -1660 -340 {lab=vdd}
N -1660 -340 -1660 -420 {lab=vdd}
N -1980 -260 -1860 -260 {lab=ibl}
N -1860 -310 -1860 -260 {lab=ibl}
N -1860 -260 -1820 -260 {lab=ibl}
N -1820 -260 -1820 -340 {lab=ibl}
N -1820 -340 -1740 -340 {lab=ibl}
N -1700 -310 -1700 -250 {lab=vbl}
N -1700 -250 -1700 -190 {lab=vbl}
N -1700 -250 -1640 -250 {lab=vbl}
N -1640 -250 -1640 -220 {lab=vbl}
N -1640 -160 -1640 -140 {lab=vss}
N -1700 -130 -1700 -90 {lab=rb1}
N -1700 -30 -1700 10 {lab=rb2}
N -1700 70 -1700 110 {lab=rb3}
N -1700 170 -1700 420 {lab=vss}
N -1540 -340 -1580 -340 {lab=ibl}
N -1500 -370 -1500 -420 {lab=vdd}
N -1500 -340 -1460 -340 {lab=vdd}
N -1460 -340 -1460 -420 {lab=vdd}
N -1500 -310 -1500 -160 {lab=vt}
N -1500 -160 -1500 -130 {lab=vt}
N -1500 -70 -1500 420 {lab=vss}
N -1500 -160 -1460 -160 {lab=vt}
N -1460 -160 -1420 -160 {lab=vt}
N -1420 -240 -1420 -160 {lab=vt}
N -1420 -160 -1420 -80 {lab=vt}
N -1380 -210 -1380 -160 {lab=en}
N -1380 -160 -1380 -110 {lab=en}
N -1380 -160 -1350 -160 {lab=en}
N -1350 -160 -1320 -160 {lab=en}
N -1380 -270 -1380 -420 {lab=vdd}
N -1380 -240 -1340 -240 {lab=vdd}
N -1340 -240 -1340 -420 {lab=vdd}
N -1380 -50 -1380 420 {lab=vss}
N -1380 -80 -1340 -80 {lab=vss}
N -1340 -80 -1340 420 {lab=vss}
N -1320 -240 -1320 -160 {lab=en}
N -1320 -160 -1320 -80 {lab=en}
N -1280 -210 -1280 -160 {lab=enb}
N -1280 -160 -1280 -110 {lab=enb}
N -1280 -160 -1240 -160 {lab=enb}
N -1280 -270 -1280 -420 {lab=vdd}
N -1280 -240 -1240 -240 {lab=vdd}
N -1240 -240 -1240 -420 {lab=vdd}
N -1280 -50 -1280 420 {lab=vss}
N -1280 -80 -1240 -80 {lab=vss}
N -1240 -80 -1240 420 {lab=vss}
N -1000 -370 -1000 -420 {lab=vdd}
N -1000 -340 -960 -340 {lab=vdd}
N -1000 -260 -960 -260 {lab=vdd}
N -960 -260 -960 -340 {lab=vdd}
N -960 -340 -960 -420 {lab=vdd}
N -1040 -340 -1080 -340 {lab=enb}
N -1040 -260 -1080 -260 {lab=ibl}
N -1000 -310 -1000 -300 {lab=tb}
N -1000 -300 -1000 -290 {lab=tb}
N -1000 -300 -1040 -300 {lab=tb}
N -1000 -230 -1000 -190 {lab=ftail}
N -1080 -190 -1000 -190 {lab=ftail}
N -1000 -190 -920 -190 {lab=ftail}
N -1080 -190 -1080 -170 {lab=ftail}
N -920 -190 -920 -170 {lab=ftail}
N -1080 -140 -1040 -140 {lab=vdd}
N -920 -140 -960 -140 {lab=vdd}
N -1120 -140 -1160 -140 {lab=out}
N -880 -140 -840 -140 {lab=vbl}
N -1080 -110 -1080 0 {lab=fd}
N -1080 0 -1080 30 {lab=fd}
N -1080 0 -1040 0 {lab=fd}
N -1040 0 -1040 60 {lab=fd}
N -1040 60 -960 60 {lab=fd}
N -920 -110 -920 -40 {lab=fo}
N -920 -40 -920 30 {lab=fo}
N -920 -40 -860 -40 {lab=fo}
N -860 -40 -720 -40 {lab=fo}
N -720 -40 -720 -10 {lab=fo}
N -1080 60 -1120 60 {lab=vss}
N -1120 60 -1120 420 {lab=vss}
N -920 60 -880 60 {lab=vss}
N -880 60 -880 420 {lab=vss}
N -1080 90 -1080 420 {lab=vss}
N -920 90 -920 420 {lab=vss}
N -720 50 -720 80 {lab=fm}
N -720 80 -720 110 {lab=fm}
N -720 80 -680 80 {lab=fm}
N -760 20 -800 20 {lab=en}
N -760 140 -800 140 {lab=en}
N -720 20 -680 20 {lab=vss}
N -720 140 -680 140 {lab=vss}
N -720 170 -720 240 {lab=hold}
N -200 -340 -240 -340 {lab=ibl}
N -160 -370 -160 -420 {lab=vdd}
N -160 -340 -120 -340 {lab=vdd}
N -120 -340 -120 -420 {lab=vdd}
N -160 -310 -160 -250 {lab=tail}
N -260 -250 -160 -250 {lab=tail}
N -160 -250 -60 -250 {lab=tail}
N -260 -250 -260 -230 {lab=tail}
N -60 -250 -60 -230 {lab=tail}
N -300 -200 -340 -200 {lab=vbl}
N -260 -200 -220 -200 {lab=vdd}
N -20 -200 20 -200 {lab=out}
N -60 -200 -100 -200 {lab=vdd}
N -360 60 -300 60 {lab=d1}
N -360 200 -300 200 {lab=s1}
N -260 -170 -260 0 {lab=d1}
N -260 0 -260 30 {lab=d1}
N -300 0 -260 0 {lab=d1}
N -300 0 -300 60 {lab=d1}
N -260 90 -260 130 {lab=s1}
N -260 130 -260 170 {lab=s1}
N -300 130 -260 130 {lab=s1}
N -300 130 -300 200 {lab=s1}
N -400 90 -400 130 {lab=c1}
N -400 130 -400 170 {lab=c1}
N -400 130 -440 130 {lab=c1}
N -400 -310 -400 -280 {lab=e}
N -400 -280 -400 30 {lab=e}
N -360 -340 -360 -280 {lab=e}
N -360 -280 -400 -280 {lab=e}
N -360 -340 -320 -340 {lab=e}
N -400 -370 -400 -420 {lab=vdd}
N -400 -340 -440 -340 {lab=vdd}
N -440 -340 -440 -420 {lab=vdd}
N -400 60 -440 60 {lab=vss}
N -400 200 -440 200 {lab=vss}
N -260 60 -220 60 {lab=vss}
N -260 200 -220 200 {lab=vss}
N -400 230 -400 420 {lab=vss}
N -260 230 -260 420 {lab=vss}
N -20 60 40 60 {lab=d2}
N -20 200 40 200 {lab=s2}
N -60 -170 -60 0 {lab=d2}
N -60 0 -60 30 {lab=d2}
N -20 0 -60 0 {lab=d2}
N -20 0 -20 60 {lab=d2}
N -60 90 -60 130 {lab=s2}
N -60 130 -60 170 {lab=s2}
N -20 130 -60 130 {lab=s2}
N -20 130 -20 200 {lab=s2}
N 80 90 80 130 {lab=c2}
N 80 130 80 170 {lab=c2}
N 80 130 120 130 {lab=c2}
N -60 60 -100 60 {lab=vss}
N -60 200 -100 200 {lab=vss}
N 80 60 120 60 {lab=vss}
N 80 200 120 200 {lab=vss}
N -60 230 -60 420 {lab=vss}
N 80 230 80 420 {lab=vss}
N 40 -340 0 -340 {lab=e}
N 80 -370 80 -420 {lab=vdd}
N 80 -340 120 -340 {lab=vdd}
N 120 -340 120 -420 {lab=vdd}
N 80 -310 80 -100 {lab=hold}
N 80 -100 80 30 {lab=hold}
N 80 -100 160 -100 {lab=hold}
N 160 -100 390 -100 {lab=hold}
N 390 -100 490 -100 {lab=hold}
N 490 -100 590 -100 {lab=hold}
N 590 -100 750 -100 {lab=hold}
N 390 -100 390 -30 {lab=hold}
N 490 -100 490 -30 {lab=hold}
N 590 -100 590 -30 {lab=hold}
N 390 30 390 420 {lab=vss}
N 490 30 490 420 {lab=vss}
N 590 30 590 420 {lab=vss}
N 790 -130 790 -200 {lab=corr}
N 790 -200 910 -200 {lab=corr}
N 790 -70 790 -50 {lab=sc}
N 790 -50 790 -30 {lab=sc}
N 790 -50 830 -50 {lab=sc}
N 790 -100 830 -100 {lab=vss}
N 790 30 790 420 {lab=vss}
C {devices/ipin.sym} -1980 300 0 0 {name=p1 lab=out}
C {devices/opin.sym} 910 -200 0 0 {name=p2 lab=corr}
C {devices/ipin.sym} -1980 -260 0 0 {name=p3 lab=ibl}
C {devices/iopin.sym} -2000 -420 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -2000 420 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -340 0 1 {name=MPB
w=1u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1720 -340 0 0 {name=MVB
w=1u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1640 -250 0 1 {name=l1 sig_type=std_logic lab=vbl}
C {devices/capa.sym} -1640 -190 0 0 {name=CW2
value=10f
m=1
}
C {devices/lab_pin.sym} -1640 -140 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1700 -160 0 0 {name=RB1
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1700 -60 0 0 {name=RB2
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1700 40 0 0 {name=RB3
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1700 140 0 0 {name=RB4
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {devices/lab_pin.sym} -1700 -130 0 0 {name=l3 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} -1700 -30 0 0 {name=l4 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} -1700 70 0 0 {name=l5 sig_type=std_logic lab=rb3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1520 -340 0 0 {name=MTT
w=0.5u
l=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1580 -340 0 0 {name=l6 sig_type=std_logic lab=ibl}
C {sg13g2_pr/cap_cmim.sym} -1500 -100 0 0 {name=CT
w=44.3u
l=44.3u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -1460 -160 0 1 {name=l7 sig_type=std_logic lab=vt}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -240 0 0 {name=MINP
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -80 0 0 {name=MINN
w=0.3u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1350 -160 0 1 {name=l8 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -240 0 0 {name=MENP
w=0.3u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -80 0 0 {name=MENN
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1240 -160 0 1 {name=l9 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -340 0 0 {name=MSW
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -260 0 0 {name=MTB
w=4u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -340 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1080 -260 0 0 {name=l11 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} -1040 -300 0 0 {name=l12 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} -1000 -190 0 1 {name=l13 sig_type=std_logic lab=ftail}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -140 0 0 {name=MF2
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -140 0 1 {name=MF1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1040 -140 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 -140 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1160 -140 0 0 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -840 -140 0 1 {name=l17 sig_type=std_logic lab=vbl}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 60 0 1 {name=MFD
w=4u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 60 0 0 {name=MFC
w=4u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1040 0 0 1 {name=l18 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} -860 -40 0 1 {name=l19 sig_type=std_logic lab=fo}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 20 0 0 {name=MFS1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 140 0 0 {name=MFS2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -800 20 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -800 140 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -680 80 0 1 {name=l22 sig_type=std_logic lab=fm}
C {devices/lab_pin.sym} -680 20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 240 0 1 {name=l25 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -340 0 0 {name=MT
w=0.5u
l=60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -340 0 0 {name=l26 sig_type=std_logic lab=ibl}
C {devices/lab_pin.sym} -160 -250 0 1 {name=l27 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -200 0 0 {name=M1
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -200 0 1 {name=M2
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l28 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -220 -200 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -340 0 1 {name=MPE
w=4u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -340 0 1 {name=l32 sig_type=std_logic lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 60 0 1 {name=MD1CT
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 200 0 1 {name=MD1CB
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 60 0 0 {name=MD1T
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 200 0 0 {name=MD1B
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 0 0 0 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -300 130 0 0 {name=l34 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -440 130 0 0 {name=l35 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -440 60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -440 200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 60 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 1 {name=MD2T
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 1 {name=MD2B
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MD2CT
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=MD2CB
w=1u
l=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 1 {name=l40 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 130 0 1 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 120 130 0 1 {name=l42 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -100 60 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -340 0 0 {name=MPEC
w=4u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -340 0 0 {name=l47 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l48 sig_type=std_logic lab=hold}
C {sg13g2_pr/cap_cmim.sym} 390 0 0 0 {name=CBL1
w=115u
l=115u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 490 0 0 0 {name=CBL2
w=115u
l=115u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/capa.sym} 590 0 0 0 {name=CW1
value=10f
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 -100 0 0 {name=MC
w=2u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -50 0 1 {name=l50 sig_type=std_logic lab=sc}
C {sg13g2_pr/rppd.sym} 790 0 0 0 {name=RC
w=1u
l=250u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
