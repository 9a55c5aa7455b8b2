* cocshaper pulses at 5, 100 and 500 fC, code 16, one run each, written for the plot
.param trimcode = 16
.param charge = 5f

Vdd vdd 0 {vdd}

* detector: one charge at 5 us, 5 ns edges and 10 ns flat top, centroid at 5.010 us
Idet in 0 PWL(0 0 5u 0 5.005u {charge/15n} 5.015u {charge/15n} 5.02u 0)

.include ../include/sources.spice
.include ../include/channel.spice

.control
set num_threads=1
save v(out)
foreach q 5 100 500
  let coulomb = $q*1e-15
  alterparam charge = $&coulomb
  reset
  tran 2n 14u 0 2n
  meas tran baseline avg v(out) from=4u to=5u
  meas tran top max v(out) from=5u to=14u
  let slope = deriv(v(out))
  meas tran tpeak when slope=0 fall=1 from=5.3u to=9u
  let peak = (top - baseline)*1000
  let peaking = (tpeak - 5.01u)*1e6
  let base = baseline*1000
  echo "pulse $q $&base $&peak $&peaking"
  wrdata pulse_{$q}.dat v(out)
  destroy all
end
.endc
