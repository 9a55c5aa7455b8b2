* cocshaper model parameters: small-signal transfer of each block in place, code 16

Vdd vdd 0 {vdd}
.include ../include/sources.spice

* the channel's blocks, an ammeter at each stage output and a current injection at each input
Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac
Cdet in 0 10p
Iin in 0 DC 0 AC 0
X1 in in z1 z1 s1 it1 ib1 vdd 0 cdta_input
Vsense1 s1 i1 0
Iinj1 0 i1 DC 0 AC 0
X2 i1 z2 z2 s2 it2 ib2 vdd 0 cdta_second
Vsense2 s2 i2 0
Iinj2 0 i2 DC 0 AC 0
X3 i2 z3 z3 s3 it3 ib3 vdd 0 cdta_third
Vsense3 s3 i3 0
Iinj3 0 i3 DC 0 AC 0
Xout i3 out ibo vdd 0 output_stage
Xbl out i3 ibl vdd 0 baseline_holder
Cadc out 0 1p
Iinjout 0 out DC 0 AC 0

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
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let v_in = v(in)
let v_out = v(out)
echo "resting_in_v = $&v_in"
echo "resting_out_v = $&v_out"

* detector current drawn from in: in's voltage and the first stage's output
alter Iin ac = 1
ac dec 20 10 100meg
wrdata ac_input.dat v(in) i(vsense1)
destroy all

alter Iin ac = 0
alter Iinj1 ac = 1
ac dec 20 10 100meg
wrdata ac_second.dat i(vsense2)
destroy all

alter Iinj1 ac = 0
alter Iinj2 ac = 1
ac dec 20 10 100meg
wrdata ac_third.dat i(vsense3)
destroy all

* output stage with the holder's loop closed, then the impedance at out
alter Iinj2 ac = 0
alter Iinj3 ac = 1
ac dec 20 10 100meg
wrdata ac_output.dat v(out)
destroy all

alter Iinj3 ac = 0
alter Iinjout ac = 1
ac dec 20 10 100meg
wrdata ac_load.dat v(out)
.endc
