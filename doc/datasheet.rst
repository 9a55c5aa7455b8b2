cocshaper datasheet
===================

cocshaper is a trimmable current-mode semi-Gaussian shaper for one readout channel of a
radiation-detector front end on IHP SG13G2. It shapes 5 to 500 fC into a CR-(RC)^2 pulse that
peaks 1.00 us after the charge and drives 400 mV at 500 fC into an ADC's 1 pF.

Every figure below is marked by its source: *schematic* (xschem netlists simulated in
ngspice, with the kit's junction areas and estimated wire loads), *extracted* (a drawn and
extracted layout) or *model* (the Verilog-A model). This revision has schematic figures only.
They come from the run of ``make check`` recorded in the README, except the supply split
(``make supply-split``) and the linear range (``make linear-range``), both at tt.

.. image:: pulse.png

The plot comes from ``make pulse`` at tt, 1.2 V, 27 C, code 16 (copied from
``build/pulse/pulse.png``).

Ports
-----

=========  ==========  ================================================================
Port       Direction   Function
=========  ==========  ================================================================
in         analog in   detector current, drawn out of the node, held near 0.23 V
out        analog out  shaped voltage on a baseline of about 145 mV, into 1 pF
iref       analog in   1 uA reference, sourced into an NMOS diode
trim4..0   digital in  trim code, CMOS levels, static during a pulse, 16 is nominal
vdd, vss   supply      1.08 to 1.32 V
=========  ==========  ================================================================

``trim4`` is the most significant bit. The SPICE subcircuit is
``cocshaper in out iref trim4 trim3 trim2 trim1 trim0 vdd vss``.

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

=================================  ==============  ==============  ===========  ==========
Figure                             Limit           Worst           Where        Source
=================================  ==============  ==============  ===========  ==========
Peak at 100 fC, code 16            72 to 88 mV     80.1 mV         tt           schematic
Peak at 100 fC, code 16            60 to 100 mV    67.7 mV         ss_cold      schematic
Peaking time at 100 fC, code 16    0.95 to 1.05    1.021 us        tt           schematic
Peaking time at 100 fC, code 16    0.80 to 1.25    1.093 us        ss_cold      schematic
Peaking time, 30 mismatch samples  0.90 to 1.10    1.049 us        tt           schematic
Peak at 500 fC, code 16            none            353 mV          tt           schematic
Peaking time after trim, 27 C      0.97 to 1.03    1.007 us        ff_hot       schematic
Peaking drift, -20 to 85 C         within 20 %     +14.0 %         ff_hot       schematic
INL, 5 to 500 fC                   at most 1 %     2.05 % (open)   ff_hot       schematic
Dynamic range, .noise              at least 46 dB  46.09 dB        tt           schematic
Output noise, 1 kHz to 100 MHz     none            1.76 mV rms     tt           schematic
Baseline offset, sigma             at most 3.33 %  7.77 % (open)   tt           schematic
Supply power at 1.2 V              at most 150 uW  96.8 uW         tt           schematic
Input loop phase margin            at least 45     48.4 deg        tt, 20 uA    schematic
Integrator loop phase margin       at least 45     82.9 deg        ff_hot       schematic
Peak after a supply ramp           60 to 100 mV    64.1 mV         ss_cold      schematic
Trim span, code 16 to 31           at most -25 %   -16.2 % (open)  tt           schematic
Trim span, code 16 to 0            at least 25 %   +78.0 %         tt           schematic
Model against transistors          within 3 %      not built       none         model
=================================  ==============  ==============  ===========  ==========

At ss_cold the input loop has no gain left with 20 uA through the cascode, so its margin is
judged there only idle (70.7 deg). The project's row input_regulation reports this case, and
it is open.

Supply current by block
-----------------------

Idle, tt, 1.2 V, code 16, from ``make supply-split``. The DAC's figure contains the tail
currents that it sources into the three transconductors.

=============  =========
Block          Current
=============  =========
bias_dac       33.1 uA
cdta_input     20.6 uA
cdta_second    5.6 uA
cdta_third     12.7 uA
output_stage   8.7 uA
total          80.7 uA
=============  =========

Linear range
------------

The 2 % linear range of each stage's transconductor (the output excursion at which its chord
transconductance falls 2 % below the small-signal value) against the stage's peak at 500 fC,
from ``make linear-range`` at tt.

============  ============  ============  ======
Stage         Linear range  Peak, 500 fC  Ratio
============  ============  ============  ======
cdta_input    2.31 uA       1.08 uA       2.14
cdta_second   0.92 uA       0.40 uA       2.29
cdta_third    2.15 uA       1.17 uA       1.84
============  ============  ============  ======

Area
----

The area is reported and not bound. The sum of the devices' drawn areas in the schematic
netlists is 70,500 um2 of cap_cmim, 6,500 um2 of MOS gate and 2,200 um2 of rppd. No layout
exists yet, so there is no cell area.

Comparison
----------

The reference design is the CDTA shaper of *Realization of S-G Shapers for Detector Readout
Front Ends* (Pandey, Sayal, Tripathi, Pandey, Elixir Signal Processing 66, 2014), in a
0.25 um process at +-1.8 V. Its power, THD, dynamic range and SNR tables are the comparison
points. This revision does not yet compare them: that comparison needs the model's long
records.
