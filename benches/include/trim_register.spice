* cocshaper trim code loaded through the trim register, its outputs on the trim pins through 1 kOhm
* expects .param trimcode, a supply on node vdd and .model trim_register (d_cosim on trim_reg_cosim)

.include trim_code.spice

* Tester, on a 40 ns sclk: reset until 20 ns, the code MSB first on the rising edges at 60 to
* 220 ns, load on the edge at 260 ns, then five more edges that shift the code back out on sdo.
* sdi and load change on the falling edges, half a period away from the active edge.
Vrst_n rst_n 0 PWL(0 0 20n 0 22n {vdd})
Vsclk sclk 0 PWL(0 0 59n 0 61n {vdd} 79n {vdd} 81n 0 99n 0 101n {vdd} 119n {vdd} 121n 0
+ 139n 0 141n {vdd} 159n {vdd} 161n 0 179n 0 181n {vdd} 199n {vdd} 201n 0
+ 219n 0 221n {vdd} 239n {vdd} 241n 0 259n 0 261n {vdd} 279n {vdd} 281n 0
+ 299n 0 301n {vdd} 319n {vdd} 321n 0 339n 0 341n {vdd} 359n {vdd} 361n 0
+ 379n 0 381n {vdd} 399n {vdd} 401n 0 419n 0 421n {vdd} 439n {vdd} 441n 0
+ 459n 0 461n {vdd} 479n {vdd} 481n 0)
Vsdi sdi 0 PWL(0 0 39n 0 41n {vdd*bit4} 79n {vdd*bit4} 81n {vdd*bit3} 119n {vdd*bit3}
+ 121n {vdd*bit2} 159n {vdd*bit2} 161n {vdd*bit1} 199n {vdd*bit1} 201n {vdd*bit0}
+ 239n {vdd*bit0} 241n 0)
Vload load 0 PWL(0 0 239n 0 241n {vdd} 279n {vdd} 281n 0)

* One threshold at vdd/2. A band between in_low and in_high would pass an unknown state,
* and 0 -> x -> 1 is two rising edges to the register.
Atester [rst_n load sdi sclk] [rst_n_d load_d sdi_d sclk_d] tester_levels
.model tester_levels adc_bridge in_low={vdd/2} in_high={vdd/2}

Aregister [rst_n_d load_d sdi_d sclk_d] [sdo_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_register

* register outputs at CMOS levels of the supply
Alevels [sdo_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [sdo_level trim4_level trim3_level trim2_level trim1_level trim0_level] register_levels
.model register_levels dac_bridge out_low=0 out_high={vdd}

* d_cosim holds its outputs at 0 through the operating point, and any code step leaves the
* channel settling for tens of us (the pulse at 5 us would move by several ns). The pins
* therefore carry the code under test through the operating point, reset and shift-in, and
* follow the register from 270 ns on, once its load has reached its outputs.
Vstart start 0 PWL(0 1 269n 1 271n 0)
Btrim0 trim0_drive 0 V = v(trim0_level) + (v(vdd)*{bit0} - v(trim0_level))*v(start)
Btrim1 trim1_drive 0 V = v(trim1_level) + (v(vdd)*{bit1} - v(trim1_level))*v(start)
Btrim2 trim2_drive 0 V = v(trim2_level) + (v(vdd)*{bit2} - v(trim2_level))*v(start)
Btrim3 trim3_drive 0 V = v(trim3_level) + (v(vdd)*{bit3} - v(trim3_level))*v(start)
Btrim4 trim4_drive 0 V = v(trim4_level) + (v(vdd)*{bit4} - v(trim4_level))*v(start)
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
