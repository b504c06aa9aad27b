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

## Results

Every figure below comes from the schematic (no block is drawn yet), from one
`signoff run signoff/gelresiduestage.toml` of commit 6261920 in a clean clone
under `.ci/run` on 2026-12-20. The conversion bench at slow and the step bench
were read again from that run's tables with the later window measurement of
`gelres/stage.py`, which no longer drops a conversion whose integration runs
past CLK fall. Rows that miss stand in `signoff/pending` with their reasons.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical, conversion errors | 0 | 0 | | | met |
| function, conversion errors | 0 | 0 | 16 | 4 | missed |
| stage gain (own row) | 3.6 to 4.4 | 3.98 | 1.76 | 3.57 | missed |
| cut-off before CLK fall (own row) | 0.5 ns or more | 1.07 ns | -0.49 ns | 2.17 ns | missed |
| residue THD, RITC on | -55 dB | -43.96 dB | +12.09 dB | -44.15 dB | missed |
| residue THD, RITC off (stretch) | -55 dB | -46.39 dB | | | missed |
| RITC improvement | 6 dB or more | -2.43 dB | | | missed |
| thd_mismatch, worst of 20 samples | -52 dB | | -10.46 dB | | missed |
| threshold_error, worst of 20 samples | 25 mV | | not located | | missed |
| power | 2 mW | 1.22 mW | | | met |
| IREF loop phase margin | 60 degrees | 65.7 | 64.7 | 69.1 | met |
| input-referred noise, estimate from .noise (stretch) | 300 uVrms | 180 | 173 | 196 | met |
| bottom plates to VCM at VTC start, code units (own row) | 0.1 % | 0.016 % | 0.004 % | 0.060 % | met |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| routed logic: setup, hold slack, violations | 0 ns, 0 ns, 0 | 0.054 ns, 0.073 ns, 0 | | | met |

In that run the trim bench stopped at every corner on its second batch, whose
operating point failed at VTC_TRIM = 12. Its decks now carry rshunt = 1e12,
which let that operating point converge in a separate run, so dt_error and the
committed codes have no figure here yet.

The threshold bench could not place the thresholds at slow, because in every
sample at least one lay more than 20 mV from its ideal, outside the three
levels the bench gives it.
At slow the cut-off comes after CLK fall, and the thresholds spread with
Kvtc, so the codes and the THD fail there. The model, the drawn core and the
datasheet are not built yet.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the project's own benches. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

## Set-up and commands

The machine needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys,
OpenROAD-flow-scripts and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages
are in `requirements.txt`.

```
make stage    # whole stage at typical: codes, residues and THD
make test     # measurement and trim tests, and the logic testbench
```

Both commands build what they need first, the Python venv in `build/venv`
included. The first runs for about 55 minutes on one thread. Other targets:
`make netlist` (xschem leaves to SPICE), `make rtl`, `make flow`
(the conversion control through the stock flow), `make trim` (the production
procedure at every corner, which rewrites `trim/codes.csv`) and
`make logic-delay` (the bridge delays of the logic at every corner, which
rewrites `spice/logic_delay.spice`). CI runs `.ci/run`.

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
| `signoff/` | Sign-off configuration, the locked rows and corners, and `pending` |
| `doc/` | Design review table and design failures |
| `tests/` | pytest for the measurement and trim code, the logic testbench, planted faults |

## CPU

One whole-stage conversion costs about 35 s of one thread (two conversions and
the operating point took 77 s, and the 27-conversion bench about 16 minutes).
That is more than twice the plan's 15 s, so one sign-off run takes about 90
minutes on 8 cores, with the THD benches (66 conversions, about 40 minutes
each) and the trim bench (about 55 conversions in four batches) the longest.
In the run above the spec check took 3900 s and the planted faults 939 s, so
`.ci/run` took about 85 minutes on 8 cores, against the 30 minutes we aim at
and within CI's 120-minute limit.
