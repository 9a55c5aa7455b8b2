* model record: 100 equal charges at a fixed rate, the first 5 us in; the including
* deck sets charge, period and last (the time of the last charge)
Idet in 0 PULSE(0 {charge/15n} 5u 5n 5n 10n {period} 100)
Cdet in 0 10p
Cadc out 0 1p
