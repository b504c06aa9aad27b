* The stage between its source and the next stage, for the whole-stage benches
*
* The deck gives the differential input as sources srcp and srcn. The next
* stage samples the residue of conversion k at the CLK fall that follows.

* 50 ohm differential source
rsp srcp VINP 25
rsn srcn VINN 25

* the stage
xdut VINP VINN VOUTP VOUTN VREFP VREFN VCM IBIAS CLK RST_N RITC_EN
+ VTC_TRIM0 VTC_TRIM1 VTC_TRIM2 VTC_TRIM3 DT_TRIM0 DT_TRIM1 DT_TRIM2 DT_TRIM3
+ D0 D1 D2 VDDA VDDD 0 gelresiduestage

* digital outputs into a register's input
cd0 D0 0 5f
cd1 D1 0 5f
cd2 D2 0 5f

* next stage: it tracks while CLK is high and samples at CLK fall
xnbootp VOUTP ngatep CLK VDDA 0 bootstrap
xnbootn VOUTN ngaten CLK VDDA 0 bootstrap
xnswp VOUTP ngatep nextp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xnswn VOUTN ngaten nextn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp nextp VCM cap_cmim w=12.6u l=12.6u m=1
xncn nextn VCM cap_cmim w=12.6u l=12.6u m=1
