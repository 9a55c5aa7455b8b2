# cocshaper

cocshaper is the pulse shaper of one radiation-detector readout channel on IHP SG13G2. It
takes the detector's charge, 5 to 500 fC delivered as a current impulse behind 10 pF, and
shapes it in current mode into a semi-Gaussian CR-(RC)^2 pulse that peaks 1.00 us after the
charge. The shaping is done by three current differencing transconductance amplifiers
(CDTA) used as lossy integrators on grounded cap_cmim capacitors, so every time constant is
C/G and one trimmed bias current sets every G. A 5-bit DAC trims the peaking time in
production, a mirror output stage with current gain drives an rppd load into the ADC's 1 pF
sampling capacitor, and a slow baseline holder keeps the output's resting level at 100 mV.
The channel runs from 1.08 to 1.32 V on sg13_lv devices over -20 to 85 C.

```
            10 pF                                                                  1 pF (ADC)
 detector ---||---+                                                                  |
   i_det          |  in  +------------+ i1 +------------+ 4 x i2 +------------+ i3 +--------------+ out
                  +----->| cdta_input |--->| cdta_second|------->| cdta_third |--->| output_stage |--+--> v_out
                         | 3 units    |    | 1 unit     |        | 3 units    |  +>| x9.5, 30 k   |  |
                         | 30 pF      |    | 10 pF      |        | 30 pF      |  | +------^-------+  |
                         +-----^------+    +-----^------+        +-----^------+  |  ibo   |          |
                               |                 |                     |         +--------+------+   |
                               |                 |                     |  corr   |baseline_holder|<--+
                               |                 |                     |         | 40 pF, 1 kHz  |
                               | it1, ib1        | it2, ib2            | it3, ib3+-------^-------+
                         +-----+-----------------+---------------------+-----------------+ ibl ----+
   iref 1 uA ----------->|           bias_dac: I_trim = I_unit (4 + code), copied to every tail   |
   trim[4:0] ----------->|           fixed currents for references, cascodes, output and holder |
                         +------------------------------------------------------------------------+
```

## Results

From the last whole run of the sign-off, `.ci/run` on a clean clone (`make check`: the three
configurations at tt, ss_cold and ff_hot, with 30 fixed-seed mismatch samples at tt), which
took about 8 min on 8 cores. The channel's figures are from the schematics. The two drawn
integrators are judged extracted in their own configurations, which both end in
`SIGNOFF PASS`; inside the channel they are still simulated as schematics (see the pending
list). There is no model yet.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| shape_peak_tt, 100 fC peak | 72 to 88 mV | 82.3 mV | tt | schematic | met |
| shape_peaking_tt, 100 fC peaking time | 0.95 to 1.05 us | 1.007 us | tt | schematic | met |
| shape_peak | 60 to 100 mV | 87.6 mV | ss_cold (74.4 at ff_hot) | schematic | met |
| shape_peaking | 0.80 to 1.25 us | 1.001 us | ss_cold (1.037 at ff_hot) | schematic | met |
| shape_peaking_mismatch | 0.90 to 1.10 us | 1.018 us | tt, 30 samples | schematic | met |
| trim_peaking, after trim at 27 C | 0.97 to 1.03 us | 1.007 us | tt (0.995 to 1.007) | schematic | met |
| peaking_drift, -20 to 85 C | within 20 % | +15.3 % | tt at 85 C | schematic | met |
| inl, 5 to 500 fC | at most 1 % | 0.51 % | ss_cold | schematic | met |
| dynamic_range | at least 46 dB | 46.73 dB | tt | schematic | met |
| baseline_offset, sigma | at most 3.333 % | 0.65 % | tt, 30 samples | schematic | met |
| supply_power at 1.2 V | at most 150 uW | 110.1 uW | tt | schematic | met |
| input_loop_margin, idle and 20 uA | at least 45 deg | 49.8 deg | ss_cold at 20 uA | schematic | met |
| integrator_loop_margin | at least 45 deg | 76.8 deg | ff_hot | schematic | met |
| baseline_loop_margin | at least 45 deg | 88.8 deg | ff_hot | schematic | met |
| startup_peak, after a supply ramp | 60 to 100 mV | 88.2 mV | ss_cold | schematic | met |
| integrator_tau, cdta_second | 0.30 to 0.62 us | 0.370 us | tt (to 0.377) | extracted | met |
| integrator_tau, cdta_third | 0.30 to 0.62 us | 0.356 us | tt (to 0.360) | extracted | met |
| model_agreement | within 3 % | | | | model not built |
| logic and flow rows | | | | | trim register not built |
| baseline_level (own), mean and 3 sigma | within 10 % | 2.07 % | tt, 30 samples | schematic | met |
| baseline_level_corners (own) | within 3.333 % | -1.17 % | ff_hot | schematic | met |
| startup_baseline (own) | within 1 % | +0.29 % | ss_cold | schematic | met |
| supply_step (own), 20 mV at idle | at most 1 % | 0.92 % | ss_cold | schematic | met |
| input_regulation (own), loop gain at 20 uA | 1 | 1 | every corner | schematic | met |
| second_tau_span_fast (own), C/G at code 31 | at most -25 % | -25.3 % | tt | schematic | met |
| third_tau_span_fast (own), C/G at code 31 | at most -25 % | -26.6 % | tt | schematic | met |
| second and third tau span at code 0 (own) | at least 25 % | +224 % | tt | schematic | met |
| trim_span_fast (own), peaking time at code 31 | at most -25 % | -18.5 % | tt | schematic | pending |
| trim_span_slow (own), peaking time at code 0 | at least 25 % | +157 % | tt | schematic | met |

The channel's configuration ended with `SIGNOFF OPEN` (25 of 32 rows met, every failure on
the pending list), and both drawn blocks with `SIGNOFF PASS`: zero DRC errors, an LVS match and
integrator_tau met at the three corners. The planted faults were caught (the holder's swapped
gate labels by shape_peak, a typo in the third CDTA's common-centroid order by LVS), the
project's own LU.b and wide-metal spacing check passed on both layouts, and 195 tests passed.
Stretch rows, which gate nothing: INL 0.51 % against 0.5 %, dynamic range 46.73 dB against
52 dB.

Rows not met, and every part not built yet, are listed in `signoff/pending` with their
figures and reasons. `doc/datasheet.rst` has the full table, `doc/design_notes.rst` the
design, its failures and the range crossings, and `doc/design_review.rst` the review findings.

## Set-up

The project needs the machine's own tools: ngspice 45, xschem, Magic, GNU make, Python 3 with
numpy and KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off
command `signoff`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL`
fails the build.

Main job, which shapes 100 fC and 500 fC at typical and writes `build/pulse/pulse.png`:

    make pulse

Tests, which build the netlists from the schematics and the two drawn blocks from their Magic
scripts, run `signoff run` whole on each configuration in `signoff/`, measure the kit's LU.b
and wide-metal spacing rules on the drawn blocks, and run the project's own tests:

    make check

`.ci/run` installs the Python packages (pytest, matplotlib, numpy, klayout), checks that the
machine's tools are there and runs `make check`.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/*.sch` | leaf cells, drawn in xschem, with the reason for each size beside its device |
| `cells/netlist.sh` | netlists a leaf cell with xschem into a plain subcircuit |
| `spice/cocshaper.spice` | the channel, hand-written SPICE |
| `layout/` | Magic scripts of the two drawn integrators, the EXTBlock fix-up and the plot scripts |
| `benches/` | ngspice decks of the sign-off benches and the block benches |
| `python/cocshaper/` | trim procedure, INL, linear range, offset sensitivity, pulse plot, own IHP rule check |
| `signoff/` | the three configurations, the locked limits and the pending list |
| `tests/` | the project's tests, their small input cases and the planted faults |
| `doc/` | datasheet, design notes, design review, plots |

Other make targets: `netlists`, `layout`, `rules` (LU.b and the wide-metal spacing on the
drawn blocks), `crossings` (the shortest benches at the range crossings), `compression` (each
stage's gain compression at its 500 fC peak), `linear-range` (the transconductors' 2 % linear
range against each stage's peak), `supply-split` (idle current by block), `offset-sensitivity`
(each transistor's share of the channel's offset) and `test` (the Python tests alone).
