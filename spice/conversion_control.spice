* Conversion control, run through d_cosim as a Verilator model
*
* The Icarus shim of d_cosim prints "time reversal" errors whenever ngspice rejects a
* time step after a digital event, and an ngspice error voids a sign-off run, so we use
* the Verilator shim. The same RTL runs in Icarus in the logic testbench.
*
* The bridges touch only the kit's standard cells: every input is read behind a buffer,
* so the comparators and the phase generator see a real gate load, and every output
* drives a buffer, so the CDAC's switch drivers see a real edge and output resistance.
* The input bridge adds the gated AND2's delay less these buffers' share, measured at
* each corner by the logic_delay bench (spice/logic_delay.spice).

.include $ROOT/spice/logic_delay.spice

.subckt conversion_control TH0 TH1 TH2 TH3 TH4 TH5 DONE CLK RST_N
+ HI0 HI1 HI2 HI3 HI4 HI5 LO0 LO1 LO2 LO3 LO4 LO5 D0 D1 D2 VDDD VSS

* input buffers
xith0 th0_b TH0 VDDD VSS sg13g2_buf_1
xith1 th1_b TH1 VDDD VSS sg13g2_buf_1
xith2 th2_b TH2 VDDD VSS sg13g2_buf_1
xith3 th3_b TH3 VDDD VSS sg13g2_buf_1
xith4 th4_b TH4 VDDD VSS sg13g2_buf_1
xith5 th5_b TH5 VDDD VSS sg13g2_buf_1
xidone done_b DONE VDDD VSS sg13g2_buf_1
xiclk clk_b CLK VDDD VSS sg13g2_buf_1
xirst rst_n_b RST_N VDDD VSS sg13g2_buf_1

* Node k of each vector is element k of the wrapper's vector. The bridges read and drive
* against node 0, so VSS must be ground in the deck.
ainputs [th0_b th1_b th2_b th3_b th4_b th5_b done_b clk_b rst_n_b]
+ [th0_d th1_d th2_d th3_d th4_d th5_d done_d clk_d rst_n_d] to_logic
alogic [th0_d th1_d th2_d th3_d th4_d th5_d done_d clk_d rst_n_d]
+ [hi0_d hi1_d hi2_d hi3_d hi4_d hi5_d lo0_d lo1_d lo2_d lo3_d lo4_d lo5_d d0_d d1_d d2_d] null logic
aoutputs [hi0_d hi1_d hi2_d hi3_d hi4_d hi5_d lo0_d lo1_d lo2_d lo3_d lo4_d lo5_d d0_d d1_d d2_d]
+ [hi0_a hi1_a hi2_a hi3_a hi4_a hi5_a lo0_a lo1_a lo2_a lo3_a lo4_a lo5_a d0_a d1_a d2_a] to_supply

* output buffers: each unit line reaches both CDAC halves
xohi0 HI0 hi0_a VDDD VSS sg13g2_buf_4
xohi1 HI1 hi1_a VDDD VSS sg13g2_buf_4
xohi2 HI2 hi2_a VDDD VSS sg13g2_buf_4
xohi3 HI3 hi3_a VDDD VSS sg13g2_buf_4
xohi4 HI4 hi4_a VDDD VSS sg13g2_buf_4
xohi5 HI5 hi5_a VDDD VSS sg13g2_buf_4
xolo0 LO0 lo0_a VDDD VSS sg13g2_buf_4
xolo1 LO1 lo1_a VDDD VSS sg13g2_buf_4
xolo2 LO2 lo2_a VDDD VSS sg13g2_buf_4
xolo3 LO3 lo3_a VDDD VSS sg13g2_buf_4
xolo4 LO4 lo4_a VDDD VSS sg13g2_buf_4
xolo5 LO5 lo5_a VDDD VSS sg13g2_buf_4
xod0 D0 d0_a VDDD VSS sg13g2_buf_1
xod1 D1 d1_a VDDD VSS sg13g2_buf_1
xod2 D2 d2_a VDDD VSS sg13g2_buf_1

.model to_logic adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay={max(logic_rise, 1p)} fall_delay={max(logic_fall, 1p)})
.model logic d_cosim (simulation="$ROOT/build/rtl/conversion_control.so" delay=1p)
.model to_supply dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=30p t_fall=30p)

.ends
