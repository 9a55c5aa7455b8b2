v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: reference mirror, 5-bit binary-weighted trim DAC, fixed bias currents} -100 -420 0 0 0.6 0.6 {}
T {I_trim = I_unit (8 + code), I_unit = 0.14 uA x 1.78/2} -100 -370 0 0 0.4 0.4 {}
T {trim units} 160 470 0 0 0.4 0.4 {}
T {steering switches, the off side dumps to vdd} 360 270 0 0 0.3 0.3 {}
T {summing cascode and output mirror} 100 -310 0 0 0.4 0.4 {}
T {fixed biases, 0.65 uA each, free of the code} 1740 -310 0 0 0.4 0.4 {}
T {cascode gate bias} 2520 -310 0 0 0.4 0.4 {}
T {switch drivers} 0 800 0 0 0.4 0.4 {}
T {seven units
of 0.14 uA} -40 470 0 0 0.25 0.25 {}
T {fixed eight units,
w sets code 16 to 1.00 us} 120 470 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 330 470 0 0 0.25 0.25 {}
T {bit 1, 2 units} 530 470 0 0 0.25 0.25 {}
T {bit 2, 4 units} 810 470 0 0 0.25 0.25 {}
T {bit 3, 8 units} 1090 470 0 0 0.25 0.25 {}
T {bit 4, 16 units} 1370 470 0 0 0.25 0.25 {}
T {nine units} 1730 470 0 0 0.25 0.25 {}
T {PMOS stack current} 2700 470 0 0 0.25 0.25 {}
T {holds the unit drains
near the reference Vgs} -60 80 0 0 0.25 0.25 {}
T {I_trim diode} 130 -250 0 0 0.25 0.25 {}
T {it1, three
unit tails} 330 -260 0 0 0.25 0.25 {}
T {it2, one
unit tail} 490 -260 0 0 0.25 0.25 {}
T {it3, three
unit tails} 650 -260 0 0 0.25 0.25 {}
T {cascodes keep Vsd
equal to the diode's
over supply} 780 -60 0 0 0.25 0.25 {}
T {PMOS master} 1720 -250 0 0 0.25 0.25 {}
T {input stage} 1890 -250 0 0 0.25 0.25 {}
T {second stage} 2050 -250 0 0 0.25 0.25 {}
T {third stage} 2210 -250 0 0 0.25 0.25 {}
T {output stage} 2370 -250 0 0 0.25 0.25 {}
T {into a two-Vgs
stack} 2530 -260 0 0 0.25 0.25 {}
T {upper diode} 2620 180 0 0 0.25 0.25 {}
T {lower diode} 2500 470 0 0 0.25 0.25 {}
T {upper diode, same
density as XMPT} 2740 -260 0 0 0.25 0.25 {}
T {lower diode, sets the
output cascode gates} 2840 -60 0 0 0.25 0.25 {}
T {I_trim gate line} 260 40 0 0 0.25 0.25 {}
T {summing node} 1620 100 0 0 0.25 0.25 {}
T {input inverter, then the true phase} 0 830 0 0 0.25 0.25 {}
C {devices/ipin.sym} -100 320 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 1500 650 0 0 {name=p2 lab=trim4}
C {devices/ipin.sym} 1120 650 0 0 {name=p3 lab=trim3}
C {devices/ipin.sym} 740 650 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 360 650 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -20 650 0 0 {name=p6 lab=trim0}
C {devices/opin.sym} 380 60 0 0 {name=p7 lab=it1}
C {devices/opin.sym} 540 60 0 0 {name=p8 lab=it2}
C {devices/opin.sym} 700 60 0 0 {name=p9 lab=it3}
C {devices/opin.sym} 1940 -40 0 0 {name=p10 lab=ib1}
C {devices/opin.sym} 2100 -40 0 0 {name=p11 lab=ib2}
C {devices/opin.sym} 2260 -40 0 0 {name=p12 lab=ib3}
C {devices/opin.sym} 2420 -40 0 0 {name=p13 lab=ibo}
C {devices/iopin.sym} -100 -200 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -100 460 0 1 {name=p15 lab=vss}
N -100 -200 2840 -200 {lab=vdd}
N -100 460 2840 460 {lab=vss}
N -100 320 1740 320 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MREF w=2u l=8u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
N -20 320 -20 380 {lab=iref}
N 20 320 20 350 {lab=iref}
N 20 410 20 460 {lab=vss}
N 20 380 40 380 {lab=vss}
N 40 380 40 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 380 0 0 {name=MDF w=1.78u l=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 140 320 140 380 {lab=iref}
N 180 410 180 460 {lab=vss}
N 180 380 200 380 {lab=vss}
N 200 380 200 460 {lab=vss}
N 180 140 180 350 {lab=sumc}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=MD0 w=1.78u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 320 340 380 {lab=iref}
N 380 410 380 460 {lab=vss}
N 380 380 400 380 {lab=vss}
N 400 380 400 460 {lab=vss}
N 380 250 380 350 {lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 380 0 0 {name=MD1 w=1.78u l=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 620 320 620 380 {lab=iref}
N 660 410 660 460 {lab=vss}
N 660 380 680 380 {lab=vss}
N 680 380 680 460 {lab=vss}
N 660 250 660 350 {lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 0 {name=MD2 w=1.78u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 900 320 900 380 {lab=iref}
N 940 410 940 460 {lab=vss}
N 940 380 960 380 {lab=vss}
N 960 380 960 460 {lab=vss}
N 940 250 940 350 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MD3 w=1.78u l=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1180 320 1180 380 {lab=iref}
N 1220 410 1220 460 {lab=vss}
N 1220 380 1240 380 {lab=vss}
N 1240 380 1240 460 {lab=vss}
N 1220 250 1220 350 {lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 380 0 0 {name=MD4 w=1.78u l=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1460 320 1460 380 {lab=iref}
N 1500 410 1500 460 {lab=vss}
N 1500 380 1520 380 {lab=vss}
N 1520 380 1520 460 {lab=vss}
N 1500 250 1500 350 {lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 380 0 0 {name=MFB w=2u l=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 1740 320 1740 380 {lab=iref}
N 1780 410 1780 460 {lab=vss}
N 1780 380 1800 380 {lab=vss}
N 1800 380 1800 460 {lab=vss}
N 180 140 1720 140 {lab=sumc}
C {devices/capa.sym} 1720 170 0 0 {name=CW2 value=10f m=1}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=S0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 1 {name=SN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 250 520 250 {lab=d0}
N 380 190 380 140 {lab=sumc}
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
N 660 190 660 140 {lab=sumc}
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
N 940 190 940 140 {lab=sumc}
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
N 1220 190 1220 140 {lab=sumc}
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
N 1500 190 1500 140 {lab=sumc}
N 1640 190 1640 160 {lab=vdd}
C {devices/lab_pin.sym} 1640 160 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1500 220 1640 220 {lab=vss}
N 1570 220 1570 200 {lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1460 220 1460 170 {lab=b4}
C {devices/lab_pin.sym} 1460 170 3 0 {name=l20 sig_type=std_logic lab=b4}
N 1680 220 1680 170 {lab=bn4}
C {devices/lab_pin.sym} 1680 170 3 0 {name=l21 sig_type=std_logic lab=bn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MSC w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 90 180 140 {lab=sumc}
N 100 60 140 60 {lab=vcas}
C {devices/lab_pin.sym} 100 60 0 0 {name=l22 sig_type=std_logic lab=vcas}
N 180 60 200 60 {lab=vss}
C {devices/lab_pin.sym} 200 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=MPT w=2u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 180 -170 180 -200 {lab=vdd}
N 180 -140 200 -140 {lab=vdd}
N 200 -140 200 -200 {lab=vdd}
N 180 -110 180 -90 {lab=sum}
N 180 -90 180 30 {lab=sum}
N 140 -140 140 -90 {lab=sum}
N 140 -90 660 -90 {lab=sum}
N 180 -30 240 -30 {lab=sum}
C {devices/capa.sym} 240 0 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 240 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -140 0 0 {name=MO1 w=2u l=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
N 380 -170 380 -200 {lab=vdd}
N 380 -140 400 -140 {lab=vdd}
N 400 -140 400 -200 {lab=vdd}
N 340 -140 340 -90 {lab=sum}
N 380 -110 380 -70 {lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 0 {name=MO1C w=4u l=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 380 -40 400 -40 {lab=vdd}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 340 -40 340 10 {lab=pcs}
N 380 -10 380 60 {lab=it1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MO2 w=2u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 540 -170 540 -200 {lab=vdd}
N 540 -140 560 -140 {lab=vdd}
N 560 -140 560 -200 {lab=vdd}
N 500 -140 500 -90 {lab=sum}
N 540 -110 540 -70 {lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MO2C w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -40 560 -40 {lab=vdd}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 500 -40 500 10 {lab=pcs}
N 540 -10 540 60 {lab=it2}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -140 0 0 {name=MO3 w=2u l=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
N 700 -170 700 -200 {lab=vdd}
N 700 -140 720 -140 {lab=vdd}
N 720 -140 720 -200 {lab=vdd}
N 660 -140 660 -90 {lab=sum}
N 700 -110 700 -70 {lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -40 0 0 {name=MO3C w=4u l=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 700 -40 720 -40 {lab=vdd}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 660 -40 660 10 {lab=pcs}
N 700 -10 700 60 {lab=it3}
N 340 10 760 10 {lab=pcs}
C {devices/lab_pin.sym} 760 10 0 1 {name=l28 sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -140 0 0 {name=MFP w=2u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1780 -170 1780 -200 {lab=vdd}
N 1780 -140 1800 -140 {lab=vdd}
N 1800 -140 1800 -200 {lab=vdd}
N 1780 -110 1780 -90 {lab=fbias}
N 1780 -90 1780 350 {lab=fbias}
N 1740 -140 1740 -90 {lab=fbias}
N 1740 -90 2540 -90 {lab=fbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -140 0 0 {name=MF1 w=2u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1940 -170 1940 -200 {lab=vdd}
N 1940 -140 1960 -140 {lab=vdd}
N 1960 -140 1960 -200 {lab=vdd}
N 1900 -140 1900 -90 {lab=fbias}
N 1940 -110 1940 -40 {lab=ib1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -140 0 0 {name=MF2 w=2u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2100 -170 2100 -200 {lab=vdd}
N 2100 -140 2120 -140 {lab=vdd}
N 2120 -140 2120 -200 {lab=vdd}
N 2060 -140 2060 -90 {lab=fbias}
N 2100 -110 2100 -40 {lab=ib2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -140 0 0 {name=MF3 w=2u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2260 -170 2260 -200 {lab=vdd}
N 2260 -140 2280 -140 {lab=vdd}
N 2280 -140 2280 -200 {lab=vdd}
N 2220 -140 2220 -90 {lab=fbias}
N 2260 -110 2260 -40 {lab=ib3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=MF4 w=2u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2420 -170 2420 -200 {lab=vdd}
N 2420 -140 2440 -140 {lab=vdd}
N 2440 -140 2440 -200 {lab=vdd}
N 2380 -140 2380 -90 {lab=fbias}
N 2420 -110 2420 -40 {lab=ibo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -140 0 0 {name=MF5 w=2u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 2580 -170 2580 -200 {lab=vdd}
N 2580 -140 2600 -140 {lab=vdd}
N 2600 -140 2600 -200 {lab=vdd}
N 2540 -140 2540 -90 {lab=fbias}
N 2580 -110 2580 190 {lab=vcas}
N 2580 100 2620 100 {lab=vcas}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l29 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 220 0 0 {name=MCB w=2u l=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 2540 220 2540 160 {lab=vcas}
N 2540 160 2580 160 {lab=vcas}
N 2580 220 2600 220 {lab=vss}
C {devices/lab_pin.sym} 2600 220 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2580 250 2580 350 {lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 380 0 0 {name=MCB2 w=2u l=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 2540 380 2540 300 {lab=nc}
N 2540 300 2580 300 {lab=nc}
N 2580 410 2580 460 {lab=vss}
N 2580 380 2600 380 {lab=vss}
N 2600 380 2600 460 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -140 0 0 {name=MPS1 w=2u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2780 -170 2780 -200 {lab=vdd}
N 2780 -140 2800 -140 {lab=vdd}
N 2800 -140 2800 -200 {lab=vdd}
N 2780 -110 2780 -70 {lab=ps}
N 2740 -140 2740 -90 {lab=ps}
N 2740 -90 2780 -90 {lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -40 0 0 {name=MPS2 w=2u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2780 -40 2800 -40 {lab=vdd}
C {devices/lab_pin.sym} 2800 -40 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 2740 -40 2740 10 {lab=pcs}
N 2740 10 2780 10 {lab=pcs}
N 2780 -10 2780 350 {lab=pcs}
N 2780 100 2820 100 {lab=pcs}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l32 sig_type=std_logic lab=pcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 380 0 0 {name=MFN w=2u l=8u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
N 2700 380 2740 380 {lab=iref}
C {devices/lab_pin.sym} 2700 380 0 0 {name=l33 sig_type=std_logic lab=iref}
N 2780 410 2780 460 {lab=vss}
N 2780 380 2800 380 {lab=vss}
N 2800 380 2800 460 {lab=vss}
N -20 540 1880 540 {lab=vdd}
C {devices/lab_pin.sym} -20 540 0 0 {name=l34 sig_type=std_logic lab=vdd}
N -20 760 1880 760 {lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 600 0 0 {name=IP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 700 0 0 {name=IN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 540 60 570 {lab=vdd}
N 60 600 80 600 {lab=vdd}
N 80 600 80 540 {lab=vdd}
N 60 730 60 760 {lab=vss}
N 60 700 80 700 {lab=vss}
N 80 700 80 760 {lab=vss}
N 20 600 20 700 {lab=trim0}
N -20 650 20 650 {lab=trim0}
N 60 630 60 670 {lab=bn0}
N 60 650 140 650 {lab=bn0}
C {devices/lab_pin.sym} 140 650 0 1 {name=l36 sig_type=std_logic lab=bn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=BP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=BN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 540 220 570 {lab=vdd}
N 220 600 240 600 {lab=vdd}
N 240 600 240 540 {lab=vdd}
N 220 730 220 760 {lab=vss}
N 220 700 240 700 {lab=vss}
N 240 700 240 760 {lab=vss}
N 180 600 180 700 {lab=bn0}
N 140 650 180 650 {lab=bn0}
N 220 630 220 670 {lab=b0}
N 220 650 300 650 {lab=b0}
C {devices/lab_pin.sym} 300 650 0 1 {name=l37 sig_type=std_logic lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=IP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=IN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 540 440 570 {lab=vdd}
N 440 600 460 600 {lab=vdd}
N 460 600 460 540 {lab=vdd}
N 440 730 440 760 {lab=vss}
N 440 700 460 700 {lab=vss}
N 460 700 460 760 {lab=vss}
N 400 600 400 700 {lab=trim1}
N 360 650 400 650 {lab=trim1}
N 440 630 440 670 {lab=bn1}
N 440 650 520 650 {lab=bn1}
C {devices/lab_pin.sym} 520 650 0 1 {name=l38 sig_type=std_logic lab=bn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 600 0 0 {name=BP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 700 0 0 {name=BN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 540 600 570 {lab=vdd}
N 600 600 620 600 {lab=vdd}
N 620 600 620 540 {lab=vdd}
N 600 730 600 760 {lab=vss}
N 600 700 620 700 {lab=vss}
N 620 700 620 760 {lab=vss}
N 560 600 560 700 {lab=bn1}
N 520 650 560 650 {lab=bn1}
N 600 630 600 670 {lab=b1}
N 600 650 680 650 {lab=b1}
C {devices/lab_pin.sym} 680 650 0 1 {name=l39 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=IP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=IN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 540 820 570 {lab=vdd}
N 820 600 840 600 {lab=vdd}
N 840 600 840 540 {lab=vdd}
N 820 730 820 760 {lab=vss}
N 820 700 840 700 {lab=vss}
N 840 700 840 760 {lab=vss}
N 780 600 780 700 {lab=trim2}
N 740 650 780 650 {lab=trim2}
N 820 630 820 670 {lab=bn2}
N 820 650 900 650 {lab=bn2}
C {devices/lab_pin.sym} 900 650 0 1 {name=l40 sig_type=std_logic lab=bn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=BP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 700 0 0 {name=BN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 540 980 570 {lab=vdd}
N 980 600 1000 600 {lab=vdd}
N 1000 600 1000 540 {lab=vdd}
N 980 730 980 760 {lab=vss}
N 980 700 1000 700 {lab=vss}
N 1000 700 1000 760 {lab=vss}
N 940 600 940 700 {lab=bn2}
N 900 650 940 650 {lab=bn2}
N 980 630 980 670 {lab=b2}
N 980 650 1060 650 {lab=b2}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l41 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=IP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=IN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 540 1200 570 {lab=vdd}
N 1200 600 1220 600 {lab=vdd}
N 1220 600 1220 540 {lab=vdd}
N 1200 730 1200 760 {lab=vss}
N 1200 700 1220 700 {lab=vss}
N 1220 700 1220 760 {lab=vss}
N 1160 600 1160 700 {lab=trim3}
N 1120 650 1160 650 {lab=trim3}
N 1200 630 1200 670 {lab=bn3}
N 1200 650 1280 650 {lab=bn3}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l42 sig_type=std_logic lab=bn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=BP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 700 0 0 {name=BN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 540 1360 570 {lab=vdd}
N 1360 600 1380 600 {lab=vdd}
N 1380 600 1380 540 {lab=vdd}
N 1360 730 1360 760 {lab=vss}
N 1360 700 1380 700 {lab=vss}
N 1380 700 1380 760 {lab=vss}
N 1320 600 1320 700 {lab=bn3}
N 1280 650 1320 650 {lab=bn3}
N 1360 630 1360 670 {lab=b3}
N 1360 650 1440 650 {lab=b3}
C {devices/lab_pin.sym} 1440 650 0 1 {name=l43 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=IP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=IN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 540 1580 570 {lab=vdd}
N 1580 600 1600 600 {lab=vdd}
N 1600 600 1600 540 {lab=vdd}
N 1580 730 1580 760 {lab=vss}
N 1580 700 1600 700 {lab=vss}
N 1600 700 1600 760 {lab=vss}
N 1540 600 1540 700 {lab=trim4}
N 1500 650 1540 650 {lab=trim4}
N 1580 630 1580 670 {lab=bn4}
N 1580 650 1660 650 {lab=bn4}
C {devices/lab_pin.sym} 1660 650 0 1 {name=l44 sig_type=std_logic lab=bn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 600 0 0 {name=BP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 700 0 0 {name=BN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1740 540 1740 570 {lab=vdd}
N 1740 600 1760 600 {lab=vdd}
N 1760 600 1760 540 {lab=vdd}
N 1740 730 1740 760 {lab=vss}
N 1740 700 1760 700 {lab=vss}
N 1760 700 1760 760 {lab=vss}
N 1700 600 1700 700 {lab=bn4}
N 1660 650 1700 650 {lab=bn4}
N 1740 630 1740 670 {lab=b4}
N 1740 650 1820 650 {lab=b4}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l45 sig_type=std_logic lab=b4}
C {devices/lab_wire.sym} 780 140 0 0 {name=l46 sig_type=std_logic lab=sumc}
C {devices/lab_wire.sym} 450 250 0 0 {name=l47 sig_type=std_logic lab=d0}
C {devices/lab_wire.sym} 730 250 0 0 {name=l48 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 1010 250 0 0 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 1290 250 0 0 {name=l50 sig_type=std_logic lab=d3}
C {devices/lab_wire.sym} 1570 250 0 0 {name=l51 sig_type=std_logic lab=d4}
C {devices/lab_wire.sym} 440 -90 0 0 {name=l52 sig_type=std_logic lab=sum}
C {devices/lab_wire.sym} 380 -80 3 0 {name=l53 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 540 -80 3 0 {name=l54 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 700 -80 3 0 {name=l55 sig_type=std_logic lab=q3}
C {devices/lab_wire.sym} 1860 -90 0 0 {name=l56 sig_type=std_logic lab=fbias}
C {devices/lab_wire.sym} 2580 270 3 0 {name=l57 sig_type=std_logic lab=nc}
C {devices/lab_wire.sym} 2780 -80 3 0 {name=l58 sig_type=std_logic lab=ps}
