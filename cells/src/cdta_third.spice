* cdta_third: current differencer and three transconductor units on 30 pF
.subckt cdta_third inp z fb out it ib vdd vss
*.pininfo inp:I z:B fb:B out:O it:I ib:I vdd:B vss:B
* local bias from ib (about 0.77 uA)
XMBC ib ib nb vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; stacked diode at ten times the density, lifts ib for the NMOS cascodes
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=10 ; bias diode, 77 nA a unit
* input differencer and the sink of the second stage's excess
XMSK inp ksf ks vss sg13_lv_nmos w=2u l=8u ng=1 m=9 ; 0.8 uA of the 2.8 uA at inp
XRSK ks vss vss rppd w=0.5u l=192u b=0 m=1 ; 80 mV of degeneration, lowers the sink's noise and raises its output resistance
* sink bias, a degenerated replica of one sink unit group behind a filter
XMPS psk pm vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 ; 0.45 uA, follows ib like the second stage's standing current
XMPSC rs vcr psk vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; cascode
XMRS rs rs rsd vss sg13_lv_nmos w=2u l=8u ng=1 m=6 ; replica diode
XRRS rsd vss vss rppd w=0.5u l=342u b=0 m=1 ; 178 kOhm, same drop as XRSK
XRN rs ksf vss rppd w=0.5u l=292u b=0 m=1 ; 150 kOhm, keeps the bias chain's noise out of the sink
XCS1 ksf vss cap_cmim w=28.85u l=28.85u m=4 ; 5 pF each in four units, the corner sits well below the pulse band
XCS2 ksf vss cap_cmim w=28.85u l=28.85u m=4 ; 5 pF
XMDI inp inp vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; 2.0 uA, strong inversion puts inp high enough for the sink
XMDC z inp vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; draws the input out of z
* pair reference referred to vss
XMBP pbc nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=12 ; 0.9 uA into the PMOS master, stiff enough to slew pmf at power-up
XMBPC pm ib pbc vss sg13_lv_nmos w=2u l=2u ng=1 m=4 ; keeps the feed off the supply
XMPM pm pm vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 ; PMOS master
XRPM pm pmf vss rppd w=0.5u l=973u b=0 m=1 ; 500 kOhm, filters the bias chain's noise ahead of the reference
XCPM pmf vdd cap_cmim w=28.85u l=28.85u m=4 ; 5 pF, to vdd because pmf is a PMOS gate
XMPR pr pmf vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 ; reference current, 0.9 uA keeps pd stiff for a fast power-up
XMPRC pd vcr pr vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; cascode, pd does not follow vdd
XMRD pd pd rb vss sg13_lv_nmos w=50u l=8u ng=1 m=1 ; replica of a pair finger at its idle density
XRB rb vss vss rppd w=0.5u l=520u b=0 m=1 ; 270 kOhm, 0.24 V of tail headroom
* tail currents from the trim DAC
XMTD it it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=6 ; it3 is three unit tails
XMT1 s1 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=3 ; half tail
XMT2 s2 it vss vss sg13_lv_nmos w=8u l=8u ng=1 m=3 ; half tail
* degenerated pair, three units
XM1 n1 z s1 vss sg13_lv_nmos w=240u l=8u ng=24 m=1 ; weak inversion
XM2 o pdf s2 vss sg13_lv_nmos w=240u l=8u ng=24 m=1 ; reference side, drain on o
XRS s1 s2 vss rppd w=1.5u l=5u b=0 m=1 ; 0.9 kOhm, lighter than a third of the one-unit value so this stage keeps its -25 % span too
* mirror load
XM3 n1 n1 p3 vdd sg13_lv_pmos w=12u l=2u ng=1 m=1 ; z-side branch
XM4 o n1 p4 vdd sg13_lv_pmos w=12u l=2u ng=1 m=1 ; copies it into o
XR3 vdd p3 vss rppd w=1.5u l=116u b=0 m=1 ; 0.1 V of degeneration quiets the mirror load
XR4 vdd p4 vss rppd w=1.5u l=116u b=0 m=1 ; matches XR3
XCB n1 vss cap_cmim w=10u l=10u m=1 ; 150 fF, matches the ground capacitance of o so a supply edge moves n1 and o alike
* o node pull-down, the stage's standing current
XMIO io nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=26 ; 2.0 uA
XMIOC oc pd io vss sg13_lv_nmos w=2u l=2u ng=1 m=24 ; gate on the reference, its source sits near rb
XRX o oc vss rppd w=0.5u l=130u b=0 m=1 ; the pull-down's drop sets the copy cascodes 0.13 V below o, so MO gains Vsd as o falls
* reference cascode gate bias, a cascode replica dropped by 0.28 V
XMCP vcr nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=8 ; 0.6 uA
XMPP vcr vcr pp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; same density as the copy cascodes
XRP vdd pp vss rppd w=0.5u l=900u b=0 m=1 ; 470 kOhm, leaves XMPR about 0.28 V of Vsd
* cascoded copies on o, 2.0 uA standing
XMO po o vdd vdd sg13_lv_pmos w=4.5u l=3.5u ng=1 m=1 ; o node diode
XMOC o oc po vdd sg13_lv_pmos w=12u l=0.5u ng=1 m=1 ; matches the copies' Vsd
XMFB pf o vdd vdd sg13_lv_pmos w=4.5u l=3.5u ng=1 m=1 ; feedback copy
XMFBC fb oc pf vdd sg13_lv_pmos w=12u l=0.5u ng=1 m=1 ; cascode, z does not see vdd
XMFW pw o vdd vdd sg13_lv_pmos w=4.5u l=3.5u ng=1 m=1 ; forward copy to the output stage
XMFWC out oc pw vdd sg13_lv_pmos w=12u l=0.5u ng=1 m=1 ; cascode
* integrator capacitor, 30 pF
XC1 z vss cap_cmim w=28.9u l=28.9u m=6 ; 7.5 pF each, six units at the generator's 30 um limit
XC2 z vss cap_cmim w=28.9u l=28.9u m=6 ; 7.5 pF
XC3 z vss cap_cmim w=28.9u l=28.9u m=6 ; 7.5 pF
XC4 z vss cap_cmim w=28.9u l=28.9u m=6 ; 7.5 pF
* reference filter, the bias chain's noise would otherwise enter as input noise
XRF pd pdf vss rppd w=0.5u l=487u b=0 m=1 ; 250 kOhm, with XCF1, XCF2 and the gate of XM2 a corner near 40 kHz that settles within 40 us of power-up
XCF1 pdf vss cap_cmim w=28.85u l=28.85u m=4 ; 5 pF each in four units
XCF2 pdf vss cap_cmim w=28.85u l=28.85u m=4 ; 5 pF
.ends
