* cocshaper pulse: 100 fC then 500 fC at code 16
.param trimcode = 16

* detector: 100 fC at 5 us and 500 fC at 15 us, 5 ns edges, 10 ns flat top
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0
+ 15u 0 15.005u 33.333u 15.015u 33.333u 15.02u 0)

Vdd vdd 0 {vdd}

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save v(out) v(xdut.xbl.vbl)
tran 2n 21u 0 2n

* baseline before the first charge, and the holder's reference node for comparison
meas tran baseline avg v(out) from=4u to=5u
meas tran vbl avg v(xdut.xbl.vbl) from=4u to=5u

* 100 fC
meas tran top100 max v(out) from=5u to=15u
let slope = deriv(v(out))
meas tran tpeak100 when slope=0 fall=1 from=5.3u to=9u
let peak = (top100 - baseline)*1000
let peaking = (tpeak100 - 5.01u)*1e6

* 500 fC
meas tran baseline2 avg v(out) from=14u to=15u
meas tran top500 max v(out) from=15u to=21u
meas tran tpeak500 when slope=0 fall=1 from=15.3u to=19u
let peak500 = (top500 - baseline2)*1000
let peaking500 = (tpeak500 - 15.01u)*1e6

* baseline against its design level, as a share of the 500 fC peak
* The level is a fixed number, so the reference's own spread and mismatch count in it.
let design_level = 0.100
let level = (baseline - design_level)*1000/peak500*100
let base_mv = baseline*1000
let vbl_mv = vbl*1000

echo "peak_mv = $&peak"
echo "peaking_us = $&peaking"
echo "peak500_mv = $&peak500"
echo "peaking500_us = $&peaking500"
echo "baseline_mv = $&base_mv"
echo "vbl_mv = $&vbl_mv"
echo "level_pct = $&level"
.endc
.end
