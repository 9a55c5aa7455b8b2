v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdta_input: regulated-cascode current differencer and three transconductor units on 30 pF} -3000 -960 0 0 0.7 0.7 {}
T {Bias from ib, the PMOS references and the PMOS cascode gates} -3000 -840 0 0 0.4 0.4 {}
T {Pair reference and NMOS cascode gate, both referred to vss} -1400 -840 0 0 0.4 0.4 {}
T {Regulated cascode input} -500 -840 0 0 0.4 0.4 {}
T {Integrator capacitor, 30 pF} 480 -840 0 0 0.4 0.4 {}
T {Degenerated pair and mirror load} 980 -840 0 0 0.4 0.4 {}
T {Cascoded copies} 1900 -840 0 0 0.4 0.4 {}
T {Detector current leaves in through XMC, so z falls. The pair turns that into
a current at o, and the copies return it into z (fb) and send it on (out).} -500 200 0 0 0.3 0.3 {}
N -3000 -700 2520 -700 {}
N -3000 80 1680 80 {}
C {devices/iopin.sym} -500 -110 0 1 {name=p1 lab=in}
C {devices/ipin.sym} 20 -10 0 0 {name=p2 lab=sense}
C {devices/iopin.sym} 500 -540 3 0 {name=p3 lab=z}
C {devices/iopin.sym} 2270 -400 1 0 {name=p4 lab=fb}
C {devices/opin.sym} 2650 -400 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 900 -110 0 0 {name=p6 lab=it}
C {devices/ipin.sym} -3000 -190 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -3000 -700 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -3000 80 0 1 {name=p9 lab=vss}
N -3000 -190 -2940 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -130 0 0 {name=MBC
w=2u
l=8u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -2880 -130 0 1 {name=l1 lab=vss}
N -2920 -130 -2940 -130 {}
N -2940 -130 -2940 -190 {}
N -2940 -190 -2880 -190 {}
N -2880 -190 -2880 -160 {}
T {stacked diode at five times XMB's
density, which leaves XMBP 60 mV
above its Vdsat at ff_hot} -3000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2900 -10 0 0 {name=MB
w=2u
l=8u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
T {bias diode, 77 nA a unit
as ib arrives at tt} -3000 30 0 0 0.2 0.2 {}
N -2880 -100 -2880 -40 {}
N -2920 -10 -2940 -10 {}
N -2940 -10 -2940 -70 {}
N -2940 -70 -2880 -70 {}
N -2880 -10 -2880 20 {}
N -2880 20 -2880 80 {}
C {sg13g2_pr/rppd.sym} -2780 -40 0 0 {name=RN
value=167k
w=0.5u
l=325u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
N -2880 -70 -2780 -70 {}
N -2830 -70 -2830 -100 {}
C {devices/lab_pin.sym} -2830 -100 0 0 {name=l2 lab=nb}
N -2780 -10 -2780 0 {}
N -2780 0 -2700 0 {}
N -2700 0 -2620 0 {}
N -2620 0 -2560 0 {}
C {devices/lab_pin.sym} -2560 0 0 1 {name=l3 lab=nbf}
C {sg13g2_pr/cap_cmim.sym} -2700 30 0 0 {name=CN1
w=100u
l=100u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -2620 30 0 0 {name=CN2
w=100u
l=100u
m=1
model=cap_cmim
spiceprefix=X
}
N -2700 60 -2700 80 {}
N -2620 60 -2620 80 {}
T {167 kOhm and 30 pF, the same
5 us as before for the start-up,
with a third of the resistor's noise} -2760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2460 -620 0 0 {name=MPD
w=2u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {PMOS reference diode} -2370 -640 0 0 0.2 0.2 {}
N -2440 -650 -2440 -700 {}
N -2440 -620 -2440 -650 {}
N -2480 -620 -2500 -620 {}
N -2500 -620 -2500 -560 {}
N -2500 -560 -2440 -560 {}
N -2440 -590 -2440 -250 {}
N -2440 -300 -2400 -300 {}
C {devices/lab_pin.sym} -2400 -300 0 1 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2460 -220 0 0 {name=MBPC
w=2u
l=8u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -2480 -220 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} -2440 -220 0 1 {name=l6 lab=vss}
T {cascode} -2370 -240 0 0 0.2 0.2 {}
N -2440 -190 -2440 -130 {}
N -2440 -160 -2400 -160 {}
C {devices/lab_pin.sym} -2400 -160 0 1 {name=l7 lab=pbc}
C {sg13g2_pr/sg13_lv_nmos.sym} -2460 -100 0 0 {name=MBP
w=2u
l=8u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -2480 -100 0 0 {name=l8 lab=nb}
T {0.77 uA for the
reference diode} -2370 -110 0 0 0.2 0.2 {}
N -2440 -100 -2440 -70 {}
N -2440 -70 -2440 80 {}
C {devices/capa.sym} -2380 -480 0 0 {name=CW4
value=10f
m=1
}
C {devices/lab_pin.sym} -2380 -450 0 1 {name=l9 lab=vss}
N -2440 -510 -2380 -510 {}
C {sg13g2_pr/rppd.sym} -2300 -430 0 0 {name=RP
value=200k
w=0.5u
l=390u
b=0
m=1
model=rppd
body=vdd
spiceprefix=X
}
T {200 kOhm over an n-well on vdd,
so its capacitance does not
make pdf lag a supply step} -2330 -340 0 0 0.2 0.2 {}
N -2440 -460 -2300 -460 {}
N -2300 -400 -2300 -380 {}
N -2300 -380 -2200 -380 {}
N -2200 -380 -2120 -380 {}
N -2120 -380 -2060 -380 {}
C {devices/lab_pin.sym} -2060 -380 0 1 {name=l10 lab=pdf}
C {sg13g2_pr/cap_cmim.sym} -2200 -470 2 0 {name=CP1
w=57.7u
l=57.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -2120 -470 2 0 {name=CP2
w=57.7u
l=57.7u
m=1
model=cap_cmim
spiceprefix=X
}
T {10 pF to vdd, so the
PMOS sources follow
a supply step} -2100 -620 0 0 0.2 0.2 {}
N -2200 -440 -2200 -380 {}
N -2200 -500 -2200 -700 {}
N -2120 -440 -2120 -380 {}
N -2120 -500 -2120 -700 {}
C {sg13g2_pr/rppd.sym} -1900 -640 0 0 {name=RPP
value=590k
w=0.5u
l=1128u
b=0
m=1
model=rppd
body=vdd
spiceprefix=X
}
T {590 kOhm, 0.27 V across
XMRP and XMVP, 50 mV to
spare at ff_hot} -1880 -760 0 0 0.2 0.2 {}
N -1900 -670 -1900 -700 {}
N -1900 -610 -1900 -570 {}
N -1900 -590 -1860 -590 {}
C {devices/lab_pin.sym} -1860 -590 0 1 {name=l11 lab=pp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 -540 0 0 {name=MPP
w=2.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1900 -540 0 1 {name=l12 lab=vdd}
T {reference cascode gate, both
resistors' wells on vdd} -1880 -420 0 0 0.2 0.2 {}
N -1940 -540 -1960 -540 {}
N -1960 -540 -1960 -480 {}
N -1960 -480 -1900 -480 {}
N -1900 -510 -1900 -130 {}
N -1900 -450 -1840 -450 {}
C {devices/lab_pin.sym} -1840 -450 0 1 {name=l13 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 -100 0 0 {name=MCP
w=2u
l=8u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1940 -100 0 0 {name=l14 lab=nb}
T {0.46 uA} -1860 -160 0 0 0.2 0.2 {}
N -1900 -100 -1900 -70 {}
N -1900 -70 -1900 80 {}
C {sg13g2_pr/rppd.sym} -1650 -640 0 0 {name=RPQ
value=800k
w=0.5u
l=1535u
b=0
m=1
model=rppd
body=vdd
spiceprefix=X
}
T {800 kOhm, which leaves 0.32 to
0.36 V across XMFB and XMFW,
clear of their peak at ff_hot} -1630 -780 0 0 0.2 0.2 {}
N -1650 -670 -1650 -700 {}
N -1650 -610 -1650 -570 {}
N -1650 -590 -1610 -590 {}
C {devices/lab_pin.sym} -1610 -590 0 1 {name=l15 lab=pq}
C {sg13g2_pr/sg13_lv_pmos.sym} -1670 -540 0 0 {name=MPQ
w=2.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1650 -540 0 1 {name=l16 lab=vdd}
T {copy cascode gate} -1630 -420 0 0 0.2 0.2 {}
N -1690 -540 -1710 -540 {}
N -1710 -540 -1710 -480 {}
N -1710 -480 -1650 -480 {}
N -1650 -510 -1650 -130 {}
N -1650 -450 -1590 -450 {}
C {devices/lab_pin.sym} -1590 -450 0 1 {name=l17 lab=vcq}
C {sg13g2_pr/sg13_lv_nmos.sym} -1670 -100 0 0 {name=MCQ
w=2u
l=8u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1690 -100 0 0 {name=l18 lab=nb}
T {0.46 uA} -1610 -160 0 0 0.2 0.2 {}
N -1650 -100 -1650 -70 {}
N -1650 -70 -1650 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -620 0 0 {name=MRP
w=2u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1340 -620 0 0 {name=l19 lab=pdf}
T {0.77 uA into the
reference stack} -1240 -650 0 0 0.2 0.2 {}
N -1300 -620 -1300 -650 {}
N -1300 -650 -1300 -700 {}
N -1300 -590 -1300 -530 {}
N -1300 -560 -1260 -560 {}
C {devices/lab_pin.sym} -1260 -560 0 1 {name=l20 lab=rc}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -500 0 0 {name=MRPC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1340 -500 0 0 {name=l21 lab=vcp}
C {devices/lab_pin.sym} -1300 -500 0 1 {name=l22 lab=vdd}
T {cascode, keeps the
reference off vdd} -1230 -490 0 0 0.2 0.2 {}
N -1300 -470 -1300 -390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -360 0 0 {name=MR
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1300 -360 0 1 {name=l23 lab=vss}
T {seven times the pair's
density, adds a share that
rises with temperature} -1450 -300 0 0 0.2 0.2 {}
N -1340 -360 -1360 -360 {}
N -1360 -360 -1360 -420 {}
N -1360 -420 -1300 -420 {}
N -1300 -330 -1300 -170 {}
C {sg13g2_pr/rppd.sym} -1300 -140 0 0 {name=RR
value=78k
w=0.5u
l=150u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
T {78 kOhm, leaves
the tails 0.2 V} -1440 -150 0 0 0.2 0.2 {}
N -1300 -110 -1300 80 {}
C {sg13g2_pr/rppd.sym} -1200 -430 0 0 {name=RF
value=500k
w=0.5u
l=973u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {devices/lab_pin.sym} -1200 -460 0 0 {name=l24 lab=ref}
T {500 kOhm, with 10 pF a 32 kHz
corner: a slower reff spreads the
charge z takes on a supply step,
and 1 MOhm upset the start-up} -1180 -300 0 0 0.2 0.2 {}
N -1300 -460 -1200 -460 {}
N -1200 -400 -1200 -380 {}
N -1200 -380 -1120 -380 {}
N -1120 -380 -1040 -380 {}
N -1040 -380 -980 -380 {}
C {devices/lab_pin.sym} -980 -380 0 1 {name=l25 lab=reff}
C {sg13g2_pr/cap_cmim.sym} -1120 -350 0 0 {name=CF1
w=57.7u
l=57.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -1120 -320 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1040 -350 0 0 {name=CF2
w=57.7u
l=57.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -1040 -320 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -620 0 0 {name=MVP
w=2u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -840 -620 0 0 {name=l28 lab=pdf}
T {0.77 uA into the
NMOS cascode bias} -740 -650 0 0 0.2 0.2 {}
N -800 -620 -800 -650 {}
N -800 -650 -800 -700 {}
N -800 -590 -800 -530 {}
N -800 -560 -760 -560 {}
C {devices/lab_pin.sym} -760 -560 0 1 {name=l29 lab=vc}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -500 0 0 {name=MVPC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -840 -500 0 0 {name=l30 lab=vcp}
C {devices/lab_pin.sym} -800 -500 0 1 {name=l31 lab=vdd}
T {cascode} -730 -500 0 0 0.2 0.2 {}
N -800 -470 -800 -390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -360 0 0 {name=MCD
w=1u
l=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -800 -360 0 1 {name=l32 lab=vss}
T {seven times XM2C's
density, as XMR is
to the pair} -720 -350 0 0 0.2 0.2 {}
N -840 -360 -860 -360 {}
N -860 -360 -860 -420 {}
N -860 -420 -800 -420 {}
N -800 -330 -800 -280 {}
N -800 -300 -760 -300 {}
C {devices/lab_pin.sym} -760 -300 0 1 {name=l33 lab=rv}
C {sg13g2_pr/rppd.sym} -800 -250 0 0 {name=RV
value=190k
w=0.5u
l=370u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
T {190 kOhm, leaves XM1
and XM2 about 0.17 V} -760 -230 0 0 0.2 0.2 {}
N -800 -220 -800 -200 {}
N -800 -200 -1300 -200 {}
C {devices/lab_pin.sym} -800 -200 0 1 {name=l34 lab=rs}
C {sg13g2_pr/cap_cmim.sym} -700 -430 0 0 {name=CV
w=36.5u
l=36.5u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -700 -400 0 0 {name=l35 lab=vss}
T {2 pF, quiets the
cascode gate} -680 -500 0 0 0.2 0.2 {}
N -800 -460 -700 -460 {}
N -700 -460 -640 -460 {}
C {devices/lab_pin.sym} -640 -460 0 1 {name=l36 lab=vcn}
N -500 -110 -180 -110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -220 0 1 {name=MC
w=6u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l37 lab=vss}
T {input cascode, moderate
inversion at 1.9 uA, so its gm
grows only fivefold at 20 uA} -470 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -10 0 0 {name=MCS
w=2u
l=8u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l38 lab=nbf}
T {cascode standing current, 1.9 uA,
all of it comes back through the
feedback copy, so no return source
adds noise at z} -470 110 0 0 0.2 0.2 {}
N -180 -190 -180 -40 {}
N -180 -10 -180 20 {}
N -180 20 -180 80 {}
N -180 -250 -180 -480 {}
N -180 -480 1000 -480 {}
N 20 -10 80 -10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -10 0 0 {name=MA
w=10u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {regulation amplifier, width sets
in near 0.19 V at ff_hot, where
XMCS and XMC share 0.37 V} 150 30 0 0 0.2 0.2 {}
N 120 -10 120 20 {}
N 120 20 120 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=MPA
w=2u
l=4u
ng=1
m=9
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l39 lab=pdf}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l40 lab=vdd}
T {amplifier load, 6.9 uA} 60 -430 0 0 0.2 0.2 {}
N 120 -360 120 -390 {}
N 120 -330 120 -40 {}
N -140 -220 120 -220 {}
C {devices/capa.sym} 40 -130 0 0 {name=CW3
value=5f
m=1
}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l41 lab=vss}
N 40 -160 120 -160 {}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l42 lab=g}
C {sg13g2_pr/rppd.sym} 240 -230 0 0 {name=RG
value=50k
w=0.5u
l=96u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
T {50 kOhm, holds the amplifier's
gain near 8 and its pole far
above the loop's crossing} 180 -140 0 0 0.2 0.2 {}
N 120 -260 240 -260 {}
N 240 -200 400 -200 {}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l43 lab=gr}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -280 0 0 {name=MGP
w=2u
l=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l44 lab=pdf}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l45 lab=vdd}
T {replica of the idle
input stack, 1.5 uA} 440 -400 0 0 0.2 0.2 {}
N 400 -280 400 -310 {}
N 400 -250 400 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -130 0 0 {name=MCR
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l46 lab=vss}
T {XMC at its
idle density} 480 -140 0 0 0.2 0.2 {}
N 360 -130 340 -130 {}
N 340 -130 340 -180 {}
N 340 -180 400 -180 {}
N 400 -100 400 -10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 20 0 0 {name=MAR
w=1.8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {XMA at its density} 480 20 0 0 0.2 0.2 {}
N 360 20 340 20 {}
N 340 20 340 -40 {}
N 340 -40 400 -40 {}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l47 lab=ar}
N 400 20 400 50 {}
N 400 50 400 80 {}
N 500 -480 500 -540 {}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=C1
w=70.7u
l=70.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 660 -300 0 0 {name=C2
w=70.7u
l=70.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 760 -300 0 0 {name=C3
w=70.7u
l=70.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 860 -300 0 0 {name=C4
w=70.7u
l=70.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 860 -270 0 0 {name=l51 lab=vss}
T {7.5 pF each, top plate on z} 560 -220 0 0 0.2 0.2 {}
N 560 -480 560 -330 {}
N 660 -480 660 -330 {}
N 760 -480 760 -330 {}
N 860 -480 860 -330 {}
N 1000 -480 1000 -220 {}
N 1000 -220 1080 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -620 0 1 {name=M3
w=16u
l=2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {4 um fingers, since wide single
fingers raise the PMOS threshold,
and the lower Vsg leaves XM1C
room at ss_cold} 900 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -620 0 0 {name=M4
w=16u
l=2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {copies the z-side
branch into o} 1540 -650 0 0 0.2 0.2 {}
N 1120 -620 1120 -650 {}
N 1120 -650 1120 -700 {}
N 1480 -620 1480 -650 {}
N 1480 -650 1480 -700 {}
N 1160 -620 1300 -620 {}
N 1300 -620 1440 -620 {}
N 1300 -620 1300 -440 {}
T {no cascodes: a diode through its
own cascode cannot give both
devices 50 mV at ff_hot, and XM4
sees Vsg(XMO), within 7 mV of
XM3's own Vsd} 900 -560 0 0 0.2 0.2 {}
N 1120 -590 1120 -390 {}
N 1120 -440 1220 -440 {}
N 1220 -440 1300 -440 {}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l58 lab=n1}
C {devices/capa.sym} 1220 -410 0 0 {name=CW2
value=10f
m=1
}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=M1C
w=24u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l60 lab=vcn}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l61 lab=vss}
T {cascode, holds XM1's drain
where XM2's is, off vdd} 900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -360 0 1 {name=M2C
w=24u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1480 -360 0 1 {name=l63 lab=vss}
T {cascode} 1560 -400 0 0 0.2 0.2 {}
N 1480 -590 1480 -390 {}
N 1480 -440 1860 -440 {}
N 1700 -440 1700 -470 {}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l64 lab=o}
N 1120 -330 1120 -250 {}
N 1120 -290 1160 -290 {}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l65 lab=c1}
N 1480 -330 1480 -250 {}
N 1480 -290 1680 -290 {}
N 1680 -290 1680 -230 {}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l66 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -220 0 0 {name=M1
w=40u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l67 lab=vss}
T {weak inversion,
gm about 117 uS} 880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -220 0 1 {name=M2
w=40u
l=2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l68 lab=reff}
C {devices/lab_pin.sym} 1480 -220 0 1 {name=l69 lab=vss}
T {reference side drives
the output node} 1560 -250 0 0 0.2 0.2 {}
N 1120 -190 1120 -40 {}
N 1120 -160 1300 -160 {}
C {devices/lab_pin.sym} 1300 -160 0 0 {name=l70 lab=s1}
C {sg13g2_pr/rppd.sym} 1300 -130 0 0 {name=RS
value=5.5k
w=1u
l=21u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
T {5.5 kOhm between sources,
gm Rs/2 about 0.3} 1240 -40 0 0 0.2 0.2 {}
N 1480 -190 1480 -40 {}
N 1300 -100 1480 -100 {}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l71 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -10 0 0 {name=MT1
w=48u
l=4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half tail, wide for a low
saturation voltage at ff_hot} 1060 110 0 0 0.2 0.2 {}
N 1120 -10 1120 20 {}
N 1120 20 1120 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -10 0 1 {name=MT2
w=48u
l=4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l72 lab=it}
T {half tail} 1560 20 0 0 0.2 0.2 {}
N 1480 -10 1480 20 {}
N 1480 20 1480 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -10 0 0 {name=MTD
w=48u
l=4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {it1 is one half tail,
so the DAC copies half
the stage's tail current} 840 110 0 0 0.2 0.2 {}
N 980 -10 980 20 {}
N 980 20 980 80 {}
N 940 -10 920 -10 {}
N 920 -10 920 -70 {}
N 920 -70 980 -70 {}
N 980 -40 980 -70 {}
N 980 -70 1040 -70 {}
N 1040 -70 1040 -10 {}
N 1040 -10 1080 -10 {}
N 980 -70 980 -110 {}
N 900 -110 980 -110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 1 {name=MIO
w=2u
l=8u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l73 lab=nbf}
T {copy node standing current,
1.9 uA through XM2C, so
the pair rests balanced} 1740 -170 0 0 0.2 0.2 {}
N 1680 -200 1680 -170 {}
N 1680 -170 1680 80 {}
C {devices/capa.sym} 1860 -410 0 0 {name=CW1
value=10f
m=1
}
C {devices/lab_pin.sym} 1860 -380 0 0 {name=l74 lab=vss}
N 1860 -440 1940 -440 {}
N 1940 -440 2020 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -620 0 0 {name=MO
w=8u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {copy node diode, 1.9 uA,
32 um2 against flicker noise,
copy pole near 10 MHz} 1900 -800 0 0 0.2 0.2 {}
N 2020 -620 2020 -650 {}
N 2020 -650 2020 -700 {}
N 2020 -590 2020 -440 {}
N 1980 -620 1940 -620 {}
N 1940 -620 1940 -440 {}
T {plain diode: with a cascode
the pair had under 100 mV
between them at ff_hot} 1960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -620 0 0 {name=MFB
w=8u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 -620 0 0 {name=l78 lab=o}
T {feedback copy to z
(lossy integrator)} 2170 -760 0 0 0.2 0.2 {}
N 2270 -620 2270 -650 {}
N 2270 -650 2270 -700 {}
N 2270 -590 2270 -530 {}
N 2270 -560 2310 -560 {}
C {devices/lab_pin.sym} 2310 -560 0 1 {name=l79 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -500 0 0 {name=MFBC
w=8u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2230 -500 0 0 {name=l80 lab=vcq}
C {devices/lab_pin.sym} 2270 -500 0 1 {name=l81 lab=vdd}
T {cascode, keeps
z off vdd} 2290 -450 0 0 0.2 0.2 {}
N 2270 -470 2270 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -620 0 0 {name=MFW
w=8u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -620 0 0 {name=l82 lab=o}
T {forward copy to
the second stage} 2420 -760 0 0 0.2 0.2 {}
N 2520 -620 2520 -650 {}
N 2520 -650 2520 -700 {}
N 2520 -590 2520 -530 {}
N 2520 -560 2560 -560 {}
C {devices/lab_pin.sym} 2560 -560 0 1 {name=l83 lab=xw}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=MFWC
w=8u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l84 lab=vcq}
C {devices/lab_pin.sym} 2520 -500 0 1 {name=l85 lab=vdd}
T {cascode} 2540 -450 0 0 0.2 0.2 {}
N 2520 -470 2520 -400 {}
N 2520 -400 2650 -400 {}
