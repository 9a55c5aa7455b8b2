* cocshaper loop: phase margin of the input regulated cascode and of the three lossy-integrator loops
.param trimcode = 16
.param drawn = 0

Vdd vdd 0 {vdd}
.include $ROOT/benches/include/sources.spice
.include $ROOT/spice/cocshaper.spice

* the channel with every loop broken for AC and closed for DC
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac
X1 in sense z1 fb1 i1 it1 ib1 vdd 0 cdta_input
X2 i1 z2 fb2 i2 it2 ib2 vdd 0 cdta_second
X3 i2 z3 fb3 i3 it3 ib3 vdd 0 cdta_third
Xout i3 out ibo vdd 0 output_stage
Cdet in 0 10p
Cadc out 0 1p

* input loop: voltage injection between in and the amplifier's gate, whose impedance is far above in's
Vinj sense in DC 0 AC 1

* the cascode's extra current at the 500 fC peak, drawn from in and returned into z1 so z1 keeps its bias
Idrawn in 0 {drawn}
Ireturn vdd z1 {drawn}

* detector charge for the input time constant, 5 ns edges and 10 ns flat top as in the pulse bench
.param charge = 0
Icharge in 0 PWL(0 0 2u 0 2.005u {charge/15n} 2.015u {charge/15n} 2.02u 0)

* integrator loops: each feedback copy reaches z through 1 GH for DC and is grounded for AC through 1 F
Vfb1 fb1 fb1x 0
Lfb1 fb1x z1 1G
Cfb1 fb1x 0 1
Iinj1 0 z1 DC 0 AC 0
Vfb2 fb2 fb2x 0
Lfb2 fb2x z2 1G
Cfb2 fb2x 0 1
Iinj2 0 z2 DC 0 AC 0
Vfb3 fb3 fb3x 0
Lfb3 fb3x z3 1G
Cfb3 fb3x 0 1
Iinj3 0 z3 DC 0 AC 0

* baseline holder loop: the correction reaches i3 through 1 GH for DC and is grounded for AC through 1 F
Xbl out corrh ibl vdd 0 baseline_holder
Vcorr corrh corrx 0
Lcorr corrx i3 1G
Ccorr corrx 0 1
Iinj4 0 i3 DC 0 AC 0

.control
set num_threads=1

* input loop idle, T = -v(in)/v(sense)
ac dec 50 10k 10g
let tin = -v(in)/v(sense)
let gain = db(tin)
let phase = 180/pi*cph(tin)
meas ac fin when gain=0 fall=1
meas ac pin find phase at=fin
let pm_idle = 180 + pin
let fin_mhz = fin/1e6
echo "input_ugf_idle_mhz = $&fin_mhz"
echo "input_pm_deg = $&pm_idle"

* input loop with 20 uA through the cascode
* with too little headroom the loop gain never reaches 0 dB, so the cascode no longer regulates
alterparam drawn = 20u
reset
ac dec 50 10k 10g
let tin = -v(in)/v(sense)
let gain = db(tin)
let phase = 180/pi*cph(tin)
let gain_max = vecmax(gain)
let regulates = 0
if gain_max > 0
  let regulates = 1
end
echo "input_gain_20ua_db = $&gain_max"
echo "input_regulates_20ua = $&regulates"
if gain_max > 0
  meas ac fin20 when gain=0 fall=1
  meas ac pin20 find phase at=fin20
  let pm_loaded = 180 + pin20
  let fin20_mhz = fin20/1e6
  echo "input_ugf_20ua_mhz = $&fin20_mhz"
  echo "input_pm_deg = $&pm_loaded"
end

* input time constant: the charge's mean time on the detector capacitance,
* from the area of the dip on in, idle (5 fC) and at the 500 fC peak.
* The integrator and holder loops are closed for it, since the 1 F grounds stall
* the transient's first step.
alterparam drawn = 0
alterparam charge = 5f
reset
alter lfb1 = 1n
alter cfb1 = 1f
alter lfb2 = 1n
alter cfb2 = 1f
alter lfb3 = 1n
alter cfb3 = 1f
alter lcorr = 1n
alter ccorr = 1f
tran 0.5n 2.6u 0 0.5n
meas tran rest5 avg v(in) from=1.5u to=2u
let dip5 = rest5 - v(in)
meas tran area5 integ dip5 from=2u to=2.6u
let tau5 = area5*10p/5f*1e9
echo "input_tau_ns = $&tau5"
alterparam charge = 500f
reset
alter lfb1 = 1n
alter cfb1 = 1f
alter lfb2 = 1n
alter cfb2 = 1f
alter lfb3 = 1n
alter cfb3 = 1f
alter lcorr = 1n
alter ccorr = 1f
tran 0.5n 2.6u 0 0.5n
meas tran rest500 avg v(in) from=1.5u to=2u
let dip500 = rest500 - v(in)
meas tran area500 integ dip500 from=2u to=2.6u
let tau500 = area500*10p/500f*1e9
echo "input_tau_ns = $&tau500"

* integrator loops, T = -i(fb)/i(inj), since fb sources current into z that falls as z rises, each in turn
alterparam charge = 0
reset
alter lfb1 = 1G
alter cfb1 = 1
alter lfb2 = 1G
alter cfb2 = 1
alter lfb3 = 1G
alter cfb3 = 1
alter lcorr = 1G
alter ccorr = 1
alter Vinj ac = 0
alter Iinj1 ac = 1
ac dec 50 1k 1g
let t1 = -i(vfb1)
let gain = db(t1)
let phase = 180/pi*cph(t1)
meas ac f1 when gain=0 fall=1
meas ac p1 find phase at=f1
alter Iinj1 ac = 0
alter Iinj2 ac = 1
ac dec 50 1k 1g
let t2 = -i(vfb2)
let gain = db(t2)
let phase = 180/pi*cph(t2)
meas ac f2 when gain=0 fall=1
meas ac p2 find phase at=f2
alter Iinj2 ac = 0
alter Iinj3 ac = 1
ac dec 50 1k 1g
let t3 = -i(vfb3)
let gain = db(t3)
let phase = 180/pi*cph(t3)
meas ac f3 when gain=0 fall=1
meas ac p3 find phase at=f3
let pm1 = 180 + ac3.p1
let pm2 = 180 + ac4.p2
let pm3 = 180 + p3
let worst = pm1
if pm2 < worst
  let worst = pm2
end
if pm3 < worst
  let worst = pm3
end
echo "integrator1_pm = $&pm1"
echo "integrator2_pm = $&pm2"
echo "integrator3_pm = $&pm3"
echo "integrator_pm_deg = $&worst"

* baseline holder loop, T = -i(vcorr)/i(inj), since the holder sinks more from i3 as out rises
alter Iinj3 ac = 0
alter Iinj4 ac = 1
ac dec 20 1 100meg
let tbl = -i(vcorr)
let gain = db(tbl)
let phase = 180/pi*cph(tbl)
meas ac fbl when gain=0 fall=1
meas ac pbl find phase at=fbl
let pm_bl = 180 + pbl
let fbl_khz = fbl/1e3
echo "baseline_ugf_khz = $&fbl_khz"
echo "baseline_pm_deg = $&pm_bl"
.endc
.end
