* cocshaper headroom stimulus: 500 fC at 5 us on the channel at the including deck's code

Vdd vdd 0 {vdd}

* detector: 500 fC at 5 us, 5 ns edges and 10 ns flat top
Idet in 0 PWL(0 0 5u 0 5.005u 33.333u 5.015u 33.333u 5.02u 0)

.include include/sources.spice
.include include/channel.spice
