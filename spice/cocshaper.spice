* cocshaper: trimmable current-mode semi-Gaussian shaper, one readout channel
.subckt cocshaper in out iref trim4 trim3 trim2 trim1 trim0 vdd vss

* bias and trim
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd vss bias_dac

* three lossy integrators, each closed through its own fb copy
* sense is the regulation amplifier's gate, tied to in here and broken open by the loop bench
X1 in in z1 z1 i1 it1 ib1 vdd vss cdta_input
X2 i1 z2 z2 i2 it2 ib2 vdd vss cdta_second
X3 i2 z3 z3 i3 it3 ib3 vdd vss cdta_third

* output into the ADC's sampling capacitor
Xout i3 out ibo vdd vss output_stage

* baseline holder, sinks the excess standing current at i3
Xbl out i3 ibl vdd vss baseline_holder

* estimated wiring between blocks
Cw_in in vss 30f
Cw_i1 i1 vss 20f
Cw_i2 i2 vss 20f
Cw_i3 i3 vss 20f
Cw_it1 it1 vss 15f
Cw_it2 it2 vss 15f
Cw_it3 it3 vss 15f
.ends cocshaper
