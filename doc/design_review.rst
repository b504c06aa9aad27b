Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by calculation. A second reading of
the plan added the cases R2-1 to R2-4. After the first landing, its netlists,
benches and waveforms were read again and single blocks rerun (cases 12 to
28), the second plan was read against those records (cases 29 to 33), and
the harmonics of the landed THD runs were taken apart (cases 34 and 35), and reruns of the landed stage at commit 8d98165 added the cases R3-1 and R3-2.
Each row gives the failing case, how much it costs, what we changed, and the
bench or test that now covers it. Where a case is still open, the row says
so and signoff/pending holds it.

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
   * - 12
     - The FIA's cascodes (52 and 64 um) and the CDAC's drivers (12 to 32
       um) were single fingers, where the PSP cards give a fraction of
       the real current, so the FIA's gain and THD rested on the
       artefact.
     - Blocks every FIA row
     - Every finger is 10 um or less. The FIA was re-sized and re-biased,
       the CDAC drivers split into fingers.
     - tests/test_netlists.py reads every leaf netlist; fia block bench
       rows
   * - 13
     - The FIA's compression came from its output stack: cascodes with 20
       mV of Vds margin and cut-off switches that dropped 40 to 55 mV.
     - Blocks thd
     - The cut-off acts on the cascode gates, and the cascodes keep their
       margin at +/-100 mV per side.
     - fia block bench (rows fia_gain, fia_thd)
   * - 14
     - The stage gain was 3.98, 1.76 and 3.57 at typ, slow and fast,
       because the window followed IREF R C and not the FIA's gm.
     - Blocks function and every THD row at slow
     - The window ends when a replica of the FIA half-cell, started with
       the FIA, has discharged RAMP from VREFP to VCM.
     - conversion bench (row stage_gain), fia and fia_replica block
       benches
   * - 15
     - The TVC reached its output through two series PMOS at a slow node,
       so dt had a dead zone near 22 ps and DT_TRIM moved it only from
       0.86 to 1.05 of mid.
     - Blocks ritc_improvement, dt_error, thd
     - One cascoded current steered by one switch pair into a node
       coupled to RAMP, a geometric DT_TRIM law of about 7.2 % steps. Q
       still rounds off below about 20 ps of Tres and carries a fixed
       charge of 2.1 to 2.6 fC.
     - cutoff_clock block bench (rows dt_trim_step, dt_trim_step_min,
       dt_trim_span_low, dt_trim_span_high, dt_symmetry, dt_offset)
   * - 16
     - DONE waited for the AND of the residue edges, so START came 3.65
       ns after CLK rise at slow.
     - Blocks cutoff_margin and function at slow
     - DECIDED follows the earlier of P tap 3 and N tap 3 by an arbiter
       time, and START follows the dummy unit's ready edge.
     - phase_gen block bench, conversion bench (row cutoff_margin)
   * - 17
     - The residue generator's extension taps were faster than the flash
       taps, so Td depended on the code, and its bench judged Tres
       against the intended code.
     - Blocks dt per code and thd at large residues
     - One-hot transmission-gate selectors on delayed copies of taps
       loaded as flash taps, and the bench judges against the flash's own
       code.
     - residue_gen block bench (rows tres_error, flash_codes)
   * - 18
     - VBN, VBP and VBNV carried no decoupling, and VBNV jumped 35 mV
       when the VTCs started.
     - Costs threshold_error and dt margin
     - 1 pF of cap_cmim on each line. The probe of each line within a
       conversion (under 5 mV) is not built yet.
     - none yet; the whole-stage benches run with the capacitors
   * - 19
     - At slow the VTC's input device was near cut-off at the low top
       plate of the end codes, and the end thresholds moved by tens of
       millivolts.
     - Blocks threshold_error, function at slow
     - See the vtc block bench and its row; the threshold bench locates
       every threshold over the whole range.
     - vtc block bench, threshold bench
   * - 20
     - The logic's bridges delayed by 0.449 ns at every corner and drove
       the CDAC's switch gates with no output resistance.
     - Breaks the rule on ideal elements between blocks, understates
       power
     - Standard-cell buffers on every bridge, bridge delays measured per
       corner, the synthesised logic's power from the flow added to the
       power bench.
     - logic_delay bench (rows logic_delay_rise, logic_delay_fall),
       conversion_control bench (row cosim), tests/test_netlists.py, flow
       (row logic_power)
   * - 21
     - Only 11 nets between blocks carried a wire estimate.
     - Optimistic timing and power
     - An estimate on every net between blocks in gelresiduestage.spice.
     - read in the netlist
   * - 22
     - Two warm-up conversions left the stage unsettled: the window
       drifted by 2.3 % over 24 conversions.
     - Blocks thd, ritc_improvement, dt_per_code
     - The posts print the window drift between repeated inputs as a
       figure of its own. The drift comes from the FIA's and the
       replica's cascode-gate dividers, which start up to 22 mV off their
       level under cycling and settle with 5 to 15 ns (a 24-conversion
       deck at typical). Initial conditions in the deck do not hold, as
       the dividers relax before the first CLK edge. The dividers now
       have a third of their resistance, and the conversion bench reads
       0.103, 1.25 and 0.032 % of drift at typ, slow and fast (commit
       1ec1f4c), so the rows stay open.
     - conversion and thd benches (rows settled_conversion, settled_thd)
   * - 23
     - The threshold bench gave each threshold levels at +/-20 mV only,
       so a larger error was never located.
     - Blocks threshold_error
     - Each threshold is fitted from the comparator margins over levels
       spread across the range.
     - threshold bench, tests on a 30 mV error
   * - 24
     - Four mutations of the measurement code survived every test.
     - Costs trust in every figure
     - Tests on synthetic tables: the worst cut-off in both orders, a
       sine of known amplitude and THD with wrong warm-up residues, and
       an FIA input that changes after START.
     - pytest
   * - 25
     - The row dt_trim_step bounded only the largest step.
     - A gate that cannot fail for its fault
     - Rows on the span and the smallest step.
     - cutoff_clock block bench
   * - 26
     - The crossed-CDAC fault reran the 27-level conversion bench.
     - Costs CI time
     - The fault aims at the four-level codes bench.
     - faults in CI (row codes)
   * - 27
     - reltol 1e-3 moved a residue by 0.45 %, against 0.18 % for -55 dB.
     - The THD figure may be the simulator's
     - ``make reltol-record`` runs the split THD bench at both
       settings. Its reltol 1e-4 half did not finish within the bench's
       time-out on a shared machine, so no figure is recorded yet. A
       looser truncation error (xtrtol = 7) was recorded against trtol 1
       and moved THD from -62.3 to -53.3 dB, so the benches keep trtol 1.
       The step limit mattered more than reltol. Gear at the default
       100 ps limit placed the thresholds up to 12 mV from a 5 ps run at
       slow, so the whole-stage decks run trapezoidal with steps of 20 ps
       at most, which came within 1 mV (Design failures, "Thresholds and
       THD moved with the integration method").
     - make reltol-record, make xtrtol-record, make method-record
   * - 28
     - The noise bench held INTEG at VDDA and left out the output reset
       and the next stage.
     - Costs the stretch noise row's truth
     - The output-reset and next-stage kT/C terms are added. The new FIA
       has no boosted gate in its signal path (its cut-off is at the
       cascode gates, which INTEG high sets to VCN and VCP as in the
       window). The reservoir floats on a source of VDDA, so the nmos and
       pmos halves carry the same current (345 uA at typical, where the
       fia block bench reads 200 to 255 uA in the window).
     - noise bench
   * - 29
     - Input L of 0.5 um gave 164 fF a side and an attenuation of 0.68.
     - Blocks stage_gain and the timing
     - Input L from gm per unit of input capacitance at slow.
     - fia block bench
   * - 30
     - A static replica reads gm 7 to 44 % high against the floating FIA
       at slow.
     - Blocks stage_gain at slow
     - The replica is dynamic, with its own reservoir at the FIA's ratio,
       started with the FIA.
     - fia_replica block bench (row replica_startup), conversion bench
   * - 31
     - The slow window did not close before CLK fall, and no fixed delay
       covered the CDAC drive at every corner.
     - Blocks cutoff_margin at slow
     - START from the dummy unit, tnom from the replica. The cdac_half
       bench drives each unit line from its own gates with the stage's
       load, since one buffer on every line had made the dummy 0.55 ns
       later than the drive needed at slow.
     - cdac_half bench (row drive_ready), conversion bench (row
       cutoff_margin)
   * - 32
     - The thresholds moved by 50 mV or more at slow and fast.
     - Blocks threshold_error and function at fast
     - Kvtc and Tu from the same cell type on the same current.
     - vtc block bench, threshold bench
   * - 33
     - The run list counted 788 whole-stage conversions.
     - Costs design time, a 2-core machine would not finish
     - Trim in 30 levels in three batches side by side, the CDAC fault on
       the codes bench, the THD benches as four 16-sample decks side by
       side, the step bench with one warm-up. A conversion still costs 40
       to 50 s against the 25 s planned, so a 2-core machine would not
       finish.
     - CI wall time in the README
   * - 34
     - RITC took 3.5 dB off H3 but added 12.6 dB of H2.
     - Blocks thd_typical and ritc_improvement
     - dt is equal for +Tres and -Tres within 0.1 ps of Tres, and the thd
       post prints H2 and H3 apart.
     - cutoff_clock bench (row dt_symmetry), thd bench
   * - 35
     - The bins next to fs/2 sat at -55 to -58 dB, a memory of the
       previous conversion.
     - Costs SNDR margin
     - The thd post prints the largest bin that is no harmonic.
     - thd bench
   * - R3-1
     - At ss, 1.26 V, 0 C the thresholds moved in by a third, as Tu
       falls with VDDD and Kvtc fell with temperature.
     - Blocks function
     - Degenerated VTC over a replica-held current, trim centred on VDDD.
     - crossing bench, make crossings
   * - R3-2
     - Documents blamed the extracted FIA's miss on GN and GP, promised
       start-up after two conversions from power-up, and gave no pin
       levels.
     - Misleads users
     - Reset-gate charge sharing named, start-up stated from a settled
       point, pin table.
     - README, signoff/pending
