* cocshaper under test, with the detector's 10 pF and the ADC's 1 pF sampling capacitor
Cdet in 0 10p
Cadc out 0 1p
Xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd 0 cocshaper
