* one charge at the including deck's trim code, loaded through the trim register, prints peaking_us
* expects .param trimcode and .param charge (100f for the trim itself)

Vdd vdd 0 {vdd}

* detector: the charge at 5 us, 5 ns edges and 10 ns flat top, charge centroid at 5.010 us
Idet in 0 PWL(0 0 5u 0 5.005u {charge/15n} 5.015u {charge/15n} 5.02u 0)

.include reference.spice
.include trim_register.spice
.include channel.spice

.control
set num_threads=1
save v(out) v(vdd) v(sdo_level) v(trim4_level) v(trim3_level) v(trim2_level) v(trim1_level) v(trim0_level)
save v(trim4_drive) v(trim3_drive) v(trim2_drive) v(trim1_drive) v(trim0_drive)
tran 2n 9u 0 2n
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=5.3u to=9u
let peaking = (tpeak - 5.01u)*1e6
echo "peaking_us = $&peaking"

* register's code in reset, code on the pins just before the charge, each level against its rail
meas tran supply find v(vdd) at=4.9u
meas tran reset4 find v(trim4_level) at=150n
meas tran reset3 find v(trim3_level) at=150n
meas tran reset2 find v(trim2_level) at=150n
meas tran reset1 find v(trim1_level) at=150n
meas tran reset0 find v(trim0_level) at=150n
let code_in_reset = 16*(reset4 gt supply/2) + 8*(reset3 gt supply/2) + 4*(reset2 gt supply/2) + 2*(reset1 gt supply/2) + (reset0 gt supply/2)
echo "reset_code = $&code_in_reset"

meas tran level4 find v(trim4_drive) at=4.9u
meas tran level3 find v(trim3_drive) at=4.9u
meas tran level2 find v(trim2_drive) at=4.9u
meas tran level1 find v(trim1_drive) at=4.9u
meas tran level0 find v(trim0_drive) at=4.9u
let high4 = level4 gt supply/2
let high3 = level3 gt supply/2
let high2 = level2 gt supply/2
let high1 = level1 gt supply/2
let high0 = level0 gt supply/2
let code_read = 16*high4 + 8*high3 + 4*high2 + 2*high1 + high0
let error_top = abs(level4 - supply*high4) + abs(level3 - supply*high3)
let error_bottom = abs(level2 - supply*high2) + abs(level1 - supply*high1) + abs(level0 - supply*high0)
let level_error = (error_top + error_bottom)*1000
echo "loaded_code = $&code_read"
echo "trim_level_error_mv = $&level_error"

* sdo ahead of each of the five edges after the load
meas tran sdo4 find v(sdo_level) at=290n
meas tran sdo3 find v(sdo_level) at=330n
meas tran sdo2 find v(sdo_level) at=370n
meas tran sdo1 find v(sdo_level) at=410n
meas tran sdo0 find v(sdo_level) at=450n
let code_out = 16*(sdo4 gt supply/2) + 8*(sdo3 gt supply/2) + 4*(sdo2 gt supply/2) + 2*(sdo1 gt supply/2) + (sdo0 gt supply/2)
echo "readback_code = $&code_out"
.endc
