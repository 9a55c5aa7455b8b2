v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: reference mirror, 5-bit binary-weighted trim DAC, fixed bias currents} -100 -420 0 0 0.6 0.6 {}
T {I_trim = I_unit (4 + code), I_unit = 0.14 uA x 2.12/2} -100 -370 0 0 0.4 0.4 {}
T {trim units} 560 610 0 0 0.4 0.4 {}
T {steering switches, the off side dumps to vdd} 360 270 0 0 0.3 0.3 {}
T {output mirror} 100 -310 0 0 0.4 0.4 {}
T {fixed biases, 0.65 uA each, free of the code} 1740 -310 0 0 0.4 0.4 {}
T {cascode gate biases and start-up} 2520 -310 0 0 0.4 0.4 {}
T {switch drivers} 0 1000 0 0 0.4 0.4 {}
T {seven units
of 0.14 uA} -40 570 0 0 0.25 0.25 {}
T {fixed four units,
w sets code 16 to 1.00 us} 120 570 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 330 570 0 0 0.25 0.25 {}
T {bit 1, 2 units} 530 570 0 0 0.25 0.25 {}
T {bit 2, 4 units} 810 570 0 0 0.25 0.25 {}
T {bit 3, 8 units} 1090 570 0 0 0.25 0.25 {}
T {bit 4, 16 units} 1370 570 0 0 0.25 0.25 {}
T {nine units} 1730 570 0 0 0.25 0.25 {}
T {pcs current, 1 uA} 2700 570 0 0 0.25 0.25 {}
T {I_trim diode, 4x the W/L
of a copy unit, for room
under sum at code 31} 60 -280 0 0 0.25 0.25 {}
T {it1, one and a half 3.2/2
units into one half tail of
the input stage} 330 -260 0 0 0.25 0.25 {}
T {it2, one
unit tail} 490 -260 0 0 0.25 0.25 {}
T {it3, three
unit tails} 650 -260 0 0 0.25 0.25 {}
T {cascodes 4/1 x6 a unit,
wide so that pcs leaves
the copies 0.25 V} 780 -60 0 0 0.25 0.25 {}
T {PMOS master} 1720 -250 0 0 0.25 0.25 {}
T {input stage} 1890 -250 0 0 0.25 0.25 {}
T {copies 4.1/4, 2.5 % over the master
for their 0.25 V Vsd} 1890 -290 0 0 0.2 0.2 {}
T {second stage} 2050 -250 0 0 0.25 0.25 {}
T {third stage} 2210 -250 0 0 0.25 0.25 {}
T {output stage} 2370 -250 0 0 0.25 0.25 {}
T {into the cascode
gate generator} 2530 -260 0 0 0.25 0.25 {}
T {diode at the unit
cascodes' density} 2620 180 0 0 0.25 0.25 {}
T {192 kOhm, puts the unit
drains at 1.3 uA x R} 2440 570 0 0 0.25 0.25 {}
T {pcs diode, 1/1 near
the cascodes' density} 2740 -260 0 0 0.25 0.25 {}
T {4 x 1/210 um, 218 kOhm,
sets Vsd of every
PMOS copy near 0.25 V} 2820 -60 0 0 0.25 0.25 {}
T {I_trim gate line} 260 40 0 0 0.25 0.25 {}
T {summing node, sum} 1620 100 0 0 0.25 0.25 {}
T {input inverter, then the true phase} 0 1030 0 0 0.25 0.25 {}
C {devices/ipin.sym} -100 420 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 1500 850 0 0 {name=p2 lab=trim4}
C {devices/ipin.sym} 1120 850 0 0 {name=p3 lab=trim3}
C {devices/ipin.sym} 740 850 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 360 850 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -20 850 0 0 {name=p6 lab=trim0}
C {devices/opin.sym} 380 60 0 0 {name=p7 lab=it1}
C {devices/opin.sym} 540 60 0 0 {name=p8 lab=it2}
C {devices/opin.sym} 700 60 0 0 {name=p9 lab=it3}
C {devices/opin.sym} 1940 40 0 0 {name=p10 lab=ib1}
C {devices/opin.sym} 2100 40 0 0 {name=p11 lab=ib2}
C {devices/opin.sym} 2260 40 0 0 {name=p12 lab=ib3}
C {devices/opin.sym} 2420 40 0 0 {name=p13 lab=ibo}
C {devices/opin.sym} 1940 400 0 0 {name=p16 lab=ibl}
C {devices/iopin.sym} -100 -200 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -100 560 0 1 {name=p15 lab=vss}
N -100 -200 3100 -200 {lab=vdd}
N -100 560 3100 560 {lab=vss}
N -100 420 1900 420 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MREF w=2u l=8u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
N -20 420 -20 480 {lab=iref}
N 20 420 20 450 {lab=iref}
N 20 510 20 560 {lab=vss}
N 20 480 40 480 {lab=vss}
N 40 480 40 560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=MDF w=2.12u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 140 420 140 480 {lab=iref}
N 180 510 180 560 {lab=vss}
N 180 480 200 480 {lab=vss}
N 200 480 200 560 {lab=vss}
N 180 140 180 300 {lab=sum}
N 180 360 180 450 {lab=uf}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=MD0 w=2.12u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 420 340 480 {lab=iref}
N 380 510 380 560 {lab=vss}
N 380 480 400 480 {lab=vss}
N 400 480 400 560 {lab=vss}
N 380 250 380 300 {lab=d0}
N 380 360 380 450 {lab=u0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MD1 w=2.12u l=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 620 420 620 480 {lab=iref}
N 660 510 660 560 {lab=vss}
N 660 480 680 480 {lab=vss}
N 680 480 680 560 {lab=vss}
N 660 250 660 300 {lab=d1}
N 660 360 660 450 {lab=u1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 480 0 0 {name=MD2 w=2.12u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 900 420 900 480 {lab=iref}
N 940 510 940 560 {lab=vss}
N 940 480 960 480 {lab=vss}
N 960 480 960 560 {lab=vss}
N 940 250 940 300 {lab=d2}
N 940 360 940 450 {lab=u2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MD3 w=2.12u l=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1180 420 1180 480 {lab=iref}
N 1220 510 1220 560 {lab=vss}
N 1220 480 1240 480 {lab=vss}
N 1240 480 1240 560 {lab=vss}
N 1220 250 1220 300 {lab=d3}
N 1220 360 1220 450 {lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=MD4 w=2.12u l=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1460 420 1460 480 {lab=iref}
N 1500 510 1500 560 {lab=vss}
N 1500 480 1520 480 {lab=vss}
N 1520 480 1520 560 {lab=vss}
N 1500 250 1500 300 {lab=d4}
N 1500 360 1500 450 {lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 480 0 0 {name=MFB w=2u l=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 1740 420 1740 480 {lab=iref}
N 1780 510 1780 560 {lab=vss}
N 1780 480 1800 480 {lab=vss}
N 1800 480 1800 560 {lab=vss}
N 180 140 1720 140 {lab=sum}
C {devices/capa.sym} 1720 170 0 0 {name=CW2 value=10f m=1}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=S0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 1 {name=SN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 250 520 250 {lab=d0}
N 380 190 380 140 {lab=sum}
N 520 190 520 160 {lab=vdd}
C {devices/lab_pin.sym} 520 160 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 380 220 520 220 {lab=vss}
N 450 220 450 200 {lab=vss}
C {devices/lab_pin.sym} 450 200 0 1 {name=l3 sig_type=std_logic lab=vss}
N 340 220 340 170 {lab=b0}
C {devices/lab_pin.sym} 340 170 3 0 {name=l4 sig_type=std_logic lab=b0}
N 560 220 560 170 {lab=bn0}
C {devices/lab_pin.sym} 560 170 3 0 {name=l5 sig_type=std_logic lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=S1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 220 0 1 {name=SN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 250 800 250 {lab=d1}
N 660 190 660 140 {lab=sum}
N 800 190 800 160 {lab=vdd}
C {devices/lab_pin.sym} 800 160 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 660 220 800 220 {lab=vss}
N 730 220 730 200 {lab=vss}
C {devices/lab_pin.sym} 730 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 620 220 620 170 {lab=b1}
C {devices/lab_pin.sym} 620 170 3 0 {name=l8 sig_type=std_logic lab=b1}
N 840 220 840 170 {lab=bn1}
C {devices/lab_pin.sym} 840 170 3 0 {name=l9 sig_type=std_logic lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 220 0 0 {name=S2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 1 {name=SN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 250 1080 250 {lab=d2}
N 940 190 940 140 {lab=sum}
N 1080 190 1080 160 {lab=vdd}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 940 220 1080 220 {lab=vss}
N 1010 220 1010 200 {lab=vss}
C {devices/lab_pin.sym} 1010 200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 900 220 900 170 {lab=b2}
C {devices/lab_pin.sym} 900 170 3 0 {name=l12 sig_type=std_logic lab=b2}
N 1120 220 1120 170 {lab=bn2}
C {devices/lab_pin.sym} 1120 170 3 0 {name=l13 sig_type=std_logic lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=S3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 220 0 1 {name=SN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 250 1360 250 {lab=d3}
N 1220 190 1220 140 {lab=sum}
N 1360 190 1360 160 {lab=vdd}
C {devices/lab_pin.sym} 1360 160 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 1220 220 1360 220 {lab=vss}
N 1290 220 1290 200 {lab=vss}
C {devices/lab_pin.sym} 1290 200 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1180 220 1180 170 {lab=b3}
C {devices/lab_pin.sym} 1180 170 3 0 {name=l16 sig_type=std_logic lab=b3}
N 1400 220 1400 170 {lab=bn3}
C {devices/lab_pin.sym} 1400 170 3 0 {name=l17 sig_type=std_logic lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 220 0 0 {name=S4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 220 0 1 {name=SN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 250 1640 250 {lab=d4}
N 1500 190 1500 140 {lab=sum}
N 1640 190 1640 160 {lab=vdd}
C {devices/lab_pin.sym} 1640 160 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1500 220 1640 220 {lab=vss}
N 1570 220 1570 200 {lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1460 220 1460 170 {lab=b4}
C {devices/lab_pin.sym} 1460 170 3 0 {name=l20 sig_type=std_logic lab=b4}
N 1680 220 1680 170 {lab=bn4}
C {devices/lab_pin.sym} 1680 170 3 0 {name=l21 sig_type=std_logic lab=bn4}
N 180 30 180 140 {lab=sum}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=MPT w=1.97u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 180 -170 180 -200 {lab=vdd}
N 180 -140 200 -140 {lab=vdd}
N 200 -140 200 -200 {lab=vdd}
N 180 -110 180 -90 {lab=sum}
N 180 -90 180 30 {lab=sum}
N 140 -140 140 -90 {lab=sum}
N 140 -90 200 -90 {lab=sum}
N 260 -90 280 -90 {lab=rs1}
N 340 -90 820 -90 {lab=sumf}
N 180 -30 240 -30 {lab=sum}
C {devices/capa.sym} 240 0 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -140 0 0 {name=MO1 w=3.2u l=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
N 380 -170 380 -200 {lab=vdd}
N 380 -140 400 -140 {lab=vdd}
N 400 -140 400 -200 {lab=vdd}
N 340 -140 340 -90 {lab=sumf}
N 380 -110 380 -70 {lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 0 {name=MO1C w=4u l=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N 380 -40 400 -40 {lab=vdd}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 340 -40 340 10 {lab=pcs}
N 380 -10 380 60 {lab=it1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MO2 w=2u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 540 -170 540 -200 {lab=vdd}
N 540 -140 560 -140 {lab=vdd}
N 560 -140 560 -200 {lab=vdd}
N 500 -140 500 -90 {lab=sumf}
N 540 -110 540 -70 {lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MO2C w=4u l=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
N 540 -40 560 -40 {lab=vdd}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 500 -40 500 10 {lab=pcs}
N 540 -10 540 60 {lab=it2}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -140 0 0 {name=MO3 w=2u l=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
N 700 -170 700 -200 {lab=vdd}
N 700 -140 720 -140 {lab=vdd}
N 720 -140 720 -200 {lab=vdd}
N 660 -140 660 -90 {lab=sumf}
N 700 -110 700 -70 {lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -40 0 0 {name=MO3C w=4u l=1u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
N 700 -40 720 -40 {lab=vdd}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 660 -40 660 10 {lab=pcs}
N 700 -10 700 60 {lab=it3}
N 340 10 760 10 {lab=pcs}
C {devices/lab_pin.sym} 760 10 0 1 {name=l28 sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -140 0 0 {name=MFP w=4u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1780 -170 1780 -200 {lab=vdd}
N 1780 -140 1800 -140 {lab=vdd}
N 1800 -140 1800 -200 {lab=vdd}
N 1780 -110 1780 -90 {lab=fbias}
N 1780 -90 1780 300 {lab=fbias}
N 1780 360 1780 450 {lab=fbx}
N 1740 -140 1740 -90 {lab=fbias}
N 1740 -90 2540 -90 {lab=fbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -140 0 0 {name=MF1 w=4.1u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1940 -170 1940 -200 {lab=vdd}
N 1940 -140 1960 -140 {lab=vdd}
N 1960 -140 1960 -200 {lab=vdd}
N 1900 -140 1900 -90 {lab=fbias}
N 1940 -110 1940 -50 {lab=fib1}
N 1940 10 1940 40 {lab=ib1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -140 0 0 {name=MF2 w=4.1u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2100 -170 2100 -200 {lab=vdd}
N 2100 -140 2120 -140 {lab=vdd}
N 2120 -140 2120 -200 {lab=vdd}
N 2060 -140 2060 -90 {lab=fbias}
N 2100 -110 2100 -50 {lab=fib2}
N 2100 10 2100 40 {lab=ib2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -140 0 0 {name=MF3 w=4.1u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2260 -170 2260 -200 {lab=vdd}
N 2260 -140 2280 -140 {lab=vdd}
N 2280 -140 2280 -200 {lab=vdd}
N 2220 -140 2220 -90 {lab=fbias}
N 2260 -110 2260 -50 {lab=fib3}
N 2260 10 2260 40 {lab=ib3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=MF4 w=4.1u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2420 -170 2420 -200 {lab=vdd}
N 2420 -140 2440 -140 {lab=vdd}
N 2440 -140 2440 -200 {lab=vdd}
N 2380 -140 2380 -90 {lab=fbias}
N 2420 -110 2420 -50 {lab=fibo}
N 2420 10 2420 40 {lab=ibo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -140 0 0 {name=MF5 w=4u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 2580 -170 2580 -200 {lab=vdd}
N 2580 -140 2600 -140 {lab=vdd}
N 2600 -140 2600 -200 {lab=vdd}
N 2540 -140 2540 -90 {lab=fbias}
N 2580 -110 2580 -50 {lab=f5}
N 2580 10 2580 190 {lab=vcas}
N 2580 100 2620 100 {lab=vcas}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l29 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 220 0 0 {name=MCB w=2u l=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 2540 220 2540 160 {lab=vcas}
N 2540 160 2580 160 {lab=vcas}
N 2580 220 2600 220 {lab=vss}
C {devices/lab_pin.sym} 2600 220 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2580 250 2580 270 {lab=nc}
N 2580 330 2580 340 {lab=rc1}
N 2580 400 2580 410 {lab=rc2}
N 2580 470 2580 480 {lab=rc3}
N 2580 540 2580 560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -140 0 0 {name=MPS w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 -170 2780 -200 {lab=vdd}
N 2780 -140 2800 -140 {lab=vdd}
N 2800 -140 2800 -200 {lab=vdd}
N 2780 -110 2780 -70 {lab=ps}
N 2740 -140 2740 -90 {lab=ps}
N 2740 -90 2780 -90 {lab=ps}
N 2780 -10 2780 0 {lab=rp1}
N 2780 60 2780 70 {lab=rp2}
N 2780 130 2780 140 {lab=rp3}
N 2780 200 2780 450 {lab=pcs}
N 2780 300 2820 300 {lab=pcs}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l32 sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 480 0 0 {name=MFN w=2u l=8u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
N 2700 480 2740 480 {lab=iref}
C {devices/lab_pin.sym} 2700 480 0 0 {name=l33 sig_type=std_logic lab=iref}
N 2780 510 2780 560 {lab=vss}
N 2780 480 2800 480 {lab=vss}
N 2800 480 2800 560 {lab=vss}
N -20 740 1880 740 {lab=vdd}
C {devices/lab_pin.sym} -20 740 0 0 {name=l34 sig_type=std_logic lab=vdd}
N -20 960 1880 960 {lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 800 0 0 {name=IP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 900 0 0 {name=IN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 740 60 770 {lab=vdd}
N 60 800 80 800 {lab=vdd}
N 80 800 80 740 {lab=vdd}
N 60 930 60 960 {lab=vss}
N 60 900 80 900 {lab=vss}
N 80 900 80 960 {lab=vss}
N 20 800 20 900 {lab=trim0}
N -20 850 20 850 {lab=trim0}
N 60 830 60 870 {lab=bn0}
N 60 850 140 850 {lab=bn0}
C {devices/lab_pin.sym} 140 850 0 1 {name=l36 sig_type=std_logic lab=bn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=BP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=BN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 740 220 770 {lab=vdd}
N 220 800 240 800 {lab=vdd}
N 240 800 240 740 {lab=vdd}
N 220 930 220 960 {lab=vss}
N 220 900 240 900 {lab=vss}
N 240 900 240 960 {lab=vss}
N 180 800 180 900 {lab=bn0}
N 140 850 180 850 {lab=bn0}
N 220 830 220 870 {lab=b0}
N 220 850 300 850 {lab=b0}
C {devices/lab_pin.sym} 300 850 0 1 {name=l37 sig_type=std_logic lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=IP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=IN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 740 440 770 {lab=vdd}
N 440 800 460 800 {lab=vdd}
N 460 800 460 740 {lab=vdd}
N 440 930 440 960 {lab=vss}
N 440 900 460 900 {lab=vss}
N 460 900 460 960 {lab=vss}
N 400 800 400 900 {lab=trim1}
N 360 850 400 850 {lab=trim1}
N 440 830 440 870 {lab=bn1}
N 440 850 520 850 {lab=bn1}
C {devices/lab_pin.sym} 520 850 0 1 {name=l38 sig_type=std_logic lab=bn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 800 0 0 {name=BP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 900 0 0 {name=BN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 740 600 770 {lab=vdd}
N 600 800 620 800 {lab=vdd}
N 620 800 620 740 {lab=vdd}
N 600 930 600 960 {lab=vss}
N 600 900 620 900 {lab=vss}
N 620 900 620 960 {lab=vss}
N 560 800 560 900 {lab=bn1}
N 520 850 560 850 {lab=bn1}
N 600 830 600 870 {lab=b1}
N 600 850 680 850 {lab=b1}
C {devices/lab_pin.sym} 680 850 0 1 {name=l39 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=IP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=IN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 740 820 770 {lab=vdd}
N 820 800 840 800 {lab=vdd}
N 840 800 840 740 {lab=vdd}
N 820 930 820 960 {lab=vss}
N 820 900 840 900 {lab=vss}
N 840 900 840 960 {lab=vss}
N 780 800 780 900 {lab=trim2}
N 740 850 780 850 {lab=trim2}
N 820 830 820 870 {lab=bn2}
N 820 850 900 850 {lab=bn2}
C {devices/lab_pin.sym} 900 850 0 1 {name=l40 sig_type=std_logic lab=bn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=BP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=BN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 740 980 770 {lab=vdd}
N 980 800 1000 800 {lab=vdd}
N 1000 800 1000 740 {lab=vdd}
N 980 930 980 960 {lab=vss}
N 980 900 1000 900 {lab=vss}
N 1000 900 1000 960 {lab=vss}
N 940 800 940 900 {lab=bn2}
N 900 850 940 850 {lab=bn2}
N 980 830 980 870 {lab=b2}
N 980 850 1060 850 {lab=b2}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l41 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 800 0 0 {name=IP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 900 0 0 {name=IN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 740 1200 770 {lab=vdd}
N 1200 800 1220 800 {lab=vdd}
N 1220 800 1220 740 {lab=vdd}
N 1200 930 1200 960 {lab=vss}
N 1200 900 1220 900 {lab=vss}
N 1220 900 1220 960 {lab=vss}
N 1160 800 1160 900 {lab=trim3}
N 1120 850 1160 850 {lab=trim3}
N 1200 830 1200 870 {lab=bn3}
N 1200 850 1280 850 {lab=bn3}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l42 sig_type=std_logic lab=bn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=BP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 900 0 0 {name=BN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 740 1360 770 {lab=vdd}
N 1360 800 1380 800 {lab=vdd}
N 1380 800 1380 740 {lab=vdd}
N 1360 930 1360 960 {lab=vss}
N 1360 900 1380 900 {lab=vss}
N 1380 900 1380 960 {lab=vss}
N 1320 800 1320 900 {lab=bn3}
N 1280 850 1320 850 {lab=bn3}
N 1360 830 1360 870 {lab=b3}
N 1360 850 1440 850 {lab=b3}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l43 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=IP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=IN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 740 1580 770 {lab=vdd}
N 1580 800 1600 800 {lab=vdd}
N 1600 800 1600 740 {lab=vdd}
N 1580 930 1580 960 {lab=vss}
N 1580 900 1600 900 {lab=vss}
N 1600 900 1600 960 {lab=vss}
N 1540 800 1540 900 {lab=trim4}
N 1500 850 1540 850 {lab=trim4}
N 1580 830 1580 870 {lab=bn4}
N 1580 850 1660 850 {lab=bn4}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l44 sig_type=std_logic lab=bn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 800 0 0 {name=BP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 900 0 0 {name=BN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1740 740 1740 770 {lab=vdd}
N 1740 800 1760 800 {lab=vdd}
N 1760 800 1760 740 {lab=vdd}
N 1740 930 1740 960 {lab=vss}
N 1740 900 1760 900 {lab=vss}
N 1760 900 1760 960 {lab=vss}
N 1700 800 1700 900 {lab=bn4}
N 1660 850 1700 850 {lab=bn4}
N 1740 830 1740 870 {lab=b4}
N 1740 850 1820 850 {lab=b4}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l45 sig_type=std_logic lab=b4}
C {devices/lab_wire.sym} 780 140 0 0 {name=l46 sig_type=std_logic lab=sum}
C {devices/lab_wire.sym} 450 250 0 0 {name=l47 sig_type=std_logic lab=d0}
C {devices/lab_wire.sym} 730 250 0 0 {name=l48 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 1010 250 0 0 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 1290 250 0 0 {name=l50 sig_type=std_logic lab=d3}
C {devices/lab_wire.sym} 1570 250 0 0 {name=l51 sig_type=std_logic lab=d4}
C {devices/lab_wire.sym} 440 -90 0 0 {name=l52 sig_type=std_logic lab=sumf}
C {devices/lab_wire.sym} 380 -80 3 0 {name=l53 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 540 -80 3 0 {name=l54 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 700 -80 3 0 {name=l55 sig_type=std_logic lab=q3}
C {devices/lab_wire.sym} 1860 -90 0 0 {name=l56 sig_type=std_logic lab=fbias}
C {devices/lab_wire.sym} 2580 260 3 0 {name=l57 sig_type=std_logic lab=nc}
C {devices/lab_wire.sym} 2780 -80 3 0 {name=l58 sig_type=std_logic lab=ps}
T {unit cascodes, one a bit, so every
unit sees the same Vds at any code} 1530 250 0 0 0.25 0.25 {}
T {baseline holder,
about 0.5 uA} 1960 570 0 0 0.25 0.25 {}
N 100 390 1460 390 {lab=vcas}
C {devices/lab_pin.sym} 100 390 0 0 {name=l59 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 330 0 0 {name=MDFC w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 140 330 140 390 {lab=vcas}
N 180 330 200 330 {lab=vss}
C {devices/lab_pin.sym} 200 330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 180 400 3 0 {name=l61 sig_type=std_logic lab=uf}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 330 0 0 {name=MD0C w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 330 340 390 {lab=vcas}
N 380 330 400 330 {lab=vss}
C {devices/lab_pin.sym} 400 330 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 380 400 3 0 {name=l63 sig_type=std_logic lab=u0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 330 0 0 {name=MD1C w=2u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 620 330 620 390 {lab=vcas}
N 660 330 680 330 {lab=vss}
C {devices/lab_pin.sym} 680 330 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 660 400 3 0 {name=l65 sig_type=std_logic lab=u1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 330 0 0 {name=MD2C w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 900 330 900 390 {lab=vcas}
N 940 330 960 330 {lab=vss}
C {devices/lab_pin.sym} 960 330 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 940 400 3 0 {name=l67 sig_type=std_logic lab=u2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 330 0 0 {name=MD3C w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1180 330 1180 390 {lab=vcas}
N 1220 330 1240 330 {lab=vss}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1220 400 3 0 {name=l69 sig_type=std_logic lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 330 0 0 {name=MD4C w=2u l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1460 330 1460 390 {lab=vcas}
N 1500 330 1520 330 {lab=vss}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1500 400 3 0 {name=l71 sig_type=std_logic lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=MFL w=2u l=8u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
N 1900 420 1900 480 {lab=iref}
N 1940 400 1940 450 {lab=ibl}
N 1940 510 1940 560 {lab=vss}
N 1940 480 1960 480 {lab=vss}
N 1960 480 1960 560 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 330 0 0 {name=MFBC w=2u l=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 1720 330 1740 330 {lab=vcas}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l72 sig_type=std_logic lab=vcas}
N 1780 330 1800 330 {lab=vss}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1780 400 3 0 {name=l74 sig_type=std_logic lab=fbx}
T {cascode, the fixed biases
do not follow vdd} 1810 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 40 0 0 {name=MSU w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 130 2660 130 {lab=vcas}
N 2660 70 2660 130 {lab=vcas}
N 2660 10 2660 -10 {lab=vdd}
C {devices/lab_pin.sym} 2660 -10 3 0 {name=l75 sig_type=std_logic lab=vdd}
N 2660 40 2680 40 {lab=vdd}
C {devices/lab_pin.sym} 2680 40 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 2620 40 2620 0 {lab=st}
C {devices/lab_pin.sym} 2620 0 3 0 {name=l77 sig_type=std_logic lab=st}
T {start-up,
off once the
master runs} 2685 -5 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 230 -90 1 0 {name=RS1
w=1u
l=200u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 310 -90 1 0 {name=RS2
w=1u
l=200u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
T {104 kOhm and XMSF, so the
copies' gates stay on vdd
through a supply edge} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -140 0 0 {name=MSF w=10u l=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 860 -170 860 -200 {lab=vdd}
N 860 -140 880 -140 {lab=vdd}
N 880 -140 880 -200 {lab=vdd}
N 860 -110 880 -110 {lab=vdd}
N 880 -110 880 -140 {lab=vdd}
N 820 -90 820 -140 {lab=sumf}
T {sumf to vdd, 5.6 pF} 830 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=MPC w=10u l=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1020 -170 1020 -200 {lab=vdd}
N 1020 -140 1040 -140 {lab=vdd}
N 1040 -140 1040 -200 {lab=vdd}
N 1020 -110 1040 -110 {lab=vdd}
N 1040 -110 1040 -140 {lab=vdd}
N 960 -140 980 -140 {lab=pcs}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l78 sig_type=std_logic lab=pcs}
T {pcs to vdd, 5.6 pF,
pcs sits on 218 kOhm} 990 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -140 0 0 {name=MFF w=10u l=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 1660 -170 1660 -200 {lab=vdd}
N 1660 -140 1680 -140 {lab=vdd}
N 1680 -140 1680 -200 {lab=vdd}
N 1660 -110 1680 -110 {lab=vdd}
N 1680 -110 1680 -140 {lab=vdd}
N 1620 -140 1620 -90 {lab=fbias}
N 1620 -90 1740 -90 {lab=fbias}
T {fbias to vdd,
5.6 pF} 1560 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -20 0 0 {name=MF1C w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 -20 1960 -20 {lab=vdd}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1900 -20 1900 80 {lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -20 0 0 {name=MF2C w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2100 -20 2120 -20 {lab=vdd}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 2060 -20 2060 80 {lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -20 0 0 {name=MF3C w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -20 2280 -20 {lab=vdd}
C {devices/lab_pin.sym} 2280 -20 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 2220 -20 2220 80 {lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -20 0 0 {name=MF4C w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -20 2440 -20 {lab=vdd}
C {devices/lab_pin.sym} 2440 -20 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 2380 -20 2380 80 {lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -20 0 0 {name=MF5C w=1u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2580 -20 2600 -20 {lab=vdd}
C {devices/lab_pin.sym} 2600 -20 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 2540 -20 2540 80 {lab=pcs}
N 1900 80 2540 80 {lab=pcs}
C {devices/lab_pin.sym} 1900 80 0 0 {name=l84 sig_type=std_logic lab=pcs}
T {copy cascodes 1/1, the
density of XMPS, leave
each copy 0.25 V} 1960 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2580 300 0 0 {name=RC1
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2580 370 0 0 {name=RC2
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2580 440 0 0 {name=RC3
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2580 510 0 0 {name=RC4
w=1u
l=186.5u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2780 -40 0 0 {name=RP1
w=1u
l=210u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2780 30 0 0 {name=RP2
w=1u
l=210u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2780 100 0 0 {name=RP3
w=1u
l=210u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2780 170 0 0 {name=RP4
w=1u
l=210u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -140 0 0 {name=MSI w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3080 -170 3080 -200 {lab=vdd}
N 3080 -140 3100 -140 {lab=vdd}
N 3100 -140 3100 -200 {lab=vdd}
N 3020 -140 3040 -140 {lab=fbias}
C {devices/lab_pin.sym} 3020 -140 0 0 {name=l87 sig_type=std_logic lab=fbias}
N 3080 -110 3080 450 {lab=st}
N 3080 200 3120 200 {lab=st}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l88 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 480 0 0 {name=MSN w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 480 3040 480 {lab=iref}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l89 sig_type=std_logic lab=iref}
N 3080 510 3080 560 {lab=vss}
N 3080 480 3100 480 {lab=vss}
N 3100 480 3100 560 {lab=vss}
T {a fifth of MSI's current,
st sits at vdd once the
master runs, and XMSU is off} 3110 260 0 0 0.25 0.25 {}
T {copy of the master} 3000 -260 0 0 0.25 0.25 {}
