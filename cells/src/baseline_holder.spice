* baseline_holder: slow transconductor on C_bl, sinks the output stage's excess standing current
.subckt baseline_holder out corr ibl vdd vss
*.pininfo out:I corr:O ibl:I vdd:B vss:B
* bias, ibl (about 0.5 uA) drawn by the DAC
XMPB ibl ibl vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=4 ; bias diode, sized with XMVB for matching
* reference V_bl, follows RL's sheet resistance
XMVB vbl ibl vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=4 ; 1:1 copy into the replica
XRB1 vbl rb1 vss rppd w=1u l=186.5u b=0 m=1 ; four RL-wide segments, 192 kOhm in all
XRB2 rb1 rb2 vss rppd w=1u l=186.5u b=0 m=1 ; replica segment
XRB3 rb2 rb3 vss rppd w=1u l=186.5u b=0 m=1 ; replica segment
XRB4 rb3 vss vss rppd w=1u l=186.5u b=0 m=1 ; replica segment
* slow tail, sets the 1 kHz crossing
XMT tail ibl vdd vdd sg13_lv_pmos w=0.5u l=60u ng=1 m=1 ; 9 nA
* start-up timer, en falls about 40 us after the bias starts
XMTT vt ibl vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=1 ; charges the timer capacitor
XCT vt vss cap_cmim w=44.3u l=44.3u m=1 ; 2.94 pF, start-up mode ends about 91 us after the ramp starts, once the chain has settled at ss_cold
XMINP en vt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; strong side, en falls near vdd - |VTp|, which tracks the timer's slope over corners
XMINN en vt vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1 ; weak side
XMENP enb en vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 m=1 ; weak side, enb rises only once en is below the switches' threshold
XMENN enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; strong side
* start-up transconductor, drives hold until en falls
XMSW tb enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; cuts the fast tail with en
XMTB ftail ibl tb vdd sg13_lv_pmos w=4u l=8u ng=1 m=4 ; 2 uA, slews 40 pF by up to 50 mV/us
XMF1 fo vbl ftail vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; reference side, drives fo
XMF2 fd out ftail vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 ; output side, small to keep the load on out light
XMFD fd fd vss vss sg13_lv_nmos w=4u l=16u ng=1 m=1 ; mirror diode
XMFC fo fd vss vss sg13_lv_nmos w=4u l=16u ng=1 m=1 ; mirror copy
XMFS1 fo en fm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; connects fo to hold, short for a high threshold
XMFS2 fm en hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; second in the stack, cuts the off leakage into hold at 85 C
* input pair, out against vbl
XM1 d1 vbl tail vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 ; reference side, long and narrow so the tail sits above the stacked diodes
XM2 d2 out tail vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 ; output side
* symmetric load, cascode mirrors match the nA diodes' Vds
XMD1T d1 d1 s1 vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; upper diode
XMD1B s1 s1 vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; lower diode
XMD2T d2 d2 s2 vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; upper diode
XMD2B s2 s2 vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; lower diode
XMD1CT e d1 c1 vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; cascode
XMD1CB c1 s1 vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; reference-side copy to the PMOS mirror
XMD2CT hold d2 c2 vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; cascode
XMD2CB c2 s2 vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; output-side copy, pulls hold down
XMPE e e vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 ; PMOS mirror diode
XMPEC hold e vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 ; pushes hold up
* integrating capacitor
XCBL1 hold vss cap_cmim w=115u l=115u m=1 ; 20 pF
XCBL2 hold vss cap_cmim w=115u l=115u m=1 ; 20 pF
* correction sink into the output stage's input
XMC corr hold sc vss sg13_lv_nmos w=8u l=2u ng=1 m=1 ; degenerated, as quiet as a fixed sink of the same current
XRC sc vss vss rppd w=1u l=285u b=0 m=1 ; 75 kOhm, 0.19 V at the 2.5 uA top of the range
* estimated wiring
CW1 hold vss capa value=10f m=1 ; hold line
CW2 vbl vss capa value=10f m=1 ; reference line
.ends
