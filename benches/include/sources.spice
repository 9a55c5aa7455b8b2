* cocshaper testbench sources: 1 uA reference and static trim code
* expects .param trimcode and a supply on node vdd

* 1 uA reference with its source's own leakage and capacitance
Iref 0 iref 1u
Rref iref 0 100meg
Cref iref 0 1p

* trim code, CMOS levels through 1 kOhm with 1 ns edges
.param bit0 = {trimcode - 2*floor(trimcode/2)}
.param bit1 = {floor(trimcode/2) - 2*floor(trimcode/4)}
.param bit2 = {floor(trimcode/4) - 2*floor(trimcode/8)}
.param bit3 = {floor(trimcode/8) - 2*floor(trimcode/16)}
.param bit4 = {floor(trimcode/16) - 2*floor(trimcode/32)}
Vtrim0 trim0_drive 0 PWL(0 0 1n {bit0*vdd})
Vtrim1 trim1_drive 0 PWL(0 0 1n {bit1*vdd})
Vtrim2 trim2_drive 0 PWL(0 0 1n {bit2*vdd})
Vtrim3 trim3_drive 0 PWL(0 0 1n {bit3*vdd})
Vtrim4 trim4_drive 0 PWL(0 0 1n {bit4*vdd})
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
