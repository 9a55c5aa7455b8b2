* bias_dac: reference mirror, 5-bit binary-weighted trim DAC and fixed bias currents
.subckt bias_dac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd vss
*.pininfo iref:I trim4:I trim3:I trim2:I trim1:I trim0:I it1:O it2:O it3:O ib1:O ib2:O ib3:O ibo:O ibl:O vdd:B vss:B
* reference, 1 uA
XMREF iref iref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=7 ; seven units of 0.14 uA
* trim units, I_trim = I_unit (4 + code)
XMDF uf iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=4 ; fixed four units, w sets code 16 to 1.00 us
XMD0 u0 iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=1 ; bit 0, 1 units
XMD1 u1 iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=2 ; bit 1, 2 units
XMD2 u2 iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=4 ; bit 2, 4 units
XMD3 u3 iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=8 ; bit 3, 8 units
XMD4 u4 iref vss vss sg13_lv_nmos w=2.12u l=8u ng=1 m=16 ; bit 4, 16 units
* unit cascodes, each carries its own bit's current, so every unit sees the same Vds at any code
XMDFC sumc vcas uf vss sg13_lv_nmos w=2u l=1u ng=1 m=4 ; fixed units
XMD0C d0 vcas u0 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; bit 0
XMD1C d1 vcas u1 vss sg13_lv_nmos w=2u l=1u ng=1 m=2 ; bit 1
XMD2C d2 vcas u2 vss sg13_lv_nmos w=2u l=1u ng=1 m=4 ; bit 2
XMD3C d3 vcas u3 vss sg13_lv_nmos w=2u l=1u ng=1 m=8 ; bit 3
XMD4C d4 vcas u4 vss sg13_lv_nmos w=2u l=1u ng=1 m=16 ; bit 4
* steering switches, the off side dumps to vdd
XS0 sumc b0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the output
XSN0 vdd bn0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the dump
XS1 sumc b1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the output
XSN1 vdd bn1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the dump
XS2 sumc b2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the output
XSN2 vdd bn2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the dump
XS3 sumc b3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the output
XSN3 vdd bn3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the dump
XS4 sumc b4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the output
XSN4 vdd bn4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; to the dump
* switch drivers
XIP0 bn0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; input inverter
XIN0 bn0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input inverter
XBP0 b0 bn0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; true phase
XBN0 b0 bn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; true phase
XIP1 bn1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; input inverter
XIN1 bn1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input inverter
XBP1 b1 bn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; true phase
XBN1 b1 bn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; true phase
XIP2 bn2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; input inverter
XIN2 bn2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input inverter
XBP2 b2 bn2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; true phase
XBN2 b2 bn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; true phase
XIP3 bn3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; input inverter
XIN3 bn3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input inverter
XBP3 b3 bn3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; true phase
XBN3 b3 bn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; true phase
XIP4 bn4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; input inverter
XIN4 bn4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input inverter
XBP4 b4 bn4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; true phase
XBN4 b4 bn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; true phase
* summing cascode and output mirror
XMSC sum vcas sumc vss sg13_lv_nmos w=16u l=1u ng=1 m=1 ; holds the unit drains near the reference Vgs
XMPT sum sum vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 ; I_trim diode
XMO1 q1 sum vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=6 ; it1, three unit tails
XMO1C it1 pcs q1 vdd sg13_lv_pmos w=4u l=1u ng=1 m=3 ; cascode, keeps Vsd equal to the diode over supply
XMO2 q2 sum vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 ; it2, one unit tail
XMO2C it2 pcs q2 vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; cascode
XMO3 q3 sum vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=6 ; it3, three unit tails
XMO3C it3 pcs q3 vdd sg13_lv_pmos w=4u l=1u ng=1 m=3 ; cascode
* fixed bias currents, 0.65 uA each, free of the code
XMFB fbx iref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; nine reference units
XMFBC fbias vcas fbx vss sg13_lv_nmos w=2u l=1u ng=1 m=9 ; cascode, so the fixed biases do not follow vdd through this drain
XMSU vcas vss vdd vdd sg13_lv_pmos w=0.5u l=40u ng=1 m=1 ; start-up, about 0.1 uA into the vcas stack so the cascoded master cannot rest at zero current
XMFP fbias fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 ; PMOS master
XMF1 ib1 fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 ; input stage, 0.65 uA
XMF2 ib2 fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 ; second stage
XMF3 ib3 fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 ; third stage
XMF4 ibo fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 ; output stage
XMFL ibl iref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=3 ; baseline holder, about 0.5 uA drawn from its bias diode
* cascode gate bias
XMF5 vcas fbias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 ; into a two-Vgs stack
XMCB vcas vcas nc vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; upper diode
XMCB2 nc nc vss vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; lower diode
XMFN pcs iref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; PMOS stack current
XMPS1 ps ps vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 ; upper diode, same density as XMPT
XMPS2 pcs pcs ps vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 ; lower diode, sets the output cascode gates
* estimated wiring
CW1 sum vss capa value=20f m=1 ; I_trim gate line to three copies
CW2 sumc vss capa value=10f m=1 ; summing node
.ends
