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

Every figure below comes from the schematic (no block is drawn yet), from the
one `.ci/run` of commit fd51bf5 in a clean clone on 2026-12-20, which ran
`signoff run signoff/gelresiduestage.toml`. The trim codes are the
procedure's at typical (VTC_TRIM 4, DT_TRIM 15) and mid codes at slow and
fast, where the procedure stops. Rows that miss stand in `signoff/pending`
with their reasons.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical, conversion errors | 0 | 0 | | | met |
| function, conversion errors | 0 | 0 | 1 | 4 | missed |
| residue THD, RITC on (thd, thd_typical) | -55 dB | -62.33 dB | +5.32 dB | -62.28 dB | met at typ and fast |
| residue THD, stretch | -60 dB | -62.33 dB | +5.32 dB | -62.28 dB | printed |
| residue THD, RITC off (stretch) | -55 dB | -54.39 dB | | | printed |
| RITC improvement | 6 dB or more | 7.94 dB | | | met |
| thd_mismatch, worst of 20 samples | -52 dB | | -38.96 dB | | missed |
| threshold_error, worst of 20 samples | 25 mV | | 58.8 mV over 12 samples, 8 not located | | missed |
| dt_error | 10 % | 47.9 % | stops | stops | missed |
| power, the logic's 0.096 mW from the flow's report included | 2 mW | 1.67 mW | | | met |
| IREF loop phase margin | 60 degrees | 65.8 | 64.8 | 69.2 | met |
| input-referred noise, estimate from .noise (stretch) | 300 uVrms | 172 | 163 | 195 | printed |
| stage gain (own row) | 3.6 to 4.4 | 4.32 | 3.45 | 3.92 | missed |
| cut-off before CLK fall (own row) | 0.5 ns or more | 1.35 ns | -0.13 ns | 2.26 ns | missed |
| window drift between repeated inputs, conversion and thd (own rows) | 0.1 % | 0.33 %, 0.50 % | 0.51 %, 0.43 % | 0.16 %, 0.21 % | missed |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |

In the THD runs at typical, H2 and H3 are -66.4 and -66.2 dB with RITC on,
and -81.0 and -54.5 dB with RITC off, and the largest other bin is
-75.8 dB (bin 26). At slow the thresholds sit within about 40 mV of zero at
mid trim codes, so the 80 mVpp sine crosses into codes +1 and -1 and the
record's THD is meaningless there. The block rows (FIA, replica, cut-off
clock, residue generator, CDAC, logic delays) are met at every corner, but
kvtc_tu reads 1.10, 1.33 and 0.92 at typ, slow and fast against 0.96 to 1.04. The model, the drawn core and the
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

One whole-stage conversion now costs about 40 s of one thread with the
standard cells around the logic, the dummy unit and the replica in place
(six conversions and the operating point of the codes bench took 261 s at
typical), and 47 s in the CI run above, where every core was busy. That is
above the plan's 25 s. The THD benches still run 66 conversions in one deck
(about 50 minutes each in that run), the trim bench runs its three batches
side by side (41 conversions a corner), and the crossed-unit fault reruns
only the six-conversion codes bench. `.ci/run` took 96 minutes (the spec check 5451 s, the faults 296 s) on
8 cores, against the 30 minutes we aim at and within CI's 120-minute limit.
A machine with 2 cores would not finish it within that limit.
