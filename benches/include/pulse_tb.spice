* 100 fC at the including deck's trim code, prints peaking_us

Vdd vdd 0 {vdd}

* detector: 100 fC at 5 us, 5 ns edges and 10 ns flat top, charge centroid at 5.010 us
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0)

.include sources.spice
.include channel.spice

.control
set num_threads=1
save v(out)
tran 2n 9u 0 2n
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=5.3u to=9u
let peaking = (tpeak - 5.01u)*1e6
echo "peaking_us = $&peaking"
.endc
