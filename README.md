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
                         | 4.8 units  |    | 1 unit     |        | 3 units    |  +>| x9.5, 27 k   |  |
                         | 30 pF      |    | 10 pF      |        | 30 pF      |  | +------^-------+  |
                         +-----^------+    +-----^------+        +-----^------+  |  ibo   |          |
                               |                 |                     |         +--------+------+   |
                               |                 |                     |  corr   |baseline_holder|<--+
                               |                 |                     |         | 40 pF, 440 Hz |
                               | it1, ib1        | it2, ib2            | it3, ib3+-------^-------+
                         +-----+-----------------+---------------------+-----------------+ ibl ----+
   iref 1 uA ----------->|           bias_dac: I_trim = I_unit (4 + code), copied to every tail   |
              trim[4:0]  |           fixed currents for references, cascodes, output and holder |
          +----------+ 5 +------------------------------------------------------------------------+
 sclk --->| trim_reg |---^
 sdi  --->| reset 16 |
 load --->|          |---> sdo
 rst_n -->|          |
          +----------+
```

## Results

From the last whole run of the sign-off, `.ci/run` on a clean clone (`make check`: the three
configurations at tt, ss_cold and ff_hot, with 30 fixed-seed mismatch samples at tt), which
took 28 min 19 s on 8 cores. Every channel bench simulates the two drawn integrators,
cdta_second and cdta_third, extracted from their layouts (capacitance only) and the other
four blocks from their schematics; that view is marked "extracted" below. The drawn blocks
are also judged alone in their own configurations. The Verilog-A model is judged against the
channel at each corner, the trim register in Icarus and after the stock OpenROAD flow.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| shape_peak_tt, 100 fC peak | 72 to 88 mV | 85.3 mV | tt | extracted | met |
| shape_peaking_tt, 100 fC peaking time | 0.95 to 1.05 us | 0.981 us | tt | extracted | met |
| shape_peak | 60 to 100 mV | 89.2 mV | ss_cold (79.0 at ff_hot) | extracted | met |
| shape_peaking | 0.80 to 1.25 us | 0.974 us | ss_cold (1.007 at ff_hot) | extracted | met |
| shape_peaking_mismatch | 0.90 to 1.10 us | 0.965 us | tt, 30 samples | extracted | met |
| trim_peaking, after trim at 27 C | 0.97 to 1.03 us | 1.001 us | tt (1.0007 to 1.0012) | extracted | met |
| trim_peaking_charge (own), 5 and 500 fC at the code trimmed at 100 fC | 0.97 to 1.03 us | 0.941 us | ss_cold, 500 fC (1.031 us at 5 fC) | extracted | pending |
| peaking_drift, -20 to 85 C | within 20 % | +13.5 % | ss_cold at 85 C | extracted | met |
| inl, 5 to 500 fC | at most 1 % | 0.48 % | ss_cold | extracted | met |
| dynamic_range | at least 46 dB | 47.30 dB | tt | extracted | met |
| baseline_offset, sigma | at most 3.333 % | 0.50 % | tt, 30 samples | extracted | met |
| supply_power at 1.2 V | at most 150 uW | 123.5 uW | tt | extracted | met |
| input_loop_margin, idle and 20 uA | at least 45 deg | 49.9 deg | ss_cold at 20 uA | extracted | met |
| integrator_loop_margin | at least 45 deg | 72.0 deg | ff_hot | extracted | met |
| baseline_loop_margin | at least 45 deg | 89.1 deg | ff_hot | extracted | met |
| startup_peak, after a supply ramp | 60 to 100 mV | 89.1 mV | ss_cold, 20 us ramp from zero | extracted | met |
| integrator_tau, cdta_second | 0.30 to 0.62 us | 0.364 us | ff_hot (to 0.375) | extracted | met |
| integrator_tau, cdta_third | 0.30 to 0.62 us | 0.354 us | ff_hot (to 0.364) | extracted | met |
| model_agreement, model peak against the channel | within 3 % | +1.43 % | ss_cold (+1.07 tt, -0.82 ff_hot) | model | met |
| logic_bench, register testbench failures | 0 | 0 | 4,000 random transactions | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| flow_setup, setup slack at a 20 ns sclk | at least 0 | 7.19 ns | slow cells, 5 % derate | routed | met |
| flow_hold, hold slack | at least 0 | 0.18 ns | fast cells, 5 % derate | routed | met |
| flow_route, routing violations | 0 | 0 | detailed route | routed | met |
| flow_drc (own), kit's KLayout DRC on the routed GDS | 0 | 0 | main rule set | routed | met |
| baseline_level (own), mean and 3 sigma | within 10 % | 1.65 % | tt, 30 samples | extracted | met |
| baseline_level_corners (own) | within 3.333 % | -1.15 % | ff_hot | extracted | met |
| startup_baseline (own) | within 1 % | -0.39 % | ss_cold, 20 us ramp from zero | extracted | met |
| supply_step (own), 20 mV at idle | at most 1 % | 1.43 % | ss_cold (1.25 tt, 1.11 ff_hot) | extracted | pending |
| saturation_margin (own), Vds - Vdsat | at least 50 mV | -90 mV | ff_hot (15 ss_cold, -7 tt) | extracted | pending |
| output_pole_schematic (own), output stage's pole | at most 50 ns | 46.8 ns | ss_cold (46.2 tt, 46.6 ff_hot) | extracted | met |
| input_regulation (own), loop gain at 20 uA | 1 | 1 | every corner | extracted | met |
| second_tau_span_fast (own), C/G at code 31 | at most -25 % | -25.3 % | tt | extracted | met |
| third_tau_span_fast (own), C/G at code 31 | at most -25 % | -25.9 % | tt | extracted | met |
| second and third tau span at code 0 (own) | at least 25 % | +221 % | tt | extracted | met |
| trim_span_fast (own), peaking time at code 31 | at most -25 % | -17.3 % | tt | extracted | pending |
| trim_span_slow (own), peaking time at code 0 | at least 25 % | +142 % | tt | extracted | met |

The channel's configuration ended with `SIGNOFF OPEN` (32 of 36 rows met, the four failures
on the pending list: the peaking time at 5 and 500 fC after trim, the supply step, the
saturation margin and the peaking-time span at code 31), and both drawn blocks with
`SIGNOFF PASS`: zero DRC errors, an LVS match and integrator_tau met at the three corners.
The four planted faults were caught: the holder's swapped gate labels by shape_peak, the
output copy's device count typed short by shape_peak_tt (57.0 mV), the register's load edge
that also shifts by logic_bench (8,944 failures), and a typo in the third CDTA's
common-centroid order by LVS. The project's own LU.b and wide-metal spacing check passed on
both layouts, and 384 tests passed.
Stretch rows, which gate nothing: INL 0.48 % against 0.5 % (met), dynamic range 47.30 dB
against 52 dB (missed).

Rows not met, and every part not built yet, are listed in `signoff/pending` with their
figures and reasons. `doc/datasheet.rst` has the full table, `doc/design_notes.rst` the
design, its failures and the range crossings, and `doc/design_review.rst` the review findings.

## Set-up

The project needs the machine's own tools: ngspice 45, OpenVAF, Icarus Verilog, xschem, Magic,
Yosys with its slang front end, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU
make, Python 3 with numpy and KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`,
and the sign-off command `signoff`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL`
fails the build.

Main job, which extracts the two drawn integrators, shapes 100 fC and 500 fC at typical and
writes `build/pulse/pulse.png`:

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
| `model/cocshaper.va` | the channel's Verilog-A model for OpenVAF |
| `rtl/trim_reg.sv` | the serial trim register |
| `flow/` | the register's configuration, SDC and reports for the stock OpenROAD flow |
| `layout/` | Magic scripts of the two drawn integrators, the EXTBlock fix-up and the plot scripts |
| `benches/` | ngspice decks of the sign-off benches and the block benches, the model's block benches (`benches/model/`) and the register's testbenches (`benches/logic/`) |
| `python/cocshaper/` | trim procedure, model parameters and records, register and flow benches, INL, linear range, offset sensitivity, area, plots, own IHP rule check |
| `signoff/` | the three configurations, the locked limits and the pending list |
| `tests/` | the project's tests, their small input cases and the planted faults |
| `doc/` | datasheet, design notes, design review, plots |

Other make targets: `netlists`, `layout`, `extracted` (the drawn blocks' extracted netlists,
which the benches run outside sign-off use), `rules` (LU.b and the wide-metal spacing on the
drawn blocks), `crossings` (the shortest benches at the range crossings), `compression` (each
stage's gain compression at its 500 fC peak), `linear-range` (the transconductors' 2 % linear
range against each stage's peak), `supply-split` (idle current by block, and each block's
share of a 20 mV supply step at `out` with its own supply pin stepped alone, at three corners),
`headroom` (Vds - Vdsat of every device meant to be saturated, idle and over the 500 fC pulse,
at ss_cold and ff_hot), `trim-supply` (the trim bench, with its 5 and 500 fC runs, at 1.08 and
1.32 V and 27 C on the three process corners), `offset-sensitivity` (each transistor's share of the channel's
offset), `logic` (the register's testbenches), `flow` (the register through the stock
OpenROAD flow) and `flow-plot`, `model-records` (INL over 50 charges, the peaking time at
every code and corner, and pulse trains, on the model), `model-inl` (the model's INL beside the
transistors' on the nine linearity charges at three corners), `plots` (the datasheet's
transistor figures), `area` (every block's area) and `test` (the Python tests alone).
