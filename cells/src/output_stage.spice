* output_stage: mirror with current gain into the rppd load
.subckt output_stage in out ibo vdd vss
*.pininfo in:I out:O ibo:I vdd:B vss:B
* PMOS cascode bias from ibo (0.65 uA)
XMB ibo ibo vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1 ; bias diode
XMCP vcp ibo vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 ; PMOS cascode bias current
XMPP vcp vcp vdd vdd sg13_lv_pmos w=1.3u l=8u ng=1 m=1 ; PMOS cascode gate, wide enough that XMCP keeps its Vds at ss_cold
* NMOS mirror, x3, with a stacked input diode
XMI x x vss vss sg13_lv_nmos w=3u l=5.3u ng=1 m=1 ; input diode, wide enough that in stays low for the third stage's cascoded copy at the ss_cold peak
XMIC in in x vss sg13_lv_nmos w=8u l=1u ng=1 m=1 ; stacked diode in weak inversion, lifts in just enough for the holder's degenerated sink
XMN n x vss vss sg13_lv_nmos w=3u l=5.3u ng=1 m=3 ; gain 3
XMNC p in n vss sg13_lv_nmos w=8u l=1u ng=1 m=3 ; cascode at XMIC's density, holds MN's Vds at MI's
* PMOS mirror, x3.16 into the load
XMPO p p vdd vdd sg13_lv_pmos w=7.6u l=1u ng=1 m=2 ; diode, wide and short so p leaves XMNC room at the ss_cold peak
XMPK k p vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=6 ; gain 3.16, so the stage gives 9.5 times 27 kOhm
XMPKC out vcp k vdd sg13_lv_pmos w=20u l=1u ng=1 m=1 ; cascode, out swings 0.1 to 0.55 V, keeps the gain flat
* load
XRL out vss vss rppd w=1u l=115u b=0 m=1 ; 30 kOhm, 400 mV at the 500 fC peak
XCL out vss cap_cmim w=20u l=20u m=1 ; 0.6 pF, with the ADC's 1 pF the output pole is 44 ns and trims the third stage's wideband noise
* estimated wiring
CW1 p vss capa value=10f m=1 ; PMOS mirror gate line
CW2 out vss capa value=20f m=1 ; output to the pad side of the ADC
.ends
