cocshaper datasheet
===================

cocshaper is a trimmable current-mode semi-Gaussian shaper for one readout channel of a
radiation-detector front end on IHP SG13G2. It shapes 5 to 500 fC into a CR-(RC)^2 pulse that
peaks 1.01 us after the charge and drives 399 mV at 500 fC into an ADC's 1 pF, on a baseline
held at 100 mV.

Every figure below is marked by its source: *schematic* (xschem netlists simulated in
ngspice, with the kit's junction areas), *extracted* (a drawn and extracted layout) or
*model* (the Verilog-A model, not built yet). The second and third CDTAs are drawn, and
every channel figure marked *extracted* was simulated with those two blocks extracted
(capacitance only) and the other four from their schematics. Figures come from the run of
``make check`` recorded in the README, except where a make target is named; the make targets
use the same extracted netlists (``make extracted``).

.. image:: pulse.png

The plot comes from ``make pulse`` at tt, 1.2 V, 27 C, code 16, with the drawn blocks
extracted (copied from ``build/pulse/pulse.png``).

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
Peak at 100 fC                         72 to 88 mV      81.9 mV         tt               extracted
Peak at 100 fC                         60 to 100 mV     86.9 mV         ss_cold          extracted
Peaking time at 100 fC                 0.95 to 1.05 us  1.012 us        tt               extracted
Peaking time at 100 fC                 0.80 to 1.25 us  0.997 us        ss_cold          extracted
Peaking time, 30 mismatch samples      0.90 to 1.10 us  1.024 us        tt               extracted
Peak at 500 fC                         none             399 mV          tt               extracted
Peaking time after trim, 27 C          0.97 to 1.03 us  1.012 us        tt               extracted
Peaking drift, -20 to 85 C             within 20 %      +15.1 %         tt at 85 C       extracted
INL, 5 to 500 fC                       at most 1 %      0.74 %          ff_hot           extracted
Dynamic range, .noise                  at least 46 dB   47.44 dB        tt               extracted
Output noise, 1 kHz to 100 MHz         none             1.71 mV rms     tt               extracted
Baseline offset, sigma                 at most 3.33 %   0.67 %          tt, 30 samples   extracted
Baseline, mean and 3 sigma             within 10 %      2.1 %           tt, 30 samples   extracted
Baseline at each corner                within 3.33 %    -1.21 %         ff_hot           extracted
Supply power at 1.2 V                  at most 150 uW   122.5 uW        tt               extracted
Input loop phase margin                at least 45 deg  49.8 deg        ss_cold, 20 uA   extracted
Integrator loop phase margin           at least 45 deg  71.8 deg        ff_hot           extracted
Holder loop phase margin               at least 45 deg  88.9 deg        ff_hot           extracted
Peak after a supply ramp               60 to 100 mV     87.5 mV         ss_cold          extracted
Baseline after a supply ramp           within 1 %       +0.27 %         ss_cold          extracted
Output step for a 20 mV supply step    at most 1 %      1.22 % (open)   ss_cold          extracted
tau span on C/G, code 16 to 31         at most -25 %    -25.6 %         tt, second       extracted
tau span on C/G, code 16 to 0          at least 25 %    +226 %          tt, second       extracted
Peaking-time span, code 16 to 31       at most -25 %    -16.8 % (open)  tt               extracted
Peaking-time span, code 16 to 0        at least 25 %    +140 %          tt               extracted
tau = C/G of cdta_second               0.30 to 0.62 us  0.367 us        tt               extracted
tau = C/G of cdta_third                0.30 to 0.62 us  0.355 us        tt               extracted
Model against transistors              within 3 %       not built       none             model
=====================================  ===============  ==============  ===============  ==========

The stretch rows gate nothing: the INL reaches 0.74 % at ff_hot against 0.5 %, and the
dynamic range 47.44 dB against 52 dB. Two own rows are open. The peaking-time span at code 31:
the time constants span more than 25 %, but about 0.2 us of pole delay does not scale with the
code. The output step for a 20 mV supply step: 0.83 % at ss_cold on the schematics, but 0.96
to 1.22 % with the drawn blocks extracted, whose copy nodes' wiring lets the supply edge
through (see the design notes).

Supply current by block
-----------------------

Idle, tt, 1.2 V, code 16, from ``make supply-split``. The DAC's figure contains the tail
currents that it sources into the three transconductors.

================  =========
Block             Current
================  =========
bias_dac          39.1 uA
cdta_input        29.9 uA
cdta_second       9.1 uA
cdta_third        16.6 uA
output_stage      6.3 uA
baseline_holder   1.1 uA
total             102.1 uA
================  =========

Linear range
------------

The 2 % linear range of each stage's transconductor (the output excursion at which its chord
transconductance falls 2 % below the small-signal value) against the stage's peak at 500 fC,
from ``make linear-range`` at tt.

============  ============  ============  ======
Stage         Linear range  Peak, 500 fC  Ratio
============  ============  ============  ======
cdta_input    4.93 uA       1.08 uA       4.56
cdta_second   1.30 uA       0.40 uA       3.25
cdta_third    4.12 uA       1.17 uA       3.52
============  ============  ============  ======

Compression
-----------

Each stage's gain at its own 500 fC peak against its gain at 10 fC, from ``make compression``
(positive is compression). The first stage's output peak grows at 500 fC, because the input
time constant falls from about 15 ns idle to 5 ns as the cascode carries 20 uA, so its first
peak is less smoothed. The later stages integrate that charge, and the channel's INL stays at
0.52 to 0.74 %.

============  =======  =======  =======
Stage         tt       ss_cold  ff_hot
============  =======  =======  =======
cdta_input    -3.9 %   -3.3 %   -4.7 %
cdta_second   -0.22 %  +0.17 %  -0.65 %
cdta_third    +0.48 %  +0.51 %  +0.91 %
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
cdta_third    922 x 182 um    167,390 um2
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
