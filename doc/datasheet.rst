cocshaper datasheet
===================

cocshaper is a trimmable current-mode semi-Gaussian shaper for one readout channel of a
radiation-detector front end on IHP SG13G2. It shapes 5 to 500 fC into a CR-(RC)^2 pulse that
peaks 1.00 us after a 100 fC charge once trimmed (0.98 us at code 16, tt) and drives 415 mV at
500 fC into an ADC's 1 pF, on a baseline held at 100 mV. A serial trim register sets the 5-bit
code that trims the peaking time in production. At 5 and 500 fC the trimmed peaking time
fails the 3 % limit: the pulse peaks earlier as the charge grows, and at the code trimmed at
100 fC a 5 fC charge peaks at 1.027 to 1.040 us and a 500 fC charge at 0.937 to 0.954 us over
the process corners at 1.08 to 1.32 V (see Peaking time against charge).

Every figure below is marked by its source:

* *schematic*: xschem netlists simulated in ngspice, with the kit's junction areas;
* *extracted*: the channel with the second and third CDTAs extracted from their drawn
  layouts (capacitance only) and the other four blocks from their schematics;
* *model*: the Verilog-A model (``model/cocshaper.va``), with its parameters measured by
  block benches at the same corner;
* *RTL* and *routed*: the trim register in Icarus, and after the stock OpenROAD flow.

Unless a make target is named, figures come from the whole sign-off run recorded in the
README (``.ci/run`` on a clean clone, ``make check``). The make targets use the same extracted
netlists (``make extracted``).

.. image:: pulse_charges.png

The pulses at 5, 100 and 500 fC come from ``make plots`` (tt, code 16, extracted), each charge
in its own run. A 100 fC charge gives 85.3 mV above the 99.7 mV baseline, peaking 0.981 us
after the charge's centroid. The 5 fC and 500 fC pulses peak at 4.3 mV and 418.2 mV, 1.012 us
and 0.923 us after it, and the pulse is back on the baseline about 4 us after the charge.

Ports
-----

=========  ==========  ================================================================
Port       Direction   Function
=========  ==========  ================================================================
in         analog in   detector current, drawn out of the node, held at 0.18 to 0.32 V
out        analog out  shaped voltage on a 100 mV baseline, into 1 pF
iref       analog in   1 uA reference, sourced into an NMOS diode
trim4..0   digital in  trim code from the trim register, CMOS levels, 16 is nominal
vdd, vss   supply      1.08 to 1.32 V
=========  ==========  ================================================================

``trim4`` is the most significant bit. The SPICE subcircuit is
``cocshaper in out iref trim4 trim3 trim2 trim1 trim0 vdd vss``. After a supply ramp from
zero in 20 us or less, the baseline holder runs in a fast mode until about 91 us after the
ramp starts, and the channel is ready from 100 us. A slower ramp (300 us or 1 ms) or a return
after a short power-down (20 us) fails this: the fast mode is a timer that starts with the
ramp, so it ends before the chain has settled, and the baseline then settles at the holder's
slow rate, 1.5 to 2.5 ms after a 1 ms ramp ends. These cases come from scratch runs of the
channel, not kept as benches; the start-up bench ramps from zero in 20 us. The code must be
static during a pulse. After a code change the baseline settles with the holder's time
constant (about 360 us at tt).

Trim register
-------------

``rtl/trim_reg.sv`` loads the code serially.

=========  ==========  ================================================================
Pin        Direction   Function
=========  ==========  ================================================================
sclk       in          shift clock, rising edge, 20 ns period or longer
sdi        in          serial data, most significant bit first
load       in          high on a rising sclk edge: trim takes the shifted word
rst_n      in          asynchronous, low sets the shift register and trim to 16
sdo        out         top bit of the shift register, for read-back
trim[4:0]  out         the code, to the channel's trim pins
=========  ==========  ================================================================

To load a code, shift its five bits in on five rising edges of sclk with load low, then give
one rising edge with load high. The shift register keeps its word during the load edge, so
the five bits shifted out on sdo ahead of the next word read back the code in use. The
tester changes its inputs on the falling edge of sclk.

The register is synthesised and routed by the kit's stock OpenROAD flow (``make flow``), with
the platform's own tracks, routing adjustment and fill cells, and its routed GDS passes the
kit's KLayout DRC with no violation. It has 38 cells, among them 10 ``sg13g2_dfrbpq_1``
flip-flops and a 3-buffer clock tree, on 791 um2 of cells in a 59.5 x 56.7 um core. The block
is 95 x 95 um, a size set by the stock power ring and straps, not by the logic.

Operating conditions
--------------------

=====================  =====================  ==========================================
Corner                 Process, supply, temp  Resistors and capacitors
=====================  =====================  ==========================================
tt                     tt, 1.20 V, 27 C       typical
ss_cold                ss, 1.08 V, -20 C      wcs
ff_hot                 ff, 1.32 V, 85 C       bcs
=====================  =====================  ==========================================

The trim register is timed at the standard cells' own slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5 % derate.

Performance
-----------

Code 16 unless a figure names another. Worst is the figure nearest its limit over the row's
corners, and the margin is its distance to that limit.

===================================  ===============  ===========  =====================  ========  =========
Figure                               Limit            Worst        Where                  Margin    Source
===================================  ===============  ===========  =====================  ========  =========
Peak at 100 fC                       72 to 88 mV      85.3 mV      tt                     2.7 mV    extracted
Peak at 100 fC                       60 to 100 mV     89.2 mV      ss_cold                10.8 mV   extracted
Peaking time at 100 fC               0.95 to 1.05 us  0.981 us     tt                     31 ns     extracted
Peaking time at 100 fC               0.80 to 1.25 us  0.974 us     ss_cold                174 ns    extracted
Peaking time, 30 mismatch samples    0.90 to 1.10 us  0.965 us     tt                     65 ns     extracted
Peak at 500 fC                       none             415 mV       tt                               extracted
Peaking time after trim, 27 C        0.97 to 1.03 us  1.001 us     tt, 100 fC             29 ns     extracted
Peaking time after trim, 5, 500 fC   0.97 to 1.03 us  0.941 us     ss_cold, 500 fC        missed    extracted
Peaking drift, -20 to 85 C           within 20 %      +13.5 %      ss_cold at 85 C        6.5 pts   extracted
INL, 5 to 500 fC                     at most 1 %      0.48 %       ss_cold                0.52 pts  extracted
Dynamic range, .noise                at least 46 dB   47.30 dB     tt                     1.30 dB   extracted
Output noise, 1 kHz to 100 MHz       none             1.80 mV rms  tt                               extracted
Baseline offset, sigma               at most 3.33 %   0.50 %       tt, 30 samples         2.83 pts  extracted
Baseline, mean and 3 sigma           within 10 %      1.65 %       tt, 30 samples         8.4 pts   extracted
Baseline at each corner              within 3.33 %    -1.15 %      ff_hot                 2.2 pts   extracted
Supply power at 1.2 V                at most 150 uW   123.5 uW     tt                     26.5 uW   extracted
Input loop phase margin              at least 45 deg  49.9 deg     ss_cold, 20 uA         4.9 deg   extracted
Integrator loop phase margin         at least 45 deg  72.0 deg     ff_hot                 27.0 deg  extracted
Holder loop phase margin             at least 45 deg  89.1 deg     ff_hot                 44.1 deg  extracted
Peak after a supply ramp             60 to 100 mV     89.1 mV      ss_cold, 20 us ramp    10.9 mV   extracted
Baseline after a supply ramp         within 1 %       -0.39 %      ss_cold, 20 us ramp    0.61 pts  extracted
Output step for a 20 mV supply step  at most 1 %      1.43 %       ss_cold                missed    extracted
Saturation margin, every device      at least 50 mV   -90 mV       ff_hot                 missed    extracted
Output stage pole                    at most 50 ns    46.8 ns      ss_cold                3.2 ns    extracted
tau span on C/G, code 16 to 31       at most -25 %    -25.3 %      tt, second             0.3 pts   extracted
tau span on C/G, code 16 to 0        at least 25 %    +221 %       tt, second             large     extracted
Peaking-time span, code 16 to 31     at most -25 %    -17.3 %      tt                     missed    extracted
Peaking-time span, code 16 to 0      at least 25 %    +142 %       tt                     large     extracted
tau = C/G of cdta_second             0.30 to 0.62 us  0.364 us     ff_hot                 64 ns     extracted
tau = C/G of cdta_third              0.30 to 0.62 us  0.354 us     ff_hot                 54 ns     extracted
Model peak against transistors       within 3 %       +1.43 %      ss_cold                1.57 pts  model
Register bench failures              0                0            4,000 transactions               RTL
Unknown outputs after reset          0                0            Icarus                           RTL
Setup slack, 20 ns sclk              at least 0       7.19 ns      slow                   7.19 ns   routed
Hold slack                           at least 0       0.18 ns      fast                   0.18 ns   routed
Routing violations                   0                0            detailed route                   routed
DRC violations, kit's KLayout deck   0                0            main rule set                    routed
===================================  ===============  ===========  =====================  ========  =========

The stretch rows gate nothing: the INL reaches 0.48 % at ss_cold against 0.5 % (met at every
corner), and the dynamic range 47.30 dB against 52 dB. Four own rows are missed and stay on
the pending list. After trim at 100 fC the peaking time fails the 3 % limit at 5 and 500 fC
at every corner (own row trim_peaking_charge): 1.031 us at 5 fC at each corner, and 0.944,
0.941 and 0.946 us at 500 fC at tt, ss_cold and ff_hot. The peaking-time span at code 31
reaches -17.3 %, because about 0.3 us of the integrators' copy-pole and degeneration delay
does not scale with the code while the time constants span more than 25 %. The output step for a 20 mV supply step reads 1.11 to 1.43 %;
the third stage's share alone is 0.95 % at ss_cold. The saturation margin fails at the
holder's nA mirror copies at ff_hot, and the drawn integrators' copies keep 26 to 40 mV there
(see the design notes). At code 16 the peaking time walks by -8.8 % from 5 to 500 fC at tt
(1.012 to 0.923 us, ``linearity``). The routed register's timing and routing
figures are the flow's own, and its DRC figure is the kit's KLayout deck run on the routed
GDS by the flow bench.

Peak against charge
-------------------

.. image:: peak_vs_charge.png

From ``make plots`` (extracted, nine charges at each corner). The peak is linear in the charge
from 5 to 500 fC, with slopes at 100 fC from 0.79 mV/fC (ff_hot) to 0.89 mV/fC (ss_cold). The
worst deviation from the least-squares line is at 500 fC at every corner: 0.47 % of full scale
at tt, 0.49 % at ss_cold and 0.44 % at ff_hot.

On the same nine charges the Verilog-A model, with its parameters from the block benches at
each corner, gave the figures below (``make model-inl``, which reruns the transistors' bench
too). They were made on the design before the output stage and the integrators' margins were
reworked, and ``make model-inl`` has not been rerun since:

=========  ================  ==========  =========================
Corner     INL, transistors  INL, model  500 fC, transistors/model
=========  ================  ==========  =========================
tt         0.525 %           0.568 %     401.5 / 398.2 mV
ss_cold    0.625 %           0.630 %     422.1 / 424.7 mV
ff_hot     0.735 %           0.605 %     362.3 / 353.4 mV
=========  ================  ==========  =========================

Both are worst at 500 fC at every corner. Over 50 charges from 10 to 500 fC the model gives
0.59 % (tt), 0.66 % (ss_cold) and 0.64 % (ff_hot), with its worst point at 10 fC
(``make model-records``, on the design before the output stage was reworked, and before the
compressions were read at the measured stage peaks).

Peaking time against the code
-----------------------------

.. image:: peaking_vs_code.png

From ``make model-records``: the model at each of the 32 codes and three corners, with its
parameters measured by the block benches at that code and corner. Only the model is plotted.
The plot and the figures in this paragraph were made on the design before the output stage
and the integrators' margins were reworked, and ``make model-records`` has not been rerun
since. On that design the model peaked 41 to 54 ns later than the transistors at code 16, and
its span from code 16 was -15.1 % at code 31 and +130 % at code 0 at tt (-16.8 and +140 % on
the transistors then), with one code step moving the peaking time by at most 3.7 % above code
8. On the transistors as committed, the sign-off run's trim bench reads 1.228, 0.981, 0.870
and 0.812 us at codes 8, 16, 24 and 31 at tt (2.371 us at code 0), a span of -17.3 and
+142 %. The trim is judged on the transistors at every corner (``trim``). It measures the
code that its fit chooses and the neighbour on the side of the error, keeps the closer, and
fails if that code is clamped at 0 or 31 or lands more than 3 % from 1.00 us. At tt it keeps
code 15 at 1.001 us, at 27 C it keeps code 21 on the ss corner and 11 on the ff corner, each
within 0.1 % of 1.00 us.

Peaking time against charge
---------------------------

The trim finds its code with a 100 fC charge. Held at that code, a larger charge peaks earlier,
because the input pole and the copy poles of every stage are weak-inversion nodes that speed
up with the signal current. The trim bench runs 5 and 500 fC at the trimmed code at every
corner at 27 C, and ``make trim-supply`` runs the same at 1.08 and 1.32 V. Both ends must lie
within 0.97 to 1.03 us, and both fail:

=======  ======  ====  ========  ========  ========
Process  Supply  Code  100 fC    5 fC      500 fC
=======  ======  ====  ========  ========  ========
tt       1.08 V  16    0.996 us  1.027 us  0.937 us
tt       1.20 V  15    1.001 us  1.031 us  0.944 us
tt       1.32 V  14    1.010 us  1.040 us  0.954 us
ss       1.08 V  21    1.001 us  1.031 us  0.941 us
ss       1.32 V  19    0.999 us  1.028 us  0.940 us
ff       1.08 V  12    0.997 us  1.028 us  0.940 us
ff       1.32 V  11    1.001 us  1.031 us  0.946 us
=======  ======  ====  ========  ========  ========

The ss rows use wcs resistors and capacitors, the ff rows bcs ones, all at 27 C, and the code
is the one trimmed at that supply. The tt 1.20 V row comes from
``signoff sim signoff/cocshaper.toml trim --corner tt``, the rest from ``make trim-supply``;
1.08 V on ss and 1.32 V on ff are the ss_cold and ff_hot rows of the sign-off run at 27 C.

Noise
-----

.. image:: noise_spectrum.png

From ``make plots`` (tt, extracted). The output noise from 1 kHz to 100 MHz is 1.80 mV rms,
47.3 dB below the 500 fC peak. Most of it lies below 1 MHz, inside the shaper's passband, and
the density falls steeply above a few MHz.

Pulse trains
------------

From ``make model-records`` (model, tt, on the design before the output stage was reworked;
not rerun since), 100 charges each. The peak is read above the level
just before each charge.

============  =========  ==========  =========  ===========================
Charge        Rate       First peak  Last peak  Level shift at the last one
============  =========  ==========  =========  ===========================
100 fC        100 kHz    82.09 mV    82.28 mV   -8.69 mV (after 1 ms)
500 fC        20 kHz     398.3 mV    398.8 mV   -7.42 mV (after 5 ms)
============  =========  ==========  =========  ===========================

Both trains carry a mean detector current of 10 nA. The holder removes the train's mean, so
the baseline falls by the mean signal, about 0.2 % of the 500 fC peak per nA, while the peaks
above it hold.

Model
-----

The Verilog-A model holds the input conductance, three stages of the form
``gain / (1 + a1 s + a2 s^2 + a3 s^3)`` with a compression read at each stage's measured
500 fC peak, the output mirror's gain, pole and compression into its load, and the baseline
holder's crossing. No parameter has a usable default, so a card that leaves one out, or
names one the model does not know, fails the run. Its parameters at tt, from the ``model``
bench (``signoff sim signoff/cocshaper.toml model --corner tt``):

=================================  ===================  ==========================================
Parameter                          tt                   Meaning
=================================  ===================  ==========================================
g_in                               0.564 mS             input conductance (17.7 ns with 10 pF)
gain1, gain2, gain3                0.998, 3.85, 0.983   stage current gains
a1_1, a1_2, a1_3                   300, 425, 427 ns     s coefficient of each stage
compression1, 2, 3                 -0.03, 0.30, 0.74 %  gain lost at each stage's 500 fC peak
peak1, peak2, peak3                1.44, 2.49, 1.73 uA  each stage's measured 500 fC peak
gain_out, tau_mirror               9.18, 44 ns          output mirror
compression_out                    0.63 %               output mirror and load at 500 fC
r_out, c_out                       26.5 kOhm, 0.20 pF   load at out, besides the ADC's 1 pF
f_holder                           442 Hz               holder's crossing
=================================  ===================  ==========================================

These are the figures of the ``model`` bench in the clean-clone run named in the README.
Against the transistors the peaks agree within +1.07 % (tt), +1.43 % (ss_cold) and -0.82 %
(ff_hot). The mirror's gain is read at the low end of its band and only its pole is fitted,
because the stage now has two poles of similar size (input diode and p) and a free one-pole
fit overstated its gain by 3 %. The model peaks 36 ns later than the channel at tt (1.017
against 0.981 us). Why is not verified. The channel's transient peaks earlier as the charge
grows (1.012 us at 5 fC and 0.923 us at 500 fC, ``linearity``), which a model linear but for
static compressions does not follow, but no committed bench shows that the channel's
small-signal response peaks where the model does.

Supply current by block
-----------------------

Idle, tt, 1.2 V, code 16, from ``make supply-split``. The DAC's figure contains the tail
currents that it sources into the three transconductors; the input stage's tail reference is
one half tail, so the DAC sources half of that stage's tail current.

================  =========
Block             Current
================  =========
bias_dac          31.4 uA
cdta_input        29.4 uA
cdta_second       9.2 uA
cdta_third        16.8 uA
output_stage      15.1 uA
baseline_holder   1.1 uA
total             102.9 uA
================  =========

The same target steps each block's own supply pin alone by 20 mV at idle and prints the
largest excursion at ``out`` within 20 us, as a share of the 500 fC peak. The budget is
0.25 % a block; the row "none" steps nothing and is the bench's floor.

================  ========  ========  ========
Block             tt        ss_cold   ff_hot
================  ========  ========  ========
none              0.02 %    0.02 %    0.02 %
bias_dac          0.09 %    0.12 %    0.07 %
cdta_input        0.28 %    0.33 %    0.27 %
cdta_second       0.21 %    0.23 %    0.21 %
cdta_third        0.87 %    0.95 %    0.83 %
output_stage      0.31 %    0.34 %    0.29 %
baseline_holder   0.11 %    0.11 %    0.10 %
================  ========  ========  ========

Linear range
------------

The 2 % linear range of each stage's transconductor (the output excursion at which its chord
transconductance falls 2 % below the small-signal value) against the stage's peak at 500 fC,
from ``make linear-range`` at tt. The bench divides by peaks typed into it from an earlier run
(1.08, 0.40 and 1.17 uA). In the chain, the ``model`` DC bench of the clean-clone run measures
1.44 uA, 0.65 uA (2.49 uA after the second stage's copy of 3.85) and 1.73 uA at tt, and the
last column gives the ratio against those.

============  ============  ============  =============  ==============
Stage         Linear range  Typed peak    Typed ratio    Chain ratio
============  ============  ============  =============  ==============
cdta_input    4.28 uA       1.08 uA       3.96           2.97
cdta_second   1.39 uA       0.40 uA       3.47           2.15
cdta_third    4.33 uA       1.17 uA       3.70           2.50
============  ============  ============  =============  ==============

Compression
-----------

Each stage's gain at its own 500 fC peak against its gain at 10 fC, from ``make compression``
(positive is compression). The first stage's output peak grows at 500 fC, because the input
time constant falls from about 15 ns idle to 5 ns as the cascode carries 20 uA, so its first
peak is less smoothed. The later stages integrate that charge, and the channel's INL stays at
0.44 to 0.48 %. The model reads its compressions from static sweeps instead (see Model).

============  =======  =======  =======
Stage         tt       ss_cold  ff_hot
============  =======  =======  =======
cdta_input    -4.5 %   -3.8 %   -5.6 %
cdta_second   -0.22 %  +0.18 %  -0.91 %
cdta_third    +0.46 %  +0.47 %  +0.45 %
============  =======  =======  =======

Area
----

The area is reported and not bound (``make area``). The drawn blocks are measured on their
GDS, capacitors included. The others are estimated from their devices (W x L of every MOS,
cap_cmim and rppd) times 3.19, the ratio of the two drawn blocks' area to their own devices'.
The estimate is likely low for bias_dac and output_stage, which are mostly small
transistors.

================  ==============  ============  =====================
Block             Size            Area          Source
================  ==============  ============  =====================
cdta_second       328 x 215 um    70,535 um2    drawn
cdta_third        922 x 182 um    167,387 um2   drawn
cdta_input                        190,672 um2   estimated
baseline_holder                   96,149 um2    estimated
bias_dac                          19,644 um2    estimated
output_stage                      14,016 um2    estimated
channel                           558,403 um2   sum
trim register     95 x 95 um      9,025 um2     routed
================  ==============  ============  =====================

In cdta_second, three NMOS rows sit below one routing channel and the PMOS row, the
resistors and the MIM units above it, with the pair under the copy mirror. In cdta_third,
two device rows face each other across a split channel, with the capacitors above and below.

.. image:: cdta_second_layout.png

.. image:: cdta_third_layout.png

.. image:: trim_reg_layout.png

The integrators' pictures come from ``make layout-plots``, the register's from
``make flow-plot``.

Comparison
----------

The reference design is the CDTA shaper of *Realization of S-G Shapers for Detector Readout
Front Ends* (Pandey, Sayal, Tripathi, Pandey, Elixir Signal Processing 66, 2014), simulated in
a 0.25 um process at +-1.8 V. Its Table 3 gives the current-mode CDTA shaper 0.62 mW and a
dynamic range of 16.06 dB, taken up to 1 % THD. cocshaper takes 0.12 mW at 1.2 V. Its dynamic
range of 47.3 dB is the 500 fC peak over the rms output noise, a different definition, and
its peak stays within 0.49 % of a straight line up to 500 fC at every corner.
