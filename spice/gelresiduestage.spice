* gelresiduestage: first stage of a 10-bit 100 MS/s pipelined ADC
*
* Lines marked "wire estimate" are estimated wire loads of the nets between
* blocks. A block that is drawn later drops those of its own nets.

.subckt gelresiduestage VINP VINN VOUTP VOUTN VREFP VREFN VCM IBIAS CLK RST_N RITC_EN
+ VTC_TRIM0 VTC_TRIM1 VTC_TRIM2 VTC_TRIM3 DT_TRIM0 DT_TRIM1 DT_TRIM2 DT_TRIM3
+ D0 D1 D2 VDDA VDDD VSS

* bias and reference current
xbias VREFP VREFN VCM IBIAS VTC_TRIM0 VTC_TRIM1 VTC_TRIM2 VTC_TRIM3 loop loop vbn vbp vbnv VDDA VSS bias

* phases
xphase CLK decided cdrdy topsw track vcma vcmb vtcen crst done rstout start resv VDDD VSS phase_gen

* sampler and CDAC
xbootp VINP gatep track VDDA VSS bootstrap
xbootn VINN gaten track VDDA VSS bootstrap
xcdacp VINP gatep topp topsw vcma vcmb hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5
+ VREFP VREFN VCM VDDA VSS cdac_half
xcdacn VINN gaten topn topsw vcma vcmb lo0 lo1 lo2 lo3 lo4 lo5 hi0 hi1 hi2 hi3 hi4 hi5
+ VREFP VREFN VCM VDDA VSS cdac_half

* VTCs: TIP leads for a positive input, so it comes from the top plate that rises
xvtcp topn vtcen vbnv tip VDDD VSS vtc
xvtcn topp vtcen vbnv tin VDDD VSS vtc

* flash and residue generator
xflash tip tin crst vbn vbp th0 th1 th2 th3 th4 th5 decided rp rn VDDD VSS flash

* conversion control (Icarus through d_cosim)
xlogic th0 th1 th2 th3 th4 th5 done CLK RST_N hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5
+ D0 D1 D2 VDDD VSS conversion_control

* CDAC drive complete: a dummy unit behind the same AND2 and buffer as the unit lines
xrdand rdgate done VDDD VDDD VSS sg13g2_and2_1
xrdbuf rdline rdgate VDDD VSS sg13g2_buf_4
xready rdline cdrdy VREFP VCM VDDA VDDD VSS drive_ready

* cut-off clock and amplifier
xcutoff rp rn start crst RITC_EN DT_TRIM0 DT_TRIM1 DT_TRIM2 DT_TRIM3 vbn vbp ramp VDDD VSS cutoff_clock
xreplica start crst ramp integ resv vbn VREFP VREFN VCM VDDA VDDD VSS fia_replica
xfia topp topn VOUTP VOUTN integ rstout resv VCM VDDA VSS fia

* wire estimates, about 0.15 fF per um of minimum-width metal
* signal path
cw_topp topp VSS 20f
cw_topn topn VSS 20f
cw_gatep gatep VSS 10f
cw_gaten gaten VSS 10f
cw_tip tip VSS 5f
cw_tin tin VSS 5f
cw_th0 th0 VSS 4f
cw_th1 th1 VSS 4f
cw_th2 th2 VSS 4f
cw_th3 th3 VSS 4f
cw_th4 th4 VSS 4f
cw_th5 th5 VSS 4f
cw_rp rp VSS 5f
cw_rn rn VSS 5f
cw_integ integ VSS 10f
cw_ramp ramp VSS 3f
cw_voutp VOUTP VSS 15f
cw_voutn VOUTN VSS 15f

* unit drive, across both CDAC halves
cw_hi0 hi0 VSS 15f
cw_hi1 hi1 VSS 15f
cw_hi2 hi2 VSS 15f
cw_hi3 hi3 VSS 15f
cw_hi4 hi4 VSS 15f
cw_hi5 hi5 VSS 15f
cw_lo0 lo0 VSS 15f
cw_lo1 lo1 VSS 15f
cw_lo2 lo2 VSS 15f
cw_lo3 lo3 VSS 15f
cw_lo4 lo4 VSS 15f
cw_lo5 lo5 VSS 15f

* phases
cw_topsw topsw VSS 10f
cw_track track VSS 12f
cw_vcma vcma VSS 10f
cw_vcmb vcmb VSS 10f
cw_vtcen vtcen VSS 8f
cw_crst crst VSS 10f
cw_done done VSS 8f
cw_decided decided VSS 4f
cw_rdline rdline VSS 15f
cw_cdrdy cdrdy VSS 8f
cw_rstout rstout VSS 10f
cw_start start VSS 8f
cw_resv resv VSS 8f

* bias lines
cw_vbn vbn VSS 15f
cw_vbp vbp VSS 15f
cw_vbnv vbnv VSS 10f
cw_loop loop VSS 5f

.ends gelresiduestage
