Design review
=============

The plan of the channel was checked twice, by working concrete cases through the
requirements and the plan without simulation. The table keeps
each finding that held, what was done about it, and the bench, row or test that covers it.
Findings R1 to R10 come from the first review, S1 to S4 from the second. The status column
gives the state after the last whole run recorded in the README (``make check`` on the
schematic netlists at tt, ss_cold and ff_hot).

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
       is near 0.40 us at code 16.
     - ``pulse``, rows shape_peaking_tt and shape_peaking
     - met at every corner
   * - R2
     - With g Rs = 1 and N0 = 0 the trim cannot reach -25 % of tau, and code 0 stops every gm.
     - serious
     - Weak-inversion pairs with g Rs about 0.45 and I_trim = I_unit (8 + code).
     - ``trim`` at every corner, rows trim_peaking, trim_span_fast and trim_span_slow
     - open, see S4
   * - R3
     - A straight line through codes 8 and 24 picks a code up to 5.6 % off, because tau is
       hyperbolic in the code.
     - serious
     - The trim procedure fits t = a + b/(8 + code) and verifies the chosen code.
     - ``tests/test_trim.py``, row trim_peaking
     - met at every corner
   * - R4
     - The third stage's noise reaches ``out`` through the output pole alone, so the dynamic
       range falls to about 45 dB.
     - serious
     - Forward copy x4 ahead of the third stage (``cdta_second`` XMFW has m=4), three units
       and 30 pF in the third stage.
     - ``noise``, row dynamic_range
     - met, 46.1 dB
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
     - ``loop``, rows input_loop_margin and input_regulation
     - met at tt and ff_hot, open at ss_cold
   * - R7
     - 10 MOhm across the reference moves every bias by 2.5 to 11 %.
     - moderate
     - The bench reference is 1 uA with 100 MOhm and 1 pF.
     - ``benches/include/sources.spice``
     - fixed
   * - R8
     - The INL shares were added in quadrature although the compressions share a sign.
     - moderate
     - Linear split kept as the target. The first cut compresses in the copy mirrors, see
       the design notes.
     - ``linearity``, row inl
     - open, 1.4 to 2.1 %
   * - R9
     - A 30-sample sigma is itself uncertain by about 13 %, so a 2.5 % target fails the
       3.333 % row often.
     - moderate
     - Target sigma 2.2 %.
     - ``pulse``, row baseline_offset
     - open, 7.8 %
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
     - ``pulse``, rows baseline_offset and baseline_level
     - fixed in structure, row still open
   * - S2
     - baseline_offset judges sigma only, so a systematic baseline error of 12 % passes.
     - serious
     - ``pulse`` prints level_pct as the baseline's distance from 150 mV over the 500 fC peak.
       Row baseline_level holds mean and 3 sigma inside 10 % over 30 samples, and row
       baseline_level_corners holds the systematic part inside 3.333 % at every corner.
     - ``pulse``, rows baseline_level and baseline_level_corners
     - rows added, open
   * - S3
     - A folded input differencer would need a fold current above 20 uA whose mismatch alone
       breaks the offset budget.
     - serious
     - No fold. The detector current leaves the integrator node z1 through the regulated
       cascode directly, and the cascode's 0.86 uA standing current is returned by a matched
       PMOS source on z1.
     - ``pulse`` and ``loop`` at ss_cold
     - fixed, headroom still tight
   * - S4
     - The DAC reaches only about -24 % of tau at code 31, and no bench measured the span.
     - serious
     - ``trim`` prints the peaking time at codes 0, 16 and 31 and the span both ways, judged
       by trim_span_fast and trim_span_slow. The first cut reaches -15 %, because about a
       fifth of the peaking time is parasitic delay that the code does not scale.
     - ``trim``, rows trim_span_fast and trim_span_slow
     - open
