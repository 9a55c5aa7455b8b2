* cocshaper startup: supply ramp from zero in 20 us, then 100 fC at 60 us, code 16
.param trimcode = 16

Vdd vdd 0 PWL(0 0 20u {vdd})

* detector: 100 fC at 60 us
Idet in 0 PWL(0 0 60u 0 60.005u 6.6667u 60.015u 6.6667u 60.02u 0)

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save v(out)
tran 5n 66u 0 5n uic
meas tran baseline avg v(out) from=55u to=60u
meas tran top max v(out) from=60u to=66u
let peak = (top - baseline)*1000
let base_mv = baseline*1000
echo "startup_baseline_mv = $&base_mv"
echo "peak_mv = $&peak"
.endc
.end
