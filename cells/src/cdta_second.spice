* cdta_second: current differencer and one transconductor unit on 10 pF, forward copy x4
.subckt cdta_second inp z fb out it ib vdd vss
*.pininfo inp:I z:B fb:B out:O it:I ib:I vdd:B vss:B
* differencer input, p side
XMDI inp inp vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 ; low-impedance input for the first stage's copy, 8 um2 for matching
XMDC z inp vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 ; draws p out of z, the feedback copy returns n
* local bias from ib (0.65 uA)
XMBC ib ib nb vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; stacked diode for the bias cascode
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; bias diode
XMIO o nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; o node pull-down
XMBP pbc nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; feeds the reference diode
XMBPC pd ib pbc vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; Vds matched to the diode
XMPD pd pd vdd vdd sg13_lv_pmos w=0.25u l=8u ng=1 m=10 ; vdd-referenced pair reference
* tail currents from the trim DAC
XMTD it it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=2 ; it2 is one unit tail
XMT1 s1 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail
XMT2 s2 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail
* degenerated pair, one unit
XM1 n1 z s1 vss sg13_lv_nmos w=14u l=2u ng=2 m=1 ; weak inversion, same density as the three-unit stages
XM2 c2 pdf s2 vss sg13_lv_nmos w=14u l=2u ng=2 m=1 ; reference side drives the output node
XRS s1 s2 vss rppd w=0.5u l=49.5u b=0 m=1 ; 25.6 kOhm, three times the three-unit value
XM2C o vcn c2 vss sg13_lv_nmos w=8u l=1u ng=1 m=1 ; output cascode
* mirror load
XM3 p3 n1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; narrower than a third of stage one, leaves M3C room at ff_hot
XM4 p4 n1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; copies the z-side branch into o
XM3C n1 vcp p3 vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; equal Vsd for M3 and M4
XM4C o vcp p4 vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; output cascode
* cascode gate bias
XMCN vcn nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; 0.13 uA
XMPC vcn vcn vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1 m=1 ; wider than stage one's, because this stage's M2 sits lower in its window
XMCP vcp nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 ; 0.26 uA
XMPP vcp vcp vdd vdd sg13_lv_pmos w=0.65u l=8u ng=1 m=1 ; PMOS cascode bias
* output copies on the subtracted current
XMO o o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; 0.16 uA standing
XMFB fb o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; feedback copy to z
XMFW out o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 ; forward copy x4 ahead of the third stage, for its noise
* integrator capacitor, 10 pF
XC1 z vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF each
XC2 z vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
* reference filters, the bias chain's noise would otherwise enter as input noise
XRF pd pdf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm, with XCF1 and XCF2 a 32 kHz corner
XCF1 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCF2 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
* estimated wiring
CW1 o vss capa value=10f m=1 ; o node
CW2 n1 vss capa value=5f m=1 ; mirror gate line
CW3 pd vss capa value=10f m=1 ; reference line
.ends
