Design notes
============

These notes keep each design failure met while the first cut was built, with its cause and
the fix. Figures come from ``signoff sim signoff/cocshaper.toml BENCH --corner C`` on the
schematic netlists unless a note names another run. The figures of a failure were read
off scratch runs of the version that failed, which are not kept.

How the channel works
---------------------

Every stage is the same circuit. The detector current, or the previous stage's output copy,
is taken out of the stage's capacitor node z (the p input of the current differencer). A
degenerated NMOS pair compares z with a vdd-referenced reference pd. Its two branch currents
are subtracted in a cascoded PMOS mirror, so the node o carries only the difference on a
small standing current (about 0.16 uA in the first two stages). A PMOS diode on o copies that
current twice: XMFB returns it into z (the n input), which closes the lossy integrator with
tau = C/G, and XMFW sends it to the next stage. The second and third stages take their input
through an NMOS mirror (XMDI, XMDC), which turns the previous stage's sourced current into a
current drawn from z. The first stage takes the detector current straight out of z through the
regulated cascode XMC, whose 0.86 uA standing current (11 bias units) is returned to z by the
matched PMOS source XMP1 (9 units), and the rest is the chain's standing current.

The output stage mirrors the third stage's copy by 3 (NMOS) and 3 (PMOS, cascoded) into
27 kOhm of rppd, with 0.87 pF on chip beside the ADC's 1 pF.

Failures and fixes
------------------

Second stage collapsed (tau about 1.2 us)
   With an NMOS pair and an NMOS diode at o, the diode's 0.23 V left the pair device XM2 with
   30 mV across it. Every stage now uses the first stage's circuit, and the second and third
   stages take their input through an NMOS differencer mirror.

Effective transconductance at 45 %
   The o node's diode runs at 0.16 uA, so its 1/gm (about 350 kOhm) is comparable with the
   output resistance of the pair and mirror devices at 4 uA. Only 45 % of the pair's current
   reached the diode and tau came out at 0.85 us. XM2 and XM4 are now cascoded (XM2C, XM4C),
   and the o node sees about 0.2 uS against 4.7 uS, so 93 % reaches the copies.

Mirror ratios off by 28 to 44 %
   Long-channel sg13_lv devices in weak inversion still show a strong drain-voltage effect
   (about 22 %/V at L = 8 um). The fixed biases came out at 1.28 uA instead of 1.0 uA, and
   in the first cut the z-side source outgrew the cascode's sink, so z1 latched at 1.04 V.
   Ratios that matter now see matched drain voltages: a stacked bias diode cascodes the
   feeds of pd, XMP1 sits at the same Vsd as its diode because z settles at pd, the DAC units
   sum through a cascode (XMSC) that holds their drains at the reference's Vgs, and the DAC
   outputs are cascoded.

Output gain set by the output voltage
   Short-channel output mirrors made the gain 16 instead of 7.5 and moved it with the output
   swing. The output mirrors are now L = 2 to 4 um with cascodes (XMNC, XMPKC).

Input loop at 18 deg with 20 uA
   At the 500 fC peak the input cascode carries about 20 uA, its gm rises tenfold and the
   two poles of the loop meet. Degenerating the cascode's source with 15.6 kOhm (XRC) holds
   its transconductance near 1/R. The margin is now 48 deg at tt. At ss_cold and 1.08 V the
   drop on XRC at 20 uA leaves the loop with no gain, which the row input_regulation reports.

Dynamic range at 38 dB
   The bias chain's noise entered every pair through its reference gate and the first
   stage's standing current sources. Each pd drives the pair through a 500 kOhm, 10 pF filter
   (XRF, XCF1, XCF2), and the cascode's sink takes its gate through another (XRN, XCN1). The
   mirror loads XM3 and XM4 are then the largest sources. The output pole was lengthened
   from 28 ns to 51 ns (XCL) to trim the third stage's wideband noise, which gives 46.1 dB.
   The plan budgeted 40 ns for that pole, so the added delay is part of the code-16 setting.

Trim code read as 0 in DC analyses
   The trim sources first rose from 0 V with 1 ns edges at the start of the transient. ngspice
   takes a PWL source at its t=0 value for op, ac and noise, so those analyses ran at code 0
   and the noise bench read 44 dB for the wrong code (38 dB once the code was right, before
   the filters above). The trim levels are now static and follow vdd
   (``benches/include/sources.spice``), which also keeps the code through a supply ramp. No
   bench changes the code during a run, so the driver's edge rate is not exercised.

Start-up stalled after a supply ramp
   With XMP1's gate on the filtered reference, the ramp left XMP1 ahead of the cascode's
   sink, z1 charged above its window and o1 turned off. z1 could then fall only at the
   standing current, 5 mV/us, and the channel gave no pulse 40 us after the ramp. XMP1 now
   takes the unfiltered pd, and the pulse after a 20 us ramp is 64 to 85 mV over the corners.

Compression at 500 fC (INL 1.4 to 2 %)
   Still open. The copy diodes leave weak inversion at the peak and the o nodes fall by 0.1
   to 0.2 V, which takes XM2C out of saturation. Wider diodes keep o flatter but take the
   headroom that XM4 and XM4C need. Both cascodes fit only with about 20 to 30 mV of margin
   at the worst corner, so this wants a taller o-node stack or a different copy stage.

Untrimmed baseline offset
   Still open after three recorded attempts, all on ``pulse`` at tt with 30 samples:

   ============  =======================================================  ==========
   Attempt       Change                                                   sigma
   ============  =======================================================  ==========
   1             cascode standing 1.28 uA, chain standing 0.16 uA         11.5 %
   2             all fixed biases halved, differencer mirrors 4x area     6.95 %
   3             cascode standing 11 units, return 9, chain about 0.16 uA  8.17 %
   ============  =======================================================  ==========

   Attempt 2 missed the peaking rows (1.24 us) because the o-node poles slow down at
   0.08 uA. The current design gives 7.8 %. A threshold-sensitivity run
   (``make offset-sensitivity``) ranks the cascode's sink and return sources first, then the
   differencer mirrors and the copies. Each copy's error is its gm times its Vt mismatch,
   and gm is set by the pole that the copy may add, so smaller errors need a lower standing
   current with smaller devices, or a standing current that does not pass through matched
   pairs at all.

Trim span short of -25 %
   Code 31 gives -16 %. About 0.2 us of the 1.0 us peaking time is delay from the mirror
   poles and the output pole, which the code does not scale, and gm grows slower than the
   tail in moderate inversion at high code.

Second and third stages, revised
--------------------------------

The two integrator stages were rebuilt for supply rejection, copy linearity and trim span.
Each z now rests on pdf, a filtered copy of pd, which is a cascoded PMOS current into a
replica of a pair device over an rppd to vss, so a supply step no longer moves z. Every
source into z is cascoded (MFBC), and so is the o node's pull-down (MIOC). The copy node
stands at 0.7 uA in the second stage and 2.0 uA in the third, and the excess of the stage
ahead is taken out at inp by a degenerated sink (1.2 and 0.8 uA). The copies MO, MFB and MFW
sit under cascodes whose gate oc is a fixed drop below o, so their drains match at any signal
and MO gains Vsd as o falls at the peak. The DAC now gives I_trim = I_unit (4 + code), and each
bit's units have their own cascode. The figures below are from ``signoff sim`` with the
first-cut input and output stages and the interim standing-current source in
``spice/cocshaper.spice``.

Failures met while the stages were rebuilt:

Copy cascodes out of saturation at ff_hot
   With MO diode-connected through its cascode, Vsd(MO) + Vsd(MOC) equals Vsg(MO), which is
   only 0.3 V at ff_hot in weak inversion, while ss_cold leaves o too low for the pull-down
   below it. A fixed cascode bias gave either MO or MOC a negative margin at one corner or at
   the 500 fC peak. The copy cascodes now take their gate from oc, 0.13 V below o through XRX,
   which the pull-down's own current sets, and MO runs in moderate inversion (1.5/3.5 in the
   second stage). Every signal-path device keeps 47 mV or more at ss_cold and ff_hot, idle and
   at the peak.

Input current lost at inp
   A strong-inversion input diode (1/gm about 130 kOhm) against a sink whose output
   conductance was 0.6 uS lost 10 % of the input current. Putting the sink at z instead would
   have needed a return source into z. The sink is now degenerated by 80 mV (XRSK) and the loss
   is about 1 %.

Trim span short at code 31
   The o node's conductance (the pair device XM2 at about 0.5 uS/uA) grows with the tail, so
   G rose less than the tail and tau moved only -16 to -24 % at code 31. Lighter degeneration,
   longer pair devices, per-bit DAC cascodes (the summing cascode's Vgs had moved the unit
   drains by 80 mV over the code range) and N0 = 4 give -26.3 and -25.7 % of tau in the second and third stages at tt. The
   half step at code 12 stays under 1.8 % of tau.

Power-up slowed by the filters
   The sink bias, pm and pd filters are in series, and at ss_cold the channel had not settled
   40 us after the ramp (45.7 mV against 60 mV). The sink's gate filter is fed from pm
   directly, pm is driven with 0.9 uA so it slews its filter quickly, and the pd filter sees a
   stiffer pd (0.9 uA into 270 kOhm).

Supply steps through ground capacitance
   A 100 ns, 20 mV supply edge has to move n1 and o, and their capacitance to ground drew a
   displacement current that the mirror and MO copied into z and out: 49 nA in the second
   stage's forward copy. A 100 fF capacitor on n1 (150 fF in the third stage) balances o's, and
   the two displacement currents now cancel in M4.

Interim standing current filtered to vss
   The interim source's PMOS gate filter first had its capacitor to vss, so a supply step
   turned its current up by 1 uA for microseconds. A filter on a PMOS gate must return to vdd.
