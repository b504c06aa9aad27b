* cdac_half block bench: sampling, bottom plates to VCM, and the residue for three codes
.option method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* phases: CLK falls at 2 ns, rises at 7 ns
vtopsw topsw 0 pwl(0 0 2n 0 2.05n {vdd} 7.03n {vdd} 7.08n 0)
vtrack track 0 pwl(0 0 2.05n 0 2.1n {vdd} 7.08n {vdd} 7.13n 0)
vvcma vcma 0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 7.1n 0 7.15n {vdd})
vvcmb vcmb 0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 7.1n 0 7.15n {vdd} 8.8n {vdd} 8.85n 0)
vdone done 0 pwl(0 0 8.85n 0 8.9n {vdd})

* Vin 370 mV, code 3
vsp0 srcp0 0 0.7850
vsn0 srcn0 0 0.4150
rsp0 srcp0 vinp0 25
rsn0 srcn0 vinn0 25
xbp0 vinp0 gp0 track vdda vss bootstrap
xbn0 vinn0 gn0 track vdda vss bootstrap
xcp0 vinp0 gp0 topp0 topsw vcma vcmb done done done done done done vss vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
xcn0 vinn0 gn0 topn0 topsw vcma vcmb vss vss vss vss vss vss done done done done done done vrefp vrefn vcm vdda vss cdac_half
xlp0 topp0 vss cap_cmim w=6.3u l=6.3u m=1
xln0 topn0 vss cap_cmim w=6.3u l=6.3u m=1

* Vin 20 mV, code 0
vsp1 srcp1 0 0.6100
vsn1 srcn1 0 0.5900
rsp1 srcp1 vinp1 25
rsn1 srcn1 vinn1 25
xbp1 vinp1 gp1 track vdda vss bootstrap
xbn1 vinn1 gn1 track vdda vss bootstrap
xcp1 vinp1 gp1 topp1 topsw vcma vcmb done done done vss vss vss vss vss vss done done done vrefp vrefn vcm vdda vss cdac_half
xcn1 vinn1 gn1 topn1 topsw vcma vcmb vss vss vss done done done done done done vss vss vss vrefp vrefn vcm vdda vss cdac_half
xlp1 topp1 vss cap_cmim w=6.3u l=6.3u m=1
xln1 topn1 vss cap_cmim w=6.3u l=6.3u m=1

* Vin -230 mV, code -2
vsp2 srcp2 0 0.4850
vsn2 srcn2 0 0.7150
rsp2 srcp2 vinp2 25
rsn2 srcn2 vinn2 25
xbp2 vinp2 gp2 track vdda vss bootstrap
xbn2 vinn2 gn2 track vdda vss bootstrap
xcp2 vinp2 gp2 topp2 topsw vcma vcmb done vss vss vss vss vss vss done done done done done vrefp vrefn vcm vdda vss cdac_half
xcn2 vinn2 gn2 topn2 topsw vcma vcmb vss done done done done done done vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
xlp2 topp2 vss cap_cmim w=6.3u l=6.3u m=1
xln2 topn2 vss cap_cmim w=6.3u l=6.3u m=1

.save v(topp0) v(topn0) v(topp1) v(topn1) v(topp2) v(topn2) v(xcp0.bot0) v(xcp0.bot6) v(vinp0)
.tran 5p 10.2n

.control
set num_threads=1
run

* bottom plates to VCM, 0.45 ns after CLK rise
meas tran held find v(vinp0) at=6.99n
meas tran bot_b find v(xcp0.bot0) at=7.45n
meas tran bot_a find v(xcp0.bot6) at=7.45n
let settle_vcmb_pct = abs(bot_b - 0.6) / abs(held - 0.6) * 100
let settle_vcma_pct = abs(bot_a - 0.6) / abs(held - 0.6) * 100
print settle_vcmb_pct settle_vcma_pct

* differential residue at START and settled
meas tran tp0 find v(topp0) at=9.2n
meas tran tn0 find v(topn0) at=9.2n
meas tran fp0 find v(topp0) at=10.15n
meas tran fn0 find v(topn0) at=10.15n
meas tran tp1 find v(topp1) at=9.2n
meas tran tn1 find v(topn1) at=9.2n
meas tran fp1 find v(topp1) at=10.15n
meas tran fn1 find v(topn1) at=10.15n
meas tran tp2 find v(topp2) at=9.2n
meas tran tn2 find v(topn2) at=9.2n
meas tran fp2 find v(topp2) at=10.15n
meas tran fn2 find v(topn2) at=10.15n
let x = vector(3)
let y = vector(3)
let early = vector(3)
let x[0] = 0.37 - 3 * 0.1
let y[0] = fp0 - fn0
let early[0] = tp0 - tn0
let x[1] = 0.02 - 0 * 0.1
let y[1] = fp1 - fn1
let early[1] = tp1 - tn1
let x[2] = -0.23 - -2 * 0.1
let y[2] = fp2 - fn2
let early[2] = tp2 - tn2
let n = length(x)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm)^2)
let a = -slope
let offset_mv = (ym - slope * xm) * 1e3
let fit_error_mv = vecmax(abs(y - (slope * x + offset_mv / 1e3))) * 1e3
let start_error_mv = vecmax(abs(early - y)) * 1e3
let cm_top_mv = (mean(fp0) + mean(fn0)) / 2 * 1e3
print a offset_mv fit_error_mv start_error_mv cm_top_mv
print x y early
.endc

.end
