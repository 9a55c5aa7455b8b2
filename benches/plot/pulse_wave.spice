* cocshaper pulse waveforms: 100 fC and 500 fC at code 16, written for the plot
.param trimcode = 16

Vdd vdd 0 {vdd}

* detector: 100 fC at 5 us and 500 fC at 15 us
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0
+ 15u 0 15.005u 33.333u 15.015u 33.333u 15.02u 0)

.include ../include/sources.spice
.include ../include/channel.spice

.control
set num_threads=1
save v(out)
tran 2n 21u 0 2n
meas tran baseline avg v(out) from=4u to=5u
meas tran top100 max v(out) from=5u to=15u
let slope = deriv(v(out))
meas tran tpeak100 when slope=0 fall=1 from=5.3u to=9u
let peak = (top100 - baseline)*1000
let peaking = (tpeak100 - 5.01u)*1e6
echo "peak_mv = $&peak"
echo "peaking_us = $&peaking"
wrdata pulse_wave.dat v(out)
.endc
