* cdta_second integrator: tau at codes 16, 0 and 31, fed by the trim DAC and loaded by cdta_third
.param trimcode = 16

* supply, stepped by 20 mV at 20 us with a 100 ns edge for the supply check
Vdd vdd 0 PWL(0 {vdd} 20u {vdd} 20.1u {vdd+0.02})

.include $ROOT/benches/include/sources.spice

* neighbours as fixtures, for the configuration that judges this block alone
.include $ROOT/build/netlist/bias_dac.spice
.include $ROOT/build/netlist/cdta_third.spice
.include $ROOT/build/netlist/output_stage.spice

Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac

* The input stage's 1.9 uA standing current is drawn from its fixed bias ib1,
* so it is modelled as a copy of ib1 into a replica of the input stage's bias
* diodes. It then follows process and supply as the input stage's does.
Vib1 ib1 ib1_diode 0
XMBC1 ib1_diode ib1_diode nb1 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMB1 nb1 nb1 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMT1 it1 it1 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=6
Fstanding vdd inp Vib1 2.47
Isignal vdd inp DC 0 AC 1

Xdut inp z fb forward it2 ib2 vdd 0 cdta_second
* feedback copy: closed for DC through 1 GH, grounded for AC through 1 F, so the
* AC run sees the open loop; closed for the transient
Vfb fb fbl 0
Lfb fbl z 1G
Cfb fbl 0 1
Iinj 0 z DC 0 AC 0

Vsense forward i2 0

* next stage as load
Xnext i2 z3 z3 i3 it3 ib3 vdd 0 cdta_third
Xout i3 out ibo vdd 0 output_stage
Cadc out 0 1p

* wiring between blocks, as in the channel
Cw_i1 inp 0 20f
Cw_i2 i2 0 20f
Cw_it2 it2 0 15f
Cw_it3 it3 0 15f

.control
set num_threads=1

* tau = C/G with the feedback copy open for AC: G from the feedback copy's
* current against z, C from z's admittance, both at 10 kHz
foreach code 16 0 31
  alterparam trimcode = $code
  reset
  alter Isignal ac = 0
  alter Iinj ac = 1
  ac lin 3 10k 12k
  let transconductance = -real(i(vfb)/v(z))
  let capacitance = imag(1/v(z))/(2*pi*frequency)
  let tau_vector = 1e6*capacitance/transconductance
  let tau = tau_vector[0]
  set tau$code = "$&tau"
  if $code = 16
    let copy_ratio = real(i(vsense)/i(vfb))
    let dc_gain = abs(copy_ratio[0])
    set dc_gain16 = "$&dc_gain"
    let c_pf = capacitance[0]*1e12
    set c_pf16 = "$&c_pf"
  end
  destroy all
end

* supply step at idle, code 16: largest excursion of the forward copy, and the
* part left 2 us after the edge, which the next stages do not filter away
alterparam trimcode = 16
reset
alter Iinj ac = 0
alter lfb = 1n
alter cfb = 1f
tran 5n 40u 0 5n
let forward = i(vsense)
meas tran idle avg forward from=19u to=20u
meas tran high max forward from=20u to=40u
meas tran low min forward from=20u to=40u
let shift_na = max(high - idle, idle - low)*1e9
* the standing currents all follow the fixed bias, so the late part is taken
* against the idle current scaled as the fixed bias ib1 moved
let bias = i(vib1)
meas tran bias_before avg bias from=19u to=20u
meas tran bias_after avg bias from=35u to=40u
let tracked = idle*bias_after/bias_before
meas tran late_high max forward from=22u to=40u
meas tran late_low min forward from=22u to=40u
let late_na = max(late_high - tracked, tracked - late_low)*1e9
let bias_pct = 100*(bias_after/bias_before - 1)
let idle_ua = idle*1e6

let tau16 = $tau16
let tau0 = $tau0
let tau31 = $tau31
let span_fast = 100*(tau31/tau16 - 1)
let span_slow = 100*(tau0/tau16 - 1)
* late part as a share of the stage's own 500 fC output peak, 4 x 0.46 uA
let share = 100*late_na/1840
echo "forward_idle_ua = $&idle_ua"
echo "dc_gain = $dc_gain16"
echo "z_capacitance_pf = $c_pf16"
echo "tau_us = $&tau16"
echo "tau_code0_us = $&tau0"
echo "tau_code31_us = $&tau31"
echo "tau_span_fast_pct = $&span_fast"
echo "tau_span_slow_pct = $&span_slow"
echo "supply_shift_na = $&shift_na"
echo "supply_bias_step_pct = $&bias_pct"
echo "supply_late_na = $&late_na"
echo "supply_share_pct = $&share"
.endc
.end
