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
       rows at every corner in signoff run (span 10.82 at worst, linearity 0.98% FS at worst);
       the model comparison is not built yet. tdL is 43.9 ns at tt, over its 40 ns budget.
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
       computed for 0.6 V with constants from tt, and a 0.6 V verify moves one code if needed.
     - tests/test_trim.py (synthetic parts at both ends of the code range, a large delay term);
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
     - comparator bench at 1.62 and 1.98 V (tdL moves 9 to 11%, over the 8% budget); supply row
       at every corner in signoff run (0.87% at worst).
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
     - The drift bench must apply the kit's tc1 and tc2, and the model must add 4kT/R.
     - not built yet; listed in signoff/pending (drift bench, model).
   * - A shipped part is trimmed once, but a trim bench that retrims at each supply hides the
       supply shift at 0.6 V (half a step plus the shift can pass 1%).
     - serious
     - The trim bench finds the code at 1.8 V, holds it, and prints the error at the row's supply.
     - trim row at 1.62, 1.8 and 1.98 V in signoff run (worst -0.87% at the slow corner and 1.62 V,
       with the code found at 1.8 V). A step is 0.64% at tt and 0.88% at the slow corner's low
       code, so half a step and the 0.4 to 0.7% supply shift fit in 1% with little margin there.
       A smaller unit with one more bit would widen it.
