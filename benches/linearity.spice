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

  * peaking time at the two ends of the range, for the walk with charge
  let slope = deriv(v(out))
  meas tran tpeak when slope=0 fall=1 from=5.3u to=9u
  let peaking = (tpeak - 5.01u)*1e6
  if $q eq 5
    set peaking_low = $&peaking
  end
  if $q eq 500
    set peaking_high = $&peaking
  end
  destroy all
end

let low = $peaking_low
let high = $peaking_high
let walk = 100*(high - low)/low
echo "peaking_5fc_us = $&low"
echo "peaking_500fc_us = $&high"
echo "peaking_walk_pct = $&walk"
.endc
.end
