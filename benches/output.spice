* cocshaper output: the output stage's equivalent pole from its input current to out, codes 16, 0 and 31
.param trimcode = 16

Vdd vdd 0 {vdd}
.include $ROOT/benches/include/sources.spice

* The channel's blocks, so the stage stands at the third stage's standing current and the
* holder's correction, with an AC current into its input i3. The detector stays quiet.
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac
Cdet in 0 10p
X1 in in z1 z1 i1 it1 ib1 vdd 0 cdta_input
X2 i1 z2 z2 i2 it2 ib2 vdd 0 cdta_second
X3 i2 z3 z3 i3 it3 ib3 vdd 0 cdta_third
Xout i3 out ibo vdd 0 output_stage
Xbl out i3 ibl vdd 0 baseline_holder
Cadc out 0 1p
Iac 0 i3 DC 0 AC 1

* wiring between blocks, as in the channel
Cw_in in 0 30f
Cw_i1 i1 0 20f
Cw_i2 i2 0 20f
Cw_i3 i3 0 20f
Cw_it1 it1 0 15f
Cw_it2 it2 0 15f
Cw_it3 it3 0 15f

.control
set num_threads=1

* One code a pass. The -3 dB point is taken against the transresistance at 200 kHz, far
* above the holder's 1 kHz crossing and far below the stage's own poles.
foreach code 16 0 31
  alterparam trimcode = $code
  reset
  op
  let diode = @n.xout.xmi.nsg13_lv_nmos[ids]*1e6
  let out_mv = v(out)*1000
  if $code eq 16
    echo "diode_ua = $&diode"
  else
    echo "diode_ua_code$code = $&diode"
  end
  echo "out_idle_mv_code$code = $&out_mv"

  ac dec 40 100k 200meg
  let zt = abs(v(out))
  meas ac zmid find zt at=200k
  let edge = zmid/sqrt(2)
  meas ac f3db when zt=edge fall=1
  let pole = 1e9/(2*pi*f3db)
  let kohm = zmid/1000
  if $code eq 16
    echo "pole_ns = $&pole"
  else
    echo "pole_ns_code$code = $&pole"
  end
  echo "transresistance_kohm_code$code = $&kohm"
  destroy all
end
.endc
.end
