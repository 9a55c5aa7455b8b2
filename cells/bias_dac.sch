v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: reference mirror, 5-bit binary-weighted trim DAC and fixed bias currents} -1500 -900 0 0 0.7 0.7 {}
T {Reference and trim units, I_trim = I_unit (8 + code)} -1500 -800 0 0 0.4 0.4 {}
T {Summing cascode and tail outputs} -100 -800 0 0 0.4 0.4 {}
T {Fixed currents, free of the code, and cascode gates} 1050 -800 0 0 0.4 0.4 {}
T {Switch drivers, static CMOS levels} -1500 770 0 0 0.4 0.4 {}
T {The off side of each unit dumps to vdd, so every unit always conducts.} -1100 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1520 140 0 1 {name=p1 lab=iref}
C {devices/ipin.sym} 860 550 0 0 {name=p2 lab=trim4}
C {devices/ipin.sym} 360 550 0 0 {name=p3 lab=trim3}
C {devices/ipin.sym} -140 550 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} -640 550 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -1140 550 0 0 {name=p6 lab=trim0}
C {devices/opin.sym} 320 -340 1 0 {name=p7 lab=it1}
C {devices/opin.sym} 570 -340 1 0 {name=p8 lab=it2}
C {devices/opin.sym} 820 -340 1 0 {name=p9 lab=it3}
C {devices/opin.sym} 1370 -440 1 0 {name=p10 lab=ib1}
C {devices/opin.sym} 1570 -440 1 0 {name=p11 lab=ib2}
C {devices/opin.sym} 1770 -440 1 0 {name=p12 lab=ib3}
C {devices/opin.sym} 1970 -440 1 0 {name=p13 lab=ibo}
C {devices/iopin.sym} -1520 -700 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -1520 300 0 1 {name=p15 lab=vss}
N -1520 -700 2500 -700 {}
N -1520 300 2500 300 {}
N -1520 140 -1380 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=MREF
w=2u
l=8u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
}
T {seven units of 0.14 uA} -1500 250 0 0 0.2 0.2 {}
N -1380 170 -1380 140 {}
N -1420 200 -1440 200 {}
N -1440 200 -1440 140 {}
N -1380 200 -1380 230 {}
N -1380 230 -1380 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 200 0 0 {name=MDF
w=1.78u
l=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1120 200 0 0 {name=l1 lab=iref}
T {fixed eight units,
w sets code 16
to 1.00 us} -1240 240 0 0 0.2 0.2 {}
N -1080 200 -1080 230 {}
N -1080 230 -1080 300 {}
N -1080 170 -1080 -60 {}
N -1160 -60 -1080 -60 {}
N -1080 -60 220 -60 {}
C {devices/capa.sym} -1160 -30 0 0 {name=CW2
value=10f
m=1
}
C {devices/lab_pin.sym} -1160 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -1160 -60 0 0 {name=l3 lab=sumc}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=MD0
w=1.78u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -820 200 0 0 {name=l4 lab=iref}
T {bit 0, 1 unit} -760 240 0 0 0.2 0.2 {}
N -780 200 -780 230 {}
N -780 230 -780 300 {}
N -780 170 -780 70 {}
N -780 110 -620 110 {}
N -620 110 -620 70 {}
C {devices/lab_pin.sym} -620 110 0 1 {name=l5 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 40 0 0 {name=S0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -820 40 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} -780 40 0 1 {name=l7 lab=vss}
N -780 10 -780 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 40 0 0 {name=SN0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -660 40 0 0 {name=l8 lab=bn0}
C {devices/lab_pin.sym} -620 40 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -620 10 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 200 0 0 {name=MD1
w=1.78u
l=8u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -570 200 0 0 {name=l11 lab=iref}
T {bit 1, 2 units} -510 240 0 0 0.2 0.2 {}
N -530 200 -530 230 {}
N -530 230 -530 300 {}
N -530 170 -530 70 {}
N -530 110 -370 110 {}
N -370 110 -370 70 {}
C {devices/lab_pin.sym} -370 110 0 1 {name=l12 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 40 0 0 {name=S1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -570 40 0 0 {name=l13 lab=b1}
C {devices/lab_pin.sym} -530 40 0 1 {name=l14 lab=vss}
N -530 10 -530 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -390 40 0 0 {name=SN1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -410 40 0 0 {name=l15 lab=bn1}
C {devices/lab_pin.sym} -370 40 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -370 10 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MD2
w=1.78u
l=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 200 0 0 {name=l18 lab=iref}
T {bit 2, 4 units} -260 240 0 0 0.2 0.2 {}
N -280 200 -280 230 {}
N -280 230 -280 300 {}
N -280 170 -280 70 {}
N -280 110 -120 110 {}
N -120 110 -120 70 {}
C {devices/lab_pin.sym} -120 110 0 1 {name=l19 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 40 0 0 {name=S2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 40 0 0 {name=l20 lab=b2}
C {devices/lab_pin.sym} -280 40 0 1 {name=l21 lab=vss}
N -280 10 -280 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 40 0 0 {name=SN2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 40 0 0 {name=l22 lab=bn2}
C {devices/lab_pin.sym} -120 40 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -120 10 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 200 0 0 {name=MD3
w=1.78u
l=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -70 200 0 0 {name=l25 lab=iref}
T {bit 3, 8 units} -10 240 0 0 0.2 0.2 {}
N -30 200 -30 230 {}
N -30 230 -30 300 {}
N -30 170 -30 70 {}
N -30 110 130 110 {}
N 130 110 130 70 {}
C {devices/lab_pin.sym} 130 110 0 1 {name=l26 lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 40 0 0 {name=S3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -70 40 0 0 {name=l27 lab=b3}
C {devices/lab_pin.sym} -30 40 0 1 {name=l28 lab=vss}
N -30 10 -30 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 40 0 0 {name=SN3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 90 40 0 0 {name=l29 lab=bn3}
C {devices/lab_pin.sym} 130 40 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 130 10 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD4
w=1.78u
l=8u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 200 0 0 {name=l32 lab=iref}
T {bit 4, 16 units} 240 240 0 0 0.2 0.2 {}
N 220 200 220 230 {}
N 220 230 220 300 {}
N 220 170 220 70 {}
N 220 110 380 110 {}
N 380 110 380 70 {}
C {devices/lab_pin.sym} 380 110 0 1 {name=l33 lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=S4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 40 0 0 {name=l34 lab=b4}
C {devices/lab_pin.sym} 220 40 0 1 {name=l35 lab=vss}
N 220 10 220 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 40 0 0 {name=SN4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 40 0 0 {name=l36 lab=bn4}
C {devices/lab_pin.sym} 380 40 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 380 10 0 1 {name=l38 lab=vdd}
T {steering switches, minimum length,
the off side dumps to vdd} 420 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MSC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l39 lab=vcas}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l40 lab=vss}
T {holds the unit drains
near the reference Vgs} 60 -200 0 0 0.2 0.2 {}
N 20 -120 20 -60 {}
N 20 -180 20 -530 {}
N 20 -300 120 -300 {}
C {devices/capa.sym} 120 -270 0 0 {name=CW1
value=20f
m=1
}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l42 lab=sum}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -560 0 1 {name=MPT
w=2u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
T {I_trim diode} -110 -620 0 0 0.2 0.2 {}
N 20 -560 20 -590 {}
N 20 -590 20 -700 {}
N 60 -560 80 -560 {}
N 80 -560 80 -500 {}
N 80 -500 20 -500 {}
N 80 -560 280 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MO1
w=2u
l=4u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
T {it1, three unit tails} 340 -640 0 0 0.2 0.2 {}
N 320 -560 320 -590 {}
N 320 -590 320 -700 {}
N 320 -530 320 -470 {}
N 320 -500 360 -500 {}
C {devices/lab_pin.sym} 360 -500 0 1 {name=l43 lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MO1C
w=4u
l=1u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l44 lab=pcs}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l45 lab=vdd}
T {cascode, keeps Vsd equal
to the diode over supply} 220 -400 0 0 0.2 0.2 {}
N 320 -410 320 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -560 0 0 {name=MO2
w=2u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -560 0 0 {name=l46 lab=sum}
T {it2, one unit tail} 590 -640 0 0 0.2 0.2 {}
N 570 -560 570 -590 {}
N 570 -590 570 -700 {}
N 570 -530 570 -470 {}
N 570 -500 610 -500 {}
C {devices/lab_pin.sym} 610 -500 0 1 {name=l47 lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -440 0 0 {name=MO2C
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 530 -440 0 0 {name=l48 lab=pcs}
C {devices/lab_pin.sym} 570 -440 0 1 {name=l49 lab=vdd}
T {cascode} 600 -400 0 0 0.2 0.2 {}
N 570 -410 570 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MO3
w=2u
l=4u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l50 lab=sum}
T {it3, three unit tails} 840 -640 0 0 0.2 0.2 {}
N 820 -560 820 -590 {}
N 820 -590 820 -700 {}
N 820 -530 820 -470 {}
N 820 -500 860 -500 {}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l51 lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=MO3C
w=4u
l=1u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l52 lab=pcs}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l53 lab=vdd}
T {cascode} 850 -400 0 0 0.2 0.2 {}
N 820 -410 820 -340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MFB
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l54 lab=iref}
T {nine reference units} 1140 240 0 0 0.2 0.2 {}
N 1120 200 1120 230 {}
N 1120 230 1120 300 {}
N 1120 170 1120 -530 {}
N 1120 -300 1160 -300 {}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l55 lab=fbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -560 0 1 {name=MFP
w=2u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
T {PMOS master} 1000 -620 0 0 0.2 0.2 {}
N 1120 -560 1120 -590 {}
N 1120 -590 1120 -700 {}
N 1160 -560 1180 -560 {}
N 1180 -560 1180 -500 {}
N 1180 -500 1120 -500 {}
N 1180 -560 1330 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -560 0 0 {name=MF1
w=2u
l=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
T {input stage,
0.65 uA} 1380 -650 0 0 0.2 0.2 {}
N 1370 -560 1370 -590 {}
N 1370 -590 1370 -700 {}
N 1370 -530 1370 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -560 0 0 {name=MF2
w=2u
l=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1530 -560 0 0 {name=l56 lab=fbias}
T {second stage} 1580 -650 0 0 0.2 0.2 {}
N 1570 -560 1570 -590 {}
N 1570 -590 1570 -700 {}
N 1570 -530 1570 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -560 0 0 {name=MF3
w=2u
l=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1730 -560 0 0 {name=l57 lab=fbias}
T {third stage} 1780 -650 0 0 0.2 0.2 {}
N 1770 -560 1770 -590 {}
N 1770 -590 1770 -700 {}
N 1770 -530 1770 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -560 0 0 {name=MF4
w=2u
l=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1930 -560 0 0 {name=l58 lab=fbias}
T {output stage} 1980 -650 0 0 0.2 0.2 {}
N 1970 -560 1970 -590 {}
N 1970 -590 1970 -700 {}
N 1970 -530 1970 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -560 0 0 {name=MF5
w=2u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2130 -560 0 0 {name=l59 lab=fbias}
T {into a two-Vgs stack} 2190 -650 0 0 0.2 0.2 {}
N 2170 -560 2170 -590 {}
N 2170 -590 2170 -700 {}
N 2170 -530 2170 50 {}
N 2170 -300 2210 -300 {}
C {devices/lab_pin.sym} 2210 -300 0 1 {name=l60 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 80 0 0 {name=MCB
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 80 0 1 {name=l61 lab=vss}
T {upper diode} 2200 40 0 0 0.2 0.2 {}
N 2130 80 2110 80 {}
N 2110 80 2110 20 {}
N 2110 20 2170 20 {}
N 2170 110 2170 170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 200 0 0 {name=MCB2
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
T {lower diode} 2200 240 0 0 0.2 0.2 {}
N 2130 200 2110 200 {}
N 2110 200 2110 140 {}
N 2110 140 2170 140 {}
C {devices/lab_pin.sym} 2110 140 0 0 {name=l62 lab=nc}
N 2170 200 2170 230 {}
N 2170 230 2170 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 200 0 0 {name=MFN
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2430 200 0 0 {name=l63 lab=iref}
T {PMOS stack current} 2490 240 0 0 0.2 0.2 {}
N 2470 200 2470 230 {}
N 2470 230 2470 300 {}
N 2470 170 2470 -410 {}
N 2470 -300 2510 -300 {}
C {devices/lab_pin.sym} 2510 -300 0 1 {name=l64 lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -560 0 0 {name=MPS1
w=2u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
T {upper diode, same
density as XMPT} 2490 -650 0 0 0.2 0.2 {}
N 2470 -560 2470 -590 {}
N 2470 -590 2470 -700 {}
N 2430 -560 2410 -560 {}
N 2410 -560 2410 -500 {}
N 2410 -500 2470 -500 {}
N 2470 -530 2470 -470 {}
C {devices/lab_pin.sym} 2410 -500 0 0 {name=l65 lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -440 0 0 {name=MPS2
w=2u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2470 -440 0 1 {name=l66 lab=vdd}
T {lower diode, sets the
output cascode gates} 2490 -420 0 0 0.2 0.2 {}
N 2430 -440 2410 -440 {}
N 2410 -440 2410 -380 {}
N 2410 -380 2470 -380 {}
N -1220 420 1420 420 {}
N -1220 700 1420 700 {}
C {devices/lab_pin.sym} -1220 420 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -1220 700 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 480 0 0 {name=IP0
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 620 0 0 {name=IN0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 480 0 0 {name=BP0
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 620 0 0 {name=BN0
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1080 450 -1080 420 {}
N -1080 480 -1080 450 {}
N -1080 650 -1080 700 {}
N -1080 620 -1080 650 {}
N -1120 480 -1140 480 {}
N -1140 480 -1140 550 {}
N -1140 550 -1140 620 {}
N -1140 620 -1120 620 {}
N -1080 510 -1080 590 {}
N -1080 550 -960 550 {}
N -1010 550 -1010 580 {}
C {devices/lab_pin.sym} -1010 580 0 0 {name=l69 lab=bn0}
N -960 480 -940 480 {}
N -960 480 -960 620 {}
N -960 620 -940 620 {}
N -900 450 -900 420 {}
N -900 480 -900 450 {}
N -900 650 -900 700 {}
N -900 620 -900 650 {}
N -900 510 -900 590 {}
N -900 550 -840 550 {}
C {devices/lab_pin.sym} -840 550 0 1 {name=l70 lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 480 0 0 {name=IP1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 620 0 0 {name=IN1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 480 0 0 {name=BP1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 620 0 0 {name=BN1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -580 450 -580 420 {}
N -580 480 -580 450 {}
N -580 650 -580 700 {}
N -580 620 -580 650 {}
N -620 480 -640 480 {}
N -640 480 -640 550 {}
N -640 550 -640 620 {}
N -640 620 -620 620 {}
N -580 510 -580 590 {}
N -580 550 -460 550 {}
N -510 550 -510 580 {}
C {devices/lab_pin.sym} -510 580 0 0 {name=l71 lab=bn1}
N -460 480 -440 480 {}
N -460 480 -460 620 {}
N -460 620 -440 620 {}
N -400 450 -400 420 {}
N -400 480 -400 450 {}
N -400 650 -400 700 {}
N -400 620 -400 650 {}
N -400 510 -400 590 {}
N -400 550 -340 550 {}
C {devices/lab_pin.sym} -340 550 0 1 {name=l72 lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 480 0 0 {name=IP2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 620 0 0 {name=IN2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 480 0 0 {name=BP2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 620 0 0 {name=BN2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 450 -80 420 {}
N -80 480 -80 450 {}
N -80 650 -80 700 {}
N -80 620 -80 650 {}
N -120 480 -140 480 {}
N -140 480 -140 550 {}
N -140 550 -140 620 {}
N -140 620 -120 620 {}
N -80 510 -80 590 {}
N -80 550 40 550 {}
N -10 550 -10 580 {}
C {devices/lab_pin.sym} -10 580 0 0 {name=l73 lab=bn2}
N 40 480 60 480 {}
N 40 480 40 620 {}
N 40 620 60 620 {}
N 100 450 100 420 {}
N 100 480 100 450 {}
N 100 650 100 700 {}
N 100 620 100 650 {}
N 100 510 100 590 {}
N 100 550 160 550 {}
C {devices/lab_pin.sym} 160 550 0 1 {name=l74 lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=IP3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=IN3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 480 0 0 {name=BP3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 620 0 0 {name=BN3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 450 420 420 {}
N 420 480 420 450 {}
N 420 650 420 700 {}
N 420 620 420 650 {}
N 380 480 360 480 {}
N 360 480 360 550 {}
N 360 550 360 620 {}
N 360 620 380 620 {}
N 420 510 420 590 {}
N 420 550 540 550 {}
N 490 550 490 580 {}
C {devices/lab_pin.sym} 490 580 0 0 {name=l75 lab=bn3}
N 540 480 560 480 {}
N 540 480 540 620 {}
N 540 620 560 620 {}
N 600 450 600 420 {}
N 600 480 600 450 {}
N 600 650 600 700 {}
N 600 620 600 650 {}
N 600 510 600 590 {}
N 600 550 660 550 {}
C {devices/lab_pin.sym} 660 550 0 1 {name=l76 lab=b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=IP4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=IN4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=BP4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 620 0 0 {name=BN4
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 450 920 420 {}
N 920 480 920 450 {}
N 920 650 920 700 {}
N 920 620 920 650 {}
N 880 480 860 480 {}
N 860 480 860 550 {}
N 860 550 860 620 {}
N 860 620 880 620 {}
N 920 510 920 590 {}
N 920 550 1040 550 {}
N 990 550 990 580 {}
C {devices/lab_pin.sym} 990 580 0 0 {name=l77 lab=bn4}
N 1040 480 1060 480 {}
N 1040 480 1040 620 {}
N 1040 620 1060 620 {}
N 1100 450 1100 420 {}
N 1100 480 1100 450 {}
N 1100 650 1100 700 {}
N 1100 620 1100 650 {}
N 1100 510 1100 590 {}
N 1100 550 1160 550 {}
C {devices/lab_pin.sym} 1160 550 0 1 {name=l78 lab=b4}
T {input inverter and true phase for each bit,
minimum-size devices, static levels} 1200 600 0 0 0.2 0.2 {}
