Design review
=============

The plan of the channel was checked three times, twice by working concrete cases through the
requirements and the plan without simulation, and once by running the first cut on
transistors. The tables keep each finding that held, what was done about it, and the bench,
row or test that covers it. Findings R1 to R10 come from the first review, S1 to S4 from the
second, F1 to F8 and B1 to B4 from the third, and G1 to G15 and H1 from the review of the
channel with its integrators drawn. The status column gives the state after the last
whole run recorded in the README (``make check`` at tt, ss_cold and ff_hot, with the second
and third stages extracted from their layouts and the other blocks from their schematics).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 17 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - Code 16 set for tau = 0.5 us. The input pole (25 ns) and the output pole (about 40 ns)
       add to the peak, so 100 fC peaks at about 1.07 us and misses 0.95 to 1.05 us.
     - serious
     - Code 16 is set for a measured peaking time of 1.00 us. The channel carries more
       parasitic delay than the plan assumed (the copy-mirror poles add about 0.2 us), so tau
       is near 0.40 us at code 16. The model carries the input pole through its input
       conductance and the output pole through the mirror's pole and the load at out.
     - ``pulse``, rows shape_peaking_tt and shape_peaking; ``model`` (model_agreement)
     - met at every corner
   * - R2
     - With g Rs = 1 and N0 = 0 the trim cannot reach -25 % of tau, and code 0 stops every gm.
     - serious
     - Weak-inversion pairs with g Rs about 0.45 and I_trim = I_unit (4 + code) (8 + code in
       the first cut, see F5 and B2).
     - span on tau met at tt, span on the peaking time open (see F5)
     - open, see S4
   * - R3
     - A straight line through codes 8 and 24 picks a code up to 5.6 % off, because tau is
       hyperbolic in the code.
     - serious
     - The trim procedure fits t = a + b/(4 + code), measures the chosen code and its
       neighbour on the side of the error, and fails when clamped or more than 3 % off (G11).
     - ``tests/test_trim.py``, row trim_peaking
     - met at every corner
   * - R4
     - The third stage's noise reaches ``out`` through the output pole alone, so the dynamic
       range falls to about 45 dB.
     - serious
     - Forward copy x4 ahead of the third stage (``cdta_second`` XMFW has m=4), three units
       and 30 pF in the third stage.
     - ``noise`` (dynamic_range)
     - met, 47.44 dB at tt
   * - R5
     - ``pulse`` printed peak_mv for both charges, so the 400 mV peak would be judged by the
       100 fC rows.
     - serious
     - ``pulse`` prints peak_mv and peaking_us for 100 fC only; the 500 fC figures are
       peak500_mv and peaking500_us.
     - ``pulse``
     - fixed
   * - R6
     - The input loop's margin was shown idle only. At 20 uA through the cascode it drops to
       about 35 deg.
     - moderate
     - ``loop`` prints input_pm_deg idle and with 20 uA. The cascode source is degenerated
       with 15.6 kOhm of rppd, which holds its gm near 1/R at high current.
     - ``loop`` (input_loop_margin, own row input_regulation)
     - met at every corner, 49.8 deg at ss_cold with 20 uA
   * - R7
     - 10 MOhm across the reference moves every bias by 2.5 to 11 %.
     - moderate
     - The bench reference is 1 uA with 100 MOhm and 1 pF.
     - ``benches/include/sources.spice``
     - fixed
   * - R8
     - The INL shares were added in quadrature although the compressions share a sign.
     - moderate
     - Linear split kept as the target. The first cut compressed in the copy mirrors, see
       the design notes. The model carries each stage's compression and the output mirror's,
       measured at their own 500 fC peaks.
     - ``linearity`` (inl), ``model`` (model_agreement at 500 fC), ``make model-records``
       (INL over 50 charges)
     - met, 0.52 to 0.74 % on transistors, 0.59 to 0.66 % on the model
   * - R9
     - A 30-sample sigma is itself uncertain by about 13 %, so a 2.5 % target fails the
       3.333 % row often.
     - moderate
     - Target sigma 2.2 %.
     - ``pulse`` (baseline_offset, 30 samples)
     - met, 0.67 %
   * - R10
     - A 2.3 uA weak-inversion unit is 2 % low at 0.7 uA, under the first stage's 1 uA peak.
     - serious
     - Stages of 3, 1 and 3 units on 30, 10 and 30 pF.
     - ``make linear-range``
     - printed by make

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 17 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - S1
     - Copying each branch of the pair (3.45 uA standing) to the feedback and forward outputs
       needs about 1400 um2 a device for the offset budget, which puts a 1.3 us pole on the
       mirror.
     - serious
     - The pair's branches are subtracted first in a cascoded mirror, and only the
       difference, on a standing current of about 0.16 uA, is copied (XMO, XMFB, XMFW). The
       copy error is then the copy devices' gm times their Vt mismatch.
     - superseded by F1 (baseline holder), row met
     - fixed in structure, row still open
   * - S2
     - baseline_offset judges sigma only, so a systematic baseline error of 12 % passes.
     - serious
     - ``pulse`` prints level_pct as the baseline's distance from 150 mV over the 500 fC peak.
       Row baseline_level holds mean and 3 sigma inside 10 % over 30 samples, and row
       baseline_level_corners holds the systematic part inside 3.333 % at every corner.
     - rows met
     - rows added, open
   * - S3
     - A folded input differencer would need a fold current above 20 uA whose mismatch alone
       breaks the offset budget.
     - serious
     - No fold. The detector current leaves the integrator node z1 through the regulated
       cascode directly, and the cascode's 0.86 uA standing current is returned by a matched
       PMOS source on z1.
     - fixed, regulation held at every corner (F4)
     - fixed, headroom still tight
   * - S4
     - The DAC reaches only about -24 % of tau at code 31, and no bench measured the span.
     - serious
     - ``trim`` prints the peaking time at codes 0, 16 and 31 and the span both ways, judged
       by trim_span_fast and trim_span_slow. The first cut reaches -15 %, because about a
       fifth of the peaking time is parasitic delay that the code does not scale.
     - open on the peaking time, met on tau (F5)
     - open

Review of the first cut on transistors
--------------------------------------

The first cut was run outside its own benches on its netlists (F1 to F8), and the revised
plan was worked by hand (B1 to B4).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 17 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - F1
     - Baseline sigma under mismatch is 7.8 % of the 500 fC peak against 3.333 %. The chain's
       DC transresistance from the first stage to ``out`` is about 1 MOhm, so every nA of copy
       or source mismatch is a mV at ``out``.
     - serious
     - A slow baseline holder around the output stage removes every static offset at ``out``.
     - ``pulse`` (baseline_offset, baseline_level, baseline_level_corners), ``loop``
       (baseline_loop_margin), ``startup``
     - met: sigma 0.67 %, 3 sigma 2.1 %, -1.2 to +0.2 % at the corners, holder margin 89 deg
   * - F2
     - A 20 mV supply step at idle moves ``out`` by 93 to 110 mV, because each pair's
       reference followed vdd and z followed the reference.
     - serious
     - Every z rests at a reference referred to vss, and sources into z are cascoded.
     - ``supply`` (own row supply_step, every corner)
     - open: 0.96 to 1.22 % with the drawn blocks extracted (0.83 % at ss_cold on the
       schematics); pending with six attempts recorded in the design notes
   * - F3
     - 500 fC peaks at 355 mV against 5 x 80.1 mV, and the INL is 1.7 to 2.1 %, because the
       copy nodes stood at 0.16 uA and carried seven times that at the peak.
     - serious
     - Copy nodes stand at 1.5 times their stage's peak, copies are cascoded to matched drain
       voltages, and each standing current is sunk at the next stage's input.
     - ``linearity`` (inl), ``pulse`` (peak500_mv), ``make compression``
     - met: INL 0.52 to 0.74 %, 399 mV at 500 fC at tt
   * - F4
     - At ss_cold the input loop has no gain with 20 uA, because the 15.6 kOhm cascode
       degeneration drops 0.31 V.
     - moderate
     - Compensation that takes no headroom from the input stack.
     - ``loop`` (input_loop_margin, input_regulation)
     - met: 50 deg worst (ss_cold, 20 uA), regulating at every corner
   * - F5
     - Code 31 moves the peaking time by -16 % against 25 % of tau, because about 0.2 us of
       the peaking time is copy-pole and output-pole delay.
     - moderate
     - The span is judged on tau from a block bench, and on the peaking time.
     - ``integrator_second``, ``integrator_third`` (tau span rows), ``trim`` (span rows)
     - tau span met at tt (-25.6 and -26.4 %), peaking-time span open (-16.8 %)
   * - F6
     - The leaf schematics were typed out by a script as a grid of symbols and labels.
     - serious
     - Every leaf cell is drawn in xschem and netlisted from the drawing.
     - ``make netlists``
     - fixed: six cells drawn and netlisted by xschem, device lists removed
   * - F7
     - The dynamic range was 46.09 dB against 46 dB, with no room for the holder.
     - moderate
     - Target 47 dB, holder and standing currents budgeted under 0.4 mV together.
     - ``noise`` (dynamic_range)
     - met at 47.4 dB, the 47 dB target too
   * - F8
     - Matched devices of w = 0.25 um with m = 9 share one width draw, which triples their
       simulated mismatch.
     - moderate
     - Matched devices are at least 1 um wide.
     - ``pulse`` under 30 samples
     - fixed, baseline sigma 0.67 %
   * - B1
     - From a supply ramp the holder's capacitor starts at one end of its range, and a holder
       crossing at 1 kHz needs about 1 ms to settle.
     - serious
     - The holder comes out of a ramp on its own and quickly.
     - ``startup`` (startup_peak, own row startup_baseline)
     - met for a ramp from zero in 20 us: baseline -0.39 %, peak 89.1 mV (worst, ss_cold);
       a 300 us or 1 ms ramp or a 20 us power-down is not covered (datasheet, Ports)
   * - B2
     - With gm Rs/2 = 0.5 and N0 = 8, code 31 reaches only -24 to -26 % of tau.
     - serious
     - Lighter degeneration.
     - ``integrator_second``, ``integrator_third``, ``trim``, ``drift``
     - met at tt (-25.6 and -26.4 % of tau)
   * - B3
     - Read against the V_bl node, level_pct sees only the holder's offset.
     - serious
     - level_pct is read against the fixed design level, and the V_bl mirror is sized for
       matching.
     - ``pulse`` (baseline rows)
     - fixed: level_pct against 100 mV, vbl_mv printed apart
   * - B4
     - Copies standing at 1.5 times their peak would push 6.6 uA into the third stage, whose
       noise and power the holder would then carry.
     - moderate
     - Standing currents are sunk at the second and third stages' inputs. At the output stage
       the holder's own sink, degenerated by 66 kOhm, takes what the raised output diode (H1)
       leaves of the third stage's standing current, 0.37 to 0.64 uA over the corners.
     - ``power``, ``noise``, ``pulse``
     - fixed: 1.2 and 0.8 uA sinks at the stage inputs, 122 uW at tt

Model and trim register
-----------------------

These cases were found while the model, the trim register and its place in the channel were
built, and were worked through before the parts landed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 17 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - M1
     - A model whose gain and poles are fixed numbers agrees with the channel only until a
       copy ratio or a bias changes (a copy count typed short moves the output gain from 9
       to 6 and the 100 fC peak to 55 mV).
     - serious
     - Every parameter is measured by the model bench's block benches at the corner under
       judgement, on the same netlists as the channel benches.
     - ``model`` (model_agreement), planted fault output_copy_count (caught by
       shape_peak_tt, the model follows it to within 2.2 %)
     - met, -1.75 to +1.43 %
   * - M2
     - Judged on peaking time, the model would miss the channel by 48 ns at tt. The channel's
       transient peaks earlier as the charge grows (1.056 us at 5 fC, 0.943 us at 500 fC),
       while the model reproduces its small-signal response (1.060 us). The stage that makes
       this large-signal effect was not isolated.
     - moderate
     - The model is judged on peak amplitude, and both peaking times are printed. The
       peaking-time record gives the model's figures with this offset stated. That the
       small-signal response peaks where the model does is not verified (G13).
     - ``model`` (channel_peaking100_us, model_peaking100_us)
     - printed
   * - M3
     - d_cosim holds the register's outputs at 0 in DC analyses, so a channel fed by the
       register alone starts at code 0 and its holder is still settling when the pulse comes.
     - moderate
     - The trim pins are held at the code under test until the register has loaded it, then
       the register drives them through the pulse; each run checks the reset code, the
       loaded code and the read-back.
     - ``trim`` (trim_peaking, span rows)
     - met, the same peaking times as the static drive
   * - M4
     - A load edge that also shifts leaves trim right and breaks only the read-back and
       back-to-back loads, which a check of trim alone does not see.
     - moderate
     - The testbench compares sdo and trim with the reference model on every edge.
     - ``logic`` (logic_bench), planted fault load_edge_shifts
     - met, caught (8,944 failures)

Review of the channel with its integrators drawn
------------------------------------------------

The channel was read and run again with cdta_second and cdta_third drawn and extracted, by
reviewers with no part in its design, one of them on the model, the trim procedure, the
logic and the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 17 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - G1
     - supply_step at 1.22 % at ss_cold. With each block stepped alone the shares at ``out``
       add up: cdta_third 3.8 mV (vcr follows 16.8 of 20 mV through the uncascoded XMCP, pd
       jumps 0.8 mV), cdta_input 2.1 mV at 1.4 us, bias_dac 1.4 mV still 1.1 mV 8 us later,
       output_stage 1.0 mV on the edge at p; cdta_third's n1 about 140 fF short of o's
       ground capacitance.
     - serious
     - A per-block split (``make supply-split``). The DAC's fixed copies are cascoded and its
       tail gates filtered; the input stage's reference and filter resistors moved; CB sized
       from the extracted n1 and o (290 fF in cdta_third, 65 fF in cdta_second). A cascode on
       vcr's sink did not fit at ss_cold and did not move the share (design notes).
     - ``supply`` (supply_step), ``make supply-split`` (each block's share)
     - open: 1.43 % at ss_cold; shares at ss_cold from 0.11 % (holder) to 0.95 %
       (cdta_third), see the design notes
   * - G2
     - The output mirror's diode XMPO stood at 0.42 V while its copy XMPK swung 0.36 to
       0.19 V (L = 1 um), the main term of the 0.74 % INL; cdta_third's XMFWC 4 mV into
       triode at the ss_cold peak.
     - serious
     - XMPO and XMPK at L = 2 um, the copy's cascode XMPKC wide (four 10 um fingers) so k
       moves little, and the input diode at 1.1 uA, which swings i3 less at the peak, so
       XMFWC keeps 54 mV at the ss_cold peak.
     - ``linearity`` (inl, inl_stretch), ``headroom``
     - met: INL 0.44 to 0.48 %, the stretch row met at every corner; XMFWC 54 mV at
       the ss_cold peak
   * - G3
     - In bias_dac the cascodes of bit 4 and of the fixed part sat 60 to 100 mV below their
       Vdsat, the summing cascode XMSC had 6 mV at ss_cold and XMFN 17 mV under two stacked
       PMOS diodes.
     - serious
     - The summing cascode is gone (each unit keeps its own), vcas from a diode and a
       resistor, pcs from one diode and a resistor, the fixed copies cascoded, a start-up
       that turns off.
     - ``headroom`` (saturation_margin), ``make headroom``
     - fixed: every DAC device at least 65 mV at both corners (scratch decks, codes 8
       to 24)
   * - G4
     - trim_span_fast at -16.8 %: the output stage's input diode idled at 0.40 uA, and with
       the load pole its equivalent pole was about 90 ns, fixed against the code.
     - serious
     - The input diode is raised to 1.1 uA (H1) and the on-chip load capacitor is gone, so
       the stage's pole is under 50 ns. The span moved only to -17.2 %: the rest of the
       fixed delay is in the integrators' copy poles and degeneration. N0 = 2 was tried and
       gave -17.8 % (design notes).
     - ``output`` (own row output_pole_schematic), ``trim`` (trim_span_fast)
     - output_pole_schematic met, 46.2 to 46.8 ns; trim_span_fast open at -17.3 %
   * - G5
     - Devices meant to be saturated with under 50 mV: cdta_input's XM3/XM4, copies and XMC
       at the ff_hot peak, XMDC at ff_hot, the holder's stacked-diode mirrors at ff_hot.
     - serious
     - A ``headroom`` bench prints the smallest Vds - Vdsat over every listed device over
       idle and the 500 fC pulse, with the own row saturation_margin (50 mV). Repairs in
       cdta_input, the holder, bias_dac, the output stage and both drawn integrators (RB).
     - ``headroom`` (saturation_margin), ``make headroom``
     - open: -90 mV at ff_hot, 15 mV at ss_cold. Repaired: cdta_input's XM3/XM4 and
       copies, the DAC's cascodes. Short: XMC (-19 mV at the ff_hot peak), XMDC (39 mV).
       Not repaired: the holder's nA mirror copies (-90 mV)
   * - G6
     - Output noise 1.71 mV at tt, cdta_input 54 % of it, the nbf chain 20 %, all rppd 24 %.
     - moderate
     - The nbf filter is 167 kOhm on 30 pF (same time constant, a third of XRN's noise). The
       raised output diode and the removed load capacitor add noise back (design notes).
     - ``noise`` (dynamic_range)
     - met at 47.30 dB, the 48 dB target missed
   * - G7
     - cdta_third's degeneration resistor RS sits 620 um from its pair, with about 136 Ohm of
       Metal3 a side that the capacitance-only extraction does not see.
     - serious
     - Left for the redraw of every block, with RS at the pair's centre.
     - integrator_tau and the span rows on the redrawn block
     - open, layout
   * - G8
     - cdta_second's pair is common-centroid on one axis only, without dummies, and its tails
       sit 100 um away.
     - moderate
     - Left for the redraw: pair as in cdta_third, tails centroided.
     - LVS, baseline rows under 30 samples
     - open, layout
   * - G9
     - Single-finger mirror loads near the well edge, R3/R4 centroids 6 to 13 um apart, and
       cdta_third's tails that cannot be centroided.
     - moderate
     - Left for the redraw: interleaved M3/M4 and R3/R4 with dummies, four tail units a side.
     - LVS, baseline rows under 30 samples
     - open, layout
   * - G10
     - cdta_third is 922 x 182 um with one row of 24 capacitor units, and the ports of both
       blocks are labels inside the routing channel.
     - moderate
     - Left for the redraw: z folded into an array, ports on the boundary in signal order.
     - area, the channel's layout plan
     - open, layout
   * - H1
     - The holder holds ``out`` at 100 mV, so the output diode stands at 0.40 uA whatever
       bias is added at i3.
     - serious
     - A vss-referred sink MS takes 5.9 uA at k, under the copy's cascode; the holder answers
       by sinking less at i3, so the diode stands at 1.1 uA. The sink is at k rather than at
       ``out`` because ``out`` rests at 100 mV, where no vss-referred sink keeps 50 mV of
       margin.
     - ``output`` (diode_ua, pole_ns at codes 16, 0 and 31)
     - fixed: the diode stands at 1.05 to 1.13 uA at every code and corner
   * - G11
     - The trim procedure printed the measured time of its chosen code without judging it. A
       curve that needs a code past 31 gave code 31 at 1.914 us with exit status 0, and a
       curve of the fit's shape with N0 = 8 or 1 got a code one off (1.033 or 0.950 us where
       the neighbour gives 1.000 us).
     - serious
     - The procedure measures the neighbour on the side of the error and keeps the closer
       code. It fails with the reason when the code is clamped at 0 or 31 or lands more than
       3 % from the target, which is an argument of the procedure.
     - ``tests/test_trim.py`` (N0 = 8 and 1 curves, clamps at both ends, 3 % edge), ``trim``
       (trim_peaking)
     - fixed; at tt the trim moves from code 16 (1.012 us) to 17 (0.993 us)
   * - G12
     - The model's parameters had realistic defaults, and ngspice only warns on an unknown
       name, so a card with gain_outt ran with exit status 0 on the default gain.
     - serious
     - Every default lies outside its parameter's range, so a missing parameter stops the
       run. The card must hold exactly the module's parameters, and an unknown-parameter
       warning or an out-of-range parameter in the log fails the run.
     - ``tests/test_model.py``, ``tests/test_model_known_answer.py`` (unknown and missing
       parameters on the compiled model), ``model`` (model_agreement)
     - fixed
   * - G13
     - The 48 ns later peaking of the model was explained by an FFT of the channel's AC
       response that no bench makes. The model's INL was not compared with the transistors',
       and its compressions were read at the model's own predicted stage peaks.
     - moderate
     - The explanation is withdrawn and the offset stated as not verified. The DC bench
       measures each stage's 500 fC peak in the chain (1.48, 2.52, 1.72 uA at tt, against
       1.42, 2.52, 1.76 uA predicted), and the compressions are read there.
       ``make model-inl`` gives the model's INL beside the transistors' on the nine
       linearity charges at three corners.
     - ``model`` (stage_peak figures), ``make model-inl`` (model 0.57, 0.63, 0.61 % against
       0.52, 0.63, 0.74 % on the transistors at tt, ss_cold, ff_hot)
     - fixed; peaking offset open
   * - G14
     - The flow replaced the platform's tracks and global-route adjustment (0.3 against
       0.05) and dropped the decap cells for an unnamed rule, and no DRC ran on the routed
       GDS.
     - moderate
     - The platform's tracks, adjustment and fill are used. The flow bench runs the kit's
       KLayout DRC on the routed GDS and fails when it cannot run or its report cannot be
       read. The decap failure did not reproduce (design notes).
     - ``flow`` (flow_route, own row flow_drc)
     - met, 0 violations
   * - G15
     - Stale statements: the DAC law in R2, the text of the peaking time against the code,
       the run_tt.sh comment, INL 0.53 against 0.52 % at tt, the register testbenches
       printing ps as ns. No known-answer test ran the compiled model.
     - minor
     - Each corrected. Three ideal integrators on the compiled model must peak 2 tau after
       the charge at 2 exp(-2) Q/tau (2.000 us and 27.03 mV against 27.07 mV).
     - ``tests/test_model_known_answer.py``, the documents
     - fixed
