v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage: mirror with current gain 9.5 into the rppd load} -760 -540 0 0 0.6 0.6 {}
T {The holder holds out at 100 mV, so RL carries 3.7 uA whatever the input stands at.
MS takes 5.9 uA out at k, which the holder answers by sinking less at in:
the input diode stands at about 1.1 uA instead of 0.4 uA, and the input
and p poles shrink. MS is at k, not at out, because out rests
at 100 mV and no vss-referred sink saturates there.} -760 -480 0 0 0.3 0.3 {}
T {PMOS cascode bias} -660 -40 0 0 0.4 0.4 {}
T {NMOS mirror, x3} 120 220 0 0 0.4 0.4 {}
T {PMOS mirror, x3.16} 380 -440 0 0 0.4 0.4 {}
T {load into the ADC's 1 pF} 720 180 0 0 0.4 0.4 {}
T {MB 2u/8u
bias diode, ibo 0.65 uA} -740 160 0 0 0.25 0.25 {}
T {MCP 2u/8u x2
cascode bias current} -330 160 0 0 0.25 0.25 {}
T {MPP 1.3u/8u
wide enough that MCP keeps
its Vds at ss_cold} -620 -300 0 0 0.25 0.25 {}
T {MIC 14u/1u, two fingers
stacked diode in weak
inversion; its width sets in
between MN's room at ff_hot
and the third stage's copy
cascode at the ss_cold peak} -200 -10 0 0 0.25 0.25 {}
T {MI 5u/2u
input diode: in low enough at
the ss_cold peak for the third
stage's copy cascode, n high
enough at ff_hot for MN} -200 120 0 0 0.25 0.25 {}
T {MNC 16u/1u x3, two fingers
small, because its drain
junction on p is what makes
p lag a supply edge} 420 -10 0 0 0.25 0.25 {}
T {MN 5u/2u x3
gain 3} 420 120 0 0 0.25 0.25 {}
T {MPO 7.6u/2u x2
2 um, so the gain hardly
moves with k's swing} 80 -320 0 0 0.25 0.25 {}
T {MPK 8u/2u x6
gain 3.16} 640 -300 0 0 0.25 0.25 {}
T {MPKC 40u/1u, four fingers
cascode, keeps the gain flat
as out swings 0.1 to 0.55 V;
wide so that k leaves MPK
room at the ss_cold peak} 640 -170 0 0 0.25 0.25 {}
T {RL 1u/103u
27 kOhm, 400 mV at 500 fC;
with the ADC's 1 pF alone
the load pole is 29 ns} 680 120 0 0 0.25 0.25 {}
T {MS 2u/8u x9
5.9 uA from MB's 0.65 uA:
the input diode stands at
1.1 uA; more units hardly
speed the stage and take
the holder's range at ff_hot} 1200 40 0 0 0.25 0.25 {}
T {RF 0.5u/973u, CF 57.7u/57.7u
506 kOhm and 5 pF, 63 kHz: keeps
the bias chain's noise, copied x9,
off out} -300 200 0 0 0.25 0.25 {}
T {standing-current sink} 1060 -220 0 0 0.4 0.4 {}
T {CW1, CW2
estimated wiring} 130 -150 0 0 0.25 0.25 {}
N -760 -340 -380 -340 {lab=vdd}
N -380 -340 -340 -340 {lab=vdd}
N -340 -340 280 -340 {lab=vdd}
N 280 -340 320 -340 {lab=vdd}
N 320 -340 560 -340 {lab=vdd}
N 560 -340 600 -340 {lab=vdd}
N -760 280 -600 280 {lab=vss}
N -600 280 -560 280 {lab=vss}
N -560 280 -380 280 {lab=vss}
N -380 280 -340 280 {lab=vss}
N -340 280 -120 280 {lab=vss}
N -120 280 40 280 {lab=vss}
N 40 280 80 280 {lab=vss}
N 80 280 320 280 {lab=vss}
N 320 280 360 280 {lab=vss}
N 360 280 660 280 {lab=vss}
N 660 280 820 280 {lab=vss}
N 820 280 960 280 {lab=vss}
N -680 60 -560 60 {lab=ibo}
N -560 60 -560 90 {lab=ibo}
N -560 60 -520 60 {lab=ibo}
N -520 60 -520 120 {lab=ibo}
N -520 120 -420 120 {lab=ibo}
N -560 150 -560 280 {lab=vss}
N -380 150 -380 280 {lab=vss}
N -560 120 -600 120 {lab=vss}
N -600 120 -600 280 {lab=vss}
N -380 120 -340 120 {lab=vss}
N -340 120 -340 280 {lab=vss}
N -380 -210 -380 -150 {lab=vcp}
N -380 -150 -380 -100 {lab=vcp}
N -380 -100 -380 90 {lab=vcp}
N -420 -240 -420 -150 {lab=vcp}
N -420 -150 -380 -150 {lab=vcp}
N -380 -100 -340 -100 {lab=vcp}
N -380 -270 -380 -340 {lab=vdd}
N -380 -240 -340 -240 {lab=vdd}
N -340 -240 -340 -340 {lab=vdd}
N -60 -60 80 -60 {lab=in}
N 80 -60 80 -30 {lab=in}
N 80 -60 120 -60 {lab=in}
N 120 -60 120 0 {lab=in}
N 120 0 280 0 {lab=in}
N 80 30 80 70 {lab=x}
N 80 70 80 110 {lab=x}
N 80 70 120 70 {lab=x}
N 120 70 120 140 {lab=x}
N 120 140 280 140 {lab=x}
N 320 30 320 70 {lab=n}
N 320 70 320 110 {lab=n}
N 320 70 280 70 {lab=n}
N 80 0 40 0 {lab=vss}
N 40 0 40 140 {lab=vss}
N 80 140 40 140 {lab=vss}
N 40 140 40 280 {lab=vss}
N 80 170 80 280 {lab=vss}
N 320 170 320 280 {lab=vss}
N 320 0 360 0 {lab=vss}
N 360 0 360 140 {lab=vss}
N 320 140 360 140 {lab=vss}
N 360 140 360 280 {lab=vss}
N 320 -210 320 -160 {lab=p}
N 320 -160 320 -100 {lab=p}
N 320 -100 320 -30 {lab=p}
N 360 -240 360 -160 {lab=p}
N 360 -160 320 -160 {lab=p}
N 320 -100 240 -100 {lab=p}
N 240 -40 240 -20 {lab=vss}
N 360 -240 520 -240 {lab=p}
N 320 -270 320 -340 {lab=vdd}
N 320 -240 280 -240 {lab=vdd}
N 280 -240 280 -340 {lab=vdd}
N 560 -270 560 -340 {lab=vdd}
N 560 -240 600 -240 {lab=vdd}
N 560 -120 600 -120 {lab=vdd}
N 600 -120 600 -240 {lab=vdd}
N 600 -240 600 -340 {lab=vdd}
N 560 -210 560 -180 {lab=k}
N 560 -180 560 -150 {lab=k}
N 560 -180 520 -180 {lab=k}
N 520 -120 480 -120 {lab=vcp}
N 560 -90 560 -20 {lab=out}
N 560 -20 660 -20 {lab=out}
N 660 -20 820 -20 {lab=out}
N 820 -20 960 -20 {lab=out}
N 960 -20 1060 -20 {lab=out}
N 660 -20 660 50 {lab=out}
N 660 110 660 280 {lab=vss}
N 960 -20 960 50 {lab=out}
N 960 110 960 280 {lab=vss}
N 960 280 1140 280 {lab=vss}
N 1140 280 1180 280 {lab=vss}
N 560 -180 1140 -180 {lab=k}
N 1140 -180 1140 50 {lab=k}
N 1140 110 1140 280 {lab=vss}
N 1140 80 1180 80 {lab=vss}
N 1180 80 1180 280 {lab=vss}
N 1060 80 1100 80 {lab=sg}
N -240 40 -240 50 {lab=ibo}
N -240 110 -240 140 {lab=sg}
N -240 140 -120 140 {lab=sg}
N -120 140 -60 140 {lab=sg}
N -120 200 -120 280 {lab=vss}
C {devices/ipin.sym} -60 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1060 -20 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -680 60 0 0 {name=p3 lab=ibo}
C {devices/iopin.sym} -760 -340 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -760 280 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 120 0 1 {name=MB
w=2u
l=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MCP
w=2u
l=8u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -240 0 0 {name=MPP
w=1.3u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l1 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=MIC
w=14u
l=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 1 {name=MI
w=5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNC
w=16u
l=1u
ng=2
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=MN
w=5u
l=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 70 0 0 {name=l3 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -240 0 1 {name=MPO
w=7.6u
l=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -240 0 0 {name=MPK
w=8u
l=2u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -120 0 0 {name=MPKC
w=40u
l=1u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l4 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {devices/capa.sym} 240 -70 0 0 {name=CW1
value=10f
m=1
}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 660 80 0 0 {name=RL
w=1u
l=103u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 80 0 0 {name=MS
w=2u
l=8u
ng=1
m=9
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l8 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} -240 40 0 0 {name=l9 sig_type=std_logic lab=ibo}
C {sg13g2_pr/rppd.sym} -240 80 0 0 {name=RF
w=0.5u
l=973u
b=0
m=1
model=rppd
body=vss
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -120 170 0 0 {name=CF
w=57.7u
l=57.7u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} -60 140 0 1 {name=l10 sig_type=std_logic lab=sg}
C {devices/capa.sym} 960 80 0 0 {name=CW2
value=20f
m=1
}
