Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second reading of the
plan added the cases R2-1 to R2-4. Each row gives the failing case, how much
it costs, what we changed, and the bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The residue generator picks a tap whose edge has already passed.
       At +40 mV, code 0 against code 1 is decided about 72 ps after TIP,
       but P tap 0 left 40 ps after TIP, so abs(Tres) comes out near
       120 ps instead of 32 ps.
     - Blocks thd, RITC improvement, thd_mismatch
     - Both selectors take copies of the taps delayed by a matched Td of
       at least Tu plus the arbiter and select time at slow.
     - residue_gen block bench (rows tres_error, flash_codes), steps bench
   * - 2
     - With a fixed IBIAS, Kvtc/Tu scales as 1/(I R), and the rppd corner
       moves the +/-250 mV thresholds by 23 to 25 mV before mismatch.
     - Blocks threshold_error
     - Every time-domain current is mirrored from IREF = (VREFP - VREFN)/R
       through a matched rppd, so I R is fixed. The IREF loop gets a
       stability row.
     - threshold bench at slow, bias_loop bench at every corner
   * - 3
     - The next stage tracks while CLK is high, so at CLK rise its 240 fF
       still hold the last residue, and 0.87 of it carries into the next
       integration.
     - Blocks function, thd, thd_mismatch
     - The FIA output and the next stage's capacitors are reset to VCM
       from 0.1 ns after CLK rise until integration starts (RSTOUT).
     - conversion bench, held inputs in alternating sign
   * - 4
     - The end codes carry residues up to 100 mV, so Tres reaches Tu and
       the output reaches 460 mV if the gain is 15% high.
     - Blocks function at a high-gain corner
     - FIA, D2S, TVC and dt range are sized for abs(Vres) up to 100 mV.
       Stage gain 3.6 to 4.4 at every corner.
     - conversion bench at +/-375 mV at every corner, row stage_gain
   * - 5
     - A threshold bench that drives the VTC from a source reports 37.5 mV
       of error for a perfect VTC, because it misses the top-plate
       attenuation and the kickback.
     - Blocks verifying threshold_error
     - The threshold bench drives the input pins through bootstrap and
       cdac_half.
     - threshold bench
   * - 6
     - About 880 whole-stage conversions per CI pass, and one thd run that
       could pass the 30-minute time-out.
     - Blocks the CI aim
     - CPU table from the full run list, at most 20 front-end conversions
       per threshold sample, at most 48 trim levels, ``minutes`` on long
       benches, and the cost per conversion measured.
     - CI wall time and cost per conversion in the README
   * - 7
     - A trim that nulls the cubic over +/-75 mV picks 1.82 times the
       optimum dt at slow (-51.9 dB), and 8-bit residue codes resolve the
       dt code only to 1.6 codes.
     - Blocks thd at slow
     - The procedure fits code-0 levels within +/-40 mV with RITC off,
       measures the RITC term at mid code from the difference of RITC on
       and off, and nulls HD3 of the 80 mVpp sine from 10-bit codes.
     - tests/test_trim.py with a known cubic, trim bench at every corner
   * - 8
     - A flip-flop, majority and buffer between done and the CDAC take
       0.93 ns at slow and leave the cut-off 0.2 ns before CLK fall.
     - Breaks the 0.5 ns cut-off margin
     - The comparators' latches hold the thermometer. Majority and gate
       are one combinational path of at most 0.5 ns at slow, which the
       d_cosim bridges model.
     - conversion bench prints the cut-off margin (row cutoff_margin)
   * - 9
     - Four trim bits cannot span 0.5 to 1.6 of mid with 8% steps, and a
       linear DAC near 0.55 of mid has 15.6% steps.
     - Costs dt_error margin
     - Geometric laws, dt ratio 1.08^(code - 8), VTC current
       1.02^(code - 8).
     - cutoff_clock block bench sweeping DT_TRIM (row dt_trim_step)
   * - 10
     - The FIA input-pair offset and the RITC kink offset turn the RITC
       term into HD2. At 2.4 mV each the worst of 20 samples fails -52 dB
       about half the time.
     - Costs thd_mismatch margin
     - RITC-off target -55 dB at typical, each offset held to 1.5 mV
       sigma at the stage input.
     - steps bench, 20 samples at slow
   * - 11
     - The .noise operating point has no DC path through the floating
       reservoir, and the output reset adds 43 uV.
     - Costs noise margin (stretch row)
     - The noise bench holds the reservoir through its reset switches.
       Noise budget 220 uVrms at 80 C.
     - noise bench
   * - R2-1
     - The stage gain is gm tnom / C, and tnom follows IREF, not gm. From
       1.14 V to 1.26 V the gain moves by more than 4.4/3.6 allows, and no
       row measured it.
     - Blocks function at slow and fast
     - The conversion bench fits the stage gain, and the row stage_gain
       holds it to 3.6 to 4.4 at every corner. The sign-off run of commit
       6261920 (schematic) gave 3.98 at typical, 1.76 at slow and 3.57 at
       fast. Setting VTC2's
       current from a replica of the FIA inverter, so that tnom follows
       C/gm, is not built yet.
     - conversion bench (row stage_gain), FIA block bench
   * - R2-2
     - A 48-level ramp on a real, noisy part resolves the FIA's cubic term
       only to about 75%, so the chosen DT_TRIM can land many steps away.
       The noiseless trim run hides this.
     - Costs the RITC improvement on silicon
     - Not built yet. The procedure needs about 10,000 residue codes a fit,
       drawn from the simulated levels with the model's noise and
       backend, and its code spread checked at each corner. That waits for
       the model.
     - pending row review:trim_ramp_noise
   * - R2-3
     - RITC is measured only in code 0, so a wrong tap in any other code
       passes every row.
     - Blocks RITC in six of seven codes
     - The conversion bench measures the integration window at every
       threshold +/-20 mV level (abs(Vres) = 30 mV) and compares each
       code's dt with code 0's.
     - conversion bench (row dt_per_code)
   * - R2-4
     - Switches that pass VCM = 0.6 V have no gate overdrive at ss,
       1.14 V, 0 C, so the bottom plates may not settle before the VTCs
       start.
     - Blocks threshold_error at slow
     - Measured at 105 kOhm um for an NMOS at slow. Every VCM switch got a
       boosted gate within VCM + 1.2 V. Bottom-plate settling before the
       VTCs start is now a row of its own.
     - cdac_half block bench (rows bottom_settling_code and
       bottom_settling_spare)
