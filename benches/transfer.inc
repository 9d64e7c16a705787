.include benches/harness.inc

* CLOCKS AND CONTROLS
* Period 0 is an idle walk, with the stop edge after the last tap.
* Periods 1 to 16 convert; the stop edge of period 17 registers the last code.
.param walk=9.5n
.csparam half={vdd/2}
.param dt1=1.1n dt2=1.2n dt3=1.3n dt4=1.4n dt5=1.5n dt6=1.6n dt7=1.7n dt8=1.8n dt9=1.9n dt10=2.0n dt11=2.1n dt12=2.2n dt13=2.3n dt14=2.4n dt15=2.5n dt16=2.6n
vref_src ref_src 0 pwl(0 0
+ 10n 0 10.05n {vdd} 21n {vdd} 21.05n 0
+ 30n 0 30.05n {vdd} 41n {vdd} 41.05n 0
+ 50n 0 50.05n {vdd} 61n {vdd} 61.05n 0
+ 70n 0 70.05n {vdd} 81n {vdd} 81.05n 0
+ 90n 0 90.05n {vdd} 101n {vdd} 101.05n 0
+ 110n 0 110.05n {vdd} 121n {vdd} 121.05n 0
+ 130n 0 130.05n {vdd} 141n {vdd} 141.05n 0
+ 150n 0 150.05n {vdd} 161n {vdd} 161.05n 0
+ 170n 0 170.05n {vdd} 181n {vdd} 181.05n 0
+ 190n 0 190.05n {vdd} 201n {vdd} 201.05n 0
+ 210n 0 210.05n {vdd} 221n {vdd} 221.05n 0
+ 230n 0 230.05n {vdd} 241n {vdd} 241.05n 0
+ 250n 0 250.05n {vdd} 261n {vdd} 261.05n 0
+ 270n 0 270.05n {vdd} 281n {vdd} 281.05n 0
+ 290n 0 290.05n {vdd} 301n {vdd} 301.05n 0
+ 310n 0 310.05n {vdd} 321n {vdd} 321.05n 0
+ 330n 0 330.05n {vdd} 341n {vdd} 341.05n 0)
vfb_src fb_src 0 pwl(0 0
+ {10n+walk} 0 {10n+walk+50p} {vdd} {10n+walk+9n} {vdd} {10n+walk+9.05n} 0
+ {30n+dt1} 0 {30n+dt1+50p} {vdd} {30n+dt1+9n} {vdd} {30n+dt1+9.05n} 0
+ {50n+dt2} 0 {50n+dt2+50p} {vdd} {50n+dt2+9n} {vdd} {50n+dt2+9.05n} 0
+ {70n+dt3} 0 {70n+dt3+50p} {vdd} {70n+dt3+9n} {vdd} {70n+dt3+9.05n} 0
+ {90n+dt4} 0 {90n+dt4+50p} {vdd} {90n+dt4+9n} {vdd} {90n+dt4+9.05n} 0
+ {110n+dt5} 0 {110n+dt5+50p} {vdd} {110n+dt5+9n} {vdd} {110n+dt5+9.05n} 0
+ {130n+dt6} 0 {130n+dt6+50p} {vdd} {130n+dt6+9n} {vdd} {130n+dt6+9.05n} 0
+ {150n+dt7} 0 {150n+dt7+50p} {vdd} {150n+dt7+9n} {vdd} {150n+dt7+9.05n} 0
+ {170n+dt8} 0 {170n+dt8+50p} {vdd} {170n+dt8+9n} {vdd} {170n+dt8+9.05n} 0
+ {190n+dt9} 0 {190n+dt9+50p} {vdd} {190n+dt9+9n} {vdd} {190n+dt9+9.05n} 0
+ {210n+dt10} 0 {210n+dt10+50p} {vdd} {210n+dt10+9n} {vdd} {210n+dt10+9.05n} 0
+ {230n+dt11} 0 {230n+dt11+50p} {vdd} {230n+dt11+9n} {vdd} {230n+dt11+9.05n} 0
+ {250n+dt12} 0 {250n+dt12+50p} {vdd} {250n+dt12+9n} {vdd} {250n+dt12+9.05n} 0
+ {270n+dt13} 0 {270n+dt13+50p} {vdd} {270n+dt13+9n} {vdd} {270n+dt13+9.05n} 0
+ {290n+dt14} 0 {290n+dt14+50p} {vdd} {290n+dt14+9n} {vdd} {290n+dt14+9.05n} 0
+ {310n+dt15} 0 {310n+dt15+50p} {vdd} {310n+dt15+9n} {vdd} {310n+dt15+9.05n} 0
+ {330n+dt16} 0 {330n+dt16+50p} {vdd} {330n+dt16+9n} {vdd} {330n+dt16+9.05n} 0
+ 352n 0 352.05n {vdd} 361n {vdd} 361.05n 0)
vrange_src range_src 0 {range_level*vdd}
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

.save v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) v(xdut.q17) v(xdut.q18) v(xdut.q19) v(xdut.q20) v(xdut.q21) v(xdut.q22) v(xdut.q23) v(xdut.q24) v(xdut.q25) v(xdut.q26) v(xdut.q27) v(xdut.q28) v(xdut.q29) v(xdut.q30) v(xdut.q31) v(xdut.q32)
.save v(ref) v(fb) v(xdut.sclk) v(xdut.stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(over)
.save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) 

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WORKING VECTORS
* Vectors made in a transient's plot are lost at the next run, so those that must
* last are made in the constants plot first.
setplot const
let lsb = 0
let insertion = 0
let first = 0
let guess = 0
let low = vector(4)
let high = vector(4)
let aperture = 0
let low_point = 0
let width = 0
let stratum = 0
let j = 0
let k = 0
let n = 0
let count = 0
compose order values 8 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7
* Each of 16 equal strata between the two transitions takes one point, at the base-2
* van der Corput fraction of its index. A stratum is 29/16 LSB wide, so the points fall at
* both parities and at phases spread over the whole code, in no order along the line.
compose spread values 0 0.5 0.25 0.75 0.125 0.625 0.375 0.875 0.0625 0.5625 0.3125 0.8125 0.1875 0.6875 0.4375 0.9375

* PLAN
* A first walk gives the tap spacing and the stop path's insertion delay. Four probes a quarter
* LSB apart near mid-scale then find the samplers' own sampling delay, so that the 16 stop delays
* can lie between points 0.5 LSB inside the 0-to-1 and 30-to-31 transitions.
tran 5p 25n 0 1n
meas tran t_ref when v(ref)=$&half rise=1
meas tran t_fb when v(fb)=$&half rise=1
meas tran t_sample when v(xdut.sclk)=$&half rise=1
meas tran t_first when v(xdut.d1)=$&half rise=1
meas tran t_end when v(xdut.d32)=$&half fall=1
let lsb = (t_end - t_first)/31
let insertion = t_sample - t_fb
let first = t_first - t_ref
let guess = first + 15*lsb - insertion
let j = 1
while j le 4
  let probe = guess + (j - 1)*lsb/4
  alterparam dt$&j = $&probe
  let j = j + 1
end
reset
tran 5p 110n 0 1n
let j = 1
while j le 4
  let at = 25e-9 + 20e-9*j
  let count = 0
  let k = 1
  while k le 32
    unlet decision
    meas tran decision find v(xdut.q$&k) at=$&at
    if decision gt half
      let count = count + 1
    end
    let k = k + 1
  end
  let low[j - 1] = first + (count - 1)*lsb - guess - (j - 1)*lsb/4 - insertion
  let high[j - 1] = low[j - 1] + lsb
  let j = j + 1
end
let aperture = (vecmax(low) + vecmin(high))/2
let low_point = first + lsb/2 - insertion - aperture
let high_point = first + 30*lsb - lsb/2 - insertion - aperture
let width = (high_point - low_point)/16
let n = 1
while n le 16
  let stratum = order[n - 1]
  let point = low_point + (stratum + spread[stratum])*width
  alterparam dt$&n = $&point
  let n = n + 1
end
let sampling_delay_ps = aperture*1e12
echo "sampling_delay_ps = $&sampling_delay_ps"
reset

* CONVERSIONS
tran 5p 355n 0 1n
wrdata transfer.txt v(ref) v(fb) v(xdut.sclk) v(xdut.stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(over) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) 
.endc
