v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdta_second: current differencer and one transconductor unit on 10 pF, forward copy x4} -1900 -1000 0 0 0.8 0.8 {}
T {inp draws the first stage's copy out of z through MDI and MDC. The pair compares z with the vss-referred pdf, MO carries
I2 - I1 + 0.7 uA, MFB returns it into z and MFW sends four times it to the third stage. tau = C / G, with G set by it.} -1900 -930 0 0 0.4 0.4 {}
T {local bias and PMOS master} -1760 -820 0 0 0.5 0.5 {}
T {sink bias and cascode gate bias} -1280 -820 0 0 0.5 0.5 {}
T {input differencer} -720 -820 0 0 0.5 0.5 {}
T {pair reference} -200 -820 0 0 0.5 0.5 {}
T {degenerated pair and mirror load} 440 -820 0 0 0.5 0.5 {}
T {o node} 1180 -820 0 0 0.5 0.5 {}
T {cascoded copies} 1620 -820 0 0 0.5 0.5 {}
N -1900 -700 2300 -700 {}
N -1900 700 2300 700 {}
C {devices/ipin.sym} -700 200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 300 60 0 0 {name=p2 lab=z}
C {devices/iopin.sym} 1700 -100 0 0 {name=p3 lab=fb}
C {devices/opin.sym} 2020 -100 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 380 300 0 0 {name=p5 lab=it}
C {devices/ipin.sym} -1900 300 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -1900 -700 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -1900 700 0 1 {name=p8 lab=vss}

N -1900 300 -1680 300 {}
N -1680 300 -1680 350 {}
N -1680 300 -1560 300 {}
N -1560 300 -1560 380 {}
N -1560 380 -1520 380 {}
N -1720 380 -1740 380 {}
N -1740 380 -1740 320 {}
N -1740 320 -1680 320 {}
N -1680 410 -1680 490 {}
N -1720 520 -1740 520 {}
N -1740 520 -1740 450 {}
N -1740 450 -1680 450 {}
N -1680 450 -1600 450 {}
N -1600 450 -1600 520 {}
N -1600 520 -1520 520 {}
N -1680 550 -1680 700 {}
N -1480 550 -1480 700 {}
N -1480 410 -1480 490 {}
N -1480 450 -1420 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 380 0 0 {name=MBC
w=2u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 520 0 0 {name=MB
w=2u
l=8u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 380 0 0 {name=MBPC
w=2u
l=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 520 0 0 {name=MBP
w=2u
l=8u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1680 380 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1680 520 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 380 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 520 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1740 450 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -1420 450 0 1 {name=l6 sig_type=std_logic lab=pbc}
T {MBC m=1: ten times MB's density
lifts ib for the NMOS cascodes} -1900 340 0 0 0.25 0.25 {}
T {MB m=10: bias diode,
77 nA a unit} -1900 540 0 0 0.25 0.25 {}
T {MBPC: keeps the feed
off the supply} -1390 340 0 0 0.25 0.25 {}
T {MBP m=12: 0.9 uA into the
PMOS master, slews pmf
at power-up} -1390 540 0 0 0.25 0.25 {}

N -1480 -630 -1480 -700 {}
N -1480 -570 -1480 350 {}
N -1520 -600 -1540 -600 {}
N -1540 -600 -1540 -540 {}
N -1540 -540 -1480 -540 {}
N -1540 -600 -1540 -660 {}
N -1540 -660 -1140 -660 {}
N -1140 -660 -1140 -600 {}
N -1140 -600 -1120 -600 {}
N -1480 -380 -1400 -380 {}
N -1400 -380 -1400 -330 {}
N -1400 -270 -1400 -200 {}
N -1400 -200 -1300 -200 {}
N -1300 -270 -1300 -200 {}
N -1300 -330 -1300 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -600 0 0 {name=MPM
w=2u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1400 -300 0 0 {name=RPM
value=500k
w=0.5u
l=973u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -1300 -300 2 0 {name=CPM
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -1480 -600 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1540 -540 0 0 {name=l8 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -1400 -200 0 0 {name=l9 sig_type=std_logic lab=pmf}
T {MPM m=4: PMOS master} -1760 -640 0 0 0.25 0.25 {}
T {RPM 500 kOhm, CPM 5 pF to vdd (4 units):
filters the bias chain's noise
ahead of the reference} -1390 -160 0 0 0.25 0.25 {}

N -1200 -650 -1200 -700 {}
N -1200 -590 -1200 -530 {}
N -1200 -560 -1140 -560 {}
N -1200 -470 -1200 -380 {}
N -1240 -500 -1260 -500 {}
N -1260 -500 -1260 -440 {}
N -1260 -440 -1200 -440 {}
N -1200 -410 -1140 -410 {}
N -1140 -410 -1140 -480 {}
N -1140 -480 -1120 -480 {}
N -1240 -350 -1260 -350 {}
N -1260 -350 -1260 -300 {}
N -1200 -320 -1200 700 {}
C {sg13g2_pr/rppd.sym} -1200 -620 0 0 {name=RP
value=470k
w=0.5u
l=900u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -500 0 0 {name=MPP
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -350 0 0 {name=MCP
w=2u
l=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1200 -500 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1200 -350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1140 -560 0 1 {name=l12 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} -1260 -300 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -1140 -410 0 1 {name=l14 sig_type=std_logic lab=vcr}
T {RP 470 kOhm: leaves XMPR
about 0.28 V of Vsd} -1420 -630 0 0 0.25 0.25 {}
T {MPP: same density
as the cascodes} -1420 -520 0 0 0.25 0.25 {}
T {MCP m=8: 0.6 uA} -1420 -400 0 0 0.25 0.25 {}

N -1080 -630 -1080 -700 {}
N -1080 -570 -1080 -510 {}
N -1080 -540 -1020 -540 {}
N -1080 -450 -1080 -350 {}
N -1120 -320 -1140 -320 {}
N -1140 -320 -1140 -380 {}
N -1140 -380 -1080 -380 {}
N -1080 -290 -1080 -260 {}
N -1080 -275 -1020 -275 {}
N -1080 -200 -1080 700 {}
N -1080 -400 -960 -400 {}
N -960 -400 -960 -360 {}
N -960 -300 -960 -240 {}
N -960 -240 -780 -240 {}
N -900 -240 -900 -210 {}
N -840 -240 -840 -210 {}
N -900 -150 -900 700 {}
N -840 -150 -840 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -600 0 0 {name=MPS
w=2u
l=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -480 0 0 {name=MPSC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -320 0 0 {name=MRS
w=2u
l=8u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1080 -230 0 0 {name=RRS
value=178k
w=0.5u
l=342u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -960 -330 0 0 {name=RN
value=150k
w=0.5u
l=292u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -900 -180 0 0 {name=CS1
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -840 -180 0 0 {name=CS2
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -320 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1020 -540 0 1 {name=l18 sig_type=std_logic lab=psk}
C {devices/lab_pin.sym} -1020 -275 0 1 {name=l19 sig_type=std_logic lab=rsd}
C {devices/lab_pin.sym} -960 -400 0 1 {name=l20 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -780 -240 0 1 {name=l21 sig_type=std_logic lab=ksf}
T {MPS: 0.45 uA, follows ib like
the first stage's standing current} -1040 -660 0 0 0.25 0.25 {}
T {MRS m=6, RRS 178 kOhm: replica
of the sink, same 80 mV drop} -1060 -40 0 0 0.25 0.25 {}
T {RN 150 kOhm, CS1 and CS2 5 pF each (4 units):
the corner sits well below the pulse band} -1020 -120 0 0 0.25 0.25 {}

N -700 200 -620 200 {}
N -620 200 -260 200 {}
N -620 200 -620 270 {}
N -620 330 -620 370 {}
N -620 350 -560 350 {}
N -620 430 -620 700 {}
N -660 300 -680 300 {}
N -680 300 -680 260 {}
N -400 200 -400 270 {}
N -440 300 -460 300 {}
N -460 300 -460 240 {}
N -460 240 -400 240 {}
N -400 330 -400 700 {}
N -260 200 -260 300 {}
N -260 300 -220 300 {}
N -180 330 -180 700 {}
N -180 270 -180 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 300 0 0 {name=MSK
w=2u
l=8u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -620 400 0 0 {name=RSK
value=71k
w=0.5u
l=136u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 300 0 0 {name=MDI
w=1.5u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MDC
w=1.5u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -620 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -560 350 0 1 {name=l25 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} -680 260 0 0 {name=l26 sig_type=std_logic lab=ksf}
T {MSK m=16: takes 1.2 uA of
the 1.9 uA at inp} -780 460 0 0 0.25 0.25 {}
T {RSK 71 kOhm: 80 mV of degeneration,
less noise, more output resistance} -780 520 0 0 0.25 0.25 {}
T {MDI, MDC 1.5/8: 0.7 uA in strong
inversion, inp high enough for the sink} -460 420 0 0 0.25 0.25 {}

N -180 100 300 100 {}
N 300 100 300 60 {}
N 300 100 540 100 {}
N 540 100 540 200 {}
N 540 200 580 200 {}
N 0 100 0 170 {}
N 80 100 80 170 {}
N 0 230 0 700 {}
N 80 230 80 700 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 80 200 0 0 {name=C2
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
T {C1, C2 5 pF each, 4 units of 28.85 um:
the integrator's 10 pF} 120 180 0 0 0.25 0.25 {}

N -80 -630 -80 -700 {}
N -80 -570 -80 -510 {}
N -80 -540 -20 -540 {}
N -120 -600 -140 -600 {}
N -140 -600 -140 -560 {}
N -120 -480 -140 -480 {}
N -140 -480 -140 -440 {}
N -80 -450 -80 -330 {}
N -120 -300 -140 -300 {}
N -140 -300 -140 -360 {}
N -140 -360 -80 -360 {}
N -80 -270 -80 -230 {}
N -80 -250 -20 -250 {}
N -80 -170 -80 -150 {}
N -80 -400 20 -400 {}
N 20 -400 100 -400 {}
N 100 -400 100 -360 {}
N 100 -300 100 -240 {}
N 100 -240 280 -240 {}
N 200 -240 200 -210 {}
N 280 -240 280 -210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -600 0 0 {name=MPR
w=2u
l=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 0 {name=MPRC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MRD
w=50u
l=8u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -80 -200 0 0 {name=RB
value=282k
w=0.5u
l=540u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 100 -330 0 0 {name=RF
value=250k
w=0.5u
l=487u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 -180 0 0 {name=CF1
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 280 -180 0 0 {name=CF2
w=28.85u
l=28.85u
m=4
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 -560 0 0 {name=l30 sig_type=std_logic lab=pmf}
C {devices/lab_pin.sym} -140 -440 0 0 {name=l31 sig_type=std_logic lab=vcr}
C {devices/lab_pin.sym} -20 -540 0 1 {name=l32 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l33 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l36 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l39 sig_type=std_logic lab=pdf}
T {MPR m=4: 0.9 uA keeps pd stiff
for a fast power-up} 0 -640 0 0 0.25 0.25 {}
T {MPRC: cascode, pd does
not follow vdd} 0 -500 0 0 0.25 0.25 {}
T {MRD 50/8 as five 10 um fingers,
the pair's own: replica at its idle density} -340 -330 0 0 0.25 0.25 {}
T {RB 282 kOhm: pd at 0.40 V,
tails keep 50 mV at the
ff_hot peak} -340 -230 0 0 0.25 0.25 {}
T {RF 250 kOhm, CF1 and CF2 5 pF each (4 units): with the gate of M2
a corner near 40 kHz that settles within 40 us of power-up} 100 -130 0 0 0.25 0.25 {}

N 620 -350 620 -700 {}
N 980 -350 980 -700 {}
N 620 -290 620 -230 {}
N 980 -290 980 -230 {}
N 620 -260 660 -260 {}
N 980 -260 940 -260 {}
N 580 -200 560 -200 {}
N 560 -200 560 -120 {}
N 560 -120 620 -120 {}
N 620 -120 1040 -120 {}
N 1040 -120 1040 -200 {}
N 1040 -200 1020 -200 {}
N 620 -170 620 170 {}
N 980 -170 980 170 {}
N 620 -60 700 -60 {}
N 700 -60 700 -30 {}
N 700 -60 760 -60 {}
N 620 230 620 390 {}
N 980 230 980 390 {}
N 620 300 800 300 {}
N 800 360 980 360 {}
N 1020 200 1060 200 {}
N 1060 200 1060 160 {}
N 620 450 620 700 {}
N 980 450 980 700 {}
N 580 420 560 420 {}
N 560 420 560 480 {}
N 560 480 1040 480 {}
N 1040 480 1040 420 {}
N 1040 420 1020 420 {}
N 440 390 440 360 {}
N 400 420 380 420 {}
N 380 420 380 360 {}
N 380 360 440 360 {}
N 380 360 380 300 {}
N 440 360 500 360 {}
N 500 360 500 480 {}
N 500 480 560 480 {}
N 440 450 440 700 {}
C {sg13g2_pr/rppd.sym} 620 -320 0 0 {name=R3
value=62k
w=0.5u
l=120u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 980 -320 0 0 {name=R4
value=62k
w=0.5u
l=120u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 1 {name=M4
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CB
w=6.6u
l=6.6u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1
w=80u
l=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 1 {name=M2
w=80u
l=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 800 330 0 0 {name=RS
value=6.1k
w=0.5u
l=11.6u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MT1
w=8u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 1 {name=MT2
w=8u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MTD
w=8u
l=8u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l42 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l43 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 700 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l49 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 360 0 1 {name=l50 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l51 sig_type=std_logic lab=pdf}
C {devices/lab_pin.sym} 620 420 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 420 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 420 0 1 {name=l54 sig_type=std_logic lab=vss}
T {R3, R4 62 kOhm: 0.1 V of
degeneration quiets the load} 680 -400 0 0 0.25 0.25 {}
T {M3, M4 4/2: z-side branch
and its copy into o} 680 -230 0 0 0.25 0.25 {}
T {CB 65 fF: with n1's extracted
wiring, matches o's ground capacitance,
so a supply edge moves n1 and o alike} 800 -40 0 0 0.25 0.25 {}
T {M1, M2 80/8: weak inversion} 660 130 0 0 0.25 0.25 {}
T {RS 6.1 kOhm: gm Rs/2 near 0.15,
light for the tau span} 840 230 0 0 0.25 0.25 {}
T {MT1, MT2: half tails,
MTD m=2: it is one unit tail} 660 520 0 0 0.25 0.25 {}

N 980 0 1300 0 {}
N 1300 0 1300 70 {}
N 1300 130 1300 230 {}
N 1300 170 1360 170 {}
N 1260 260 1240 260 {}
N 1240 260 1240 220 {}
N 1300 290 1300 370 {}
N 1300 330 1360 330 {}
N 1260 400 1240 400 {}
N 1240 400 1240 360 {}
N 1300 430 1300 700 {}
N 1300 0 1300 -270 {}
N 1300 -480 1300 -700 {}
N 1300 -420 1300 -330 {}
N 1300 -360 1360 -360 {}
N 1260 -450 1240 -450 {}
N 1240 -450 1240 -380 {}
N 1240 -380 1960 -380 {}
N 1240 -380 1240 -150 {}
N 1240 -150 1300 -150 {}
N 1260 -300 1220 -300 {}
N 1220 -300 1220 -240 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RX
value=195k
w=0.5u
l=375u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MIOC
w=2u
l=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MIO
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -450 0 0 {name=MO
w=1.5u
l=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MOC
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l55 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l57 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l58 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -360 0 1 {name=l64 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l65 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l66 sig_type=std_logic lab=o}
T {RX 195 kOhm: the pull-down's drop sets the
copy cascodes 0.13 V below o, so MO gains
Vsd as o falls} 1500 40 0 0 0.25 0.25 {}
T {MIOC 2/2 m=8: gate on the reference,
its source sits near rb} 1420 220 0 0 0.25 0.25 {}
T {MIO m=9: 0.7 uA, the
stage's standing current} 1420 380 0 0 0.25 0.25 {}
T {MO 1.5/3.5: o node diode
at 0.7 uA} 1060 -520 0 0 0.25 0.25 {}
T {MOC: matches the
copies' Vsd} 1060 -290 0 0 0.25 0.25 {}

N 1700 -480 1700 -700 {}
N 1700 -420 1700 -330 {}
N 1700 -360 1760 -360 {}
N 1660 -450 1640 -450 {}
N 1640 -450 1640 -380 {}
N 1660 -300 1620 -300 {}
N 1620 -300 1620 -240 {}
N 1700 -270 1700 -100 {}
N 2020 -480 2020 -700 {}
N 2020 -420 2020 -330 {}
N 2020 -360 2080 -360 {}
N 1980 -450 1960 -450 {}
N 1960 -450 1960 -380 {}
N 1980 -300 1940 -300 {}
N 1940 -300 1940 -240 {}
N 2020 -270 2020 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -450 0 0 {name=MFB
w=1.5u
l=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MFBC
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -450 0 0 {name=MFW
w=1.5u
l=3.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MFWC
w=4u
l=0.5u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -450 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -360 0 1 {name=l71 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 2080 -360 0 1 {name=l72 sig_type=std_logic lab=pw}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l73 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 1940 -240 0 0 {name=l74 sig_type=std_logic lab=oc}
T {MFB: feedback copy
into z (fb)} 1720 -530 0 0 0.25 0.25 {}
T {MFBC: cascode,
z does not see vdd} 1720 -250 0 0 0.25 0.25 {}
T {MFW m=4: forward copy x4
ahead of the third stage} 2040 -530 0 0 0.25 0.25 {}
T {MFWC m=4: cascode} 2040 -250 0 0 0.25 0.25 {}
