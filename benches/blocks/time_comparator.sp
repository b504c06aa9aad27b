time_comparator block bench: decisions against edge spacing, decision delay, hold and reset

vdd vddd 0 {vddd}

* reset first, edges from 0.5 ns, edges fall at 1.3 ns, reset again at 2.0 ns
vrst rst 0 pwl(0 {vddd} 0.2n {vddd} 0.25n 0 2.0n 0 2.05n {vddd})
* A leads B by -20 ps
va0 sa0 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb0 sb0 0 pulse(0 {vddd} 480.0p 50p 50p 800p 10n)
xa01 sa0 sab0 vddd 0 benchinv
xa02 sab0 a0 vddd 0 benchinv
xb01 sb0 sbb0 vddd 0 benchinv
xb02 sbb0 b0 vddd 0 benchinv
xc0 a0 b0 rst q0 qb0 vddd 0 time_comparator
* A leads B by -10 ps
va1 sa1 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb1 sb1 0 pulse(0 {vddd} 490.0p 50p 50p 800p 10n)
xa11 sa1 sab1 vddd 0 benchinv
xa12 sab1 a1 vddd 0 benchinv
xb11 sb1 sbb1 vddd 0 benchinv
xb12 sbb1 b1 vddd 0 benchinv
xc1 a1 b1 rst q1 qb1 vddd 0 time_comparator
* A leads B by -5 ps
va2 sa2 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb2 sb2 0 pulse(0 {vddd} 495.0p 50p 50p 800p 10n)
xa21 sa2 sab2 vddd 0 benchinv
xa22 sab2 a2 vddd 0 benchinv
xb21 sb2 sbb2 vddd 0 benchinv
xb22 sbb2 b2 vddd 0 benchinv
xc2 a2 b2 rst q2 qb2 vddd 0 time_comparator
* A leads B by -2 ps
va3 sa3 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb3 sb3 0 pulse(0 {vddd} 498.0p 50p 50p 800p 10n)
xa31 sa3 sab3 vddd 0 benchinv
xa32 sab3 a3 vddd 0 benchinv
xb31 sb3 sbb3 vddd 0 benchinv
xb32 sbb3 b3 vddd 0 benchinv
xc3 a3 b3 rst q3 qb3 vddd 0 time_comparator
* A leads B by -1 ps
va4 sa4 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb4 sb4 0 pulse(0 {vddd} 499.0p 50p 50p 800p 10n)
xa41 sa4 sab4 vddd 0 benchinv
xa42 sab4 a4 vddd 0 benchinv
xb41 sb4 sbb4 vddd 0 benchinv
xb42 sbb4 b4 vddd 0 benchinv
xc4 a4 b4 rst q4 qb4 vddd 0 time_comparator
* A leads B by -0.5 ps
va5 sa5 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb5 sb5 0 pulse(0 {vddd} 499.5p 50p 50p 800p 10n)
xa51 sa5 sab5 vddd 0 benchinv
xa52 sab5 a5 vddd 0 benchinv
xb51 sb5 sbb5 vddd 0 benchinv
xb52 sbb5 b5 vddd 0 benchinv
xc5 a5 b5 rst q5 qb5 vddd 0 time_comparator
* A leads B by -0.2 ps
va6 sa6 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb6 sb6 0 pulse(0 {vddd} 499.8p 50p 50p 800p 10n)
xa61 sa6 sab6 vddd 0 benchinv
xa62 sab6 a6 vddd 0 benchinv
xb61 sb6 sbb6 vddd 0 benchinv
xb62 sbb6 b6 vddd 0 benchinv
xc6 a6 b6 rst q6 qb6 vddd 0 time_comparator
* A leads B by 0.2 ps
va7 sa7 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb7 sb7 0 pulse(0 {vddd} 500.2p 50p 50p 800p 10n)
xa71 sa7 sab7 vddd 0 benchinv
xa72 sab7 a7 vddd 0 benchinv
xb71 sb7 sbb7 vddd 0 benchinv
xb72 sbb7 b7 vddd 0 benchinv
xc7 a7 b7 rst q7 qb7 vddd 0 time_comparator
* A leads B by 0.5 ps
va8 sa8 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb8 sb8 0 pulse(0 {vddd} 500.5p 50p 50p 800p 10n)
xa81 sa8 sab8 vddd 0 benchinv
xa82 sab8 a8 vddd 0 benchinv
xb81 sb8 sbb8 vddd 0 benchinv
xb82 sbb8 b8 vddd 0 benchinv
xc8 a8 b8 rst q8 qb8 vddd 0 time_comparator
* A leads B by 1 ps
va9 sa9 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb9 sb9 0 pulse(0 {vddd} 501.0p 50p 50p 800p 10n)
xa91 sa9 sab9 vddd 0 benchinv
xa92 sab9 a9 vddd 0 benchinv
xb91 sb9 sbb9 vddd 0 benchinv
xb92 sbb9 b9 vddd 0 benchinv
xc9 a9 b9 rst q9 qb9 vddd 0 time_comparator
* A leads B by 2 ps
va10 sa10 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb10 sb10 0 pulse(0 {vddd} 502.0p 50p 50p 800p 10n)
xa101 sa10 sab10 vddd 0 benchinv
xa102 sab10 a10 vddd 0 benchinv
xb101 sb10 sbb10 vddd 0 benchinv
xb102 sbb10 b10 vddd 0 benchinv
xc10 a10 b10 rst q10 qb10 vddd 0 time_comparator
* A leads B by 5 ps
va11 sa11 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb11 sb11 0 pulse(0 {vddd} 505.0p 50p 50p 800p 10n)
xa111 sa11 sab11 vddd 0 benchinv
xa112 sab11 a11 vddd 0 benchinv
xb111 sb11 sbb11 vddd 0 benchinv
xb112 sbb11 b11 vddd 0 benchinv
xc11 a11 b11 rst q11 qb11 vddd 0 time_comparator
* A leads B by 10 ps
va12 sa12 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb12 sb12 0 pulse(0 {vddd} 510.0p 50p 50p 800p 10n)
xa121 sa12 sab12 vddd 0 benchinv
xa122 sab12 a12 vddd 0 benchinv
xb121 sb12 sbb12 vddd 0 benchinv
xb122 sbb12 b12 vddd 0 benchinv
xc12 a12 b12 rst q12 qb12 vddd 0 time_comparator
* A leads B by 20 ps
va13 sa13 0 pulse(0 {vddd} 500.0p 50p 50p 800p 10n)
vb13 sb13 0 pulse(0 {vddd} 520.0p 50p 50p 800p 10n)
xa131 sa13 sab13 vddd 0 benchinv
xa132 sab13 a13 vddd 0 benchinv
xb131 sb13 sbb13 vddd 0 benchinv
xb132 sbb13 b13 vddd 0 benchinv
xc13 a13 b13 rst q13 qb13 vddd 0 time_comparator

.subckt benchinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(a0) v(b0) v(a13) v(b13) v(a10) v(b10) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13)
.tran 1p 2.5n

.control
run
let half = v(vddd)[0] / 2
let errors = 0
let smallest = 1000
meas tran qh0 find v(q0) at=1.25n
meas tran qbh0 find v(qb0) at=1.25n
meas tran qr0 find v(q0) at=2.4n
let ok0 = ((qh0 gt half) eq 0) and ((qbh0 gt half) eq 1) and (qr0 lt half)
let errors = errors + (ok0 eq 0)
if ok0 eq 0
  echo wrong decision at -20 ps
end
meas tran qh1 find v(q1) at=1.25n
meas tran qbh1 find v(qb1) at=1.25n
meas tran qr1 find v(q1) at=2.4n
let ok1 = ((qh1 gt half) eq 0) and ((qbh1 gt half) eq 1) and (qr1 lt half)
let errors = errors + (ok1 eq 0)
if ok1 eq 0
  echo wrong decision at -10 ps
end
meas tran qh2 find v(q2) at=1.25n
meas tran qbh2 find v(qb2) at=1.25n
meas tran qr2 find v(q2) at=2.4n
let ok2 = ((qh2 gt half) eq 0) and ((qbh2 gt half) eq 1) and (qr2 lt half)
let errors = errors + (ok2 eq 0)
if ok2 eq 0
  echo wrong decision at -5 ps
end
meas tran qh3 find v(q3) at=1.25n
meas tran qbh3 find v(qb3) at=1.25n
meas tran qr3 find v(q3) at=2.4n
let ok3 = ((qh3 gt half) eq 0) and ((qbh3 gt half) eq 1) and (qr3 lt half)
let errors = errors + (ok3 eq 0)
if ok3 eq 0
  echo wrong decision at -2 ps
end
meas tran qh4 find v(q4) at=1.25n
meas tran qbh4 find v(qb4) at=1.25n
meas tran qr4 find v(q4) at=2.4n
let ok4 = ((qh4 gt half) eq 0) and ((qbh4 gt half) eq 1) and (qr4 lt half)
let errors = errors + (ok4 eq 0)
if ok4 eq 0
  echo wrong decision at -1 ps
end
meas tran qh5 find v(q5) at=1.25n
meas tran qbh5 find v(qb5) at=1.25n
meas tran qr5 find v(q5) at=2.4n
let ok5 = ((qh5 gt half) eq 0) and ((qbh5 gt half) eq 1) and (qr5 lt half)
let errors = errors + (ok5 eq 0)
if ok5 eq 0
  echo wrong decision at -0.5 ps
end
meas tran qh6 find v(q6) at=1.25n
meas tran qbh6 find v(qb6) at=1.25n
meas tran qr6 find v(q6) at=2.4n
let ok6 = ((qh6 gt half) eq 0) and ((qbh6 gt half) eq 1) and (qr6 lt half)
let errors = errors + (ok6 eq 0)
if ok6 eq 0
  echo wrong decision at -0.2 ps
end
meas tran qh7 find v(q7) at=1.25n
meas tran qbh7 find v(qb7) at=1.25n
meas tran qr7 find v(q7) at=2.4n
let ok7 = ((qh7 gt half) eq 1) and ((qbh7 gt half) eq 0) and (qr7 lt half)
let errors = errors + (ok7 eq 0)
if ok7 eq 0
  echo wrong decision at 0.2 ps
end
meas tran qh8 find v(q8) at=1.25n
meas tran qbh8 find v(qb8) at=1.25n
meas tran qr8 find v(q8) at=2.4n
let ok8 = ((qh8 gt half) eq 1) and ((qbh8 gt half) eq 0) and (qr8 lt half)
let errors = errors + (ok8 eq 0)
if ok8 eq 0
  echo wrong decision at 0.5 ps
end
meas tran qh9 find v(q9) at=1.25n
meas tran qbh9 find v(qb9) at=1.25n
meas tran qr9 find v(q9) at=2.4n
let ok9 = ((qh9 gt half) eq 1) and ((qbh9 gt half) eq 0) and (qr9 lt half)
let errors = errors + (ok9 eq 0)
if ok9 eq 0
  echo wrong decision at 1 ps
end
meas tran qh10 find v(q10) at=1.25n
meas tran qbh10 find v(qb10) at=1.25n
meas tran qr10 find v(q10) at=2.4n
let ok10 = ((qh10 gt half) eq 1) and ((qbh10 gt half) eq 0) and (qr10 lt half)
let errors = errors + (ok10 eq 0)
if ok10 eq 0
  echo wrong decision at 2 ps
end
meas tran qh11 find v(q11) at=1.25n
meas tran qbh11 find v(qb11) at=1.25n
meas tran qr11 find v(q11) at=2.4n
let ok11 = ((qh11 gt half) eq 1) and ((qbh11 gt half) eq 0) and (qr11 lt half)
let errors = errors + (ok11 eq 0)
if ok11 eq 0
  echo wrong decision at 5 ps
end
meas tran qh12 find v(q12) at=1.25n
meas tran qbh12 find v(qb12) at=1.25n
meas tran qr12 find v(q12) at=2.4n
let ok12 = ((qh12 gt half) eq 1) and ((qbh12 gt half) eq 0) and (qr12 lt half)
let errors = errors + (ok12 eq 0)
if ok12 eq 0
  echo wrong decision at 10 ps
end
meas tran qh13 find v(q13) at=1.25n
meas tran qbh13 find v(qb13) at=1.25n
meas tran qr13 find v(q13) at=2.4n
let ok13 = ((qh13 gt half) eq 1) and ((qbh13 gt half) eq 0) and (qr13 lt half)
let errors = errors + (ok13 eq 0)
if ok13 eq 0
  echo wrong decision at 20 ps
end
* resolution: every spacing this large or larger is decided right
let going = 1
let going = going and ok0 and ok13
if going
  let smallest = 20
end
let going = going and ok1 and ok12
if going
  let smallest = 10
end
let going = going and ok2 and ok11
if going
  let smallest = 5
end
let going = going and ok3 and ok10
if going
  let smallest = 2
end
let going = going and ok4 and ok9
if going
  let smallest = 1
end
let going = going and ok5 and ok8
if going
  let smallest = 0.5
end
let going = going and ok6 and ok7
if going
  let smallest = 0.2
end
let resolution = smallest
if smallest gt 100
  let resolution = 100
end
meas tran ta20 when v(a13)=$&half rise=1
meas tran tq20 when v(q13)=$&half rise=1
meas tran ta1 when v(a10)=$&half rise=1
meas tran tq1 when v(q10)=$&half rise=1
let delay20 = (tq20 - ta20) * 1e12
let delay1 = (tq1 - ta1) * 1e12
echo wrong_decisions = $&errors
echo resolution_ps = $&resolution
echo decision_delay_ps = $&delay20
echo decision_delay_2ps_ps = $&delay1
.endc
.end
