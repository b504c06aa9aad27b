Design failures
===============

Each note gives what failed, why, and what we changed. They are in the order
we met them. Every figure here comes from the schematic, in the block or
whole-stage bench runs (`signoff sim`, typical corner unless one is named)
made while each fix was tried. CI does not repeat those runs.

phase_gen
---------

Phases too slow in the first cut
   TRACK fell at 329 ps, VCMA rose at 632 ps and START came 1.48 ns after
   DONE. Each loaded stage took 80 to 120 ps and the L = 0.5 um delay stages
   150 to 250 ps. We now drive each phase from a single NOR stage interlocked
   on the output pins, lightened TRACK's load, enlarged the pre-drivers and
   built the delays from L = 0.13 um and 0.25 um stages.

RESV ended after the next CLK rise
   The RC timer (48 kOhm, 100 fF) started late and the sensing inverter's
   threshold stretched it to 5.4 ns after CLK fall. It is now triggered from
   the inverted clock with about 29 kOhm, which leaves a 0.56 ns gap before
   CLK rise at slow.

DONE cleared late
   DONE was cleared by CRST and fell 0.9 ns after CLK fall, so HI and LO
   still drove the bottom plates while TRACK reconnected the inputs. The
   latch is now reset by the inverted clock, and TRACK waits for the DONE
   pin to fall through a slow-rising inverter.

START before the CDAC moved
   START at DONE + 0.4 ns came before HI and LO, which the logic drives
   0.5 ns after DONE. START is now taken at DONE + 0.62 ns at typical.

Sampler and CDAC
----------------

VCM switches without overdrive at slow
   At ss, 1.14 V and 0 C an NMOS with its gate at the supply and its source
   at 0.6 V measured 105 kOhm um (30 kOhm um at typical). Every switch that
   passes VCM (top plate, bottom plates, FIA output reset) now has a
   cap-kick boosted gate, kept within VCM + 1.2 V.

Top-plate booster's precharge PMOS overstressed
   The kick inverter raised the boost cap's top by 0.6 V within about
   20 ps, before TOPG followed through the pass PMOS, so the precharge
   PMOS saw 1.65 V from gate to drain at fast (cdac_half block bench).
   A 1 um pull-up in the kick inverter slows the kick, which TOPG now
   follows, and that device sees 1.26 V. The top plate's switch has
   nanoseconds to close, so nothing else moved. The VCMA and VCMB
   boosters still reach 1.54 and 1.43 V at fast, because their kicks
   must settle the bottom plates within about 100 ps of VCMB: a 18 um
   pull-up there left 1.5 % of the step unsettled, and wider pass devices
   only added load (0.23 % unsettled).

Booster deadlocked at slow
   The booster's pass gate was pulled towards VCM by an NMOS gated from
   VDDA with only 0.54 V of gate drive. A regenerative pull gated by the
   boosted output and a weak start pull to VSS fixed it.

Top plates not held during tracking
   The booster's precharge PMOS, gated by the output, raced the kick and
   drained it, so the top-plate switch gate reached only 1.22 V at slow and
   the attenuation fell to 0.59. The precharge PMOS is now weak
   (0.5 um / 0.3 um).

VCMB overlapped the code drive
   VCMB turned off slowly, fought HI and LO, and left 18 mV of residue
   unsettled at START at slow. A weak regenerative hold, a strong park PMOS
   and wider drivers bring that to 0.32 mV.

Wide CDAC devices
   The bottom-plate drivers and the booster inverters had single fingers of
   12 to 32 um, past the range where the kit's PSP cards hold. Split into
   fingers of 9 um or less, the drivers got stronger, and the bottom plates
   settle to 0.0099 % of their step by the VTC start at typical (0.016 %
   before), 0.044 % at fast (cdac_half block bench).

Block bench without an operating point
   With standard cells driving the unit lines, the cdac_half bench's
   operating point failed ("Transient op failed, timestep too small") at
   typical. With rshunt = 1e12 and KLU it converges.

Dummy unit fired early
   The first drive_ready sensed its dummy plate with short inverters and
   rose 40 to 53 ps before the full-scale residue had settled within
   0.5 mV, at every corner. Two long-channel stages (0.6 um, then 0.5 um)
   put it 94 to 118 ps after, and the row drive_ready holds it there.

Dummy unit late in the stage
   The block bench drove all 36 unit inputs of its three cases from one
   buffer, so its full-scale residue settled 0.99 ns after DONE at slow,
   against about 0.63 ns in the stage, where each line carries two inputs.
   Tuned to that bench, the long-channel stages held START about 0.55 ns
   longer than the drive needed, and at slow the cut-off came after CLK
   fall. Each line of the bench now has its own AND2 and buffer with the
   stage's load, and the dummy's delay stages are 0.13 um and 0.25 um long.
   RDY follows 0.5 mV settling by 91, 145 and 246 ps at fast, typ and slow
   (cdac_half bench, schematic), and in a four-conversion stage deck at
   slow START came 0.34 ns earlier, with the cut-off 0.27 ns before CLK
   fall. A sense inverter with a lower threshold gave 71, 120 and 208 ps,
   so the spread between the corners comes from the detector's own gates
   and stays.


Sources floating between integrations
   With switches between the inverters' sources and the reservoir, the
   sources drifted to 0.8 V and 0.3 V, and charge sharing at START pulled
   the output common mode down by 140 mV. The sources now sit on the
   reservoir plates for good, and the cut-off switches are in the output
   current path, separately for the NMOS and PMOS sides.

Input NMOS in triode under cascodes at VCM
   The short cascode's threshold (about 0.45 V) left the input NMOS with
   85 mV of drain voltage. The cascode gates are biased from an rppd divider
   with large decoupling, which also stops the 0.22 V kick they took at
   START.

Stage gain of 1.9 with L = 0.5 um inputs
   The input capacitance (164 fF a side) pulled the top-plate attenuation to
   0.68, and the FIA gain over 1 ns was only 2.8. Shorter input devices
   alone helped less than expected, because the inputs work in weak to
   moderate inversion. With L = 0.15 um, the cascode bias moved to share
   the reservoir's headroom, and the PMOS-side cut-off switch widened, the
   stage gain is 3.99 at typical. The slow corner loses most of its
   overdrive at this length (stage gain 1.9), which stays an open row.

Bias
----

IREF loop at 32 degrees
   A pole at the forcing node (43 kOhm against the input pair's gate) cut
   the phase margin. A smaller input pair and 600 fF on the pass gate give
   65 degrees.

Time domain
-----------

Half delay cannot reach Tu/2
   A starved cell has about 60 ps of fixed delay, so the half delay is a
   unit cell plus Tu/2, and the N chain's head and the residue path's P
   side both use it.

Thresholds 15 mV off from uneven tap loads
   Taps carried one to four arbiter inputs, which moved the intervals by 10
   to 16 ps. Dummy arbiter inputs now load every tap alike.

Slow arbiter
   A NOR hold latch made the decision take 200 ps, which ate into Td. The
   hold latch is now a NAND latch set straight from the arbiter node (91 ps),
   with a dummy load that keeps the arbiter's offset at 0.3 ps.

Comparators set again by the falling taps
   Each comparator's hold latch is set straight from its arbiter node. When
   the VTCs were precharged again before integration, the taps fell in
   random order, the arbiters decided a second time, and TH5 came out high
   at every input, which the bubble correction turned into codes one or two
   too high. VTCEN now stays high until CLK fall, after D is registered, so
   the thermometer holds through integration. The VTCs therefore no longer
   return their gate charge to the top plates before the FIA starts (about
   0.6 fC differential at full scale in the VTC block bench). A hold latch
   that locks out the second decision is the proper fix and is not built.

Kvtc of 1.39 ps/mV in the stage
   The VTC block bench shared one VBNV diode among 18 VTCs, and its 0.81
   ps/mV did not hold on the bias block's line, where the VTCs ran slower
   and Kvtc was 1.39 ps/mV. A third tail unit brings it to 0.94 ps/mV for
   small inputs and 0.85 ps/mV at +/-300 mV. Kvtc moves steeply with the
   tail current (0.49 ps/mV with four units), so VTC_TRIM steps are
   coarser than the 2% of the plan.

tnom of 0.75 ns in the stage
   The cut-off clock gave 1.0 ns in its block bench but 0.754 ns on the bias
   block's VBP line, which left the stage gain at 2.6. Four ramp units in
   place of six give a 1.04 ns window and a stage gain of 3.75 at typical.

Window 24% longer with VBP decoupled
   With 1 pF on each bias line, the integration window went from 1.07 ns to
   1.32 ns at typical and the stage gain to 4.84, so the conversion bench
   counted two errors at the full-scale levels. With only VBP's capacitor
   taken out again, the window was back at 1.07 to 1.13 ns (codes bench,
   typical). The ramp current of that window comes from VBP, and the
   window had been tuned in the stage with VBP undecoupled, where the
   ramp's own switching kicked the line. The window now comes from the FIA
   replica and no longer hangs on VBP.

Noise bench operating point
   With RESV high in DC, the recharge switches held the reservoir and the
   nmos half carried 302 uA against 192 uA in the pmos half, the rest
   flowing into the output source. During the window the reservoir floats,
   so both halves carry the same current. The bench now floats the
   reservoir on a source of VDDA (345 uA a half at typical, FIA noise
   91.7 uVrms, total 172.7 uVrms).

Start-up
   The first conversion after start-up gave 234 mV for +375 mV where later
   ones give 291 mV, because the bias lines settle over the first
   conversions. Benches now start with two warm-up conversions. This holds
   from a settled operating point only, which is where every bench starts.
   After a power-up the bias lines charge from IBIAS and need longer, and a
   power-up with every supply, reference and IBIAS ramped in a few
   nanoseconds was seen to give wrong conversions after the first two. The
   time to the first valid conversion after power-up is not measured.

Cut-off clock dt too small and flat
   dt at Tres = 40 ps is 10.7 ps against about 20 ps, and DT_TRIM moves it
   by only 0.92 to 1.04 of mid. The TVC's switch gates have 30 to 50 ps
   edges and 28 unit drains sit on the steering node. The cut-off clock was
   rebuilt as a charge source into the replica's RAMP (see Cut-off clock).

Td lines coupled through their load
   With starved delay cells in Td, the selected copy was 20 ps slower and
   Tres came out 0.82 of nominal. Td is built from plain inverters with
   L = 0.5 um now.

Selector too slow near a tie
   With Td of 366 ps, P0's transmission gate was still half on when P0's
   copy arrived 5 ps after the decision, for -24 ps of Tres. Td is about
   500 ps at typical now.

Half delay's slow output edge
   It moved the next stage's delay and gave a -7 ps Tres offset at 0 mV.
   The half delay is an inverter pair and a 12-unit delay cell, so its edge
   is like every other tap's, and the offset is -0.17 ps.

Arbiter load depends on the winner
   The leading chain was slower a tap, and end-code Tres was 8 % short.
   Input buffers in each comparator and matching dummies bring the error to
   0.7 ps at typical and 1.2 ps at slow.

Longer VTC input device
   At L = 1 um the vtc bench showed Kvtc 11 % lower, but the stage's front
   end showed 0.46 ps/mV instead of 0.84. Reverted, and the cause is not
   found, so the vtc bench does not represent the stage yet.

Decision strobe early
   With buffered arbiters, the code read at DECIDED was 2 at D = +3. Two
   more stages in last_gate fix +/-375 mV at every corner; 260 mV is still
   late at typical and slow.

Kvtc/Tu does not track
   Kvtc/Tu is 0.98, 1.26 and 0.79 of its design value at typical, slow and
   fast in a vtc block bench run made while the fix was tried (1.10, 1.33
   and 0.92 in the CI run of commit fd51bf5), because Kvtc goes as g/I^2 of a weakly degenerated input whose
   current follows Vth, while Tu has a fixed part. The thresholds spread
   with it. A degenerated differential pair per VTC pair is the planned
   fix and is not built.

VTC pair, tried and not taken into the stage
   A degenerated pair (a tail from VBNV on each side, two rppd units
   between the sources, each side discharging its own ramp) first gave
   Kvtc/Tu of 0.83, 0.81 and 0.90 of typical at typ, slow and fast,
   because the delay cell's starved device runs in triode and Tu follows
   its input edge. With a trip inverter skewed high, so that the ramp's
   swing follows the pmos threshold as the delay cells do, it gave 0.99,
   1.03 and 1.01 in a vtc bench that steps the top plates at the stage's
   time, and the nominal threshold bench located every threshold within
   18.5, 19.1 and 32.5 mV. Its narrow tails (W 2 um) lose the end codes,
   though: the pair deviates from a straight line by 113 mV at +/-400 mV at
   typ and 237 mV at slow, the codes bench at typ gave one error at
   -375 mV, and the trim procedure then picked DT_TRIM 3 at typ (dt at full
   residue -1.6 ps against a 4.2 ps target) and 10 at fast, and stopped at
   slow, where RITC showed no effect at DT_TRIM 8. Tails of W 4 um cut the
   deviation to 47 and 171 mV but put Kvtc/Tu at 1.13 at typ. The stage
   keeps the single-ended VTCs until the pair holds its end codes.

VTC pair, second try
   A wider input pair (W 30 um), a harder-skewed trip inverter and no ramp
   capacitor besides the input drains held Kvtc/Tu at 1.000, 0.966 and
   1.031 of its design value at typ, slow and fast (vtc bench), and cut
   the deviation at +-400 mV to 55, 161 and 23 mV. The nominal threshold
   bench located every threshold within 10.3, 14.0 and 7.6 mV. The stage
   failed, though. The ramp, set by the input drains' capacitance over
   their current, lasts about 1.7 ns at typ, so the FIA started 3.9 ns
   after CLK rise at typ and 4.9 ns at slow, where its window ran past CLK
   fall and the residue read zero. The codes bench gave 1, 2 and 1 errors
   at typ, slow and fast, and at +-375 mV the residue was compressed to
   214 mV at typ. The tails' output conductance is part of Kvtc (with
   ideal tails Kvtc at slow fell from 1.31 to 0.83 ps/mV), and cascoding
   them leaves no headroom under the 0.43 V plate of the end codes. A
   faster pair needs the drains isolated from the ramp node by a cascode
   with its own bias line. The stage keeps the single-ended VTCs.

Stage Kvtc three times the block bench's
   This is the cause behind "Kvtc of 1.39 ps/mV in the stage" and "Longer
   VTC input device". In the stage the top plates settle about 0.15 ns
   after VTCEN, and a VTC's source node follows with a time constant set
   by the drain capacitance of its tail (0.36 ns with the pair's first,
   wide tails), taking its charge from the ramp node. With 14.5 mV on the
   plates, a plate step that ended 0.13 ns before the ramp started gave
   46.5 ps of output difference, against 15.2 ps with 5 ns between them.
   The vtc block bench holds its plates from the start, so it reads a
   Kvtc that the stage does not see. Narrow tails and a precharge held
   about 0.35 ns after EN brought the pair's stage Kvtc within 2 to 6 % of
   its block bench's.

VTCs precharged before the residue edges were out
   With VTCEN falling at a fixed time, late rising edges in the chains were
   overtaken by the falling ones at slow. The strobe LAST is now the AND of
   the residue edges RP and RN, so DONE, the VTC precharge and START all
   follow the residue generator at every corner.

Thresholds moved in at ss, 1.26 V, 0 C
   With slow transistors at the high supply and the cold end, the slow
   corner's codes put the -200 and +200 mV code centres into codes -3 and
   +3 with 375 mV of residue (crossing bench, commit 39d152e), and the
   threshold bench at mid codes found the thresholds at -171, -101, -31,
   +39, +108 and +176 mV. Two drifts added up there. Tu, mostly gate delay,
   falls about 19 % from 1.14 to 1.26 V and holds with temperature, while
   Kvtc held with the supply and fell about 20 % from 0 to 80 C, because
   the input device ran in strong inversion over 2.1 kOhm and g followed
   its mobility. The locked corners pair the cold end with the low supply
   and the hot end with the high one, so there the two drifts cancelled.
   The VTC's input is now degenerated (W 7 um, L 0.13 um over 4.2 kOhm),
   and the bias block takes a replica of that branch, gate on VCM, out of
   the trim DAC's current, so the ramp current at VCM no longer follows the
   input device's threshold. Kvtc then holds within 3 % over the supply
   and temperature at each process (vtc bench). Tu's supply drift remains,
   so the trim procedure sets the span at the tester's VDDD to
   (1.2 V / VDDD)^2, which centres it over 1.14 to 1.26 V. Every code
   centre then converts right at every crossing of those ranges (make
   crossings at commit 093cc34). Against the other end of the passives
   (ss with the bcs cards, ff with the wcs cards) four of the seven centres
   still fail, because Kvtc follows the rppd and MIM cards and Tu does not.

Degenerated VTC input, first trials
   Degeneration alone (W 6 um, L 0.2 um) left Kvtc falling 8 to 11 % from
   0 to 80 C, although g/I^2 moved only 4 %, because the first inverter's
   trip rose about 20 mV and the charge that Y and S take from X at EN
   grew. An input at L 0.13 um, whose g rises a little with temperature,
   and a resized first inverter took that out. The linear input then made
   the last edge 959 to 977 ps late at typical against 922 ps, which W 7 um,
   a stronger chain and a smaller MIM brought back to 892 ps. With the
   wider first inverter Kvtc rose 5 to 8 % from 1.14 to 1.26 V, because the
   swing follows VDDD while the reference holds the current, so a 43 kOhm
   rppd from Y draws a current that grows with the swing. The trip still
   moved 82 mV with VDDD at ss against 57 mV at ff, so slow at 1.26 V, 0 C
   read 5.8 % low while fast rose 4 to 5 %. A first inverter at L 0.2 um,
   a 4 um MN1 and a replica 8 % stronger than the VTC's branch evened them.
   gm R of 5 was not reachable: Kvtc and the edge times fix I/g near 0.4 V,
   and the body effect holds g R near 1/n, so the design balances the
   temperature terms at gm R of about 2.5 instead.

Current-set delay cell, tried and not taken
   A delay cell whose Tu follows a starving current would hold over the
   supply as Kvtc does. Every form tried missed at the flash's tap load
   (four arbiter inputs, the next cell and a copy inverter) within the
   94 ps of Tu. With the starving device below the ramp node and the
   switch below it, each VBN unit (W 2 um, L 1 um) drew about 2.2 fC of
   channel charge from VBN at every turn-on, so VBN fell 54 to 101 mV and
   the chain stalled. With VBN held ideal, the starving devices' drains
   capped the ramp at about 5 mV/ps. With the switch above (the landed
   order), doubling the current moved Tu by 4 %, since the starving device
   stays in triode. Starving devices of L 0.13 um on a bias line of their
   own kicked VBN by only 2 to 4 mV, but about 53 ps of gate delay stayed
   in Tu, and Tu still moved by -4.5 % and +5.1 % over the supply. A steered
   tail and a cascoded starving device were also tried and gave 200 to
   480 ps, because the ramp node then carries the output inverter that the
   tap load needs. The delay cells stay as they are, and the trim
   procedure centres their supply drift.

Cut-off clock
-------------

XOR drive of the steering pair
   With XOR and XNOR gates of matched edges driving the pair, Q stayed at 0
   up to 40 ps of Tres and reached 1.16 fC at 80 ps against about 2.1 fC,
   because 35 to 55 ps edges never overlapped inside the series stack. The
   first and the second edge are now detected apart, and the second is
   delayed by about 40 ps, which leaves a fixed charge of 2.1 to 2.6 fC on
   every conversion.

Switch wells on the steering node
   They loaded the node, which moved 0.35 V, and the charge stored there
   went to the dump, a 40 ps dead zone. The wells are at VDDD.

Two-level steering
   With the XOR built into the current path, the idle branches drained into
   Y below threshold, and Q fell from 2.76 fC at 0 ps to 2.44 fC at 40 ps.
   Dropped for one switch pair.

Trim switches in weak-inversion sources
   A 3 mV drop cut the switched parts by 11 %, and the steps ran from 5.9 to
   9.3 %. The switches sit in the drains now, and the steps are 6.2 to
   7.6 % over the corners.

Reference mirror at L = 1 um
   In weak inversion the drain voltage difference gave 36 % more current a
   unit. L = 2 um fixed it.

Steering node swing
   The node rose 0.26 V at fast while both switches were briefly off at the
   end of the pulse. 30 fF on the node holds it to 94 to 106 mV.

DT_TRIM saturated at typical
   RITC on against off gained only 4.41 dB at typ in the CI run of commit
   e811ea4. The procedure asked for dt of 45.4 ps at full residue, and
   DT_TRIM 15, its top code, gave 24.6 ps. The TVC carried 28 fC per ns of
   residue at mid code. In the CI run of commit 7506507 the procedure still
   picks DT_TRIM 15, but the bench's own target is 22.1 ps against 24.8 ps
   there, so the procedure's RITC term and the bench's windows disagree on
   how much dt is needed. This is not resolved.

Larger TVC charge, tried and not taken into the stage
   An output mirror of 52 units instead of 21, with the DT2 part, the
   steering switches, the cascode and 216 fF on Y scaled to match, gave
   71 fC/ns at typ, and every DT_TRIM row held at every corner
   (cutoff_clock bench, schematic, commit 2888c90). Its supply current
   rose from 65 to 137 uA. In the stage the procedure then picked DT_TRIM
   8 at typ, with dt at full residue within 9.7 % of its target, but THD
   at typ read -50.01 dB (H3 -50.11 dB) against -56.74 dB with RITC off,
   so RITC overshot the third harmonic about threefold. The window drift
   at typ rose from 0.064 % to 0.443 % in the conversion bench and to
   0.675 % and 0.644 % in the thd and thd_off benches, although the stage
   gain came to 4.32, 3.78 and 3.95 at typ, slow and fast (trim, thd,
   thd_off and conversion benches, commit 59b91ca). Neither cause is found
   yet, so the stage keeps the 21-unit mirror. The larger TVC's charge
   still fell short of a line through the origin by 3.8, 5.7 and 6.0 ps
   of residue at 5, 10 and 20 ps at typ and by up to 12.9 ps at slow. When the two edges nearly coincide, the
   first-edge NOR falls about 4 ps early and the second-edge NAND about
   7 ps late, so the charge at zero residue is too high. A longer fixed
   delay flattened it without an offset but raised the fixed charge to
   10 fC, an NMOS steering pair lost 2.8 fC into the dump, and a shared
   tail on the detectors doubled the shortfall at 20 ps. Drawn with the
   TVC beside its MIMs, the extracted cell carried 54, 44 and 60 fC/ns at
   typ, slow and fast, with dt_trim_step 8.56, 8.47 and 9.28 % and
   dt_symmetry 29, 53 and 18 ps, because its N edge came 11 ps after the
   P edge at zero residue (the N mux input carries 12 fF to VSS against
   7 fF on the P side).

FIA and its replica
-------------------

Comparator of the replica too slow
   Its tail dropped into triode whenever its output was pulled low, and its
   mirror restarted from zero current, so the window was 1.54 ns against a
   crossing near 0.9 ns at typical, and at slow it never crossed (fia block
   bench). A clamp on the first stage, a one-unit bleed on the mirror diode
   and a latch fed straight from the first stage bring the lag from the
   crossing to INTEG's fall to 0.34 ns at typical and 0.54 ns at slow.

Start kick on RAMP
   Turning on the cascode gates pushed RAMP up by 35 to 57 mV against a
   0.2 V swing. RAMP is now compared with RAMPB, precharged to VREFN, which
   takes the same kick, so dt = Q / (2 I_replica).

Slow GN driver
   The PMOS passing VCN had its well at VDDA, so GN rose slowly and pulled
   the reservoir's bottom plate to -0.2 V in the first conversion. It has
   its own well at VCN now.

Input devices in triode under the cascodes
   With VCN at 0.75 V the input NMOS had 80 mV of Vds, and the replica's
   output conductance (38 uS) added 12 % of current over RAMP's swing. VCN
   is 0.82 V and VCP 0.45 V.

Gain not tracking at slow
   The fixed lag from the crossing to the cut-off does not scale with tnom,
   so with INTEG rising at START the gain was 4.14 at typical and 3.64 at
   slow. INTEG now rises one gate after the replica starts, and a 25 fF
   load trim per side gives 4.14, 3.77 and 3.97 (fia block bench).

Window drift after start-up
   The window at a held 0 V input read 893.8 ps in the first conversion,
   then 751.3, 753.6 and 754.8 ps, and 754.0 to 755.2 ps from the fourth
   conversion on (typical). The replica's cascode-gate dividers VCN and
   VCP start 18 and 17 mV away from their level under cycling, because
   the gate drivers take charge from them every conversion, and settle
   with 5 to 7 ns. The FIA's own VCN and VCP start 22 and 13 mV off and
   settle with 10 to 15 ns. VBN and VBP add 0.5 mV with about 35 ns.
   Setting initial conditions on the four divider nodes only moved the
   first measured window from -0.45 % to -0.2 %, because the dividers
   relax to their DC level before the first CLK edge. Each divider now
   has a third of its resistance (61 uA), and the conversion bench at
   typical reads 0.061 % between the first and last window at one input
   (0.33 % before). The faster gates also raised the FIA's gain by 3 %
   (4.28 at typical in the fia block bench) and the stage gain to 4.46,
   so the load trim went from 25 to 36 fF a side. With it, the conversion
   bench of commit 1ec1f4c reads a stage gain of 4.33, 3.58 and 3.92 and a
   drift of 0.103, 1.25 and 0.032 % at typ, slow and fast.

VBN and VBNV move within a conversion
   They move by 9.2 mV against the plan's 5 mV (VBP 1.1 mV) with 1 pF on
   each. Less decoupling would settle them faster after start-up but make
   this worse, so the bias block is unchanged.

Cut-off clock's charge lost to the precharge
   In the first wired stage the replica held RAMP at VREFP until START,
   while the residue edges, and with them the TVC's charge, come about
   0.5 ns earlier, so the precharge took the charge and RITC added about
   1 ps (trim bench, typical). The precharge now ends when RST falls, and
   RITC adds 4.3 to 4.8 ps at +/-40 mV at mid codes.

Steps bench at slow after the trim's DT_TRIM 12
   Once the thresholds held at slow, the procedure picked DT_TRIM 12 there
   instead of stopping, with dt at full residue 1.5 times its target. The
   nominal steps bench at slow then read -35.44 dB against -52.21 dB with
   DT_TRIM 8 (commit 8d98165), while the thd bench read -54.03 dB. The
   steps bench has one warm-up, the first window at slow is 2.2 ns and the
   next ones shrink from 1.149 to 1.116 ns over the levels, and the steps
   run from +/-40 mV down, so the drift and the stronger RITC term read as
   distortion. The procedure's dt and the start-up drift at slow are both
   open, and thd_mismatch stays in pending.

FIA bench without an operating point at ss, 1.26 V, 0 C
   At that crossing ngspice's gmin and source stepping both failed, and the
   fia bench gave no figure. With rshunt = 1e12, as the whole-stage decks
   run, it gives a stage gain of 3.98 and -56.4 dB there, and the row
   fia_gain_crossed keeps the case.

Operating point at slow
   The wired stage's operating point failed at slow ("Transient op failed,
   timestep too small"). Every whole-stage deck now carries rshunt = 1e12,
   as the trim decks did.

Logic and simulators
--------------------

Icarus shim in d_cosim
   The Icarus shim prints "time reversal" errors whenever ngspice rejects a
   time step just after a digital event, and such an error voids a sign-off
   run. The whole-stage benches run the same RTL as a Verilator model in
   d_cosim, which gave identical residues and codes in a two-conversion
   comparison. The logic testbench still runs in Icarus.

Trim runner without the logic
   The trim bench writes its own decks, so signoff did not fill $ROOT in the
   included d_cosim wrapper. The Verilator model did not load, ngspice went
   on without the logic, and every code read 0. The runner now fills $ROOT
   itself and fails on any "cannot open", "failed to load" or error line in
   the ngspice log.

Trim batch without an operating point
   At VTC_TRIM = 12 the operating point of the trim runner's deck failed
   ("timestep too small"), so the trim bench stopped at every corner. With
   rshunt = 1e12 (1 pA/V on every node) it converges.

Whole-stage runs past 30 minutes
   The first conversion bench ran for over 30 minutes. Its 10 ps output step
   capped the time step, and reltol = 1e-4 with the sparse solver doubled
   the work. With a 100 ps step, reltol = 1e-3 and KLU, two conversions took
   77 s instead of 178 s, and the residue moved by 0.8 mV in 179 mV. We
   keep XSPICE's trtol of 1: with the option xtrtol = 7 the run took 44 s,
   but the integration window moved by 18 ps and the residue by 6 mV.

Ideal bridges around the logic
   The logic's input bridge delayed every edge by 0.449 ns at every corner,
   and its output bridge drove the CDAC's switch drivers with no output
   resistance. The bridges now read and drive only standard cells, and the
   input bridge adds what the gated AND2 takes beyond that chain, measured
   at each corner by the logic_delay bench: 26, 42 and 16 ps rising at
   typical, slow and fast. DONE to the unit lines then takes 0.12 to
   0.22 ns in the conversion_control bench, against 0.5 ns before.

Split THD deck without the kit's models
   In the CI run of commit 6ae901e the first thd_off deck stopped on
   "Unable to find definition of model", because each deck's start copied
   the kit's .spiceinit again while the previous ngspice was reading it.
   The file is now written once per folder and moved into place whole.

Conversion bench past its time-out
   In the same run the four THD decks of each corner, the step bench's
   samples and the drawn blocks' configurations shared the 8 cores with
   the conversion bench, which reached 120 to 130 ns of its 277 ns in its
   30 minutes at every corner and was stopped. It has 60 minutes now, and
   CI runs the drawn blocks' configurations after the stage's. The
   extracted FIA bench ran into its 60 minutes the same way and has 90.

THD with a looser truncation error
   The single 66-conversion THD bench at typical with xtrtol = 7 gave
   -53.3 dB (H2 -55.9 dB, window drift 0.83 %) against -62.3 dB at the
   trtol of 1 that ngspice forces with XSPICE devices, and its windows at a
   held input scattered by 0.7 % from one conversion to the next. It
   halves the cost of a conversion, so we keep trtol 1 and pay for it.

Thresholds and THD moved with the integration method
   At slow without mismatch, the threshold bench with gear at the default
   100 ps step limit placed the thresholds up to 12 mV from a run limited
   to 5 ps steps (worst error 39.7 mV against 43.4 mV), and trapezoidal
   integration at 100 ps up to 31 mV (8.7 mV). At typical, THD was
   -61.94 dB with gear and -57.47 dB with trapezoidal at 100 ps. In a
   four-conversion THD deck at typical, gear moved the residues by up to
   0.26 mV from the 5 ps runs, almost all of it a gain error. The
   whole-stage decks now run trapezoidal with steps of 20 ps at most. It
   placed the thresholds within 0.8 mV of the 5 ps run and the residues
   within 0.21 mV, with 12,924 Newton iterations in the four-conversion
   deck against 15,900 for gear. These comparisons were one-off decks on
   the schematic at commit 1b3a3cd.
   `make method-record` repeats the THD comparison of gear at 100 ps
   against the benches' setting.

THD not settled at 20 ps steps
   At typical, the split THD bench limited to 10 ps steps read -58.65 dB
   (H2 -67.3 dB, H3 -59.8 dB) against -59.90 dB (H2 -72.7 dB, H3 -60.5 dB)
   at the benches' 20 ps, on the schematic at commit 6aae714. Mostly H2
   moves, by 5 dB. Halving the step doubles the cost of every THD bench, so
   the benches stay at 20 ps and a THD figure at typical carries about
   1.3 dB of this error. `THD_MAX_STEP=10p` repeats the run.

Lighter FIA deck, tried and not taken
   A gain-only copy of the FIA block bench (all 14 cases kept, because 8
   cases read 0.5 % low from the lighter load on the shared lines) ran at
   trapezoidal reltol 1e-3. On the schematic at 10 ps steps it read within
   0.15 % of the full deck in a third of the time. On the extracted FIA the
   sparse solver klu read the gain 5 % low (3.51 against 3.69 at typ), and
   without klu at 5 ps steps it read 3.685, 3.255 and 3.511 at typ, slow
   and fast against 3.69, 3.31 and 3.54 from the full deck (CI run of
   commit e811ea4), in 470 s against 1460 s at typ. These were one-off
   decks on the extraction of the same layout. The slow corner is 1.7 % off, so the drawn FIA's
   configuration keeps the full deck. Why klu disagrees on the extracted
   netlist alone is not known.

THD at reltol 1e-4 past the time-out
   The split THD bench at reltol 1e-4 reached 16 of its 18 conversions a
   deck in the bench's 30 minutes on a shared machine, so the comparison
   with 1e-3 has no figure yet.

Bit order through d_cosim
   The Icarus shim hands the first d_cosim node over as the most significant
   bit, so the wrapper's vectors use ascending ranges.

``$isunknown`` in Icarus 13
   It returned 1 for a fully known concatenation. The testbench checks for
   unknown bits with a reduction XOR compared against ``1'bx``.

ngspice control language
   ``<`` inside ``let`` is read as input redirection. Comparisons use
   ``lt`` and ``gt``.

Layout
------

Guard ring too close to the gates
   With the generator's bottom gate contact turned off, its pSD came within
   0.3 um of the gates (81 pSD.i and pSD.j errors). Gate contacts are drawn
   at both ends, and only the ring's top is left open for the gate.

Source and drain bars on short devices
   On 1 um single-finger devices, and on the cut-off clock's 0.5 um
   multi-finger nmos, the bars overlapped (M2.b) and shorted NP and ND to
   VSS. The bars sit at mid height split between the strips, and the short
   devices are drawn without a ring, their sources leaving downwards.

Latch-up spacing in the cut-off clock
   The TVC's mirror devices MNO (13 fingers) and MNDI (19 fingers) have no
   ring, and parts of them lay up to 33 um from the nearest tie (make
   latchup on the drawn cell of commit 595a90b), which breaks LU.b
   (20 um). The kit's DRC deck did not flag them, because part
   of each device lies near a neighbour's ring. Each short device now has a
   tap strip under its sources, and `make latchup` checks each part.

Resistors missing in LVS
   Magic's GDS carries no EXTBlock over rppd, so LVS found no resistor in
   the layout. A KLayout step adds it.

FIA gain lost on the extracted netlist
   The extracted FIA gave 3.13, 2.39 and 3.18 at typ, slow and fast (fia
   block bench). Without any wiring capacitance it gave 5.78 against 5.54
   on the schematic. Removing only the capacitance of the cascode gate
   lines GN and GP raised the gain from 4.23 to 6.23 in a two-case deck.
   Gate drivers placed beside the cascodes, with each gate line between
   supply tracks, give 3.47, 2.95 and 3.38. On the extracted FIA the
   boosted reset gate also falls well short of the schematic's, because
   the wiring shares the boost capacitor's charge, so the output reset
   leaves most of the last residue. The fia bench converts each residue
   twice and reads the second, so its extracted gain includes what the
   reset leaves, and the GN and GP wiring is not known to be the whole
   cause. INN couples 7.6 fF to the reservoir's top against
   4.3 fF for INP, which gives the extracted FIA 1 to 3 mV of offset.

Cut-off clock's charge halved on the extracted netlist
   At typical the charge per ps of residue was 14.1 fC/ns against 27.9 on
   the schematic, dt_trim_step 8.19 % against 7.24 %, and dt_symmetry
   14.4 ps against 0.06 ps (cutoff_clock block bench). The TVC's nodes S
   and Y run long tracks to the far end of the row. A placement by signal
   flow is the fix, and is not drawn.

Replica late on the extracted netlist
   The extracted replica ends the first window 0.33 ns after CLK fall at
   slow, against 0.73 ns before it on the schematic (fia_replica block
   bench), from the wiring on RAMP and its comparator.
