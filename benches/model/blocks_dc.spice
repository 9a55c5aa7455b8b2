* cocshaper model parameters: static transfer of each stage and its 500 fC peak, code 16

Vdd vdd 0 {vdd}
.include ../include/sources.spice

* The holder would cancel every DC change at out, so it is left out and its
* correction is a fixed sink at i3, set below for the 100 mV baseline.
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac
Cdet in 0 10p
Iin in 0 DC 0
Ipulse in 0 PWL(0 0 5u 0 5.005u 33.333u 5.015u 33.333u 5.02u 0)
X1 in in z1 z1 s1 it1 ib1 vdd 0 cdta_input
Vsense1 s1 i1 0
Iinj1 0 i1 DC 0
X2 i1 z2 z2 s2 it2 ib2 vdd 0 cdta_second
Vsense2 s2 i2 0
Iinj2 0 i2 DC 0
X3 i2 z3 z3 s3 it3 ib3 vdd 0 cdta_third
Vsense3 s3 i3 0
Iinj3 0 i3 DC 0
Ihold i3 0 DC 0
Xout i3 out ibo vdd 0 output_stage
Cadc out 0 1p

* wiring between blocks, as in the channel
Cw_in in 0 30f
Cw_i1 i1 0 20f
Cw_i2 i2 0 20f
Cw_i3 i3 0 20f
Cw_it1 it1 0 15f
Cw_it2 it2 0 15f
Cw_it3 it3 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* holder's sink for the baseline, by secant steps; each op starts a new plot,
* so the iteration is carried in shell variables
set sink_a = 0.25e-6
set sink_b = 0.45e-6
alter Ihold dc = $sink_a
op
let out = v(out)
set out_a = "$&out"
alter Ihold dc = $sink_b
op
let out = v(out)
set out_b = "$&out"
repeat 4
  let change = abs($out_b - $out_a)
  if change > 1e-7
    let sink_c = $sink_b + (0.1 - $out_b)*($sink_b - $sink_a)/($out_b - $out_a)
    set sink_a = $sink_b
    set out_a = $out_b
    set sink_b = "$&sink_c"
    alter Ihold dc = $sink_b
    op
    let out = v(out)
    set out_b = "$&out"
  end
end
let sink_ua = $sink_b*1e6
let out_mv = $out_b*1000
echo "holder_sink_ua = $&sink_ua"
echo "dc_baseline_mv = $&out_mv"

* each stage's output against a DC current into its input, to well past its 500 fC peak
dc Iin 0 3u 0.05u
wrdata dc_input.dat i(vsense1)
destroy all
dc Iinj1 0 1u 0.0125u
wrdata dc_second.dat i(vsense2)
destroy all
dc Iinj2 0 3u 0.05u
wrdata dc_third.dat i(vsense3)
destroy all
dc Iinj3 0 3u 0.05u
wrdata dc_output.dat v(out)
destroy all

* each stage's peak output current above its resting value at 500 fC, where the
* compressions are read; the fixed sink holds the baseline over these 10 us
save i(vsense1) i(vsense2) i(vsense3)
tran 2n 10u 0 2n
let first = i(vsense1)
let second = i(vsense2)
let third = i(vsense3)
meas tran base1 avg first from=4u to=5u
meas tran top1 max first from=5u to=10u
meas tran base2 avg second from=4u to=5u
meas tran top2 max second from=5u to=10u
meas tran base3 avg third from=4u to=5u
meas tran top3 max third from=5u to=10u
let peak1 = (top1 - base1)*1e6
let peak2 = (top2 - base2)*1e6
let peak3 = (top3 - base3)*1e6
echo "stage_peak1_ua = $&peak1"
echo "stage_peak2_ua = $&peak2"
echo "stage_peak3_ua = $&peak3"
.endc
