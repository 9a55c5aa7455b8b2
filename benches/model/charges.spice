* 100 fC at 5 us and 500 fC at 15 us as in the pulse bench, peaks above the baseline before each
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0
+ 15u 0 15.005u 33.333u 15.015u 33.333u 15.02u 0)
Cdet in 0 10p
Cadc out 0 1p

.control
set num_threads=1
save v(out)
tran 2n 21u 0 2n
meas tran base100 avg v(out) from=4u to=5u
meas tran top100 max v(out) from=5u to=15u
meas tran base500 avg v(out) from=14u to=15u
meas tran top500 max v(out) from=15u to=21u
let peak100 = (top100 - base100)*1000
let peak500 = (top500 - base500)*1000
let slope = deriv(v(out))
meas tran tpeak100 when slope=0 fall=1 from=5.3u to=9u
let peaking100 = (tpeak100 - 5.01u)*1e6
echo "run_peak100_mv = $&peak100"
echo "run_peak500_mv = $&peak500"
echo "run_peaking100_us = $&peaking100"
.endc
