* cocshaper startup: supply ramp from zero in 20 us, then 100 fC at 100 us and 500 fC at 112 us, code 16
.param trimcode = 16

* the DC value gives the settled operating point, the transient starts from zero
Vdd vdd 0 DC {vdd} PWL(0 0 20u {vdd})

* detector: 100 fC at 100 us, 500 fC at 112 us
Idet in 0 PWL(0 0 100u 0 100.005u 6.6667u 100.015u 6.6667u 100.02u 0
+ 112u 0 112.005u 33.333u 112.015u 33.333u 112.02u 0)

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1

* settled baseline
op
let settled = v(out)
set settled_v = $&settled

* supply ramp
save v(out)
tran 5n 118u 0 5n uic
meas tran baseline avg v(out) from=95u to=100u
meas tran top max v(out) from=100u to=106u
meas tran baseline500 avg v(out) from=111u to=112u
meas tran top500 max v(out) from=112u to=118u
let peak = (top - baseline)*1000
let peak500 = (top500 - baseline500)*1000
let base_mv = baseline*1000
let settled_mv = $settled_v*1000
let level = (base_mv - settled_mv)/peak500*100
echo "startup_baseline_mv = $&base_mv"
echo "settled_baseline_mv = $&settled_mv"
echo "startup_peak500_mv = $&peak500"
echo "peak_mv = $&peak"
echo "startup_level_pct = $&level"
.endc
.end
