* cocshaper startup: supply ramp from zero in 20 us, then 100 fC at 60 us and 500 fC at 72 us, code 16
.param trimcode = 16

* the DC value gives the settled operating point, the transient starts from zero
Vdd vdd 0 DC {vdd} PWL(0 0 20u {vdd})

* detector: 100 fC at 60 us, 500 fC at 72 us
Idet in 0 PWL(0 0 60u 0 60.005u 6.6667u 60.015u 6.6667u 60.02u 0
+ 72u 0 72.005u 33.333u 72.015u 33.333u 72.02u 0)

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
tran 5n 78u 0 5n uic
meas tran baseline avg v(out) from=55u to=60u
meas tran top max v(out) from=60u to=66u
meas tran baseline500 avg v(out) from=71u to=72u
meas tran top500 max v(out) from=72u to=78u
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
