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

From the last whole run of the sign-off (`make check` on the schematic netlists at tt,
ss_cold and ff_hot, with 30 fixed-seed mismatch samples at tt). Every figure here is from the
schematic; nothing is drawn or extracted yet, and there is no model yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| shape_peak_tt, 100 fC peak | 72 to 88 mV | 80.1 mV | tt | met |
| shape_peaking_tt, 100 fC peaking time | 0.95 to 1.05 us | 1.021 us | tt | met |
| shape_peak | 60 to 100 mV | 67.7 mV | ss_cold (86.1 at ff_hot) | met |
| shape_peaking | 0.80 to 1.25 us | 1.093 us | ss_cold (0.988 at ff_hot) | met |
| shape_peaking_mismatch | 0.90 to 1.10 us | 1.049 us | tt, 30 samples | met |
| trim_peaking, after trim at 27 C | 0.97 to 1.03 us | 1.007 us | ff_hot | met |
| peaking_drift, -20 to 85 C | within 20 % | +14.0 % | ff_hot at 85 C | met |
| inl, 5 to 500 fC | at most 1 % | 2.05 % | ff_hot (1.74 at tt) | pending |
| dynamic_range | at least 46 dB | 46.09 dB | tt | met |
| baseline_offset, sigma | at most 3.333 % | 7.77 % | tt, 30 samples | pending |
| supply_power at 1.2 V | at most 150 uW | 96.8 uW | tt | met |
| input_loop_margin, idle and 20 uA | at least 45 deg | 48.4 deg | tt at 20 uA | met (see input_regulation) |
| integrator_loop_margin | at least 45 deg | 82.9 deg | ff_hot | met |
| startup_peak, after a supply ramp | 60 to 100 mV | 64.1 mV | ss_cold | met |
| model_agreement | within 3 % | | | model not built |
| logic and flow rows | | | | trim register not built |
| baseline_level (own), mean and 3 sigma | within 10 % | -24.6 % | tt, 30 samples | pending |
| baseline_level_corners (own) | within 3.333 % | -14.1 % | ss_cold | pending |
| trim_span_fast (own), code 16 to 31 | at most -25 % | -16.2 % | tt | pending |
| trim_span_slow (own), code 16 to 0 | at least 25 % | +78.0 % | tt | met |
| input_regulation (own), loop gain at 20 uA | 1 | 0 | ss_cold | pending |

The run ended with `SIGNOFF OPEN`: every failure is on the pending list. Stretch rows, which
gate nothing: INL 2.05 % against 0.5 %, dynamic range 46.1 dB against 52 dB.

Rows not met, and every part not built yet, are listed in `signoff/pending` with their
figures and reasons. `doc/datasheet.rst` has the full table, `doc/design_notes.rst` the
design and its failures, and `doc/design_review.rst` the review findings.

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
