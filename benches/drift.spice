* cocshaper drift: peaking time at the row's temperature against 27 C, code 16 held
.param trimcode = 16

Vdd vdd 0 {vdd}

* detector: 100 fC at 5 us
Idet in 0 PWL(0 0 5u 0 5.005u 6.6667u 5.015u 6.6667u 5.02u 0)

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save v(out)

* the row's temperature
tran 2n 9u 0 2n
let slope = deriv(v(out))
meas tran thot when slope=0 fall=1 from=5.3u to=9u
let peaking_row = (thot - 5.01u)*1e6

* reference at 27 C
option temp=27
tran 2n 9u 0 2n
let slope = deriv(v(out))
meas tran troom when slope=0 fall=1 from=5.3u to=9u
let peaking_room = (troom - 5.01u)*1e6

let peaking_row = tran1.peaking_row
let drift = (peaking_row/peaking_room - 1)*100
echo "peaking_row_us = $&peaking_row"
echo "peaking_27c_us = $&peaking_room"
echo "drift_pct = $&drift"
.endc
.end
