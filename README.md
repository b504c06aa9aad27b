# gelresiduestage

gelresiduestage is a hard macro in IHP SG13G2 at 1.2 V: the first stage of a
10-bit, 100 MS/s pipelined ADC. A bootstrapped, bottom-plate sampled CDAC holds
the input, two VTCs and a time-domain flash resolve 2.5 bits, and an open-loop
integrating floating inverter amplifier (FIA) amplifies the residue by 4. The
FIA compresses at large residues, so we stretch its integration time by dt,
proportional to the time residue that the flash already holds (residue-dependent
integration time compensation, RITC).

```
VINP/VINN -> bootstrap x2 -> cdac_half x2 -- top plates --+--> fia --> VOUTP/VOUTN (next stage)
                                 ^                        |     ^
              standard cells --- | HI/LO drive            v     | INTEG
                    conversion_control (SV) <-- flash <-- vtc x2
                       |                           |
                 drive_ready (CDRDY)      residue_gen -> cutoff_clock (D2S, TVC) --charge--> RAMP
                       v                                                                    |
CLK -> phase_gen -> START ------------------------------------------------> fia_replica ----+
                            bias: IREF = (VREFP - VREFN)/R, VBN, VBP, VBNV (VTC_TRIM)
```

The integration window starts at START and ends when a replica of the FIA's
half-cell, started with the FIA on inputs VCM +/- 12.5 mV, has brought RAMP
down to RAMPB, so the window follows the FIA's gm and the stage gain holds
over the corners. The cut-off clock adds a charge proportional to abs(Tres)
to RAMP before START, which lengthens the window by dt. START follows a
dummy CDAC unit, driven through the same standard cells as the real unit
lines, once its plate has settled.

## Pins

The benches drive the pins at these levels. The code step and the full scale
follow VREFP - VREFN, so references that span the full scale (0.8 V apart)
would double the code step.

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | in | 0.8 Vpp differential full scale about VCM |
| VREFP, VREFN | in | 0.8 V and 0.4 V |
| VCM | in | 0.6 V |
| IBIAS | in | 20 uA into the pin |
| VDDA, VDDD, VSS | supply | 1.14 to 1.26 V on VDDA and VDDD |
| CLK | in | 100 MHz, 50 % duty, rising edge samples |
| RST_N | in | Logic reset, active low |
| RITC_EN | in | High turns RITC on |
| VTC_TRIM[3:0], DT_TRIM[3:0] | in | Trim codes of the process, from `trim/codes.csv` |
| D0 to D2 | out | Code -3 to +3 in two's complement, registered at CLK fall |
| VOUTP, VOUTN | out | Residue, sampled by the next stage at CLK fall |

## Results

Every figure below comes from the schematic, in the CI run of commit 7506507:
one `.ci/run` in a clean clone on 2026-12-21, which ended in SIGNOFF OPEN. The
whole-stage decks run trapezoidal integration with steps of 20 ps at most
(see "Thresholds and THD moved with the integration method" in
`doc/failures.rst`).

The trim codes are the procedure's at typical (VTC_TRIM 4, DT_TRIM 15), and
mid codes at slow and fast, where the procedure stops. Rows that miss stand
in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| function_typical, conversion errors | 0 | 0 | | |
| function, conversion errors | 0 | 0 | 0 | 4 |
| stage gain (own row) | 3.6 to 4.4 | 4.33 | 3.69 | 3.92 |
| cut-off before CLK fall (own row) | 0.5 ns or more | 1.67 ns | 0.27 ns | 2.56 ns |
| window drift, conversion bench (own row) | 0.1 % | 0.049 % | 1.09 % | 0.016 % |
| dt per code against the full-residue dt (own row) | 10 % | 13.4 % | 1175 % | 171 % |
| residue THD, RITC on (thd, thd_typical) | -55 dB | -59.11 dB | +3.99 dB | -63.48 dB |
| residue THD, stretch | -60 dB | -59.11 dB | +3.99 dB | -63.48 dB |
| residue THD, RITC off (stretch) | -55 dB | -55.30 dB | | |
| RITC improvement | 6 dB or more | 3.81 dB | | |
| window drift, thd bench (own row) | 0.1 % | 0.060 % | 2.00 % | 0.039 % |
| thd_mismatch, worst of 20 samples | -52 dB | | -40.54 dB (5 of 20 samples at -52 dB or better) | |
| threshold_error, worst of 20 samples | 25 mV | | 68.4 mV over the 15 samples located, 5 not located | |
| dt_error | 10 % | 12.45 % | stops | stops |
| power, the logic's 0.096 mW from the flow's report included | 2 mW | 1.76 mW | | |
| IREF loop phase margin | 60 degrees | 65.8 | 64.8 | 69.2 |
| input-referred noise, estimate from .noise (stretch) | 300 uVrms | 172.7 | 167.4 | 194.8 |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |

At typical, H2 and H3 are -67.3 and -60.1 dB with RITC on, and -77.1 and
-55.4 dB with RITC off. The procedure picks DT_TRIM 15, the top code,
and RITC takes 4.7 dB off H3 but adds 9.8 dB of H2.
A TVC with 2.5 times the charge per ps of residue let the procedure pick a
mid code, but in the stage RITC then overshot H3 about threefold and the
window drifted, so it is not in the stage ("Larger TVC charge, tried and not
taken into the stage" in `doc/failures.rst`). The dummy unit that starts the
integration now fires 91 to 246 ps after the CDAC's drive settles, against
about 0.55 ns more before, so the cut-off at slow moved from 0.08 ns after
CLK fall to 0.27 ns before it, and the stage gain at slow rose from 3.59 to
3.69. At slow the thresholds sit within about 40 mV of zero at mid trim
codes, so the 80 mVpp sine crosses into codes +1 and -1 and the record's THD
and drift are meaningless there. In five of the twenty threshold samples an
arbiter decided against its edge times at a level 50 mV or more from any
threshold, so those samples give no figure. The block rows (FIA, replica,
cut-off clock, residue generator, CDAC, logic delays) were met at every
corner, but kvtc_tu reads 1.10, 1.33 and 0.92 at typ, slow and fast against
0.96 to 1.04. A second VTC pair tracked within the row in its block bench
but was too slow for the stage ("VTC pair, second try" in
`doc/failures.rst`). The model and the datasheet are not
built yet.

## Drawn core

The FIA, its replica and the cut-off clock are drawn by Magic scripts in
`layout/` from the PDK's device generators (`make layout`, GDS in
`build/gds/`). The FIA's input pair is common-centroid, each input device
split in two halves placed mirror-wise with dummies at both ends, and its
2 pF reservoir is two MIMs of 25.8 um. Each cell has its own configuration of
kind analog (`signoff/fia.toml`, `signoff/fia_replica.toml`,
`signoff/cutoff_clock.toml`) with one row on the block alone. The areas and
every figure below come from the CI run of commit 7506507, the extracted ones
from the drawn blocks' configurations and the schematic ones from the stage's.
The wiring capacitance was read at commit 1716e94.

| Cell | DRC errors | LVS | Area (um^2) | Wiring (fF) | Row | Extracted | Schematic |
|---|---|---|---|---|---|---|---|
| fia | 0 | match | 11483 | 538 | fia_gain, typ / slow / fast | 3.69 / 3.31 / 3.54 | 4.16 / 3.75 / 3.97 |
| cutoff_clock | 0 | match | 17379 | 793 | dt_trim_step, typ / slow / fast | 8.19 / 9.95 / 8.90 % | 7.24 / 7.62 / 7.63 % |
| fia_replica | 0 | match | 48308 | 1785 | replica_startup, typ / slow / fast | 0.81 / -0.33 / 1.82 ns | 2.12 / 0.79 / 2.73 ns |

The rows miss on extraction (see the layout notes in `doc/failures.rst`), so
the stage's own configuration still simulates the three schematics. On the
extracted FIA the boosted reset gate falls well short of the schematic's,
because the wiring shares the boost capacitor's charge, so the output reset
does not bring the outputs back to VCM and each conversion carries most of
the last residue. The stage on the extracted FIA therefore fails the THD row,
and no whole-stage figure comes from an extracted core. The fia bench reads
the second of two conversions of each residue, so its extracted gain includes
what the reset leaves, and the wiring of the cascode gate lines GN and GP is
not known to be the whole cause of the low figures. The cells are drawn in
plain rows and are far larger than the core's budget. The planted layout
fault crosses one half of the FIA's input pair and is caught by LVS.

![FIA layout](doc/layout_fia.png)

## Crossed corners

Outside CI, each block bench was run once at five crossings that the
specification's ranges allow: slow process hot (ss, 1.14 V, 80 C), fast
process cold (ff, 1.26 V, 0 C), fast process hot at low supply (ff, 1.14 V,
80 C), and each process against the other end of the passives (ss MOS with
the bcs resistor and capacitor cards, ff MOS with the wcs cards). The first
three are `signoff sim ... --corner slow --at temp=80` and so on. `--at` does
not switch the passives' library, so the last two ran the slow and fast decks
that signoff wrote, with the resistor and capacitor library lines swapped,
in plain ngspice. All figures are from the schematic, at commit
701057d (the CDAC crossings with swapped passives ran the decks of commit
fd51bf5, before the top-plate booster's kick was slowed).

| Row | ss 80 C | ff 0 C | ff 1.14 V 80 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| bias_stability (deg) | 71.5 | 62.9 | 71.4 | 68.1 | 67.5 |
| bottom_settling_code (%) | 0.0071 | 0.035 | 0.0090 | 0.0075 | 0.048 |
| bottom_settling_spare (%) | 0.0043 | 0.011 | 0.0033 | 0.0039 | 0.037 |
| drive_ready (ps) | 125.8 | 88.9 | 65.1 | 92.1 | 115.3 |
| phase_order | 0 | 0 | 0 | 0 | 0 |
| tres_error (ps) | 0.86 | 0.43 | 0.40 | 1.22 | 0.42 |
| flash_codes | 0 | 0 | 0 | 0 | 0 |
| dt_trim_step (%) | 7.39 | 7.58 | 7.47 | 7.59 | 7.67 |
| dt_trim_step_min (%) | 6.42 | 6.53 | 6.44 | 6.16 | 6.43 |
| dt_trim_span_low | 0.579 | 0.574 | 0.578 | 0.582 | 0.573 |
| dt_trim_span_high | 1.589 | 1.597 | 1.588 | 1.594 | 1.598 |
| dt_symmetry (ps) | 0.055 | 0.077 | 0.137 | 0.061 | 0.093 |
| dt_offset (ps) | 0.56 | 0.25 | 0.22 | 1.54 | 0.26 |
| fia_gain | 3.76 | 4.36 | 3.78 | 4.01 | 3.79 |
| fia_thd (dB) | -55.4 | -58.5 | -58.9 | -54.8 | -58.9 |
| fia_cutoff_margin (ns) | 0.83 | 2.72 | 1.29 | 0.72 | 2.72 |
| replica_startup (ns) | 0.85 | 2.75 | 1.31 | 0.81 | 2.75 |
| logic_delay_rise / _fall (ps) | 1.3 / 0.9 | 2.2 / 2.4 | 19.6 / 11.2 | | |
| cosim | 0 | 0 | 1 | 0 | 0 |

Every block row held at every crossing but one. At ff, 1.14 V and 80 C the
bridge-delay table, which a deck can only key by its supply, takes the slow
corner's delays, 20 ps longer than the standard cells there, and the cosim
bench counts one late edge. The drive then comes later than the gates would
give it, which is the pessimistic side for every timing row, so the table
stays as it is. The logic_delay rows need no passives, so the two passive
crossings leave them out.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the project's own benches. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

## Set-up and commands

The machine needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys,
Magic, KLayout's Python module (in `$PYTHON_EXE`), OpenROAD-flow-scripts and
the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages
are in `requirements.txt`.

```
make stage    # whole stage at typical: codes, residues and THD
make test     # measurement and trim tests, and the logic testbench
```

Both commands build what they need first, the Python venv in `build/venv`
included. The first runs for about 40 minutes on two threads. Other targets:
`make netlist` (xschem leaves to SPICE), `make rtl`, `make flow`
(the conversion control through the stock flow), `make trim` (the production
procedure at every corner, which rewrites `trim/codes.csv`) and
`make logic-delay` (the bridge delays of the logic at every corner, which
rewrites `spice/logic_delay.spice`), `make layout` and `make pictures` (the
drawn cells and their pictures), and the records `make thd-split-record`,
`make reltol-record`, `make xtrtol-record` and `make method-record`, which
write to `build/records/`. CI runs `.ci/run`.

## Where things are

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one schematic each |
| `spice/` | The levels above the leaves: `flash.spice`, `gelresiduestage.spice`, the d_cosim wrapper of the logic with its standard-cell buffers, and the logic's generated bridge delays and power |
| `rtl/` | `conversion_control.sv` and its vector wrapper for d_cosim |
| `benches/` | Whole-stage and front-end benches, `benches/blocks/` the block benches |
| `gelres/` | Measurement code (THD, cubic fit, thresholds, conversion judgement) and the trim procedure |
| `trim/` | Trim codes of each corner, generated by `make trim` |
| `flow/` | Logic testbench runner and the stock-flow run of the conversion control |
| `layout/` | Magic scripts of the drawn cells, and the KLayout steps for EXTBlock and the pictures |
| `signoff/` | Sign-off configuration, the locked rows and corners, and `pending` |
| `doc/` | Design review table and design failures |
| `tests/` | pytest for the measurement and trim code, the logic testbench, planted faults |

## CPU

One whole-stage conversion costs about 35 s of one thread, against the
plan's 25 s. The stage has 1058 MOS devices (the flash 472, the CDAC 154, the
logic's standard cells 96) and device evaluation takes about 90 % of the
time, so the cost is set by the number of time points. XSPICE holds trtol at
1, and looser settings moved the residue by millivolts (xtrtol = 7 moved THD
from -62.3 to -53.3 dB). The whole-stage decks run trapezoidal integration
with steps of 20 ps at most, which needs about a fifth fewer Newton
iterations than gear at the default step limit and comes nearer a 5 ps run.

The THD benches run two decks of 34 conversions side by side (two warm-ups
each, then 32 samples), about 40 CPU-minutes a corner. With steps of 10 ps at
most, THD at typical read -58.65 dB against -59.90 dB at 20 ps (H2 -67.3
against -72.7 dB, commit 6aae714), so a THD figure carries about 1.3 dB of
step error. The residue generator's bench runs 5 ps steps. The step bench runs
one warm-up and stops after its last hold, the threshold bench two warm-ups
and six levels, the trim bench its three batches side by side, and the
crossed-unit fault only the six-conversion codes bench. CI runs the drawn
blocks' configurations beside the stage's, each into its own log, and every
configuration has a patience of 2, since time-outs are counted on the wall
clock.

In the CI run of commit 7506507 on 8 cores, the stage's spec check took
5186 s, the planted faults 234 s, and the whole `.ci/run` 92 minutes
(5502 s).
That is within the hard limit of 120 on 8 cores, but past the plan's 60, and
a machine with 2 cores would need about five hours (pending row ci_time).
