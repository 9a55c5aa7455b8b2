* cocshaper supply split: idle supply current of each block, code 16
.param trimcode = 16

Vdd vdd 0 {vdd}
Idet in 0 0
.include ../include/sources.spice

* the channel of spice/cocshaper.spice, each block on its own ammeter
Vdac vdd vdd_dac 0
Vin1 vdd vdd_1 0
Vin2 vdd vdd_2 0
Vin3 vdd vdd_3 0
Vout vdd vdd_out 0
Vbl vdd vdd_bl 0
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd_dac 0 bias_dac
X1 in in z1 z1 i1 it1 ib1 vdd_1 0 cdta_input
X2 i1 z2 z2 i2 it2 ib2 vdd_2 0 cdta_second
X3 i2 z3 z3 i3 it3 ib3 vdd_3 0 cdta_third
Xout i3 out ibo vdd_out 0 output_stage
Xbl out i3 ibl vdd_bl 0 baseline_holder
Cdet in 0 10p
Cadc out 0 1p

.control
set num_threads=1
op
let bias_dac_ua = i(vdac)*1e6
let cdta_input_ua = i(vin1)*1e6
let cdta_second_ua = i(vin2)*1e6
let cdta_third_ua = i(vin3)*1e6
let output_stage_ua = i(vout)*1e6
let baseline_holder_ua = i(vbl)*1e6
let total_ua = -i(vdd)*1e6
print bias_dac_ua cdta_input_ua cdta_second_ua cdta_third_ua output_stage_ua baseline_holder_ua total_ua
.endc
