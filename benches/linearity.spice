* cocshaper linearity: peak output at nine charges from 5 to 500 fC, code 16
.param trimcode = 16
.param charge = 5f

Vdd vdd 0 {vdd}

* detector: one charge at 5 us, 5 ns edges and 10 ns flat top
Idet in 0 PWL(0 0 5u 0 5.005u {charge/15n} 5.015u {charge/15n} 5.02u 0)

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save v(out)
foreach q 5 10 20 50 100 200 300 400 500
  let coulomb = $q*1e-15
  alterparam charge = $&coulomb
  reset
  tran 2n 9u 0 2n
  meas tran baseline avg v(out) from=4u to=5u
  meas tran top max v(out) from=5u to=9u
  let peak = (top - baseline)*1000
  echo "linpoint $q $&peak"
  destroy all
end
.endc
.end
