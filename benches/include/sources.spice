* cocshaper testbench sources: 1 uA reference and static trim code
* expects .param trimcode and a supply on node vdd

* 1 uA reference with its source's own leakage and capacitance
Iref 0 iref 1u
Rref iref 0 100meg
Cref iref 0 1p

* trim code, static CMOS levels through 1 kOhm
* the levels follow vdd, so they hold their code through a supply ramp and in every DC analysis
.param bit0 = {trimcode - 2*floor(trimcode/2)}
.param bit1 = {floor(trimcode/2) - 2*floor(trimcode/4)}
.param bit2 = {floor(trimcode/4) - 2*floor(trimcode/8)}
.param bit3 = {floor(trimcode/8) - 2*floor(trimcode/16)}
.param bit4 = {floor(trimcode/16) - 2*floor(trimcode/32)}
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
