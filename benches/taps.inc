
* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p

* START AND RANGE
* The line sits at its starting rail for 10 ns before the start edge, as between conversions,
* so that every sampler meets its tap with the history it has in the converter.
.param t_start=10n
.csparam t_start={t_start}
.csparam half={vdd/2}
vstart_src start_src 0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd})
xbuf_start start_src vss vss vdd_bench vdd_bench start sky130_fd_sc_hd__buf_4
xbuf_range vss vss vss vdd_bench vdd_bench range sky130_fd_sc_hd__buf_2

* LINE AND REFERENCE
xline start ibias_pin range d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 vdd vss tdc_line
xreference vref vdd vss vref
cw_vref vref vss 20f
cw_start start vss 2f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_d5 d5 vss 1f
cw_d6 d6 vss 1f
cw_d7 d7 vss 1f
cw_d8 d8 vss 1f
cw_d9 d9 vss 1f
cw_d10 d10 vss 1f
cw_d11 d11 vss 1f
cw_d12 d12 vss 1f
cw_d13 d13 vss 1f
cw_d14 d14 vss 1f
cw_d15 d15 vss 1f
cw_d16 d16 vss 1f
cw_d17 d17 vss 1f
cw_d18 d18 vss 1f
cw_d19 d19 vss 1f
cw_d20 d20 vss 1f
cw_d21 d21 vss 1f
cw_d22 d22 vss 1f
cw_d23 d23 vss 1f
cw_d24 d24 vss 1f
cw_d25 d25 vss 1f
cw_d26 d26 vss 1f
cw_d27 d27 vss 1f
cw_d28 d28 vss 1f
cw_d29 d29 vss 1f
cw_d30 d30 vss 1f
cw_d31 d31 vss 1f
cw_d32 d32 vss 1f

* SAMPLER CLOCKS
* Each sampler has a clock of its own, so that all 32 thresholds are searched at once. Each clock
* is a copy of the clock driver and spine as that sampler sees them (sampler_clock.inc), on
* transistors at the corner being run, so the sampling instant follows the spine's edge and its
* delay at each position. tcN is the 50% crossing of copy N's input, which stands for stage 1 of
* the driver, and every threshold is timed from that common input.
.include sampler_clock.inc
.param ramp=120p
.param tc1=100n tc2=100n tc3=100n tc4=100n tc5=100n tc6=100n tc7=100n tc8=100n tc9=100n tc10=100n tc11=100n tc12=100n tc13=100n tc14=100n tc15=100n tc16=100n tc17=100n tc18=100n tc19=100n tc20=100n tc21=100n tc22=100n tc23=100n tc24=100n tc25=100n tc26=100n tc27=100n tc28=100n tc29=100n tc30=100n tc31=100n tc32=100n
vclk1 clk1_in 0 pwl(0 {vdd} {tc1-ramp/2} {vdd} {tc1+ramp/2} 0)
xclock1 clk1_in clk1 vdd vss sampler_clock length=25.9
vclk2 clk2_in 0 pwl(0 {vdd} {tc2-ramp/2} {vdd} {tc2+ramp/2} 0)
xclock2 clk2_in clk2 vdd vss sampler_clock length=51.0
vclk3 clk3_in 0 pwl(0 {vdd} {tc3-ramp/2} {vdd} {tc3+ramp/2} 0)
xclock3 clk3_in clk3 vdd vss sampler_clock length=75.2
vclk4 clk4_in 0 pwl(0 {vdd} {tc4-ramp/2} {vdd} {tc4+ramp/2} 0)
xclock4 clk4_in clk4 vdd vss sampler_clock length=98.7
vclk5 clk5_in 0 pwl(0 {vdd} {tc5-ramp/2} {vdd} {tc5+ramp/2} 0)
xclock5 clk5_in clk5 vdd vss sampler_clock length=121.3
vclk6 clk6_in 0 pwl(0 {vdd} {tc6-ramp/2} {vdd} {tc6+ramp/2} 0)
xclock6 clk6_in clk6 vdd vss sampler_clock length=143.2
vclk7 clk7_in 0 pwl(0 {vdd} {tc7-ramp/2} {vdd} {tc7+ramp/2} 0)
xclock7 clk7_in clk7 vdd vss sampler_clock length=164.2
vclk8 clk8_in 0 pwl(0 {vdd} {tc8-ramp/2} {vdd} {tc8+ramp/2} 0)
xclock8 clk8_in clk8 vdd vss sampler_clock length=184.4
vclk9 clk9_in 0 pwl(0 {vdd} {tc9-ramp/2} {vdd} {tc9+ramp/2} 0)
xclock9 clk9_in clk9 vdd vss sampler_clock length=203.8
vclk10 clk10_in 0 pwl(0 {vdd} {tc10-ramp/2} {vdd} {tc10+ramp/2} 0)
xclock10 clk10_in clk10 vdd vss sampler_clock length=222.4
vclk11 clk11_in 0 pwl(0 {vdd} {tc11-ramp/2} {vdd} {tc11+ramp/2} 0)
xclock11 clk11_in clk11 vdd vss sampler_clock length=240.2
vclk12 clk12_in 0 pwl(0 {vdd} {tc12-ramp/2} {vdd} {tc12+ramp/2} 0)
xclock12 clk12_in clk12 vdd vss sampler_clock length=257.2
vclk13 clk13_in 0 pwl(0 {vdd} {tc13-ramp/2} {vdd} {tc13+ramp/2} 0)
xclock13 clk13_in clk13 vdd vss sampler_clock length=273.4
vclk14 clk14_in 0 pwl(0 {vdd} {tc14-ramp/2} {vdd} {tc14+ramp/2} 0)
xclock14 clk14_in clk14 vdd vss sampler_clock length=288.8
vclk15 clk15_in 0 pwl(0 {vdd} {tc15-ramp/2} {vdd} {tc15+ramp/2} 0)
xclock15 clk15_in clk15 vdd vss sampler_clock length=303.3
vclk16 clk16_in 0 pwl(0 {vdd} {tc16-ramp/2} {vdd} {tc16+ramp/2} 0)
xclock16 clk16_in clk16 vdd vss sampler_clock length=317.1
vclk17 clk17_in 0 pwl(0 {vdd} {tc17-ramp/2} {vdd} {tc17+ramp/2} 0)
xclock17 clk17_in clk17 vdd vss sampler_clock length=330.0
vclk18 clk18_in 0 pwl(0 {vdd} {tc18-ramp/2} {vdd} {tc18+ramp/2} 0)
xclock18 clk18_in clk18 vdd vss sampler_clock length=342.1
vclk19 clk19_in 0 pwl(0 {vdd} {tc19-ramp/2} {vdd} {tc19+ramp/2} 0)
xclock19 clk19_in clk19 vdd vss sampler_clock length=353.5
vclk20 clk20_in 0 pwl(0 {vdd} {tc20-ramp/2} {vdd} {tc20+ramp/2} 0)
xclock20 clk20_in clk20 vdd vss sampler_clock length=364.0
vclk21 clk21_in 0 pwl(0 {vdd} {tc21-ramp/2} {vdd} {tc21+ramp/2} 0)
xclock21 clk21_in clk21 vdd vss sampler_clock length=373.7
vclk22 clk22_in 0 pwl(0 {vdd} {tc22-ramp/2} {vdd} {tc22+ramp/2} 0)
xclock22 clk22_in clk22 vdd vss sampler_clock length=382.6
vclk23 clk23_in 0 pwl(0 {vdd} {tc23-ramp/2} {vdd} {tc23+ramp/2} 0)
xclock23 clk23_in clk23 vdd vss sampler_clock length=390.7
vclk24 clk24_in 0 pwl(0 {vdd} {tc24-ramp/2} {vdd} {tc24+ramp/2} 0)
xclock24 clk24_in clk24 vdd vss sampler_clock length=398.0
vclk25 clk25_in 0 pwl(0 {vdd} {tc25-ramp/2} {vdd} {tc25+ramp/2} 0)
xclock25 clk25_in clk25 vdd vss sampler_clock length=404.4
vclk26 clk26_in 0 pwl(0 {vdd} {tc26-ramp/2} {vdd} {tc26+ramp/2} 0)
xclock26 clk26_in clk26 vdd vss sampler_clock length=410.1
vclk27 clk27_in 0 pwl(0 {vdd} {tc27-ramp/2} {vdd} {tc27+ramp/2} 0)
xclock27 clk27_in clk27 vdd vss sampler_clock length=414.9
vclk28 clk28_in 0 pwl(0 {vdd} {tc28-ramp/2} {vdd} {tc28+ramp/2} 0)
xclock28 clk28_in clk28 vdd vss sampler_clock length=419.0
vclk29 clk29_in 0 pwl(0 {vdd} {tc29-ramp/2} {vdd} {tc29+ramp/2} 0)
xclock29 clk29_in clk29 vdd vss sampler_clock length=422.2
vclk30 clk30_in 0 pwl(0 {vdd} {tc30-ramp/2} {vdd} {tc30+ramp/2} 0)
xclock30 clk30_in clk30 vdd vss sampler_clock length=424.7
vclk31 clk31_in 0 pwl(0 {vdd} {tc31-ramp/2} {vdd} {tc31+ramp/2} 0)
xclock31 clk31_in clk31 vdd vss sampler_clock length=426.3
vclk32 clk32_in 0 pwl(0 {vdd} {tc32-ramp/2} {vdd} {tc32+ramp/2} 0)
xclock32 clk32_in clk32 vdd vss sampler_clock length=427.1

* SAMPLERS
* Even taps fall as the edge passes, so their samplers take vref on the positive input.
xs1 clk1 d1 vref q1 qb1 vdd vss strongarm_ff
xload1 q1 vss vss vdd_bench vdd_bench nq1 sky130_fd_sc_hd__inv_1
cw_q1 q1 vss 2f
xs2 clk2 vref d2 q2 qb2 vdd vss strongarm_ff
xload2 q2 vss vss vdd_bench vdd_bench nq2 sky130_fd_sc_hd__inv_1
cw_q2 q2 vss 2f
xs3 clk3 d3 vref q3 qb3 vdd vss strongarm_ff
xload3 q3 vss vss vdd_bench vdd_bench nq3 sky130_fd_sc_hd__inv_1
cw_q3 q3 vss 2f
xs4 clk4 vref d4 q4 qb4 vdd vss strongarm_ff
xload4 q4 vss vss vdd_bench vdd_bench nq4 sky130_fd_sc_hd__inv_1
cw_q4 q4 vss 2f
xs5 clk5 d5 vref q5 qb5 vdd vss strongarm_ff
xload5 q5 vss vss vdd_bench vdd_bench nq5 sky130_fd_sc_hd__inv_1
cw_q5 q5 vss 2f
xs6 clk6 vref d6 q6 qb6 vdd vss strongarm_ff
xload6 q6 vss vss vdd_bench vdd_bench nq6 sky130_fd_sc_hd__inv_1
cw_q6 q6 vss 2f
xs7 clk7 d7 vref q7 qb7 vdd vss strongarm_ff
xload7 q7 vss vss vdd_bench vdd_bench nq7 sky130_fd_sc_hd__inv_1
cw_q7 q7 vss 2f
xs8 clk8 vref d8 q8 qb8 vdd vss strongarm_ff
xload8 q8 vss vss vdd_bench vdd_bench nq8 sky130_fd_sc_hd__inv_1
cw_q8 q8 vss 2f
xs9 clk9 d9 vref q9 qb9 vdd vss strongarm_ff
xload9 q9 vss vss vdd_bench vdd_bench nq9 sky130_fd_sc_hd__inv_1
cw_q9 q9 vss 2f
xs10 clk10 vref d10 q10 qb10 vdd vss strongarm_ff
xload10 q10 vss vss vdd_bench vdd_bench nq10 sky130_fd_sc_hd__inv_1
cw_q10 q10 vss 2f
xs11 clk11 d11 vref q11 qb11 vdd vss strongarm_ff
xload11 q11 vss vss vdd_bench vdd_bench nq11 sky130_fd_sc_hd__inv_1
cw_q11 q11 vss 2f
xs12 clk12 vref d12 q12 qb12 vdd vss strongarm_ff
xload12 q12 vss vss vdd_bench vdd_bench nq12 sky130_fd_sc_hd__inv_1
cw_q12 q12 vss 2f
xs13 clk13 d13 vref q13 qb13 vdd vss strongarm_ff
xload13 q13 vss vss vdd_bench vdd_bench nq13 sky130_fd_sc_hd__inv_1
cw_q13 q13 vss 2f
xs14 clk14 vref d14 q14 qb14 vdd vss strongarm_ff
xload14 q14 vss vss vdd_bench vdd_bench nq14 sky130_fd_sc_hd__inv_1
cw_q14 q14 vss 2f
xs15 clk15 d15 vref q15 qb15 vdd vss strongarm_ff
xload15 q15 vss vss vdd_bench vdd_bench nq15 sky130_fd_sc_hd__inv_1
cw_q15 q15 vss 2f
xs16 clk16 vref d16 q16 qb16 vdd vss strongarm_ff
xload16 q16 vss vss vdd_bench vdd_bench nq16 sky130_fd_sc_hd__inv_1
cw_q16 q16 vss 2f
xs17 clk17 d17 vref q17 qb17 vdd vss strongarm_ff
xload17 q17 vss vss vdd_bench vdd_bench nq17 sky130_fd_sc_hd__inv_1
cw_q17 q17 vss 2f
xs18 clk18 vref d18 q18 qb18 vdd vss strongarm_ff
xload18 q18 vss vss vdd_bench vdd_bench nq18 sky130_fd_sc_hd__inv_1
cw_q18 q18 vss 2f
xs19 clk19 d19 vref q19 qb19 vdd vss strongarm_ff
xload19 q19 vss vss vdd_bench vdd_bench nq19 sky130_fd_sc_hd__inv_1
cw_q19 q19 vss 2f
xs20 clk20 vref d20 q20 qb20 vdd vss strongarm_ff
xload20 q20 vss vss vdd_bench vdd_bench nq20 sky130_fd_sc_hd__inv_1
cw_q20 q20 vss 2f
xs21 clk21 d21 vref q21 qb21 vdd vss strongarm_ff
xload21 q21 vss vss vdd_bench vdd_bench nq21 sky130_fd_sc_hd__inv_1
cw_q21 q21 vss 2f
xs22 clk22 vref d22 q22 qb22 vdd vss strongarm_ff
xload22 q22 vss vss vdd_bench vdd_bench nq22 sky130_fd_sc_hd__inv_1
cw_q22 q22 vss 2f
xs23 clk23 d23 vref q23 qb23 vdd vss strongarm_ff
xload23 q23 vss vss vdd_bench vdd_bench nq23 sky130_fd_sc_hd__inv_1
cw_q23 q23 vss 2f
xs24 clk24 vref d24 q24 qb24 vdd vss strongarm_ff
xload24 q24 vss vss vdd_bench vdd_bench nq24 sky130_fd_sc_hd__inv_1
cw_q24 q24 vss 2f
xs25 clk25 d25 vref q25 qb25 vdd vss strongarm_ff
xload25 q25 vss vss vdd_bench vdd_bench nq25 sky130_fd_sc_hd__inv_1
cw_q25 q25 vss 2f
xs26 clk26 vref d26 q26 qb26 vdd vss strongarm_ff
xload26 q26 vss vss vdd_bench vdd_bench nq26 sky130_fd_sc_hd__inv_1
cw_q26 q26 vss 2f
xs27 clk27 d27 vref q27 qb27 vdd vss strongarm_ff
xload27 q27 vss vss vdd_bench vdd_bench nq27 sky130_fd_sc_hd__inv_1
cw_q27 q27 vss 2f
xs28 clk28 vref d28 q28 qb28 vdd vss strongarm_ff
xload28 q28 vss vss vdd_bench vdd_bench nq28 sky130_fd_sc_hd__inv_1
cw_q28 q28 vss 2f
xs29 clk29 d29 vref q29 qb29 vdd vss strongarm_ff
xload29 q29 vss vss vdd_bench vdd_bench nq29 sky130_fd_sc_hd__inv_1
cw_q29 q29 vss 2f
xs30 clk30 vref d30 q30 qb30 vdd vss strongarm_ff
xload30 q30 vss vss vdd_bench vdd_bench nq30 sky130_fd_sc_hd__inv_1
cw_q30 q30 vss 2f
xs31 clk31 d31 vref q31 qb31 vdd vss strongarm_ff
xload31 q31 vss vss vdd_bench vdd_bench nq31 sky130_fd_sc_hd__inv_1
cw_q31 q31 vss 2f
xs32 clk32 vref d32 q32 qb32 vdd vss strongarm_ff
xload32 q32 vss vss vdd_bench vdd_bench nq32 sky130_fd_sc_hd__inv_1
cw_q32 q32 vss 2f

* Every sampler starts from a decision that its tap had not switched.
.nodeset v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0 v(q31)=0 v(q32)=0

* TIME STEP
* Steps of up to 100 ps while the line is quiet, and a tight truncation-error tolerance while it
* moves. Against a 5 ps limit the offsets agree within 0.9 ps and the DNL within 0.01 LSB.
.option trtol=1

.save v(start) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) v(clk16) v(clk17) v(clk18) v(clk19) v(clk20) v(clk21) v(clk22) v(clk23) v(clk24) v(clk25) v(clk26) v(clk27) v(clk28) v(clk29) v(clk30) v(clk31) v(clk32) v(xline.d0) v(d1) v(q1) v(d2) v(q2) v(d3) v(q3) v(d4) v(q4) v(d5) v(q5) v(d6) v(q6) v(d7) v(q7) v(d8) v(q8) v(d9) v(q9) v(d10) v(q10) v(d11) v(q11) v(d12) v(q12) v(d13) v(q13) v(d14) v(q14) v(d15) v(q15) v(d16) v(q16) v(d17) v(q17) v(d18) v(q18) v(d19) v(q19) v(d20) v(q20) v(d21) v(q21) v(d22) v(q22) v(d23) v(q23) v(d24) v(q24) v(d25) v(q25) v(d26) v(q26) v(d27) v(q27) v(d28) v(q28) v(d29) v(q29) v(d30) v(q30) v(d31) v(q31) v(d32) v(q32)

.control
set num_threads=1

* WORKING VECTORS
* Vectors made in a transient's plot are lost at the next run, so those that must
* last are made in the constants plot first.
setplot const
let taps = vector(32)
let idle_previous = vector(32)
let low = vector(32)
let high = vector(32)
let middle = vector(32)
let delay = vector(32)
let mean_delay = 0
let start_time = 0
let stop_time = 0
let step = 0
let k = 0

* IDLE WALK
* Every clock fires together once the edge has left the line, which times each copy from its
* input to its sampler's clock.
let fire_time = t_start + 2.6e-9
let k = 1
while k le 32
  alterparam tc$&k = $&fire_time
  let k = k + 1
end
reset
let stop_time = fire_time + 0.4e-9
tran 10p $&stop_time 0 100p
meas tran t_start_edge when v(start)=$&half rise=1
let start_time = t_start_edge
meas tran front when v(xline.d0)=$&half fall=1
let idle_previous[0] = front - start_time
let k = 1
while k le 32
  unlet crossing
  if k - 2*floor(k/2) eq 1
    meas tran crossing when v(d$&k)=$&half rise=1
  else
    meas tran crossing when v(d$&k)=$&half fall=1
  end
  let taps[k - 1] = crossing - start_time
  if k lt 32
    let idle_previous[k] = crossing - start_time
  end
  unlet clock
  meas tran clock when v(clk$&k)=$&half rise=1
  let delay[k - 1] = clock - fire_time
  let k = k + 1
end
let mean_delay = mean(delay)
let clock_delay_ps = mean_delay * 1e12
print clock_delay_ps

* THRESHOLD SEARCH
* Bisection of each clock's 50% crossing in a bracket around its tap's idle crossing, from
* bracket_before ahead of it to bracket_after behind it, set by the deck. The search moves each
* copy's input, which leads its clock by that copy's own delay. A threshold in the last step at
* either end fails in the post script.
let low = taps + start_time - bracket_before - delay
let high = taps + start_time + bracket_after - delay
let step = 1
while step le search_steps
  let middle = (low + high)/2
  let k = 1
  while k le 32
    let value = middle[k - 1]
    alterparam tc$&k = $&value
    let k = k + 1
  end
  let stop_time = vecmax(middle) + 0.8e-9
  reset
  tran 10p $&stop_time 0 100p
  let k = 1
  while k le 32
    let decision = v(q$&k)
    let final = decision[length(decision) - 1]
    if final gt half
      let high[k - 1] = middle[k - 1]
    else
      let low[k - 1] = middle[k - 1]
    end
    let k = k + 1
  end
  let step = step + 1
end

* UPSTREAM DRIFT
* A sampler that fires before its tap crosses moves that tap, and the walk carries the shift
* down the line (up to 10 ps at tap 32), which the converter never sees because all its
* samplers fire at once. Each threshold is therefore taken against its predecessor's crossing
* in the last search run, plus the idle spacing.
let live = vector(32)
let k = 1
while k le 32
  let previous = k - 1
  if k eq 1
    set node = xline.d0
  else
    set node = d$&previous
  end
  unlet crossing
  if k - 2*floor(k/2) eq 1
    meas tran crossing when v($node)=$&half fall=1
  else
    meas tran crossing when v($node)=$&half rise=1
  end
  let live[k - 1] = crossing - start_time
  let k = k + 1
end

* RESULTS
* Times from the start edge: idle crossing, predecessor's idle and live crossings, threshold,
* bracket ends, the last search step, and each copy's delay less their mean. Thresholds and
* brackets are the copies' input times plus the mean delay, one shift for all 32, so each
* threshold keeps its sampler's place along the spine.
let thresholds = (low + high)/2 - start_time + mean_delay
let bracket_low = taps - bracket_before - delay + mean_delay
let bracket_high = taps + bracket_after - delay + mean_delay
let skew = delay - mean_delay
let resolution = bracket_before + bracket_after
let step = 1
while step le search_steps
  let resolution = resolution/2
  let step = step + 1
end
echo "tap previous live threshold low high step clock" > dnl.txt
let k = 0
while k lt 32
  let first = taps[k]
  let second = idle_previous[k]
  let third = live[k]
  let fourth = thresholds[k]
  let fifth = bracket_low[k]
  let sixth = bracket_high[k]
  let seventh = skew[k]
  echo "$&first $&second $&third $&fourth $&fifth $&sixth $&resolution $&seventh" >> dnl.txt
  let k = k + 1
end
.endc
