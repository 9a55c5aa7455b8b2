* cocshaper supply split: idle current of each block, and out's excursion when one block's supply steps alone
* expects .param stepped = 0 (no step) or 1 to 6, the block in the order of the table below
.param trimcode = 16
.param step = 0.02

* detector: 500 fC at 5 us, long settled before the step
Idet in 0 PWL(0 0 5u 0 5.005u 33.333u 5.015u 33.333u 5.02u 0)
.include ../include/sources.spice

* each block on its own supply pin, with its own ammeter; the stepped one rises by 20 mV at
* 20 us with a 100 ns edge, as in the supply bench
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 1)})
Vin1 vdd_1 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 2)})
Vin2 vdd_2 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 3)})
Vin3 vdd_3 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 4)})
Vout vdd_out 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 5)})
Vbl vdd_bl 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd + step*(stepped == 6)})

* the channel of spice/cocshaper.spice, wiring estimates included
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd_dac 0 bias_dac
X1 in in z1 z1 i1 it1 ib1 vdd_1 0 cdta_input
X2 i1 z2 z2 i2 it2 ib2 vdd_2 0 cdta_second
X3 i2 z3 z3 i3 it3 ib3 vdd_3 0 cdta_third
Xout i3 out ibo vdd_out 0 output_stage
Xbl out i3 ibl vdd_bl 0 baseline_holder
Cw_in in 0 30f
Cw_i1 i1 0 20f
Cw_i2 i2 0 20f
Cw_i3 i3 0 20f
Cw_it1 it1 0 15f
Cw_it2 it2 0 15f
Cw_it3 it3 0 15f
Cdet in 0 10p
Cadc out 0 1p

.control
set num_threads=1
save v(out) i(vdac) i(vin1) i(vin2) i(vin3) i(vout) i(vbl)
tran 5n 40u 0 5n

* idle current of each block, before the charge
meas tran dac_idle avg i(vdac) from=3u to=5u
meas tran input_idle avg i(vin1) from=3u to=5u
meas tran second_idle avg i(vin2) from=3u to=5u
meas tran third_idle avg i(vin3) from=3u to=5u
meas tran output_idle avg i(vout) from=3u to=5u
meas tran holder_idle avg i(vbl) from=3u to=5u
let bias_dac_ua = -1e6*dac_idle
let cdta_input_ua = -1e6*input_idle
let cdta_second_ua = -1e6*second_idle
let cdta_third_ua = -1e6*third_idle
let output_stage_ua = -1e6*output_idle
let baseline_holder_ua = -1e6*holder_idle
let total_ua = bias_dac_ua + cdta_input_ua + cdta_second_ua + cdta_third_ua + output_stage_ua + baseline_holder_ua
echo "bias_dac_ua = $&bias_dac_ua"
echo "cdta_input_ua = $&cdta_input_ua"
echo "cdta_second_ua = $&cdta_second_ua"
echo "cdta_third_ua = $&cdta_third_ua"
echo "output_stage_ua = $&output_stage_ua"
echo "baseline_holder_ua = $&baseline_holder_ua"
echo "total_ua = $&total_ua"

* 500 fC peak, and the largest excursion at out in the 20 us after the step
meas tran base_out avg v(out) from=4u to=5u
meas tran top_out max v(out) from=5u to=12u
meas tran rest_out avg v(out) from=19u to=20u
meas tran high_out max v(out) from=20u to=40u
meas tran low_out min v(out) from=20u to=40u
let peak_out = top_out - base_out
let step_out = max(high_out - rest_out, rest_out - low_out)
let share = 100*step_out/peak_out
let step_mv = 1000*step_out
echo "split_step_mv = $&step_mv"
echo "split_share_pct = $&share"
.endc
