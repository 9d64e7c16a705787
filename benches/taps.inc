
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
* Each sampler has a clock of its own, so that all 32 thresholds are searched at once. The
* sampling instant moves with the clock slope, so each clock copies the spine's edge at a
* sampler at tt (clock driver, 32 samplers and 32 fF): a 37 ps ramp through 27.5 ps of RC
* matches it within 2.5 ps at every tenth of the swing. tcN is the 50% crossing.
.param ramp=37p rc_delay=39.6p
.param tc1=100n tc2=100n tc3=100n tc4=100n tc5=100n tc6=100n tc7=100n tc8=100n tc9=100n tc10=100n tc11=100n tc12=100n tc13=100n tc14=100n tc15=100n tc16=100n tc17=100n tc18=100n tc19=100n tc20=100n tc21=100n tc22=100n tc23=100n tc24=100n tc25=100n tc26=100n tc27=100n tc28=100n tc29=100n tc30=100n tc31=100n tc32=100n
vclk1 clk1_ramp 0 pwl(0 0 {tc1-rc_delay} 0 {tc1-rc_delay+ramp} {vdd})
rclk1 clk1_ramp clk1 260
cclk1 clk1 vss 100f
vclk2 clk2_ramp 0 pwl(0 0 {tc2-rc_delay} 0 {tc2-rc_delay+ramp} {vdd})
rclk2 clk2_ramp clk2 260
cclk2 clk2 vss 100f
vclk3 clk3_ramp 0 pwl(0 0 {tc3-rc_delay} 0 {tc3-rc_delay+ramp} {vdd})
rclk3 clk3_ramp clk3 260
cclk3 clk3 vss 100f
vclk4 clk4_ramp 0 pwl(0 0 {tc4-rc_delay} 0 {tc4-rc_delay+ramp} {vdd})
rclk4 clk4_ramp clk4 260
cclk4 clk4 vss 100f
vclk5 clk5_ramp 0 pwl(0 0 {tc5-rc_delay} 0 {tc5-rc_delay+ramp} {vdd})
rclk5 clk5_ramp clk5 260
cclk5 clk5 vss 100f
vclk6 clk6_ramp 0 pwl(0 0 {tc6-rc_delay} 0 {tc6-rc_delay+ramp} {vdd})
rclk6 clk6_ramp clk6 260
cclk6 clk6 vss 100f
vclk7 clk7_ramp 0 pwl(0 0 {tc7-rc_delay} 0 {tc7-rc_delay+ramp} {vdd})
rclk7 clk7_ramp clk7 260
cclk7 clk7 vss 100f
vclk8 clk8_ramp 0 pwl(0 0 {tc8-rc_delay} 0 {tc8-rc_delay+ramp} {vdd})
rclk8 clk8_ramp clk8 260
cclk8 clk8 vss 100f
vclk9 clk9_ramp 0 pwl(0 0 {tc9-rc_delay} 0 {tc9-rc_delay+ramp} {vdd})
rclk9 clk9_ramp clk9 260
cclk9 clk9 vss 100f
vclk10 clk10_ramp 0 pwl(0 0 {tc10-rc_delay} 0 {tc10-rc_delay+ramp} {vdd})
rclk10 clk10_ramp clk10 260
cclk10 clk10 vss 100f
vclk11 clk11_ramp 0 pwl(0 0 {tc11-rc_delay} 0 {tc11-rc_delay+ramp} {vdd})
rclk11 clk11_ramp clk11 260
cclk11 clk11 vss 100f
vclk12 clk12_ramp 0 pwl(0 0 {tc12-rc_delay} 0 {tc12-rc_delay+ramp} {vdd})
rclk12 clk12_ramp clk12 260
cclk12 clk12 vss 100f
vclk13 clk13_ramp 0 pwl(0 0 {tc13-rc_delay} 0 {tc13-rc_delay+ramp} {vdd})
rclk13 clk13_ramp clk13 260
cclk13 clk13 vss 100f
vclk14 clk14_ramp 0 pwl(0 0 {tc14-rc_delay} 0 {tc14-rc_delay+ramp} {vdd})
rclk14 clk14_ramp clk14 260
cclk14 clk14 vss 100f
vclk15 clk15_ramp 0 pwl(0 0 {tc15-rc_delay} 0 {tc15-rc_delay+ramp} {vdd})
rclk15 clk15_ramp clk15 260
cclk15 clk15 vss 100f
vclk16 clk16_ramp 0 pwl(0 0 {tc16-rc_delay} 0 {tc16-rc_delay+ramp} {vdd})
rclk16 clk16_ramp clk16 260
cclk16 clk16 vss 100f
vclk17 clk17_ramp 0 pwl(0 0 {tc17-rc_delay} 0 {tc17-rc_delay+ramp} {vdd})
rclk17 clk17_ramp clk17 260
cclk17 clk17 vss 100f
vclk18 clk18_ramp 0 pwl(0 0 {tc18-rc_delay} 0 {tc18-rc_delay+ramp} {vdd})
rclk18 clk18_ramp clk18 260
cclk18 clk18 vss 100f
vclk19 clk19_ramp 0 pwl(0 0 {tc19-rc_delay} 0 {tc19-rc_delay+ramp} {vdd})
rclk19 clk19_ramp clk19 260
cclk19 clk19 vss 100f
vclk20 clk20_ramp 0 pwl(0 0 {tc20-rc_delay} 0 {tc20-rc_delay+ramp} {vdd})
rclk20 clk20_ramp clk20 260
cclk20 clk20 vss 100f
vclk21 clk21_ramp 0 pwl(0 0 {tc21-rc_delay} 0 {tc21-rc_delay+ramp} {vdd})
rclk21 clk21_ramp clk21 260
cclk21 clk21 vss 100f
vclk22 clk22_ramp 0 pwl(0 0 {tc22-rc_delay} 0 {tc22-rc_delay+ramp} {vdd})
rclk22 clk22_ramp clk22 260
cclk22 clk22 vss 100f
vclk23 clk23_ramp 0 pwl(0 0 {tc23-rc_delay} 0 {tc23-rc_delay+ramp} {vdd})
rclk23 clk23_ramp clk23 260
cclk23 clk23 vss 100f
vclk24 clk24_ramp 0 pwl(0 0 {tc24-rc_delay} 0 {tc24-rc_delay+ramp} {vdd})
rclk24 clk24_ramp clk24 260
cclk24 clk24 vss 100f
vclk25 clk25_ramp 0 pwl(0 0 {tc25-rc_delay} 0 {tc25-rc_delay+ramp} {vdd})
rclk25 clk25_ramp clk25 260
cclk25 clk25 vss 100f
vclk26 clk26_ramp 0 pwl(0 0 {tc26-rc_delay} 0 {tc26-rc_delay+ramp} {vdd})
rclk26 clk26_ramp clk26 260
cclk26 clk26 vss 100f
vclk27 clk27_ramp 0 pwl(0 0 {tc27-rc_delay} 0 {tc27-rc_delay+ramp} {vdd})
rclk27 clk27_ramp clk27 260
cclk27 clk27 vss 100f
vclk28 clk28_ramp 0 pwl(0 0 {tc28-rc_delay} 0 {tc28-rc_delay+ramp} {vdd})
rclk28 clk28_ramp clk28 260
cclk28 clk28 vss 100f
vclk29 clk29_ramp 0 pwl(0 0 {tc29-rc_delay} 0 {tc29-rc_delay+ramp} {vdd})
rclk29 clk29_ramp clk29 260
cclk29 clk29 vss 100f
vclk30 clk30_ramp 0 pwl(0 0 {tc30-rc_delay} 0 {tc30-rc_delay+ramp} {vdd})
rclk30 clk30_ramp clk30 260
cclk30 clk30 vss 100f
vclk31 clk31_ramp 0 pwl(0 0 {tc31-rc_delay} 0 {tc31-rc_delay+ramp} {vdd})
rclk31 clk31_ramp clk31 260
cclk31 clk31 vss 100f
vclk32 clk32_ramp 0 pwl(0 0 {tc32-rc_delay} 0 {tc32-rc_delay+ramp} {vdd})
rclk32 clk32_ramp clk32 260
cclk32 clk32 vss 100f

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

.save v(start) v(clk1) v(xline.d0) v(d1) v(q1) v(d2) v(q2) v(d3) v(q3) v(d4) v(q4) v(d5) v(q5) v(d6) v(q6) v(d7) v(q7) v(d8) v(q8) v(d9) v(q9) v(d10) v(q10) v(d11) v(q11) v(d12) v(q12) v(d13) v(q13) v(d14) v(q14) v(d15) v(q15) v(d16) v(q16) v(d17) v(q17) v(d18) v(q18) v(d19) v(q19) v(d20) v(q20) v(d21) v(q21) v(d22) v(q22) v(d23) v(q23) v(d24) v(q24) v(d25) v(q25) v(d26) v(q26) v(d27) v(q27) v(d28) v(q28) v(d29) v(q29) v(d30) v(q30) v(d31) v(q31) v(d32) v(q32)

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
let start_time = 0
let stop_time = 0
let step = 0
let k = 0

* IDLE WALK
* The clocks stay low.
let stop_time = t_start + 2.4e-9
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
  let k = k + 1
end

* THRESHOLD SEARCH
* Bisection of each clock's 50% crossing in a bracket around its tap's idle crossing, from
* bracket_before ahead of it to bracket_after behind it, set by the deck. A threshold in the
* last step at either end fails in the post script.
let low = taps + start_time - bracket_before
let high = taps + start_time + bracket_after
let step = 1
while step le search_steps
  let middle = (low + high)/2
  let k = 1
  while k le 32
    let value = middle[k - 1]
    alterparam tc$&k = $&value
    let k = k + 1
  end
  let stop_time = vecmax(middle) + 0.6e-9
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

* CLOCK EDGE
let level = half * 0.2
meas tran clock10 when v(clk1)=$&level rise=1
let level = half * 1.8
meas tran clock90 when v(clk1)=$&level rise=1
let clock_edge_ps = (clock90 - clock10) * 1e12
print clock_edge_ps

* RESULTS
* Times from the start edge: idle crossing, predecessor's idle and live crossings, threshold,
* bracket ends and the last search step.
let thresholds = (low + high)/2 - start_time
let bracket_low = taps - bracket_before
let bracket_high = taps + bracket_after
let resolution = bracket_before + bracket_after
let step = 1
while step le search_steps
  let resolution = resolution/2
  let step = step + 1
end
echo "tap previous live threshold low high step" > dnl.txt
let k = 0
while k lt 32
  let first = taps[k]
  let second = idle_previous[k]
  let third = live[k]
  let fourth = thresholds[k]
  let fifth = bracket_low[k]
  let sixth = bracket_high[k]
  echo "$&first $&second $&third $&fourth $&fifth $&sixth $&resolution" >> dnl.txt
  let k = k + 1
end
.endc
