* cdta_third: current differencer and three transconductor units on 30 pF
.subckt cdta_third inp z fb out it ib vdd vss
*.pininfo inp:I z:B fb:B out:O it:I ib:I vdd:B vss:B
* differencer input, p side
XMDI inp inp vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ; carries four times the second stage's current
XMDC z inp vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1 ; draws p out of z
* local bias from ib (0.65 uA)
XMBC ib ib nb vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; stacked diode for the bias cascode
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; bias diode
XMIO o nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 ; o node pull-down, four times stage one's
XMBP pbc nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; feeds the reference diode
XMBPC pd ib pbc vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; Vds matched to the diode
XMPD pd pd vdd vdd sg13_lv_pmos w=0.25u l=8u ng=1 m=10 ; vdd-referenced pair reference
* tail currents from the trim DAC
XMTD it it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=2 ; it3 is three unit tails
XMT1 s1 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail
XMT2 s2 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail
* degenerated pair, three units
XM1 n1 z s1 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; weak inversion
XM2 c2 pdf s2 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; reference side drives the output node
XRS s1 s2 vss rppd w=1u l=33u b=0 m=1 ; 8.6 kOhm between sources
XM2C o vcn c2 vss sg13_lv_nmos w=24u l=1u ng=1 m=1 ; output cascode
* mirror load
XM3 p3 n1 vdd vdd sg13_lv_pmos w=48u l=2u ng=1 m=1 ; small Vsg
XM4 p4 n1 vdd vdd sg13_lv_pmos w=48u l=2u ng=1 m=1 ; copies the z-side branch into o
XM3C n1 vcp p3 vdd sg13_lv_pmos w=24u l=0.5u ng=1 m=1 ; equal Vsd for M3 and M4
XM4C o vcp p4 vdd sg13_lv_pmos w=24u l=0.5u ng=1 m=1 ; output cascode
* cascode gate bias
XMCN vcn nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; 0.13 uA
XMPC vcn vcn vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1 m=1 ; NMOS cascode bias
XMCP vcp nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 ; 0.26 uA
XMPP vcp vcp vdd vdd sg13_lv_pmos w=0.65u l=8u ng=1 m=1 ; PMOS cascode bias
* output copies on the subtracted current
XMO o o vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; about 1 uA standing, four times stage one's width at the same density
XMFB fb o vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; feedback copy to z
XMFW out o vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; forward copy to the output stage
* integrator capacitor, 30 pF
XC1 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF each
XC2 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC3 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC4 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
* reference filters, the bias chain's noise would otherwise enter as input noise
XRF pd pdf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm, with XCF1 and XCF2 a 32 kHz corner
XCF1 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCF2 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
* estimated wiring
CW1 o vss capa value=10f m=1 ; o node
CW2 n1 vss capa value=10f m=1 ; mirror gate line
CW3 pd vss capa value=10f m=1 ; reference line
.ends
