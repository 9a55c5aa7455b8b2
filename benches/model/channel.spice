* cocshaper model check: the channel on transistors at code 16
Vdd vdd 0 {vdd}
.include ../include/sources.spice
Xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd 0 cocshaper
.include charges.spice
