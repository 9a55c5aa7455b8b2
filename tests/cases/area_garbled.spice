.subckt area_block a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM2 b a vdd vdd sg13_lv_pmos w=1.5x3u l=0.5u ng=1 m=1
.ends
