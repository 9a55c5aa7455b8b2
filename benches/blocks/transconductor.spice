* cocshaper transconductor: fb current against a forced z for each CDTA, code 16
.param trimcode = 16

Vdd vdd 0 {vdd}
Idet in 0 0

* channel at idle, for the z voltages
* ngspice resolves these paths from this file's folder, so the deck runs from
* any wrapper without $ROOT.
.include ../include/sources.spice
.include ../include/channel.spice

* Each cell under test gets its own DAC and its own 1 uA reference. Tying a
* second DAC to iref would split the channel's reference between the two.
Iref1 0 iref1 1u
Rref1 iref1 0 100meg
Cref1 iref1 0 1p
Iref2 0 iref2 1u
Rref2 iref2 0 100meg
Cref2 iref2 0 1p
Iref3 0 iref3 1u
Rref3 iref3 0 100meg
Cref3 iref3 0 1p

* cdta_input under test
Xdac1 iref1 trim4 trim3 trim2 trim1 trim0 tail1 nc_a1 nc_b1 bias1 nc_c1 nc_d1 nc_e1 nc_f1 vdd 0 bias_dac
X1 det1 det1 zt1 fbt1 outt1 tail1 bias1 vdd 0 cdta_input
Cdet1 det1 0 10p
Vz1 zt1 0 0.6
Vfb1 fbt1 0 0.6

* cdta_second under test, inp open
Xdac2 iref2 trim4 trim3 trim2 trim1 trim0 nc_a2 tail2 nc_b2 nc_c2 bias2 nc_d2 nc_e2 nc_f2 vdd 0 bias_dac
X2 inp2 zt2 fbt2 outt2 tail2 bias2 vdd 0 cdta_second
Vz2 zt2 0 0.6
Vfb2 fbt2 0 0.6

* cdta_third under test, inp open
Xdac3 iref3 trim4 trim3 trim2 trim1 trim0 nc_a3 nc_b3 tail3 nc_c3 nc_d3 bias3 nc_e3 nc_f3 vdd 0 bias_dac
X3 inp3 zt3 fbt3 outt3 tail3 bias3 vdd 0 cdta_third
Vz3 zt3 0 0.6
Vfb3 fbt3 0 0.6

.control
set num_threads=1
set wr_singlescale
set numdgt=12

* idle z of each stage
op
let idle1 = v(xdut.z1)
let idle2 = v(xdut.z2)
let idle3 = v(xdut.z3)
let low1 = idle1 - 0.06
let low2 = idle2 - 0.06
let low3 = idle3 - 0.06
echo "z1_idle_v = $&idle1"
echo "z2_idle_v = $&idle2"
echo "z3_idle_v = $&idle3"

* hold every copy at its idle point
alter vz1 dc = $&idle1
alter vfb1 dc = $&idle1
alter vz2 dc = $&idle2
alter vfb2 dc = $&idle2
alter vz3 dc = $&idle3
alter vfb3 dc = $&idle3

* The sweep limits are kept as strings and every plot is dropped after its
* file is written. A failed sweep then leaves no file behind, where it would
* otherwise write the previous plot's data under the new name.
set start1 = "$&idle1"
set start2 = "$&idle2"
set start3 = "$&idle3"
set stop1 = "$&low1"
set stop2 = "$&low2"
set stop3 = "$&low3"
destroy all

* z sweeps, 60 mV down in 0.25 mV steps
dc vz1 $start1 $stop1 -0.25m
wrdata sweep_cdta_input.dat i(vfb1)
destroy all
dc vz2 $start2 $stop2 -0.25m
wrdata sweep_cdta_second.dat i(vfb2)
destroy all
dc vz3 $start3 $stop3 -0.25m
wrdata sweep_cdta_third.dat i(vfb3)
.endc
.end
