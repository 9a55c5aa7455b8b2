* headroom test case: a cell in its own file
.subckt pull a b vdd vss
XMP a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
