Design review findings
======================

The plan was reviewed before design work by readers who had no part in it, working by hand and
from the kit's model files. A second reading of the plan added the last row. Each row gives the
failing case, its severity, the fix taken, and the run or test that covers it. Runs named
"signoff run" are the whole sign-off in CI; the others are ``signoff sim`` of one bench.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each comparator delay counts twice (T = T0 + 2 (tdH + tdL)), and a constant delay bends
       the transfer curve. At slow_cold 120 ns gives a span of 10.3 and 2.1% linearity error.
     - serious
     - Delay budget of 40 ns at tt and 50 ns at slow_cold at full-scale slope, a regenerating
       last stage, and the correct period equation in the trim procedure.
     - comparator bench (tdH, tdL at three slopes and both supply ends); function and linearity
       rows at every corner (span 11.90 at worst, linearity 0.16% FS at worst, build/rows);
       model_agreement at every corner (-0.13 to -0.01%, model bench, build/rows). tdH and
       tdL are 25.1 and 27.7 ns at tt and 29.7 and 33.6 ns at slow_cold.
   * - The nominal code was centred on the ideal equation, so code 64 missed 475 kHz at tt and
       the slow corner needed a code below 0.
     - serious
     - The base array is sized from the whole-macro run so that code 64 gives 500 kHz at tt, and
       the 2-bit coarse array widens the range to 0 to 159.
     - function_typical in signoff run; trimcap bench (C(0), C(159)); trim bench prints the code
       at every corner and supply.
   * - One ratio f(0.5 V)/f(0.6 V) from tt cannot carry the trim to 1% at other corners.
     - serious
     - Two 0.5 V readings 32 codes apart separate each part's own delay term, the code is
       computed for 0.6 V with constants from tt, and a 0.6 V verify walks toward the target
       until a reading lands within half a step (at most four more readings).
     - tests/test_trim.py (synthetic parts at both ends of the code range, a large delay term,
       a computed code several steps off);
       trim and trim_mismatch rows in signoff run.
   * - A single-threshold edge finder always alternates, so a runt passes start-up and one runt
       in ten periods reads 10% high.
     - serious
     - Hysteresis at 0.3 and 0.7 VDD, failure on a high or low time outside 0.5 to 1.5 times its
       median, a first period that must hold one high and one low time of T/8 or more, and the
       duty cycle printed.
     - tests/test_measure.py (runt, start-up runt, glitch between thresholds, swapped polarity).
   * - The supply row had no budget. At slow_cold a delay moving 22% over the supply range, or an
       uncascoded sink copy, breaks the 1.5% limit.
     - serious
     - Delay within 8% from 1.62 to 1.98 V, regenerating last stage, self-cascoded copy for the
       sink reference.
     - comparator bench at 1.62 and 1.98 V (tdL moves 7.0 to 7.9% at the three corners and
       11.4% at the fs_hot_1v62 crossing, listed in signoff/pending); supply row at every corner
       (0.49% at worst, build/rows).
   * - The OTA input pair leaves saturation at fast_hot with 0.05 V in when its n-well is on its
       source.
     - serious
     - Input pair n-well on VDD.
     - vtoi bench (saturation margin of every OTA device); stability row at 0.05 V in signoff run.
   * - Follower body effect was left out of the headroom table.
     - minor
     - Follower sized for both ends (nfet_01v8_lvt W=2 L=1).
     - vtoi bench (follower gate and V(R) - VIN at 0.05 and 0.6 V).
   * - supply.shift_pct sits under a lone maximum, so a signed figure could pass by being negative.
     - minor
     - The figure is printed as a magnitude.
     - tests/test_measure.py (both orders).
   * - The sign-off run was estimated at 22 minutes of 8 cores.
     - minor
     - Transients start from VCAP at VL and run one settling and four measured periods; decks
       save only what they measure.
     - the time of the signoff run, in the README.
   * - ngspice drops the resistor's temperature coefficient and makes it noiseless, so drift and
       jitter would read false passes.
     - minor
     - The drift bench applies the kit's tc1 and tc2 to the input resistor and says so, and the
       model must add 4kT/R.
     - drift bench, whose .op checks the resistor against the kit's coefficients at 0, 27 and
       85 C (the row reads 22 to 24%, unmet); the model bench's jitter estimate adds 4kT/R for
       the resistor's silent body (0.075 to 0.217%, unmet at tt and fast_hot, build/rows).
   * - A shipped part is trimmed once, but a trim bench that retrims at each supply hides the
       supply shift at 0.6 V (half a step plus the shift can pass 1%).
     - serious
     - The trim bench finds the code at 1.8 V, holds it, and prints the error at the row's supply.
     - trim row at 1.62, 1.8 and 1.98 V (worst 0.30% at the slow corner and 1.8 V, with the code
       found at 1.8 V, build/rows). A step is 0.55% of the period at tt and 0.72% at slow_cold's
       code 28 (trim fit, run T), so half a step takes 0.36% of the 1% there.

Review of the as-built circuit
------------------------------

A second review ran the schematic against mismatch samples and against crossings of the
specification's ranges that the locked corners do not hold (R1 to R9). The figures below come
from ``signoff sim`` runs of 2026-12-24 on commit aff8747, on the drawn and extracted cells
(build/rows) unless the schematic is named. Later changes to the V-to-I left these rows' fixes as
they were; the current figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Nothing was sized for matching: six of ten mismatch samples missed the span (8.0 to
       15.5), from about 10 mV sigma at the OTA input and mirror ratios that moved with current.
     - serious
     - Input pair W=140 L=4, folding sinks two L=20 devices on their own PMOS-derived rail,
       L=16 loads, long self-cascoded mirror stacks in strong inversion, one-strip input
       resistor. The compensation was raised with the larger pair. The OTA's tail and its sink
       rail reference are three W=6.5 L=8 units, because the first W=2 and W=1 devices left
       about 3% of samples at ss without the sinks' excess over the tail, and the loop did not
       regulate below 0.1 V in on them.
     - function_mismatch (10 samples, extracted cells): span 11.52 to 12.17 at tt, 11.45 to 12.17
       at slow_cold, 11.47 to 12.09 at fast_hot. Stability 68.4 deg at worst over the corners
       (build/rows). The 30-sample record of function, linearity, vtoi and comparator is
       doc/mismatch.md. The vtoi bench prints the sinks' excess over the tail
       (fold_excess_pct), and the model bench the V-to-I sweep's bend off its line
       (vtoi_residual_mv).
   * - R2. The delay term was 6.6% of the full-scale period, and the span had 0.02 of margin at
       fast_hot.
     - serious
     - A 17.5 kohm resistor in series with the timing capacitor takes 4 Rc C off each period. It
       is res_high_po, since the kit's res_xhigh_po model gave a false solution on a mismatch
       sample. The sense cascode was widened, because at slow_cold it left the sense pair
       unable to switch fully and mismatch samples slowed by up to 10% of the period. The base
       array was re-sized to 59 units on the extracted core.
     - function bench on the extracted cells: net delay term from the span alone, offset
       included, 0.16% at tt, 0.37% at slow_cold and 0.88% at fast_hot, within the 3% aim. Span
       11.90 to 11.98 at the three corners (build/rows).
   * - R3. A race at the hand-over let the low side's set path act while its pair settled,
       which gave a runt at 0.17 V in at a crossing.
     - serious
     - Each side's arm node charges only once TN, judged by an NMOS like the trip devices, has
       fallen, so the order is set by the sense and not by two delays. A 12 nA fallback arms a
       path that never saw TN fall.
     - comparator bench (schematic): hand-over margin 50 to 93 ns and TN at most 0.22 V at the
       unblock, over the three corners and the eight crossings, no runt over four periods at
       0.17 V in (crossings record). Function and linearity with 30 mismatch samples in
       doc/mismatch.md.
   * - R4. Trim margin was 0.13% at the slow corner and 1.62 V.
     - serious
     - Supply shift of the currents and tdL cut (PB cascoded, comparator tail and T sources on
       their own rails). On the drawn core the T sources now carry 1.5 times the high pair's
       tail at every skew, so F2 no longer sinks during the ramp, and the verify walks to
       within half a step. The wide sense cascode (R2) took out most of the supply shift of
       tdL that remained.
     - trim row on the extracted cells: 0.30% at worst (slow corner, 1.8 V), and -0.53% at
       worst over the mismatch samples at the three corners, within the 0.6% aim
       (build/rows).
   * - R5. Plate wiring out of proportion to the bit weights would move the carries by a step.
     - serious
     - Each fine trunk balanced with VCAP lines and strips, separators between trunks, the
       array in common centroid inside a ring of dummies.
     - trimcap bench: carries at both passive corners with kit-rule estimates, and the core bench
       on the extracted core (carries 0.96 to 1.02 steps at tt, 0.91 to 1.00 at fast_hot).
   * - R6. No bench measured the whole capacitance on VCAP, so a model would read about 2.6% high.
     - serious
     - The core bench measures the VCAP capacitance in both ramp directions, on the schematic
       and on the extracted core.
     - core bench; the model takes C(n) in both directions, Rc, the 0.44 pF on VCAP's side of
       Rc and its delay laws from ramps of the extracted core, and model_agreement holds at every
       corner (-0.13 to -0.01%, model bench, build/rows).
   * - R7. The comparator drew 5.4 uA at fast_hot, untraced.
     - minor
     - Traced by branch in the comparator bench. The shoot-through stage is gone with the second
       comparator.
     - comparator bench: 3.86 uA at fast_hot and 3.88 uA at worst over the crossings, split into
       the folding stage, the pair tails, the bias, the sense, the latch and the inverters.
   * - R8. Inner nodes swung beyond the rails (2.05 V and -0.15 V at tt).
     - minor
     - The kick capacitor is gone, and the early inputs of the NAND stacks sit next to VSS.
     - comparator bench prints every node's extremes. Three nodes pass 0.1 V under VSS by up to
       10 mV at fast_hot and ff_highpass (AHL 110 mV, AHD 107 mV, SNA 104 mV); listed in
       signoff/pending.
   * - R9. Codes and inputs changed while the part runs upset VCAP and the ten-period mean.
     - minor
     - None in the circuit. The trim procedure writes codes under VINIT and waits after each VIN
       change.
     - gosmet/trim.py and the trim procedure in doc/datasheet.md.

Review of the model landing
---------------------------

A third review ran the whole sign-off, the row benches at eight crossings, and cases that no
bench held then: a supply ramp with VINIT held, an input held out of range and returned, an input
step, VINIT mid-ramp and IBIAS 20% off (R10 to R16). R17 and R18 were found later. The figures
below come from the runs of 2026-12-24 and 2026-12-25 on the circuits of commit 2f511b6 that
the README names (runs A, B, S, P, R and T and the records), unless another commit is named.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10. After a supply ramp of 10 us with VINIT held, the V-to-I took about 28 us to settle
       at 0.3 V in, so the first period after release came many nominal periods late.
     - serious
     - A diode clamp on each OTA folding node at about 0.6 V, whose current, sixteen times over,
       drives the output toward the end of a large error. While VINIT is high the sink reference
       is pulled toward a level under its least operating current, and the mirror gate is held
       there whenever the input carries less, so both rails settle from below. The mirror and
       sink gates carry a third of their former area (R11).
     - powerup_hold row, a row of the project's own configuration: least VINIT hold after VDD
       reaches 1.62 V of 1.0 us at 0.05 and 0.6 V in at each of the three corners, the least
       hold that the bench tries (limit 10 us, run A).
   * - R11. An input held at 0 V for 20 us and returned to 0.3 V gave its first edge about 14 us
       later.
     - serious
     - The same clamps and boost, and the mirror gate's keeper, which left the return from 0 V
       at 5.03 to 7.45 final periods (three attempts in doc/failures.md, Recovery). Then the
       mirror's PMOS stacks from 960 to 346 um2 and the sink reference and sinks from 400 to
       128 um2, so that the input current charges both gates within the row.
     - overload_recovery row: the return from 0 V settles 2.18 final periods after the input
       returns at tt, 2.04 at slow_cold and 3.12 at fast_hot, and the return from 0.7 V 0.90,
       0.36 and 0.75 (limit 4, run A). The return to 0.05 V is ``make overload-low``, outside
       CI: 0.47 to 1.39 final periods from either side. At the eight crossings the return from 0 V reads 2.00 to
       3.58 (crossings record), and on ten mismatch samples at ss_lowpass two read 4.05 and 4.15
       (``make recovery-samples``, listed in signoff/pending).
   * - R12. CI took about 22,400 CPU seconds, three times what two cores give in 120 minutes.
     - serious
     - Readings cut to the part's own period at the same step, deck lengths and steps set from a
       comparison run, the resistor fault on one function run a corner in place of 30 model
       samples.
     - ``make compare-runs`` (doc/failures.md, Simulation time): no row's worst figure moved by
       a tenth of its margin on commit b2048b0, nor on commit b609685 after the mirror gates were
       cut, where linearity came nearest (0.173% FS against 0.186). The CPU time of ``.ci/run``
       is in the README.
   * - R13. The drift figure might count the res_xhigh_po coefficient twice.
     - serious
     - None needed. The drift bench runs each plain kit resistor alone at 0, 27 and 85 C and
       prints it beside the kit's formula. ngspice holds the res_xhigh_po body fixed, and the
       kit's tc1 is -1.47e-3 - 5e-7 rs, so -2.47e-3/K at 2,000 ohm/sq. The uncompensated figure
       of 22.4 to 23.7% stood (drift bench on commit e4bee53).
     - drift bench: the check fails if ngspice moves the body by itself. With the input resistor
       as res_xhigh_po over res_high_po the drift from 0 to 85 C is -0.04% at tt, 0.37% at
       slow_cold and -0.08% at fast_hot, and the change from the 27 C gain reaches -0.54%
       (slow_cold, 0 C; run A).
   * - R14. A 375 kohm n-well section would hang about 0.6 pF of junction on the loop.
     - serious
     - The n-well section, drawn with its junction as kit diodes in eight segments, cost at most
       1.2 degrees, but its sheet moves 27% at the passive corners against 15% for
       res_xhigh_po, and the trimmed code rose to 155 at fast_hot (150 to 159 over ten samples).
       The positive section is res_high_po instead, which moves with res_xhigh_po and has no
       well junction.
     - stability row: 68.1 degrees at worst (fast_hot, 0.6 V, run A), against 68.4 before.
       Trimmed codes 64, 28 and 121 at the three corners (trim bench, run A).
   * - R15. Series-resistor cancellation reads 0.69% FS of linearity at ff with high passives,
       hot and at 1.98 V.
     - minor
     - None required; the case is kept in the crossings record.
     - ``make crossings`` runs linearity at ff_highpass (doc/crossings.md).
   * - R16. The sign-off labels every macro row "on the schematic", while the README called the
       figures extracted.
     - minor
     - The README says which cells are extracted and why the label reads so: vtoi's follower,
       input resistor and clamps are not drawn.
     - README, Results.
   * - R17. A 0.2 us VINIT pulse while running ends the first period 3.89 nominal periods after
       release (slow_cold, 0.6 V).
     - serious
     - None in the circuit. The datasheet asks for 10 us.
     - reset_pulse_width row (run P).
   * - R18. Documents gave the 1 us hold without its 10 us ramp, the capacitance step as the
       period's, and drift end to end only.
     - minor
     - Each now names its ramp or quantity.
     - Runs R, T and A.
