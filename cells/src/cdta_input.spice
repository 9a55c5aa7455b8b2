* cdta_input: regulated-cascode current differencer and three transconductor units on 30 pF
.subckt cdta_input in sense z fb out it ib vdd vss
*.pininfo in:B sense:I z:B fb:B out:O it:I ib:I vdd:B vss:B
* local bias from ib
XMBC ib ib nb vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; stacked diode, ib sits at two Vgs for the bias cascodes
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; bias diode, 77 nA a unit as the DAC delivers ib at tt
XMCS in nbf vss vss sg13_lv_nmos w=2u l=8u ng=1 m=24 ; cascode standing current, 1.9 uA, all of it comes back through the feedback copy, so no return source adds noise at z
XMIO c2 nbf vss vss sg13_lv_nmos w=2u l=8u ng=1 m=24 ; copy node standing current, 1.9 uA through XM2C, so the pair rests balanced
* pair reference and NMOS cascode gate, both referred to vss
XMBP pbc nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; 0.77 uA for the PMOS reference diode
XMBPC pd ib pbc vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; cascode
XMPD pd pd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; PMOS reference diode
XMRP rc pdf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; 0.77 uA into the reference stack
XMVP vc pdf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 ; 0.77 uA into the NMOS cascode bias
XMVPC vcn vcq vc vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; cascode
XMCD vcn vcn rv vss sg13_lv_nmos w=1u l=2.5u ng=1 m=1 ; seven times XM2C's density, as XMR is to the pair
XRV rv rs vss rppd w=0.5u l=370u b=0 m=1 ; 190 kOhm, leaves XM1 and XM2 about 0.17 V
XMRPC ref vcq rc vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; cascode, keeps the reference off vdd
XMR ref ref rs vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ; seven times the pair's density, adds a share that rises with temperature
XRR rs vss vss rppd w=0.5u l=150u b=0 m=1 ; 78 kOhm, leaves the tails 0.2 V
XMPA g pdf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=10 ; regulation amplifier load, 7.7 uA
* regulated cascode
XMA g sense vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 ; regulation amplifier, width sets in near 0.19 V at ff_hot, where XMCS and XMC share 0.37 V
XMC z g in vss sg13_lv_nmos w=6u l=0.5u ng=1 m=1 ; input cascode, moderate inversion at 1.9 uA, so its gm grows only fivefold at 20 uA
XRG g gr vss rppd w=0.5u l=96u b=0 m=1 ; 50 kOhm, sets the amplifier's gain near 8 and its pole far above the loop's crossing
* replica of the idle input stack, the far end of XRG at g's own level
XMGP gr pdf vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 ; 1.5 uA
XMCR gr gr ar vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; XMC at its idle density
XMAR ar ar vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; XMA at its density
* tail currents from the trim DAC
XMTD it it vss vss sg13_lv_nmos w=48u l=4u ng=6 m=2 ; it1 is three unit tails
XMT1 s1 it vss vss sg13_lv_nmos w=48u l=4u ng=6 m=1 ; half tail, wide for a low saturation voltage at ff_hot
XMT2 s2 it vss vss sg13_lv_nmos w=48u l=4u ng=6 m=1 ; half tail
* degenerated pair, three units
XM1 c1 z s1 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; weak inversion, gm about 110 uS
XM2 c2 reff s2 vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; reference side drives the output node
XRS s1 s2 vss rppd w=1u l=21u b=0 m=1 ; 5.5 kOhm between sources, gm Rs/2 about 0.3
XM1C n1 vcn c1 vss sg13_lv_nmos w=24u l=1u ng=1 m=1 ; cascode, holds XM1's drain where XM2's is, off vdd
XM2C o vcn c2 vss sg13_lv_nmos w=24u l=1u ng=1 m=1 ; cascode
* mirror load
XM3 p3 n1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1 ; 4 um fingers, since wide single fingers raise the PMOS threshold, and the lower Vsg leaves XM1C room at ss_cold
XM4 p4 n1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1 ; copies the z-side branch into o
XM3C n1 vcp p3 vdd sg13_lv_pmos w=24u l=0.5u ng=4 m=1 ; keeps M3 and M4 at equal Vsd
XM4C o vcp p4 vdd sg13_lv_pmos w=24u l=0.5u ng=4 m=1 ; output cascode
* cascode gate bias
XMCP vcp nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=6 ; 0.46 uA
XRPP vdd pp vss rppd w=0.5u l=650u b=0 m=1 ; 340 kOhm, 0.16 V across XM3 and XM4
XMPP vcp vcp pp vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; PMOS cascode gate, at the cascodes' density
XMCQ vcq nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=6 ; 0.46 uA
XRPQ vdd pq vss rppd w=0.5u l=940u b=0 m=1 ; 490 kOhm, 0.23 V across the copies, which need more at their peak
XMPQ vcq vcq pq vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; copy cascode gate
* cascoded copies on the subtracted current
XMO xo o vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1 ; copy node diode, 1.9 uA standing, 32 um2 against flicker noise, copy pole near 10 MHz
XMOC o vcq xo vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; holds the diode's Vsd equal to the copies'
XMFB xb o vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1 ; feedback copy to z (lossy integrator)
XMFBC fb vcq xb vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; cascode, keeps z off vdd
XMFW xw o vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1 ; forward copy to the second stage
XMFWC out vcq xw vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; cascode
* integrator capacitor, 30 pF
XC1 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF each, top plate on z
XC2 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC3 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
XC4 z vss cap_cmim w=70.7u l=70.7u m=1 ; 7.5 pF
* reference filters, the bias chain's noise would otherwise enter as input noise
XRF ref reff vss rppd w=0.5u l=487u b=0 m=1 ; 250 kOhm, with XCF1 and XCF2 a 64 kHz corner, settles 30 us after a supply ramp
XCF1 reff vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCF2 reff vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XRN nb nbf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm for the standing current sources
XCN1 nbf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCN2 nbf vss cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XRP pd pdf vss rppd w=0.5u l=390u b=0 m=1 ; 200 kOhm for the PMOS sources, kept short because its capacitance to vss makes pdf lag a supply step
XCP1 pdf vdd cap_cmim w=57.7u l=57.7u m=1 ; 5 pF to vdd, so the sources follow a supply step
XCP2 pdf vdd cap_cmim w=57.7u l=57.7u m=1 ; 5 pF
XCV vcn vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF, quiets the cascode gate
* estimated wiring
CW1 o vss capa value=10f m=1 ; o node, six drains and three gates
CW2 n1 vss capa value=10f m=1 ; mirror gate line
CW3 g vss capa value=5f m=1 ; cascode gate
CW4 pd vss capa value=10f m=1 ; reference line
.ends
