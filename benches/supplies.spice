* Supplies, references, clock and control pins of every whole-stage and front-end bench
*
* CLK rises at 5 ns + k x 10 ns, and conversion k samples its input there.
* The deck sets the params vtc_code, dt_code and ritc.

* supplies and references, decoupled on the board
vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 0.5
cdda VDDA 0 1n
vddd vddd_src 0 {vddd}
rddd vddd_src VDDD 0.5
cddd VDDD 0 1n
vrefp vrefp_src 0 0.8
rrefp vrefp_src VREFP 10
crefp VREFP 0 1n
vrefn vrefn_src 0 0.4
rrefn vrefn_src VREFN 10
crefn VREFN 0 1n
vcm vcm_src 0 0.6
rcm vcm_src VCM 10
ccm VCM 0 1n
ibias VDDA IBIAS 20u

* clock and reset through 50 ohm with 50 ps edges
vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 3n 0 3.05n {vddd})
rrst rst_src RST_N 50

* control pins
vritc ritc_src 0 {vddd * ritc}
rritc ritc_src RITC_EN 50
.param vb0={vtc_code - 2*floor(vtc_code/2)}
.param vb1={floor(vtc_code/2) - 2*floor(vtc_code/4)}
.param vb2={floor(vtc_code/4) - 2*floor(vtc_code/8)}
.param vb3={floor(vtc_code/8) - 2*floor(vtc_code/16)}
.param db0={dt_code - 2*floor(dt_code/2)}
.param db1={floor(dt_code/2) - 2*floor(dt_code/4)}
.param db2={floor(dt_code/4) - 2*floor(dt_code/8)}
.param db3={floor(dt_code/8) - 2*floor(dt_code/16)}
vvt0 VTC_TRIM0 0 {vddd * vb0}
vvt1 VTC_TRIM1 0 {vddd * vb1}
vvt2 VTC_TRIM2 0 {vddd * vb2}
vvt3 VTC_TRIM3 0 {vddd * vb3}
vdt0 DT_TRIM0 0 {vddd * db0}
vdt1 DT_TRIM1 0 {vddd * db1}
vdt2 DT_TRIM2 0 {vddd * db2}
vdt3 DT_TRIM3 0 {vddd * db3}
