* model record: peaking time of 100 fC
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0)
Cdet in 0 10p
Cadc out 0 1p

.control
set num_threads=1
save v(out)
tran 2n 10u 0 2n
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=5.3u to=10u
let peaking = (tpeak - 5.01u)*1e6
echo "record_peaking_us = $&peaking"
.endc
