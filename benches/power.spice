* cocshaper power: supply power averaged over an idle window, code 16
.param trimcode = 16

Vdd vdd 0 {vdd}
Idet in 0 0

.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/channel.spice
.include $ROOT/spice/cocshaper.spice

.control
set num_threads=1
save i(vdd) v(vdd)
tran 10n 10u 0 10n
let supply = -i(vdd)
meas tran iavg avg supply from=5u to=10u
meas tran vavg avg v(vdd) from=5u to=10u
let power = iavg*vavg*1e6
let current = iavg*1e6
echo "supply_ua = $&current"
echo "supply_uw = $&power"
.endc
.end
