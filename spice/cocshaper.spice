* cocshaper: trimmable current-mode semi-Gaussian shaper, one readout channel
.subckt cocshaper in out iref trim4 trim3 trim2 trim1 trim0 vdd vss

* bias and trim
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo vdd vss bias_dac

* three lossy integrators, each closed through its own fb copy
* sense is the regulation amplifier's gate, tied to in here and broken open by the loop bench
X1 in in z1 z1 i1 it1 ib1 vdd vss cdta_input
X2 i1 z2 z2 i2 it2 ib2 vdd vss cdta_second
X3 i2 z3 z3 i3 it3 ib3 vdd vss cdta_third

* output into the ADC's sampling capacitor
Xout i3 out ibo vdd vss output_stage

* interim standing currents, to be removed when cdta_input delivers 1.9 uA at i1
* and output_stage sinks the third stage's 2.0 uA
Xinterim iref i1 i3 vdd vss interim_standing

* estimated wiring between blocks
Cw_in in vss 30f
Cw_i1 i1 vss 20f
Cw_i2 i2 vss 20f
Cw_i3 i3 vss 20f
Cw_it1 it1 vss 15f
Cw_it2 it2 vss 15f
Cw_it3 it3 vss 15f
.ends cocshaper

* Stands in for the input stage's and the output stage's future standing
* currents. It copies the fixed-bias chain of bias_dac (an iref mirror into an
* uncascoded PMOS master), so its currents follow the supply as ib1 and ibo do.
.subckt interim_standing iref i1 i3 vdd vss
XMN master iref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=9
XMP master master vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=3
XRF master masterf vss rppd w=0.5u l=973u b=0 m=1
XCF1 masterf vdd cap_cmim w=57.7u l=57.7u m=1
XCF2 masterf vdd cap_cmim w=57.7u l=57.7u m=1
XMS i1 masterf vdd vdd sg13_lv_pmos w=1.72u l=10u ng=1 m=4
XMQ diode masterf vdd vdd sg13_lv_pmos w=1.76u l=10u ng=1 m=2
XMD diode diode vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2
XMK i3 diode vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2
.ends interim_standing
