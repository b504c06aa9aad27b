Phase generator: edge times and orderings

vsupply vddd 0 {vddd}

* CLK rises at 5 ns and 15 ns. DECIDED comes 1.4 ns after the first rise and 1.9 ns after the second
vclk clk_source 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vdecided decided_source 0 pwl(0 0 6.4n 0 6.45n {vddd} 8.5n {vddd} 8.55n 0 16.9n 0 16.95n {vddd} 19n {vddd} 19.05n 0)
rdecided decided_source decided 50

* CDRDY stands in for the dummy CDAC driver, 0.5 ns after DONE at typical and
* 0.5 ns after CLK fall on its way down
vcdrdy cdrdy_source 0 pwl(0 0 7.06n 0 7.11n {vddd} 10.5n {vddd} 10.55n 0 17.56n 0 17.61n {vddd} 20.5n {vddd} 20.55n 0)
rcdrdy cdrdy_source cdrdy 200

xphase clk decided cdrdy topsw track vcma vcmb vtcen crst done rstout start resv vddd 0 phase_gen

* Switch gates and drivers in the analog blocks
ctopsw topsw 0 150f
ctrack track 0 150f
cvcma vcma 0 150f
cvcmb vcmb 0 150f
cvtcen vtcen 0 150f
ccrst crst 0 150f
cdone done 0 150f
crstout rstout 0 150f
cstart start 0 150f
cresv resv 0 150f

.control
save clk cdrdy topsw track vcma vcmb vtcen crst done rstout start resv vddd vsupply#branch
set num_threads=1
tran 2p 26n

meas tran supply find v(vddd) at=1n
let half = supply / 2
let errors = 0
let missing = 0

let cycle = 0
while cycle lt 2
  let window = 4n + 10n * cycle
  let next_rise = 15n + 10n * cycle
  foreach edge clk_rise clk_fall cdrdy_rise topsw_fall topsw_rise track_fall track_rise vcma_rise vcma_fall vcmb_rise vcmb_fall vtcen_rise vtcen_fall crst_fall crst_rise done_rise done_fall rstout_rise rstout_fall start_rise start_fall resv_rise resv_fall
    let $edge = 0
  end

  meas tran clk_rise when v(clk)=$&half rise=1 td=$&window
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
  meas tran cdrdy_rise when v(cdrdy)=$&half rise=1 td=$&window
  meas tran topsw_fall when v(topsw)=$&half fall=1 td=$&window
  meas tran track_fall when v(track)=$&half fall=1 td=$&window
  meas tran crst_fall when v(crst)=$&half fall=1 td=$&window
  meas tran vcma_rise when v(vcma)=$&half rise=1 td=$&window
  meas tran vcmb_rise when v(vcmb)=$&half rise=1 td=$&window
  meas tran rstout_rise when v(rstout)=$&half rise=1 td=$&window
  meas tran vtcen_rise when v(vtcen)=$&half rise=1 td=$&window
  meas tran done_rise when v(done)=$&half rise=1 td=$&window
  meas tran vcmb_fall when v(vcmb)=$&half fall=1 td=$&vcmb_rise
  meas tran vtcen_fall when v(vtcen)=$&half fall=1 td=$&vtcen_rise
  meas tran rstout_fall when v(rstout)=$&half fall=1 td=$&rstout_rise
  meas tran start_rise when v(start)=$&half rise=1 td=$&window
  meas tran vcma_fall when v(vcma)=$&half fall=1 td=$&vcma_rise
  meas tran track_rise when v(track)=$&half rise=1 td=$&track_fall
  meas tran topsw_rise when v(topsw)=$&half rise=1 td=$&topsw_fall
  meas tran crst_rise when v(crst)=$&half rise=1 td=$&crst_fall
  meas tran done_fall when v(done)=$&half fall=1 td=$&done_rise
  meas tran start_fall when v(start)=$&half fall=1 td=$&start_rise
  meas tran resv_rise when v(resv)=$&half rise=1 td=$&clk_fall
  meas tran resv_fall when v(resv)=$&half fall=1 td=$&resv_rise

  * Every edge found in its own cycle
  foreach edge clk_fall topsw_fall topsw_rise track_fall track_rise vcma_rise vcma_fall vcmb_rise vcmb_fall vtcen_rise vtcen_fall crst_fall crst_rise done_rise done_fall rstout_rise rstout_fall start_rise start_fall resv_rise resv_fall
    if ($edge le window) or ($edge ge next_rise)
      let missing = missing + 1
    end
  end

  * Orderings
  if topsw_fall ge track_fall
    let errors = errors + 1
  end
  if track_fall ge vcma_rise
    let errors = errors + 1
  end
  if track_fall ge vcmb_rise
    let errors = errors + 1
  end
  if crst_fall ge vtcen_rise
    let errors = errors + 1
  end
  if vcmb_fall ge done_rise + 0.45n
    let errors = errors + 1
  end
  * VTCEN holds until CLK fall, so that the thermometer holds through integration
  if vtcen_fall le clk_fall
    let errors = errors + 1
  end
  if start_rise le cdrdy_rise
    let errors = errors + 1
  end
  if rstout_fall ge start_rise
    let errors = errors + 1
  end
  if vcma_fall ge track_rise
    let errors = errors + 1
  end
  if resv_fall ge next_rise
    let errors = errors + 1
  end
  * HI and LO follow DONE 0.5 ns later through the logic
  if done_fall + 0.55n ge track_rise
    let errors = errors + 1
  end

  * Edge times from CLK rise
  let reference = clk_rise
  let suffix_free = (cycle eq 0)
  if suffix_free
    let topsw_fall_ps = (topsw_fall - reference) * 1e12
    let track_fall_ps = (track_fall - reference) * 1e12
    let crst_fall_ps = (crst_fall - reference) * 1e12
    let vcma_rise_ps = (vcma_rise - reference) * 1e12
    let vcmb_rise_ps = (vcmb_rise - reference) * 1e12
    let rstout_rise_ps = (rstout_rise - reference) * 1e12
    let vtcen_rise_ps = (vtcen_rise - reference) * 1e12
    let done_rise_ps = (done_rise - reference) * 1e12
    let vcmb_fall_ps = (vcmb_fall - reference) * 1e12
    let vtcen_fall_ps = (vtcen_fall - reference) * 1e12
    let rstout_fall_ps = (rstout_fall - reference) * 1e12
    let start_rise_ps = (start_rise - reference) * 1e12
    let vcma_fall_ps = (vcma_fall - reference) * 1e12
    let track_rise_ps = (track_rise - reference) * 1e12
    let topsw_rise_ps = (topsw_rise - reference) * 1e12
    let crst_rise_ps = (crst_rise - reference) * 1e12
    let done_fall_ps = (done_fall - reference) * 1e12
    let start_fall_ps = (start_fall - reference) * 1e12
    let resv_rise_ps = (resv_rise - reference) * 1e12
    let resv_fall_ps = (resv_fall - reference) * 1e12
    let resv_gap_ps = (next_rise - resv_fall) * 1e12
    let start_after_done_ps = (start_rise - done_rise) * 1e12
    let start_after_cdrdy_ps = (start_rise - cdrdy_rise) * 1e12
    let rstout_before_start_ps = (start_rise - rstout_fall) * 1e12
    print start_after_cdrdy_ps rstout_before_start_ps
    print topsw_fall_ps track_fall_ps crst_fall_ps vcma_rise_ps vcmb_rise_ps rstout_rise_ps vtcen_rise_ps
    print done_rise_ps vcmb_fall_ps vtcen_fall_ps rstout_fall_ps start_rise_ps start_after_done_ps
    print vcma_fall_ps track_rise_ps topsw_rise_ps crst_rise_ps done_fall_ps start_fall_ps resv_rise_ps resv_fall_ps resv_gap_ps
  else
    let done_rise_late_ps = (done_rise - reference) * 1e12
    let vcmb_fall_late_ps = (vcmb_fall - reference) * 1e12
    let vtcen_fall_late_ps = (vtcen_fall - reference) * 1e12
    let rstout_fall_late_ps = (rstout_fall - reference) * 1e12
    let start_rise_late_ps = (start_rise - reference) * 1e12
    let start_after_cdrdy_late_ps = (start_rise - cdrdy_rise) * 1e12
    print start_after_cdrdy_late_ps
    print done_rise_late_ps vcmb_fall_late_ps vtcen_fall_late_ps rstout_fall_late_ps start_rise_late_ps
  end
  let cycle = cycle + 1
end

* Supply current over the second period
meas tran supply_charge integ vsupply#branch from=15n to=25n
let power_uw = -supply_charge * supply / 10n * 1e6
print power_uw
let ordering_errors = errors + missing
echo "missing_edges = $&missing"
echo "ordering_errors = $&ordering_errors"
.endc

.end
