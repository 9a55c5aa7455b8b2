* cocshaper compression: each stage's peak gain at its own 500 fC peak against 10 fC, code 16
.param trimcode = 16
.param charge = 500f

Vdd vdd 0 {vdd}

* each stage under test has its own DAC and its own 1 uA reference
* ngspice resolves these paths from this file's folder
.include ../include/sources.spice
Iref2 0 iref2 1u
Rref2 iref2 0 100meg
Cref2 iref2 0 1p
Iref3 0 iref3 1u
Rref3 iref3 0 100meg
Cref3 iref3 0 1p

* first stage: the detector's charge behind 10 pF at 5 us, loaded by the second stage
Xdac1 iref trim4 trim3 trim2 trim1 trim0 it1a it2a it3a ib1a ib2a ib3a iboa ibla vdd 0 bias_dac
Idet in 0 PWL(0 0 5u 0 5.005u {charge/15n} 5.015u {charge/15n} 5.02u 0)
Cdet in 0 10p
X1 in in z1 z1 first it1a ib1a vdd 0 cdta_input
Vfirst first i1a 0
X2a i1a z2a z2a i2a it2a ib2a vdd 0 cdta_second
X3a i2a z3a z3a i3a it3a ib3a vdd 0 cdta_third
Xouta i3a outa iboa vdd 0 output_stage
Xbla outa i3a ibla vdd 0 baseline_holder

* second stage: the first stage's standing current, a copy of ib1 as in the input
* stage, and its 500 fC output, a first-order decay of 1.1 uA with tau 0.45 us
Xdac2 iref2 trim4 trim3 trim2 trim1 trim0 it1b it2b it3b ib1b ib2b ib3b ibob iblb vdd 0 bias_dac
Vib1b ib1b ib1b_diode 0
XMBC1b ib1b_diode ib1b_diode nb1b 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMB1b nb1b nb1b 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMT1b it1b it1b 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=6
Fstanding2 vdd inp2 Vib1b 2.47
Bpulse2 vdd inp2 I = {charge/500f}*1.1u*u(time-5u)*(1 - exp(-(time-5u)/20n))*exp(-(time-5u)/0.45u)
X2b inp2 z2b z2b second it2b ib2b vdd 0 cdta_second
Vsecond second i2b 0
X3b i2b z3b z3b i3b it3b ib3b vdd 0 cdta_third
Xoutb i3b outb ibob vdd 0 output_stage
Xblb outb i3b iblb vdd 0 baseline_holder

* third stage: four times the second stage's standing current, a copy of ib2,
* and its 500 fC output, t/tau exp(1 - t/tau) peaking at 1.84 uA with tau 0.4 us
Xdac3 iref3 trim4 trim3 trim2 trim1 trim0 it1c it2c it3c ib1c ib2c ib3c iboc iblc vdd 0 bias_dac
Vib2c ib2c ib2c_diode 0
XMBC2c ib2c_diode ib2c_diode nb2c 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
XMB2c nb2c nb2c 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMT1c it1c it1c 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=6
XMT2c it2c it2c 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=2
XMB1c ib1c ib1c nb1c 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
XMB1cb nb1c nb1c 0 0 sg13_lv_nmos w=2u l=8u ng=1 m=10
Fstanding3 vdd inp3 Vib2c 3.64
Bpulse3 vdd inp3 I = {charge/500f}*1.84u*u(time-5u)*((time-5u)/0.4u)*exp(1 - (time-5u)/0.4u)
X3c inp3 z3c z3c third it3c ib3c vdd 0 cdta_third
Vthird third i3c 0
Xoutc i3c outc iboc vdd 0 output_stage
Xblc outc i3c iblc vdd 0 baseline_holder

* wiring between blocks, as in the channel
Cw_i1 i1a 0 20f
Cw_i2 inp2 0 20f
Cw_i3 inp3 0 20f

.control
set num_threads=1
save i(vfirst) i(vsecond) i(vthird)

* peak of each stage's output current above its standing value, at 10 fC and 500 fC
foreach q 10 500
  let coulomb = $q*1e-15
  alterparam charge = $&coulomb
  reset
  tran 2n 10u 0 2n
  let first = i(vfirst)
  let second = i(vsecond)
  let third = i(vthird)
  meas tran base1 avg first from=4u to=5u
  meas tran top1 max first from=5u to=10u
  meas tran base2 avg second from=4u to=5u
  meas tran top2 max second from=5u to=10u
  meas tran base3 avg third from=4u to=5u
  meas tran top3 max third from=5u to=10u
  let swing1 = top1 - base1
  let swing2 = top2 - base2
  let swing3 = top3 - base3
  set first$q = "$&swing1"
  set second$q = "$&swing2"
  set third$q = "$&swing3"
  destroy all
end

* compression: loss of peak gain at 500 fC against 10 fC, in %
let compression1 = 100*(1 - ($first500/500)/($first10/10))
let compression2 = 100*(1 - ($second500/500)/($second10/10))
let compression3 = 100*(1 - ($third500/500)/($third10/10))
let peak1 = $first500*1e6
let peak2 = $second500*1e6
let peak3 = $third500*1e6
echo "compression_first_peak500_ua = $&peak1"
echo "compression_second_peak500_ua = $&peak2"
echo "compression_third_peak500_ua = $&peak3"
echo "compression_first_pct = $&compression1"
echo "compression_second_pct = $&compression2"
echo "compression_third_pct = $&compression3"
.endc
