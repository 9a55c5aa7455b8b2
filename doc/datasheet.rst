cocshaper datasheet
===================

cocshaper is a trimmable current-mode semi-Gaussian shaper for one readout channel of a
radiation-detector front end on IHP SG13G2. It shapes 5 to 500 fC into a CR-(RC)^2 pulse that
peaks 1.00 us after the charge and drives 403 mV at 500 fC into an ADC's 1 pF, on a baseline
held at 100 mV.

Every figure below is marked by its source: *schematic* (xschem netlists simulated in
ngspice, with the kit's junction areas), *extracted* (a drawn and extracted layout) or
*model* (the Verilog-A model, not built yet). The channel's figures are schematic. The
second and third CDTAs are drawn, and their own time constants are also given extracted.
Figures come from the run of ``make check`` recorded in the README, except where a make
target is named.

.. image:: pulse.png

The plot comes from ``make pulse`` at tt, 1.2 V, 27 C, code 16 (copied from
``build/pulse/pulse.png``).

Ports
-----

=========  ==========  ================================================================
Port       Direction   Function
=========  ==========  ================================================================
in         analog in   detector current, drawn out of the node, held at 0.18 to 0.32 V
out        analog out  shaped voltage on a 100 mV baseline, into 1 pF
iref       analog in   1 uA reference, sourced into an NMOS diode
trim4..0   digital in  trim code, CMOS levels, static during a pulse, 16 is nominal
vdd, vss   supply      1.08 to 1.32 V
=========  ==========  ================================================================

``trim4`` is the most significant bit. The SPICE subcircuit is
``cocshaper in out iref trim4 trim3 trim2 trim1 trim0 vdd vss``. After a supply ramp the
baseline holder runs in a fast mode until about 91 us after the ramp starts, and the channel
is ready from 100 us.

Operating conditions
--------------------

=====================  =====================  ==========================================
Corner                 Process, supply, temp  Resistors and capacitors
=====================  =====================  ==========================================
tt                     tt, 1.20 V, 27 C       typical
ss_cold                ss, 1.08 V, -20 C      wcs
ff_hot                 ff, 1.32 V, 85 C       bcs
=====================  =====================  ==========================================

Performance
-----------

Code 16 unless a figure names another. Worst is the figure nearest its limit over the rows'
corners.

=====================================  ===============  ==============  ===============  ==========
Figure                                 Limit            Worst           Where            Source
=====================================  ===============  ==============  ===============  ==========
Peak at 100 fC                         72 to 88 mV      82.3 mV         tt               schematic
Peak at 100 fC                         60 to 100 mV     87.6 mV         ss_cold          schematic
Peaking time at 100 fC                 0.95 to 1.05 us  1.008 us        tt               schematic
Peaking time at 100 fC                 0.80 to 1.25 us  1.001 us        ss_cold          schematic
Peaking time, 30 mismatch samples      0.90 to 1.10 us  1.018 us        tt               schematic
Peak at 500 fC                         none             403 mV          tt               schematic
Peaking time after trim, 27 C          0.97 to 1.03 us  1.007 us        tt               schematic
Peaking drift, -20 to 85 C             within 20 %      +15.3 %         tt at 85 C       schematic
INL, 5 to 500 fC                       at most 1 %      0.51 %          ss_cold          schematic
Dynamic range, .noise                  at least 46 dB   46.73 dB        tt               schematic
Output noise, 1 kHz to 100 MHz         none             1.87 mV rms     tt               schematic
Baseline offset, sigma                 at most 3.33 %   0.65 %          tt, 30 samples   schematic
Baseline, mean and 3 sigma             within 10 %      2.1 %           tt, 30 samples   schematic
Baseline at each corner                within 3.33 %    -1.17 %         ff_hot           schematic
Supply power at 1.2 V                  at most 150 uW   110.1 uW        tt               schematic
Input loop phase margin                at least 45 deg  49.8 deg        ss_cold, 20 uA   schematic
Integrator loop phase margin           at least 45 deg  76.8 deg        ff_hot           schematic
Holder loop phase margin               at least 45 deg  88.8 deg        ff_hot           schematic
Peak after a supply ramp               60 to 100 mV     88.2 mV         ss_cold          schematic
Baseline after a supply ramp           within 1 %       +0.29 %         ss_cold          schematic
Output step for a 20 mV supply step    at most 1 %      0.92 %          ss_cold          schematic
tau span on C/G, code 16 to 31         at most -25 %    -25.3 %         tt, second       schematic
tau span on C/G, code 16 to 0          at least 25 %    +224 %          tt, second       schematic
Peaking-time span, code 16 to 31       at most -25 %    -18.5 % (open)  tt               schematic
Peaking-time span, code 16 to 0        at least 25 %    +157 %          tt               schematic
tau = C/G of cdta_second               0.30 to 0.62 us  0.370 us        tt               extracted
tau = C/G of cdta_third                0.30 to 0.62 us  0.356 us        tt               extracted
Model against transistors              within 3 %       not built       none             model
=====================================  ===============  ==============  ===============  ==========

The stretch rows gate nothing: the INL reaches 0.51 % at ss_cold against 0.5 %, and the
dynamic range 46.73 dB against 52 dB. The peaking-time span at code 31 is open: the time
constants span more than 25 %, but about 0.2 us of pole delay does not scale with the code
(see the design notes). With both drawn blocks extracted inside the channel, the peaking time
at code 16 rises to 1.086 us at tt and the supply step to 1.2 to 1.5 %, so the channel's rows
are still judged with these two blocks as schematics.

Supply current by block
-----------------------

Idle, tt, 1.2 V, code 16, from ``make supply-split``. The DAC's figure contains the tail
currents that it sources into the three transconductors.

================  =========
Block             Current
================  =========
bias_dac          34.0 uA
cdta_input        25.2 uA
cdta_second       9.1 uA
cdta_third        16.6 uA
output_stage      5.8 uA
baseline_holder   1.1 uA
total             91.8 uA
================  =========

Linear range
------------

The 2 % linear range of each stage's transconductor (the output excursion at which its chord
transconductance falls 2 % below the small-signal value) against the stage's peak at 500 fC,
from ``make linear-range`` at tt.

============  ============  ============  ======
Stage         Linear range  Peak, 500 fC  Ratio
============  ============  ============  ======
cdta_input    2.88 uA       1.08 uA       2.66
cdta_second   1.30 uA       0.40 uA       3.25
cdta_third    4.09 uA       1.17 uA       3.50
============  ============  ============  ======

Compression
-----------

Each stage's gain at its own 500 fC peak against its gain at 10 fC, from ``make compression``
(positive is compression). The first stage's output peak grows at 500 fC, because the input
time constant falls from about 15 ns idle to 5 ns as the cascode carries 20 uA, so its first
peak is less smoothed. The later stages integrate that charge, and the channel's INL stays at
0.42 to 0.51 %.

============  =======  =======  =======
Stage         tt       ss_cold  ff_hot
============  =======  =======  =======
cdta_input    -2.9 %   -2.4 %   -3.6 %
cdta_second   +0.27 %  +0.51 %  -0.04 %
cdta_third    +0.49 %  +0.51 %  +0.86 %
============  =======  =======  =======

Area
----

The area is reported and not bound. Each drawn block includes its capacitors. In
cdta_second, three NMOS rows sit below one routing channel and the PMOS row, the resistors
and the MIM units above it, with the pair under the copy mirror. In
cdta_third, two device rows face each other across a split channel, with the capacitors
above and below.

============  ==============  ==================
Block         Size            Area
============  ==============  ==================
cdta_second   328 x 215 um    70,540 um2
cdta_third    896 x 182 um    162,820 um2
============  ==============  ==================

.. image:: cdta_second_layout.png

.. image:: cdta_third_layout.png

The pictures come from ``make layout-plots``.

Comparison
----------

The reference design is the CDTA shaper of *Realization of S-G Shapers for Detector Readout
Front Ends* (Pandey, Sayal, Tripathi, Pandey, Elixir Signal Processing 66, 2014), in a
0.25 um process at +-1.8 V. Its power, THD, dynamic range and SNR tables are the comparison
points. This revision does not yet compare them: that comparison needs the model's long
records.
