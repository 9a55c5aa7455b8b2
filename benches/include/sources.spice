* cocshaper testbench sources: 1 uA reference and static trim code
* expects .param trimcode and a supply on node vdd

.include reference.spice
.include trim_code.spice

* trim code, static CMOS levels through 1 kOhm
* the levels follow vdd, so they hold their code through a supply ramp and in every DC analysis
Etrim0 trim0_drive 0 vdd 0 {bit0}
Etrim1 trim1_drive 0 vdd 0 {bit1}
Etrim2 trim2_drive 0 vdd 0 {bit2}
Etrim3 trim3_drive 0 vdd 0 {bit3}
Etrim4 trim4_drive 0 vdd 0 {bit4}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
