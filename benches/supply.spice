* cocshaper supply: 20 mV supply step at idle against the 500 fC peak, code 16
.param trimcode = 16

* supply steps by 20 mV at 20 us with a 100 ns edge
Vdd vdd 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd+0.02})

* detector: 500 fC at 5 us, long settled before the step
Idet in 0 PWL(0 0 5u 0 5.005u 33.333u 5.015u 33.333u 5.02u 0)

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save v(out) @n.xdut.x1.xmfw.nsg13_lv_pmos[ids]
tran 5n 40u 0 5n

* the first stage's output current; the drawn stages are extracted, where device
* names are not kept, and their own shares come from the integrator benches
let i1 = @n.xdut.x1.xmfw.nsg13_lv_pmos[ids]

* 500 fC peaks
meas tran base_out avg v(out) from=4u to=5u
meas tran top_out max v(out) from=5u to=12u
meas tran base_i1 avg i1 from=4u to=5u
meas tran top_i1 max i1 from=5u to=12u
let peak_out = top_out - base_out
let peak_i1 = top_i1 - base_i1

* largest excursion in the 20 us after the step, either sign
meas tran rest_out avg v(out) from=19u to=20u
meas tran high_out max v(out) from=20u to=40u
meas tran low_out min v(out) from=20u to=40u
meas tran rest_i1 avg i1 from=19u to=20u
meas tran high_i1 max i1 from=20u to=40u
meas tran low_i1 min i1 from=20u to=40u

let step_out = max(high_out - rest_out, rest_out - low_out)
let step_i1 = max(high_i1 - rest_i1, rest_i1 - low_i1)

let supply_pct = 100*step_out/peak_out
let i1_pct = 100*step_i1/peak_i1
let peak_mv = 1000*peak_out
let step_mv = 1000*step_out
echo "supply_peak500_mv = $&peak_mv"
echo "supply_step_mv = $&step_mv"
echo "supply_i1_pct = $&i1_pct"
echo "supply_step_pct = $&supply_pct"
.endc
.end
