* Input-referred noise of the stage, an estimate from .noise of the FIA plus the kT/C terms

* supplies, references and phases held at the start of integration
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vinteg integ 0 {vdd}
vresv resv 0 0
vrst rstout 0 0
vsample topsw 0 0
vvcm vcmab 0 {vdd}

* Inductors give the floating top plates their DC level, and ideal 1 F caps carry the AC drive.
xcp vcm vss topp topsw vcmab vcmab vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
xcn vcm vss topn topsw vcmab vcmab vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
lip vcm topp 1
lin vcm topn 1
vinp drivep 0 dc 0 ac 0.5
vinn driven 0 dc 0 ac -0.5
cip drivep topp 1
cin driven topn 1
vfp topp fiap 0
vfn topn fian 0
xfia fiap fian outp outn integ rstout resv vcm vdda vss fia

* The reservoir floats during integration, recharged to VDDA, so its common mode settles where the
* nmos and pmos halves carry the same current. A source across it gives .noise that operating point.
vreservoir xfia.rt xfia.rb {vdd}

* output currents sensed into VCM and turned into voltages by noiseless 1 ohm transresistances
vsp outp vcm 0
vsn outn vcm 0
hsp ip 0 vsp 1
hsn in 0 vsn 1

* the run's temperature, for kT/C
btemp celsius 0 v=temper

* FIA input capacitance and transconductance
.control
set num_threads=1
op
let cdac = 8 * @c.xcp.xcu0.c1[capacitance]
set cdac_value = $&cdac
let celsius = v(celsius)
set celsius_value = $&celsius
ac lin 1 300meg 300meg
let cin_fia = abs(imag(i(vfp)) / v(topp)) / (2 * pi * 300e6)
set cin_value = $&cin_fia
ac lin 1 10meg 10meg
let gm = abs((v(ip) - v(in)) / (v(topp) - v(topn)))
set gm_value = $&gm

* output current noise weighted by a 1 ns integration window
noise v(ip,in) vinp dec 40 1meg 30g
setplot noise2
let window = 1e-9
let weight = (sin(pi * frequency * window) / (pi * frequency))^2
let integrand = onoise_spectrum^2 * weight
let total = integ(integrand)
let sigma_charge = sqrt(total[length(total) - 1])
set sigma_value = $&sigma_charge
setplot const

* a from the netlist's capacitors, with one VTC input (40 fF) and wire (20 fF) on each top plate
let cdac = $cdac_value
let cin_fia = $cin_value
let gm = $gm_value
let kelvin = 273.15 + $celsius_value
let cvtc = 40e-15
let cwire = 20e-15
let a = cdac / (cdac + cin_fia + cvtc + cwire)
let fia_top_v = $sigma_value / (gm * 1e-9)
let fia_uvrms = fia_top_v / a * 1e6
let ktc_uvrms = sqrt(2 * boltz * kelvin / cdac) * 1e6

* output reset and the next stage's sampling, each kT/C of the 240 fF load, over the stage gain of 4
let cnext = 240e-15
let reset_uvrms = sqrt(2 * boltz * kelvin / cnext) / 4 * 1e6
let next_uvrms = sqrt(2 * boltz * kelvin / cnext) / 4 * 1e6
let noise_uvrms = sqrt(fia_uvrms^2 + ktc_uvrms^2 + reset_uvrms^2 + next_uvrms^2)
let cdac_ff = cdac * 1e15
let cin_fia_ff = cin_fia * 1e15
let gm_ms = gm * 1e3
print cdac_ff cin_fia_ff a gm_ms fia_uvrms ktc_uvrms reset_uvrms next_uvrms noise_uvrms
.endc

.end
