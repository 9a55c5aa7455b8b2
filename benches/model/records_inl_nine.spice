* model record: peak above the baseline at the linearity bench's nine charges, each alone
.param charge = 5f
Idet in 0 PWL(0 0 5u 0 5.005u {charge/15n} 5.015u {charge/15n} 5.02u 0)
Cdet in 0 10p
Cadc out 0 1p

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
