* cdta_input: regulated-cascode current differencer and three transconductor units on 30 pF
.subckt cdta_input in sense z fb out it ib vdd vss
*.pininfo in:B sense:I z:B fb:B out:O it:I ib:I vdd:B vss:B
* local bias from ib (0.65 uA)
XMBC ib ib nb vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; stacked diode, ib sits at two Vgs for the bias cascode
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; bias diode, long L for low DIBL
XMCS in nbf vss vss sg13_lv_nmos w=2u l=8u ng=1 m=11 ; cascode standing current, 11 units, Vds near the diode's
XMIO o nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; o node pull-down, sets where z settles
XMBP pbc nbf vss vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; 9 units for the z-side source
XMBPC pd ib pbc vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; cascode keeps Vds equal to the diode's at any supply
XMPD pd pd vdd vdd sg13_lv_pmos w=0.25u l=8u ng=1 m=9 ; vdd-referenced reference for z and the pair
XMP1 z pd vdd vdd sg13_lv_pmos w=0.25u l=8u ng=1 m=9 ; returns 9 of the 11 units, the rest is the chain's standing current, Vsd matched because z sits at pd
XMPA g pd vdd vdd sg13_lv_pmos w=0.25u l=8u ng=1 m=120 ; regulation amplifier load, about 9 uA, keeps the pole at g above the loop's crossing
* regulated cascode, input pole about 24 ns idle
XMA g sense vss vss sg13_lv_nmos w=16u l=0.5u ng=1 m=1 ; wide so in stays low for the cascode's headroom at ss_cold
XMC z g cs vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1 ; input cascode, carries 20 uA at the 500 fC peak
XRC cs in vss rppd w=1u l=60u b=0 m=1 ; 15.6 kOhm, holds the cascode's gm near 1/R at 20 uA, so the input loop keeps its margin
* tail currents from the trim DAC
XMTD it it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=2 ; it1 is three unit tails
XMT1 s1 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail, L=8 keeps the ratio over supply
XMT2 s2 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=1 ; half tail
* degenerated pair, three units
XM1 n1 z s1 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; weak inversion, gm about 110 uS
XM2 c2 pdf s2 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; reference side drives the output node
XRS s1 s2 vss rppd w=1u l=33u b=0 m=1 ; 8.6 kOhm between sources, g Rs about 0.5
XM2C o vcn c2 vss sg13_lv_nmos w=24u l=1u ng=1 m=1 ; cascode, the o node must see far less than gm of MO
* mirror load
XM3 p3 n1 vdd vdd sg13_lv_pmos w=48u l=2u ng=1 m=1 ; wide for a small Vsg, room for the cascode
XM4 p4 n1 vdd vdd sg13_lv_pmos w=48u l=2u ng=1 m=1 ; copies the z-side branch into o
XM3C n1 vcp p3 vdd sg13_lv_pmos w=24u l=0.5u ng=1 m=1 ; keeps M3 and M4 at equal Vsd
XM4C o vcp p4 vdd sg13_lv_pmos w=24u l=0.5u ng=1 m=1 ; output cascode
* cascode gate bias
XMCN vcn nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; 0.13 uA
XMPC vcn vcn vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1 m=1 ; sized for the most even split between M2 and M2C over the corners
XMCP vcp nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 ; 0.26 uA
XMPP vcp vcp vdd vdd sg13_lv_pmos w=0.65u l=8u ng=1 m=1 ; sized for the most even split between M4 and M4C over the corners
* output copies on the subtracted current
XMO o o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; carries only 0.16 uA standing, small gm keeps copy offset low
XMFB fb o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; feedback copy to z (lossy integrator)
XMFW out o vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 ; forward copy to the second stage
* integrator capacitor, 30 pF
XC1 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF each, top plate on z
XC2 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC3 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC4 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
* reference filters, the bias chain's noise would otherwise enter as input noise
XRF pd pdf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm, with XCF1 and XCF2 a 32 kHz corner
XCF1 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCF2 pdf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XRN nb nbf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm for the cascode's standing current sources
XCN1 nbf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
* estimated wiring
CW1 o vss capa value=10f m=1 ; o node, six drains and three gates
CW2 n1 vss capa value=10f m=1 ; mirror gate line
CW3 g vss capa value=5f m=1 ; cascode gate
CW4 pd vss capa value=10f m=1 ; reference line to pair and sources
.ends
