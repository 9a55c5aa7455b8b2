* bits of .param trimcode, bit0 the least significant

.param bit0 = {trimcode - 2*floor(trimcode/2)}
.param bit1 = {floor(trimcode/2) - 2*floor(trimcode/4)}
.param bit2 = {floor(trimcode/4) - 2*floor(trimcode/8)}
.param bit3 = {floor(trimcode/8) - 2*floor(trimcode/16)}
.param bit4 = {floor(trimcode/16) - 2*floor(trimcode/32)}
