Conversion control in d_cosim: drive after DONE and code at CLK fall

.include $ROOT/spice/conversion_control.spice

vsupply vddd 0 {vddd}

* Codes 0, +1 (bubble at TH4), +3 (bubble at TH1) and -2 (bubble at TH0), then reset at 47 ns
vclk clk 0 pwl(0n 0 10n 0 10.05n {vddd} 15n {vddd} 15.05n 0 20n 0 20.05n {vddd} 25n {vddd} 25.05n 0 30n 0 30.05n {vddd} 35n {vddd} 35.05n 0 40n 0 40.05n {vddd} 45n {vddd} 45.05n 0)
vrst rst_n 0 pwl(0n 0 2n 0 2.05n {vddd} 47n {vddd} 47.05n 0)
vdone done_src 0 pwl(0n 0 11.8n 0 11.85n {vddd} 15n {vddd} 15.05n 0 21.8n 0 21.85n {vddd} 25n {vddd} 25.05n 0 31.8n 0 31.85n {vddd} 35n {vddd} 35.05n 0 41.8n 0 41.85n {vddd} 45n {vddd} 45.05n 0)
vth0 th0 0 pwl(0n 0 10.8n 0 10.85n {vddd} 15.3n {vddd} 15.35n 0 20.8n 0 20.85n {vddd} 25.3n {vddd} 25.35n 0 30.8n 0 30.85n {vddd} 35.3n {vddd} 35.35n 0)
vth1 th1 0 pwl(0n 0 10.8n 0 10.85n {vddd} 15.3n {vddd} 15.35n 0 20.8n 0 20.85n {vddd} 25.3n {vddd} 25.35n 0 40.8n 0 40.85n {vddd} 45.3n {vddd} 45.35n 0)
vth2 th2 0 pwl(0n 0 10.8n 0 10.85n {vddd} 15.3n {vddd} 15.35n 0 20.8n 0 20.85n {vddd} 25.3n {vddd} 25.35n 0 30.8n 0 30.85n {vddd} 35.3n {vddd} 35.35n 0)
vth3 th3 0 pwl(0n 0 30.8n 0 30.85n {vddd} 35.3n {vddd} 35.35n 0)
vth4 th4 0 pwl(0n 0 20.8n 0 20.85n {vddd} 25.3n {vddd} 25.35n 0 30.8n 0 30.85n {vddd} 35.3n {vddd} 35.35n 0)
vth5 th5 0 pwl(0n 0 30.8n 0 30.85n {vddd} 35.3n {vddd} 35.35n 0)

* DONE with a real edge, as the phase generator drives it
xdone done done_src vddd 0 sg13g2_buf_1

xcontrol th0 th1 th2 th3 th4 th5 done clk rst_n hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5
+ d0 d1 d2 vddd 0 conversion_control

* the gated path as the standard cells build it, for the drive delay
xrefand ref_gated done vddd vddd 0 sg13g2_and2_1
xrefbuf ref_hi ref_gated vddd 0 sg13g2_buf_4

.control
set num_threads=1
save vddd done ref_hi clk hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5 d0 d1 d2
tran 10p 50n

meas tran supply find v(vddd) at=1n
let errors = 0
compose ones values 3 4 6 1
let previous = 0

* Levels in each cycle
let cycle = 0
while cycle lt 4
  let start = 10n + 10n * cycle
  let before_done = start + 1.7n
  let driven = start + 3n
  let held = start + 4.9n
  let registered = start + 6.5n
  let code = ones[cycle] - 3

  foreach bit 0 1 2 3 4 5
    let want = ($bit lt ones[cycle]) * supply
    meas tran level find v(hi$bit) at=$&before_done
    if abs(level) gt 0.1 * supply
      let errors = errors + 1
    end
    meas tran level find v(lo$bit) at=$&before_done
    if abs(level) gt 0.1 * supply
      let errors = errors + 1
    end
    meas tran level find v(hi$bit) at=$&driven
    if abs(level - want) gt 0.1 * supply
      let errors = errors + 1
    end
    meas tran level find v(lo$bit) at=$&driven
    if abs(level - (supply - want)) gt 0.1 * supply
      let errors = errors + 1
    end
  end

  let unsigned = code + 8 * (code lt 0)
  let old = previous + 8 * (previous lt 0)
  foreach bit 0 1 2
    let weight = 2 ^ $bit
    let want = (floor(unsigned / weight) - 2 * floor(unsigned / weight / 2)) * supply
    let want_old = (floor(old / weight) - 2 * floor(old / weight / 2)) * supply
    meas tran level find v(d$bit) at=$&held
    if abs(level - want_old) gt 0.1 * supply
      let errors = errors + 1
    end
    meas tran level find v(d$bit) at=$&registered
    if abs(level - want) gt 0.1 * supply
      let errors = errors + 1
    end
  end
  let previous = code
  let cycle = cycle + 1
end

* Reset clears the code without a clock edge (-2 is 110)
meas tran level find v(d1) at=48.5n
if abs(level) gt 0.1 * supply
  let errors = errors + 1
end

* Delays and swing
meas tran done_edge when v(done)=$&supply/2 rise=1
meas tran drive_edge when v(hi0)=$&supply/2 rise=1
meas tran ref_edge when v(ref_hi)=$&supply/2 rise=1
meas tran release_edge when v(lo3)=$&supply/2 rise=1
meas tran clock_edge when v(clk)=$&supply/2 fall=2
meas tran code_edge when v(d0)=$&supply/2 rise=1
meas tran drive_high max v(hi0) from=13n to=15n
let done_to_hi_ns = (drive_edge - done_edge) * 1e9
let done_to_lo_ns = (release_edge - done_edge) * 1e9
let done_to_ref_ns = (ref_edge - done_edge) * 1e9
let clock_to_code_ns = (code_edge - clock_edge) * 1e9
print done_to_hi_ns done_to_lo_ns done_to_ref_ns clock_to_code_ns
* the drive must follow DONE as the AND2 and output buffer would, within 10 ps
if (abs(done_to_hi_ns - done_to_ref_ns) gt 0.01) or (abs(done_to_lo_ns - done_to_ref_ns) gt 0.01)
  let errors = errors + 1
end
if (clock_to_code_ns lt 0) or (clock_to_code_ns gt 1)
  let errors = errors + 1
end
let drive_high_v = drive_high
let supply_v = supply
print drive_high_v supply_v
echo "cosim_errors = $&errors"
.endc

.end
