* output_stage: mirror with current gain into the rppd load
.subckt output_stage in out ibo vdd vss
*.pininfo in:I out:O ibo:I vdd:B vss:B
* bias from ibo (1.3 uA)
XMBC ibo ibo nb vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; stacked diode, ibo is the NMOS cascode gate
XMB nb nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; bias diode
XMCP vcp nb vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; PMOS cascode bias current
XMPP vcp vcp vdd vdd sg13_lv_pmos w=0.65u l=8u ng=1 m=1 ; PMOS cascode gate
XMSUB in nb vss vss sg13_lv_nmos w=1.3u l=8u ng=1 m=1 ; baseline trim, takes about 0.5 uA of the standing current
* NMOS mirror, x3
XMI in in vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 ; input diode
XMN n in vss vss sg13_lv_nmos w=2u l=4u ng=1 m=3 ; gain 3
XMNC p ibo n vss sg13_lv_nmos w=4u l=1u ng=1 m=1 ; cascode, holds MN's Vds near MI's
* PMOS mirror, x3 into the load
XMPO p p vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 ; diode
XMPK k p vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=6 ; gain 3
XMPKC out vcp k vdd sg13_lv_pmos w=20u l=1u ng=1 m=1 ; cascode, out swings 0.15 to 0.55 V, keeps the gain flat
* load
XRL out vss vss rppd w=1u l=103u b=0 m=1 ; 27 kOhm
XCL out vss cap_cmim w=24u l=24u m=1 ; 0.87 pF, with the ADC's 1 pF the output pole is 51 ns and trims the third stage's wideband noise
* estimated wiring
CW1 p vss capa value=10f m=1 ; PMOS mirror gate line
CW2 out vss capa value=20f m=1 ; output to the pad side of the ADC
.ends
