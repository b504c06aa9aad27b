* logic_delay bench: bridge delay of the conversion control at this corner
*
* In silicon, DONE reaches the unit drive through one AND2 and the output buffer. In the
* whole-stage decks the logic sits between a standard-cell input buffer and an output
* buffer, joined by the bridges, so the input bridge must add what the AND2 takes beyond
* that chain with no delay of its own. spice/logic_delay.spice holds the figure per corner.

.include $ROOT/spice/logic_delay.spice

vdd vdd 0 {vddd}
vsrc src 0 pulse(0 {vddd} 1n 50p 50p 2n 4n)
rsrc src done_in 50

* done strobe from a buffer, as the phase generator drives it
xdrv done done_in vdd 0 sg13g2_buf_1

* the gated path: AND2 into the output buffer
xand gated done vdd vdd 0 sg13g2_and2_1
xout drive gated vdd 0 sg13g2_buf_4

* the decks' chain with no bridge delay, the d_cosim step included
xin sensed done vdd 0 sg13g2_buf_1
asense [sensed] [sensed_d] to_logic
adelay sensed_d step_d step
aout [step_d] [chain_a] to_supply
xchain chain chain_a vdd 0 sg13g2_buf_4
.model to_logic adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=1e-15 fall_delay=1e-15)
.model step d_buffer (rise_delay=1p fall_delay=1p)
.model to_supply dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=30p t_fall=30p)

.tran 1p 6n
.meas tran path_rise trig v(done) val='vddd/2' rise=1 targ v(drive) val='vddd/2' rise=1
.meas tran path_fall trig v(done) val='vddd/2' fall=1 targ v(drive) val='vddd/2' fall=1
.meas tran chain_rise trig v(done) val='vddd/2' rise=1 targ v(chain) val='vddd/2' rise=1
.meas tran chain_fall trig v(done) val='vddd/2' fall=1 targ v(chain) val='vddd/2' fall=1
.meas tran path_rise_ps param='path_rise * 1e12'
.meas tran path_fall_ps param='path_fall * 1e12'
.meas tran bridge_rise_ps param='(path_rise - chain_rise) * 1e12'
.meas tran bridge_fall_ps param='(path_fall - chain_fall) * 1e12'
.meas tran table_rise_error_ps param='abs(bridge_rise_ps - logic_rise * 1e12)'
.meas tran table_fall_error_ps param='abs(bridge_fall_ps - logic_fall * 1e12)'

.control
set num_threads=1
.endc
.end
