* gelresiduestage sub-ADC thresholds: front end from the input pins, mid trim codes
*
* After two warm-up conversions, six held levels (+-100, +-200 and +-300 mV). Every
* conversion gives the edge spacing at all six comparators, so the post script fits
* each threshold from the levels around it, and no level lies near a threshold.

.include $ROOT/spice/flash.spice
.include $ROOT/benches/supplies.spice
.param vtc_code=8 dt_code=8 ritc=1

* trapezoidal with steps of 20 ps at most: nearer a 5 ps run than gear, and cheaper
.option method=trap reltol=1e-3 klu rshunt=1e12

* 50 ohm differential source
rsp srcp VINP 25
rsn srcn VINN 25
vinp srcp 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.60000 16n 0.60000 16.05n 0.65000 26n 0.65000
+ 26.05n 0.55000 36n 0.55000 36.05n 0.70000 46n 0.70000 46.05n 0.50000 56n 0.50000
+ 56.05n 0.75000 66n 0.75000 66.05n 0.45000 76n 0.45000 )
vinn srcn 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.60000 16n 0.60000 16.05n 0.55000 26n 0.55000
+ 26.05n 0.65000 36n 0.65000 36.05n 0.50000 46n 0.50000 46.05n 0.70000 56n 0.70000
+ 56.05n 0.45000 66n 0.45000 66.05n 0.75000 76n 0.75000 )

* front end: bias, phases, sampler, CDAC halves without drive, VTCs and flash
* CDRDY stays low, since nothing drives the CDAC here, so START never comes
xbias VREFP VREFN VCM IBIAS VTC_TRIM0 VTC_TRIM1 VTC_TRIM2 VTC_TRIM3 loop loop vbn vbp vbnv VDDA 0 bias
xphase CLK decided 0 topsw track vcma vcmb vtcen crst done rstout start resv VDDD 0 phase_gen
xbootp VINP gatep track VDDA 0 bootstrap
xbootn VINN gaten track VDDA 0 bootstrap
xcdacp VINP gatep topp topsw vcma vcmb 0 0 0 0 0 0 0 0 0 0 0 0 VREFP VREFN VCM VDDA 0 cdac_half
xcdacn VINN gaten topn topsw vcma vcmb 0 0 0 0 0 0 0 0 0 0 0 0 VREFP VREFN VCM VDDA 0 cdac_half
xvtcp topn vtcen vbnv tip VDDD 0 vtc
xvtcn topp vtcen vbnv tin VDDD 0 vtc
xflash tip tin crst vbn vbp th0 th1 th2 th3 th4 th5 decided rp rn VDDD 0 flash

* the FIA loads the top plates but never integrates here
xfia topp topn foutp foutn 0 rstout resv VCM VDDA 0 fia

* wire estimates
cw_topp topp 0 20f
cw_topn topn 0 20f
cw_tip tip 0 5f
cw_tin tin 0 5f

.tran 100p 81n 0 20p

.control
set num_threads=1
save CLK srcp srcn xflash.p0 xflash.p1 xflash.p2 xflash.p3 xflash.n0 xflash.n1 xflash.n2 th0 th1 th2 th3 th4 th5
run
set wr_singlescale
set wr_vecnames
wrdata threshold.txt CLK srcp srcn xflash.p0 xflash.p1 xflash.p2 xflash.p3 xflash.n0 xflash.n1 xflash.n2 th0 th1 th2 th3 th4 th5
.endc
.end
