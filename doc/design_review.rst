Design review
=============

The table keeps the faults found in the plan before any circuit was designed (findings 1 to 9),
the case found in a second reading of the plan (4a, which extends finding 4), and the faults found
in the review of the built circuit (findings 10 to 14, and the review's items B3 and B4, which
have no number there). Each finding gives
the failing case that was worked through the plan or the netlists, its severity, the fix, and the
run that covers it with that run's figure. Figures in findings 1 to 9 and 4a come from the
schematic netlists, from one of two kinds of run on 2026-12-23:

* the sign-off run, ``signoff run signoff/rapsrc.toml`` (every corner, both load capacitances), whose
  table is in the README;
* a diagnostic run of one bench, ``signoff sim signoff/rapsrc.toml BENCH --corner CORNER`` with the
  parameters given in the row.

Findings 15 to 20 come from the review of the plan for the adaptive buffer bias. Their figures come
from diagnostic runs on the extracted core at the commit named in each row, and the README gives the
CI run's figures for the same rows.

Findings 21 to 25 come from the review of the plan for protection, start-up and the drawn power
stage. Their figures come from diagnostic runs on the extracted core at the commit named in each row.
The drawn power stage is not in the product yet, so findings 23 and 24 have no run that covers them,
and their rows say so.

Figures in findings 10 to 14, B3 and B4 come from the CI run of 2026-12-24 on the extracted core
(``signoff run`` of ``signoff/rapsrc.toml``, ``signoff/crossings.toml`` and ``signoff/core.toml``),
or from diagnostic runs of the same day where the row says so. The crossing corners are defined in
``benches/crossings_all.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Run that covers it, and its figure
   * - 1
     - high
     - FB on the inverting input is positive feedback with a PMOS pass device: VOUT stays near 0 V at
       power-up, and a ripple amplifier built to that diagram injects with the wrong sign.
     - FB on the non-inverting input, VBUF on the inverting one. Sign chain: VIN up, VBUF down, GATE
       up, VSG down.
     - startup at tt (main_tt): 0.8996 V. psr at tt prints the sign of VBUF/VIN at 1 Hz (+1, the
       buffer's own small DC term) and of VOUT/VBUF at 1 Hz (+1).
   * - 2
     - high
     - A flat injection lands in quadrature with the native path at 1 MHz and sits on VBUF at DC, so
       PSR at DC falls to about -12 dB.
     - The ripple amplifier works on VIN minus VBR, which is a derivative of the ripple, and its DC
       current is returned by a replica. The return's gate filter at about 0.5 MHz adds the small
       in-phase share that the closed loop asks for (``doc/failures/ripple_amp-injection-phase.md``).
     - psr against psr_quiet (injection held quiet, outside sign-off), 5 mA, 200 pF: tt -41.8 against
       -24.1 dB, ss_hot -38.9 against -20.9 dB. The designed run is 11 to 18 dB lower at every
       corner. PSR at DC -62.2 dB at worst (sign-off run). VBUF/VIN at DC -74.5 dB at worst (psr at
       ff_hot). regulation at 1.08 V: 0.8937 to 0.8997 V.
   * - 3
     - high
     - The native PSR and the DC budget came from the wrong path model. An injection sized for -12 dB
       would be 27 dB too large, and a 60 dB loop gain leaves psr_dc at -46.8 dB at ff_cold.
     - Native budget from w C1 N / abs(beta gm1 + j w Cc), cancellation depth of 10 dB at the worst
       corner, error amplifier gain of 64 dB at every corner.
     - psr_quiet at every corner, 5 mA, 1.2 V: -24.1 (tt), -23.8 (ss_cold), -20.9 (ss_hot), -26.2
       (ff_cold), -23.2 dB (ff_hot). The model bench's native path on the extracted core, 200 pF:
       -23.6, -23.2, -20.5, -25.6 and -22.7 dB in the same order. error_amp_ac at ff_cold, 5 mA: gain 72.7 dB. psr_dc at ff_cold: -68.0 dB.
   * - 4
     - high
     - A Tian probe at FB alone cannot see the loop VOUT, Cc, cascode, GATE. Its margin reads 87 to
       125 degrees while that inner loop rings.
     - The loop bench breaks the loop at FB and again between GATE and the segment gates, and prints
       the worst margin over every 0 dB crossing. Damping from a series RC at GATE
       (``doc/failures/error_amp-inner-loop.md``).
     - loop at every corner, both ranges, 50 uA to the top of each range, 20 and 200 pF: worst 47.7
       degrees (ff_cold, 200 pF, high range). ``tests/test_loop.py`` covers the margin code with two
       crossings, files in both orders, a swapped sign, a factor of two, and missing or garbled input.
   * - 5
     - high
     - No pass device width fits a GATE window of 0.25 V to VIN - 0.25 V: at ss, 1.08 V the device
       runs out of VSG at 5 mA, and at ff_hot, 1.32 V it carries more than the minimum load at the
       top of GATE.
     - Five 64 um segments sized at ss for 5 mA from a 0.30 V floor with VSD 0.165 V, a leakage
       bleeder that is a fifth of the pass device held at VSG 0.2 V, and a row of our own for VOUT at
       50 uA at every corner.
     - One segment swept by hand at ss, 1.08 V: 17.9 uA/um at 0 C and 20.8 uA/um at 105 C at VSG
       0.78 V, VSD 0.165 V. regulation at ss_cold, 1.08 V, 5 mA: GATE 0.325 V, VIN pin 1.077 V, VOUT
       0.8994 V. regulation at ff_hot, 1.32 V, 50 uA: 0.8889 V (low range, GATE 1.019 V) and 0.9022
       V (high range, GATE 1.104 V). vout_light_load worst 0.8889 V.
   * - 6
     - medium
     - The offset budget left no room for systematic error, and the injection's DC current shifted
       VBUF by I/gm.
     - One sigma budgets of 1.3, 1.3 and 0.6 mV and 0.1%, a balanced buffer mirror, and a replica
       DC return at INJ (``doc/failures/ripple_amp-dc-return.md``).
     - regulation at ss_cold, 1.08 V, 5 mA, no mismatch: VOUT - 3 VREF = -0.63 mV, VBUF - VREF =
       -0.14 mV. vout_mismatch, 30 samples: 0.8840 to 0.9139 V, sigma 8.4 mV. The margin to the
       window is 10.6 mV, so three sigma (25 mV) is close to the limit.
   * - 7
     - medium
     - With IBIAS or VREF late, nothing holds GATE, and at ff_hot the pass device charges 200 pF
       toward VIN. An ideal IBIAS source would hide the case.
     - BIAS_OK holds GATE at VIN until NBIAS exists. Benches feed IBIAS through a kit PMOS mirror on
       VIN. Our own rows keep VOUT below 0.99 V when IBIAS or VREF arrives 20 us late.
     - late_ibias at every corner, 200 pF: peak 0.9689 V (ss_cold). late_vref: peak 0.9007 V.
       bias_start with the mirror source: 0.022 us at worst.
   * - 8
     - medium
     - The undershoot budget took the droop as the VSG step, which is 0.2 to 0.26 V.
     - Undershoot budget of 100 mV, resting on the Cc path.
     - load_step at every corner, 200 pF: 34.4 to 59.4 mV, with GATE stepping by 178 to 239 mV.
   * - 9
     - low
     - CI had no time budget.
     - Only startup and bias_start power up, other transients start from the operating point and
       last at most 10 us, and each bench's time at tt is printed by ``make times``, outside CI.
     - ``make times`` at tt on the extracted core. CI runs the three sign-off configurations,
       with their faults, the layout and the unit tests.
   * - 4a
     - high
     - With beta gm1 of 80 uS and a crossover near 5 MHz, the loop through Cc broken at GATE keeps
       about 27 degrees at 5 mA with either load capacitance, a series resistor alone mends only 20
       pF, and a smaller Cc loses 50 uA at 200 pF.
     - Cc of 5.8 pF into the fold node, cascodes of 64 um at 20 uA with gain boosters, and a damping
       network of 3.9 kOhm with 1.8 pF from GATE to VIN, sized over every load and both load
       capacitances. Later switched with the range for 50 degrees: 8.0 pF and 2.4 kOhm in the high
       range, 5.8 pF and 4.8 kOhm in the low range (failure note on one compensation for both ranges).
     - loop worst 47.7 degrees over every corner and case (sign-off run). The crossover at 5 mA is
       1.2 to 2.4 MHz, a little under the plan's 2 MHz at tt and below it hot, which was kept to hold
       the margin at ff_cold. With the range-switched compensation the worst is 50.96 degrees over
       the locked corners and 50.44 at the crossings (CI run of 5e15992).
   * - 10
     - high
     - PSR at 1 MHz was -30.4 dB at slow MOS, 105 C, bcs passives, 5 mA (sb_hot), and the
       cancellation depth 9.1 dB, while ss_hot (wcs passives) read -40.0 dB. The native path moved
       by less than 1 dB. The DC return's filter of rhigh against a MOS gate set 25 degrees of the
       injection's lead and moved 11 degrees between res wcs and bcs, and the L 2u transconductor
       did not follow the L 0.5u VBR diode over temperature.
     - The transconductor and its replica are stacks of L 0.5u fingers like the VBR diode, the DC
       return's corner is gm of a long NMOS diode against an NMOS capacitor with no resistor, and
       the VBR capacitor stays a MIM like the damping capacitor that carries most of the native
       term (``doc/failures/ripple_amp-tracking.md``). Both crossing directions are rows of
       ``signoff/crossings.toml``.
     - psr and psr_quiet at the 5 corners and 8 crossings, 5 mA, 1.2 V, 200 pF, diagnostic runs
       with ripple_amp on its schematic: worst -36.5 dB and 15.1 dB of depth (sb_hot). CI on the
       extracted core: psr_1mhz -38.2 dB at worst (ss_hot), psr_1mhz_crossed -35.5 dB at worst
       (sb_hot).
   * - 11
     - high
     - The model rows need the injection-to-native ratio right within about 3% and 2 degrees,
       because the residual at tt is a tenth to a fifth of the native path. A lumped model from C1,
       N, gm1 and Cc already misses the native path by 7 to 8 dB (-29 dB budgeted against -21 dB
       measured at ss_hot).
     - The model (``model/psr.py``) adds complex transfers at 1 MHz, PSR = H_native + H_inj H_ref,
       each measured at the corner on the whole regulator with the drawn leaves extracted, and
       prints each path beside its transistor figure. The lumped form stays as explanation.
     - The model bench, ``signoff sim signoff/rapsrc.toml model`` at the five corners, 5 mA, 1.2 V,
       20 and 200 pF, on the extracted core: model_agreement 0.21 dB at worst (tt), model_psr_1mhz
       -38.2 dB at worst (ss_hot). The cancelling path is 88.2% (ss_hot) to 105.6% (ff_cold) of the
       native one, within 5.1 degrees of opposite phase, and H_ref agrees with the closed-loop gain
       that the injection meets in the product run within 0.003 dB and 0.04 degrees.
   * - 12
     - medium
     - The 30 samples at ss_cold spanned 0.884 to 0.914 V with a sigma near 8 mV, so mean plus and
       minus three sigma did not fit 0.9 V +-2%.
     - The error amplifier's folding sinks at nine times the area and the ripple amplifier's DC
       return rebuilt from 18 to 72 um2 devices, found by a Pelgrom budget (``doc/offset.md``).
       Wider error amplifier pairs were tried and dropped, because they cost phase margin or PSR
       (``doc/failures/vout-mismatch-spread.md``). Our own rows vout_mismatch_3sigma and
       psr_mismatch.
     - vout_mismatch_3sigma (regulation at ss_cold, 1.08 V, 5 mA, 30 samples): 0.8833 to 0.9135 V,
       a sigma of 5.0 mV about a mean of 0.8984 V. The nominal run (no mismatch) reads 0.8993 V, so
       the systematic error is 0.7 mV. buffer_pm 53.3 degrees at ff_cold. psr_mismatch at ss_hot
       and ff_hot, 30 samples each: worst -35.9 dB (ss_hot). The model bench's offset estimate
       at ss_cold: sigma 5.36 mV, against 4.93 mV from 100 samples (``doc/model.md``).
   * - 13
     - medium
     - The depth budget did not add up: gain within 30% and phase within 17 degrees gives 7 to 8 dB,
       and the native path is -21 dB, so -30 dB needs more than 9 dB of depth.
     - Depth of 13 dB at every corner, crossing and sample, resting on the tracking of finding 10.
     - psr against psr_quiet at 13 corners (table in ``doc/failures/ripple_amp-tracking.md``,
       ripple_amp on its schematic): at least 15.1 dB (sb_hot). The crossing sweep with ripple_amp
       drawn (``doc/crossings.md``): -37.3 dB against -21.4 dB quiet at sb_hot. Under mismatch the
       worst PSR at ss_hot is -35.9 dB against a quiet path near -21 dB, 15 dB deep.
   * - 14
     - medium
     - Rows on a drawn block alone could not be built as first asked. buffer_loop held INJ with an
       ideal servoed sink and ideal bias sources and measured across a 0.6 kOhm test resistor, and a
       deck cannot cut a wire of an extracted netlist.
     - Each row of ``signoff/core.toml`` runs the whole regulator with the drawn blocks: start-up
       for bias_gen, buffer margin for refbuf, injection PSR for ripple_amp, booster margin for
       error_amp. refbuf's loop opens at the VBUF and BUF_FB pair of rapsrc_open, and the test
       resistor is gone.
     - ``signoff run signoff/core.toml``: buffer_pm 54.9, 57.8 and 53.3 degrees at tt, ss_hot and
       ff_cold, injection_psr_1mhz -38.2 dB at worst (ss_hot), booster_pm 88.6 degrees at worst
       (ff_cold), bias_startup 0.012 us at worst (ss_hot).
   * - B3
     - medium
     - The two gain boosters in error_amp and the regulated cascode under VBR are feedback loops,
       and no bench gave their margin. The regulated cascode had 41.8 degrees at 226 MHz.
     - Port pairs for each loop (``doc/pins.md``), the bench inner_loops with a Tian probe at each,
       and a 4u/4u NMOS gate capacitor that sets the regulated cascode's dominant pole
       (``doc/failures/bias_gen-cascode-loop.md``). The locked row inner_loop_pm.
     - inner_loop_pm at the five corners, both ranges: worst 88.6 degrees (ff_cold, low range).
   * - B4
     - low
     - Two benches and the sizing script named the kit by a fixed machine path, and the fixture
       drove RANGE_HIGH from a controlled source with no source impedance.
     - Benches include the netlists by relative path and take the kit from the sign-off, the sizing
       script stops with a clear error when PDK_ROOT is unset, and RANGE_HIGH is driven from VIN or
       ground through a source impedance of 1 kOhm.
     - bias_dc and bias_start run through ``signoff sim`` like every bench. range_switch at every
       corner: the worst VOUT is in the README.
   * - 15
     - high
     - The plan drew the adaptive bias into ripple_amp. Its transconductor takes its current through
       VBR alone, and the injection's size is (gm_rip / gm_VBR) j w C_VBR, free of bias. Scaling the
       VBR diode current from half to twice moved the injection by +4% to -15% and its phase by -9 to
       +7 degrees, so a bias change there moves the phase, not the size.
     - The size is adapted at the buffer: NADP feeds part of the refbuf tail, and the injection at
       VBUF is the INJ current over gm of the pair. The ripple amplifier's current stays as it is. The
       model bench prints the required injection and the built one, also with the tail at half and
       twice its value.
     - ``signoff sim signoff/rapsrc.toml model`` at tt, ss_hot and ff_hot, 50 uA to the top of each
       range, 200 pF, commit 8a3019e (table in the Rejection model document, Adaptive buffer bias):
       the half tail gives 1.2 to 5.0 dB more injection and the twice tail 2.7 to 5.0 dB less, with the
       phase moving by 4 degrees at most. The required injection grows with load by 3.1 to 3.8 dB,
       which set the reversed law.
   * - 16
     - medium
     - More ripple bias at 5 mA breaks the own three-sigma VOUT row: at ss_cold, 1.08 V, sigma grows
       from 5.03 to 5.48 mV and mean minus three sigma falls from 0.8833 to 0.8809 V.
     - The tail at the top of the high range is its fixed PBIAS part, exactly the tail before the
       adaptive bias (NADP reaches nothing above about 6.5 uA of ISENSE), and the ripple amplifier's
       current is not adapted.
     - The model's sigma at ss_cold, 1.08 V, 5 mA is 5.32 mV against 5.36 mV before
       (``signoff sim ... model --corner ss_cold --at vdd=1.08``, commit 8a3019e). vout_mismatch_3sigma
       then read 0.8806 V and missed, because the new devices changed every sample's draw and one
       sample carried 4.45 mV of error-amplifier offset at FB. The gain-boost amplifiers of error_amp
       and refbuf's pair now have larger areas at the same W/L (``doc/failures/vout-mismatch-thin-margin.md``):
       in the CI run of a685e40 vout_mismatch_3sigma reads 0.88543 V (met), sample sigma 4.77 mV,
       and the model's sigma at ss_cold is 4.98 mV.
   * - 17
     - medium
     - Switching the injection with RANGE_HIGH by fingers of the transconductor leaves DC current at
       INJ while the return catches up with the segments' 1 us soft switch. At ff_hot, 1 mA, 200 pF,
       2.5 uA of unreturned current took VOUT to 0.8507 V against the range_change limit of 0.855 V.
     - The range switches a share of the buffer tail (XMTH and XMAH, 6 of 16 fingers, through XTS),
       which carries no DC current into INJ.
     - range_switch at the five corners, commit 8a3019e: range_change reads 0.8654 V at worst (ff_hot,
       200 pF), limit 0.855 V.
   * - 18
     - medium
     - One depth budget for every load falls short where the native path is worst. At 1 mA in the low
       range, ss_hot, the native PSR is -18.8 dB, and 13 dB of depth with the 2.3 dB spread seen at
       5 mA gives -29.5 dB.
     - Depth set per load and range from its native figure, and a sampled PSR row at 1 mA in the low
       range at ss_hot.
     - psr at the five corners and the five crossings, 50 uA to the top of each range, 20 and 200 pF:
       the first cut left -30.05 dB (fw_hot, 1 mA, low range) and a sample at -29.94 dB, so ripple_amp
       was retuned (``doc/failures/ripple_amp-injection-lead-hot.md``). After it the worst is -32.30 dB
       over the five corners (ff_hot, 1 mA, low range) and -31.24 dB over the crossings (fw_hot,
       200 uA), and psr_mismatch_low_range reads -33.60 dB in its worst sample. The CI run's figures
       are in the README.
   * - 19
     - medium
     - The sense loop (GATE, ISENSE, NADP, VBUF, GATE) has a DC gain near zero, so a margin or a DC
       figure says nothing, and inside inner_loops it would fail the locked inner_loop_pm row.
     - The loop is judged by its peak gain over frequency, below 0.3, in the sense_loop bench, opened
       at the ISENSE port pair of rapsrc_open.
     - sense_loop at the five corners, both ranges, 50 uA and the top of each range, commit 8a3019e:
       sense_loop_gain reads 0.0097 at worst (ff_hot, 50 uA, low range).
   * - 20
     - low
     - ISENSE within 20% of load / N cannot hold at 50 uA, because the pass device also carries the
       divider's and the bleeder's currents.
     - ISENSE is held to the pass device's own current / N, within 20% from 500 uA to the top of each
       range.
     - The isense bench (``doc/isense.md``) sweeps the load at the five corners, both ranges. The
       slice first read up to 36% under (ss_hot), so its cascode was corrected
       (``doc/failures/pass_device-sense-cascode.md``). It now reads 6.2% at worst from 500 uA to the
       top (ff_hot, high range, 500 uA), and the new row isense_accuracy holds it at 20%.
   * - 21
     - high
     - Off state at ff, 105 C, 1.32 V: with IBIAS at zero VOUT rests at 136 mV against 50 mV (73 mV at
       sf 105 C, 30 mV at tt 105 C), with 3.2 uA from VIN. The five segments at VSG 0 leak about
       1.4 uA into the divider's 100 kOhm, and the bleeder has no bias then.
     - An NMOS from VOUT to VSS in error_amp (XDV), driven by an inverter of BIAS_OK that runs from
       VIN, on while BIAS_OK is low (``doc/failures/error_amp-off-state-leakage.md``).
     - off_state at the five corners, both ranges, 20 and 200 pF, commit d1b9854: vout_off reads
       3.20 mV at worst (ff_hot, low range) and iin_off 0.075 uA at tt. At sf, 105 C, 1.32 V it reads
       1.41 mV. The rows vout_off and iin_off hold it.
   * - 22
     - medium
     - A short released to full load overshoots when the limit sits high in its window: at 20 pF a
       low-range limit of 2.9 to 3.1 mA gave 1.006 to 1.030 V, and 15 mA in the high range 1.012 V,
       against 0.99 V. The error amplifier is railed during the short and sources only 2 to 6 uA
       after the release, while the limit's leftover current charges 20 pF in nanoseconds.
     - A short-current window of 1.5 to 2.5 times the top of each range, and a release row at 20 and
       200 pF, both ranges, to full load and to 50 uA.
     - The rows short_current_high_range, short_current_low_range and release_peak at the five
       corners (``signoff sim`` of short and release at commit fce8b9e): the short holds 9.47 to
       10.31 mA in the high range and 1.94 to 2.11 mA in the low range, and released into full load or
       50 uA at 20 and 200 pF VOUT peaks at 0.908 V at worst (ss_cold, 50 uA, 200 pF). The first cut
       overshot to 1.31 V into 50 uA at 20 pF. The clamp let go as VOUT rose and the amplifier took 80 to
       250 ns to leave its rail, so 1.5 pF from VOUT through 10 kOhm into ILIM now holds the clamp on
       while VOUT climbs (``doc/failures/current_limit-release-and-operating-point.md``).
   * - 23
     - medium
     - Extraction here is capacitance only, so removing the pass device's estimated strap and
       gate-route resistances "because extraction gives them" would drop the 20 ohm gate route and
       the straps from the simulated netlist without a trace.
     - Extraction replaces the estimated capacitances only. The resistances stay, computed by the
       layout script from the drawn squares and checked by a unit test against the netlist.
     - Not covered yet: the pass device is still schematic, and rapsrc.spice keeps every estimate.
   * - 24
     - medium
     - The divider's budgets (0.05% systematic, 0.1% sigma) cannot be seen in VOUT against three times
       VREF, and capacitance-only extraction with placement-blind mismatch models cannot tell a
       common-centroid divider or a slice among the fingers from a plain one.
     - A divider row of FB over VOUT at DC on the extracted divider, and centroids printed by the
       layout script.
     - Not covered yet: the divider and the pass device are still schematic.
   * - 25
     - low
     - Budgets with no row could be missed with CI green: the start-up time, and the idle clamp's
       capacitance at GATE. The limit loop's overload was a fixed resistor.
     - A start-up time row at a 1 us ramp, the idle clamp judged by the PSR rows against a run
       without it, and the overload resistor set from the short current measured in the same deck.
     - The start-up time is covered by the rows startup_time_fast_ramp and
       startup_time_fast_ramp_low_range at the five corners, 20 and 200 pF: 7.4 to 20.2 us against
       40 us (``signoff sim`` at commit 94a325f, ``doc/failures/refbuf-startup-peak.md``). The idle clamp
       and slice cost 0.09 to 0.40 dB of PSR at 1 MHz at 5 mA over the five corners against a copy
       without them (``doc/current_limit.md``). The limit-loop bench sets its overload resistor to
       0.45 V over the short current it measures first, and the row limit_loop_pm reads 64.3 degrees
       at worst (ss_cold, high range, 20 pF, ``signoff sim`` at commit fce8b9e).
   * - 26
     - medium
     - The documents left out the loop bench's resistive load, PSR at VIN 1.08 V and the IBIAS
       accuracy, and mislabelled the load-step rows.
     - Each is stated in the datasheet, README and crossings document.
     - None, documents only.
