* Conversion control, run through d_cosim as a Verilator model
*
* The Icarus shim of d_cosim prints "time reversal" errors whenever ngspice rejects a
* time step after a digital event, and an ngspice error voids a sign-off run, so we use
* the Verilator shim.
* The same RTL runs in Icarus in the logic testbench.

.subckt conversion_control TH0 TH1 TH2 TH3 TH4 TH5 DONE CLK RST_N
+ HI0 HI1 HI2 HI3 HI4 HI5 LO0 LO1 LO2 LO3 LO4 LO5 D0 D1 D2 VDDD VSS

* Node k of each vector is element k of the wrapper's vector. The bridges read and drive
* against node 0, so VSS must be ground in the deck.
ainputs [TH0 TH1 TH2 TH3 TH4 TH5 DONE CLK RST_N]
+ [th0_d th1_d th2_d th3_d th4_d th5_d done_d clk_d rst_n_d] to_logic
alogic [th0_d th1_d th2_d th3_d th4_d th5_d done_d clk_d rst_n_d]
+ [hi0_d hi1_d hi2_d hi3_d hi4_d hi5_d lo0_d lo1_d lo2_d lo3_d lo4_d lo5_d d0_d d1_d d2_d] null logic
aoutputs [hi0_d hi1_d hi2_d hi3_d hi4_d hi5_d lo0_d lo1_d lo2_d lo3_d lo4_d lo5_d d0_d d1_d d2_d]
+ [HI0 HI1 HI2 HI3 HI4 HI5 LO0 LO1 LO2 LO3 LO4 LO5 D0 D1 D2] to_supply

* The architecture allows 0.5 ns at slow from DONE to HI/LO. Input bridge (0.449 ns), model
* step (1 ps, the least d_cosim takes) and half the output edge (0.05 ns) add up to exactly that.
.model to_logic adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=0.449n fall_delay=0.449n)
.model logic d_cosim (simulation="$ROOT/build/rtl/conversion_control.so" delay=1p)
.model to_supply dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=0.1n t_fall=0.1n)

.ends
