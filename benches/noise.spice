* cocshaper noise: rms output noise from .noise against the 500 fC peak, code 16
.param trimcode = 16

Vdd vdd 0 {vdd}

* detector: 500 fC at 5 us, with an AC handle for .noise
Idet in 0 PWL(0 0 5u 0 5.005u 33.333u 5.015u 33.333u 5.02u 0) AC 1

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1

* 500 fC peak
tran 2n 9u 0 2n
meas tran baseline avg v(out) from=4u to=5u
meas tran top max v(out) from=5u to=9u
let peak500 = top - baseline

* output noise, 1 kHz to 100 MHz
noise v(out) Idet dec 20 1k 100meg
let rms = noise2.onoise_total
let dr = 20*log10(tran1.peak500/rms)
let rms_mv = rms*1000
let peak500_mv = tran1.peak500*1000
echo "noise_peak500_mv = $&peak500_mv"
echo "noise_rms_mv = $&rms_mv"
echo "dynamic_range_db = $&dr"
.endc
.end
