* inverter driving an estimated route for the schematic generator tests
.subckt wire_driver a o vdd vss
*.pininfo a:I o:O vdd:B vss:B

* driver
XM1 o a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 o a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* wire load
CW1 o vss capa value=10f m=1 ; wire estimate, o node
CW2 a vss capa value=2.5f m=2 ; input route, two stubs
.ends
