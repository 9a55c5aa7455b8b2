* example stage for the schematic generator tests
.subckt example_stage inp inn out ib vdd vss
*.pininfo inp:I inn:I out:O ib:I
*.pininfo vdd:B vss:B

* input pair
XM1 d1 inp s1 vss sg13_lv_nmos w=20u l=2u ng=4 m=1 ; input pair, weak inversion
XM2 out inn s2 vss sg13_lv_nmos w=20u l=2u
+ ng=4 m=1 ; matched to XM1
XR1 s1 tail vss rppd w=1u l=40u b=0 m=1 ; degeneration, g Rs about 0.4
XR2 s2 tail vss rppd w=1u l=40u b=0 m=1

* bias and load
XM3 tail ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=2 ; tail source, mirrors ib
XM4 ib ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=1 ; bias diode
XM5 d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 ; mirror load
XM6 out d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1

* compensation
XC1 out vss cap_cmim w=20u l=20u m=2 ; load capacitor, about 1.3 pF
.ends
