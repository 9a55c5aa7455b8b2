* cdta_third integrator as drawn: tau at code 16, fed by the trim DAC and loaded by the output stage
.param trimcode = 16

Vdd vdd 0 {vdd}

.include $ROOT/benches/include/sources.spice

* The neighbours are not drawn yet, so their schematics are included here as
* fixtures; only cdta_third is a cell of the drawn configuration.
.include $ROOT/build/netlist/bias_dac.spice
.include $ROOT/build/netlist/output_stage.spice
.include $ROOT/build/netlist/baseline_holder.spice

Xdac iref trim4 trim3 trim2 trim1 trim0 it1 it2 it3 ib1 ib2 ib3 ibo ibl vdd 0 bias_dac

* second stage's standing 2.8 uA, a copy of ib2 into a replica of its bias diodes
Vib2 ib2 ib2_diode 0
XMBC2 ib2_diode ib2_diode nb2 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
XMB2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMT1 it1 it1 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=6
XMT2 it2 it2 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=2
XMB1 ib1 ib1 nb1 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMB1B nb1 nb1 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
Fstanding vdd inp Vib2 3.64

Xdut inp z fb forward it3 ib3 vdd 0 cdta_third
* feedback copy closed for DC through 1 GH and grounded for AC through 1 F
Vfb fb fbl 0
Lfb fbl z 1G
Cfb fbl 0 1
Iinj 0 z DC 0 AC 1

Vsense forward i3 0

* next stage as load, with the holder that keeps its input at the channel's level
Xnext i3 out ibo vdd 0 output_stage
Xhold out i3 ibl vdd 0 baseline_holder
Cadc out 0 1p

* wiring between blocks, as in the channel
Cw_i2 inp 0 20f
Cw_i3 i3 0 20f
Cw_it3 it3 0 15f

.control
set num_threads=1

* tau = C/G at 10 kHz: G from the feedback copy's current against z, C from z's admittance
ac lin 3 10k 12k
let transconductance = -real(i(vfb)/v(z))
let capacitance = imag(1/v(z))/(2*pi*frequency)
let tau_vector = 1e6*capacitance/transconductance
let tau = tau_vector[0]
let copy_ratio = real(i(vsense)/i(vfb))
let dc_gain = abs(copy_ratio[0])
let c_pf = capacitance[0]*1e12
let g_us = transconductance[0]*1e6
echo "dc_gain = $&dc_gain"
echo "z_capacitance_pf = $&c_pf"
echo "z_transconductance_us = $&g_us"
echo "tau_us = $&tau"
.endc
.end
