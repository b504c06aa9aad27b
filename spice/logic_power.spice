* Power of the synthesised conversion control at 100 MS/s, from the stock flow's
* routed netlist on the typical Liberty (flow/report.tcl, figure logic_power_mw).
* d_cosim draws no current, so the power bench adds this figure.
.param logic_power=0.0963m
