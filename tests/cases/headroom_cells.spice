* headroom test case: a top cell over one stage, a drawn-style stage and an included file
.include headroom_included.spice

.subckt stage a b vdd vss
XM1 a b s vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMD b b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMS s sw a vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 s vss vss rppd w=0.5u l=10u m=1 b=0
.ends

.subckt drawn in out vdd vss
X0 vss in in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
X1 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=8u
X2 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
X3 po out vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
.ends

.subckt cocshaper in out vdd vss
Xs in mid vdd vss stage
Xd mid out vdd vss drawn
Xp out in vdd vss pull
.ends
