* kerf-tdc fine-range tap delays and sampler time offsets, for the DNL

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p

* START AND RANGE
.param edge=0.3n
.csparam half={vdd/2}
vstart_src start_src 0 pwl(0 0 {edge} 0 {edge+50p} {vdd})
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

* SAMPLERS
* Each sampler has a clock of its own, so that all 32 thresholds are searched at once.
* Clock edges come after the last tap in the first run, which is an idle walk.
.param tc1=3n tc2=3n tc3=3n tc4=3n tc5=3n tc6=3n tc7=3n tc8=3n tc9=3n tc10=3n tc11=3n tc12=3n tc13=3n tc14=3n tc15=3n tc16=3n tc17=3n tc18=3n tc19=3n tc20=3n tc21=3n tc22=3n tc23=3n tc24=3n tc25=3n tc26=3n tc27=3n tc28=3n tc29=3n tc30=3n tc31=3n tc32=3n
vclk1_src clk1_src 0 pwl(0 0 {tc1} 0 {tc1+50p} {vdd})
xbuf_clk1 clk1_src vss vss vdd_bench vdd_bench clk1 sky130_fd_sc_hd__buf_2
xs1 clk1 d1 vref q1 qb1 vdd vss strongarm_ff
xload1 q1 vss vss vdd_bench vdd_bench nq1 sky130_fd_sc_hd__inv_1
cw_q1 q1 vss 2f
vclk2_src clk2_src 0 pwl(0 0 {tc2} 0 {tc2+50p} {vdd})
xbuf_clk2 clk2_src vss vss vdd_bench vdd_bench clk2 sky130_fd_sc_hd__buf_2
xs2 clk2 vref d2 q2 qb2 vdd vss strongarm_ff
xload2 q2 vss vss vdd_bench vdd_bench nq2 sky130_fd_sc_hd__inv_1
cw_q2 q2 vss 2f
vclk3_src clk3_src 0 pwl(0 0 {tc3} 0 {tc3+50p} {vdd})
xbuf_clk3 clk3_src vss vss vdd_bench vdd_bench clk3 sky130_fd_sc_hd__buf_2
xs3 clk3 d3 vref q3 qb3 vdd vss strongarm_ff
xload3 q3 vss vss vdd_bench vdd_bench nq3 sky130_fd_sc_hd__inv_1
cw_q3 q3 vss 2f
vclk4_src clk4_src 0 pwl(0 0 {tc4} 0 {tc4+50p} {vdd})
xbuf_clk4 clk4_src vss vss vdd_bench vdd_bench clk4 sky130_fd_sc_hd__buf_2
xs4 clk4 vref d4 q4 qb4 vdd vss strongarm_ff
xload4 q4 vss vss vdd_bench vdd_bench nq4 sky130_fd_sc_hd__inv_1
cw_q4 q4 vss 2f
vclk5_src clk5_src 0 pwl(0 0 {tc5} 0 {tc5+50p} {vdd})
xbuf_clk5 clk5_src vss vss vdd_bench vdd_bench clk5 sky130_fd_sc_hd__buf_2
xs5 clk5 d5 vref q5 qb5 vdd vss strongarm_ff
xload5 q5 vss vss vdd_bench vdd_bench nq5 sky130_fd_sc_hd__inv_1
cw_q5 q5 vss 2f
vclk6_src clk6_src 0 pwl(0 0 {tc6} 0 {tc6+50p} {vdd})
xbuf_clk6 clk6_src vss vss vdd_bench vdd_bench clk6 sky130_fd_sc_hd__buf_2
xs6 clk6 vref d6 q6 qb6 vdd vss strongarm_ff
xload6 q6 vss vss vdd_bench vdd_bench nq6 sky130_fd_sc_hd__inv_1
cw_q6 q6 vss 2f
vclk7_src clk7_src 0 pwl(0 0 {tc7} 0 {tc7+50p} {vdd})
xbuf_clk7 clk7_src vss vss vdd_bench vdd_bench clk7 sky130_fd_sc_hd__buf_2
xs7 clk7 d7 vref q7 qb7 vdd vss strongarm_ff
xload7 q7 vss vss vdd_bench vdd_bench nq7 sky130_fd_sc_hd__inv_1
cw_q7 q7 vss 2f
vclk8_src clk8_src 0 pwl(0 0 {tc8} 0 {tc8+50p} {vdd})
xbuf_clk8 clk8_src vss vss vdd_bench vdd_bench clk8 sky130_fd_sc_hd__buf_2
xs8 clk8 vref d8 q8 qb8 vdd vss strongarm_ff
xload8 q8 vss vss vdd_bench vdd_bench nq8 sky130_fd_sc_hd__inv_1
cw_q8 q8 vss 2f
vclk9_src clk9_src 0 pwl(0 0 {tc9} 0 {tc9+50p} {vdd})
xbuf_clk9 clk9_src vss vss vdd_bench vdd_bench clk9 sky130_fd_sc_hd__buf_2
xs9 clk9 d9 vref q9 qb9 vdd vss strongarm_ff
xload9 q9 vss vss vdd_bench vdd_bench nq9 sky130_fd_sc_hd__inv_1
cw_q9 q9 vss 2f
vclk10_src clk10_src 0 pwl(0 0 {tc10} 0 {tc10+50p} {vdd})
xbuf_clk10 clk10_src vss vss vdd_bench vdd_bench clk10 sky130_fd_sc_hd__buf_2
xs10 clk10 vref d10 q10 qb10 vdd vss strongarm_ff
xload10 q10 vss vss vdd_bench vdd_bench nq10 sky130_fd_sc_hd__inv_1
cw_q10 q10 vss 2f
vclk11_src clk11_src 0 pwl(0 0 {tc11} 0 {tc11+50p} {vdd})
xbuf_clk11 clk11_src vss vss vdd_bench vdd_bench clk11 sky130_fd_sc_hd__buf_2
xs11 clk11 d11 vref q11 qb11 vdd vss strongarm_ff
xload11 q11 vss vss vdd_bench vdd_bench nq11 sky130_fd_sc_hd__inv_1
cw_q11 q11 vss 2f
vclk12_src clk12_src 0 pwl(0 0 {tc12} 0 {tc12+50p} {vdd})
xbuf_clk12 clk12_src vss vss vdd_bench vdd_bench clk12 sky130_fd_sc_hd__buf_2
xs12 clk12 vref d12 q12 qb12 vdd vss strongarm_ff
xload12 q12 vss vss vdd_bench vdd_bench nq12 sky130_fd_sc_hd__inv_1
cw_q12 q12 vss 2f
vclk13_src clk13_src 0 pwl(0 0 {tc13} 0 {tc13+50p} {vdd})
xbuf_clk13 clk13_src vss vss vdd_bench vdd_bench clk13 sky130_fd_sc_hd__buf_2
xs13 clk13 d13 vref q13 qb13 vdd vss strongarm_ff
xload13 q13 vss vss vdd_bench vdd_bench nq13 sky130_fd_sc_hd__inv_1
cw_q13 q13 vss 2f
vclk14_src clk14_src 0 pwl(0 0 {tc14} 0 {tc14+50p} {vdd})
xbuf_clk14 clk14_src vss vss vdd_bench vdd_bench clk14 sky130_fd_sc_hd__buf_2
xs14 clk14 vref d14 q14 qb14 vdd vss strongarm_ff
xload14 q14 vss vss vdd_bench vdd_bench nq14 sky130_fd_sc_hd__inv_1
cw_q14 q14 vss 2f
vclk15_src clk15_src 0 pwl(0 0 {tc15} 0 {tc15+50p} {vdd})
xbuf_clk15 clk15_src vss vss vdd_bench vdd_bench clk15 sky130_fd_sc_hd__buf_2
xs15 clk15 d15 vref q15 qb15 vdd vss strongarm_ff
xload15 q15 vss vss vdd_bench vdd_bench nq15 sky130_fd_sc_hd__inv_1
cw_q15 q15 vss 2f
vclk16_src clk16_src 0 pwl(0 0 {tc16} 0 {tc16+50p} {vdd})
xbuf_clk16 clk16_src vss vss vdd_bench vdd_bench clk16 sky130_fd_sc_hd__buf_2
xs16 clk16 vref d16 q16 qb16 vdd vss strongarm_ff
xload16 q16 vss vss vdd_bench vdd_bench nq16 sky130_fd_sc_hd__inv_1
cw_q16 q16 vss 2f
vclk17_src clk17_src 0 pwl(0 0 {tc17} 0 {tc17+50p} {vdd})
xbuf_clk17 clk17_src vss vss vdd_bench vdd_bench clk17 sky130_fd_sc_hd__buf_2
xs17 clk17 d17 vref q17 qb17 vdd vss strongarm_ff
xload17 q17 vss vss vdd_bench vdd_bench nq17 sky130_fd_sc_hd__inv_1
cw_q17 q17 vss 2f
vclk18_src clk18_src 0 pwl(0 0 {tc18} 0 {tc18+50p} {vdd})
xbuf_clk18 clk18_src vss vss vdd_bench vdd_bench clk18 sky130_fd_sc_hd__buf_2
xs18 clk18 vref d18 q18 qb18 vdd vss strongarm_ff
xload18 q18 vss vss vdd_bench vdd_bench nq18 sky130_fd_sc_hd__inv_1
cw_q18 q18 vss 2f
vclk19_src clk19_src 0 pwl(0 0 {tc19} 0 {tc19+50p} {vdd})
xbuf_clk19 clk19_src vss vss vdd_bench vdd_bench clk19 sky130_fd_sc_hd__buf_2
xs19 clk19 d19 vref q19 qb19 vdd vss strongarm_ff
xload19 q19 vss vss vdd_bench vdd_bench nq19 sky130_fd_sc_hd__inv_1
cw_q19 q19 vss 2f
vclk20_src clk20_src 0 pwl(0 0 {tc20} 0 {tc20+50p} {vdd})
xbuf_clk20 clk20_src vss vss vdd_bench vdd_bench clk20 sky130_fd_sc_hd__buf_2
xs20 clk20 vref d20 q20 qb20 vdd vss strongarm_ff
xload20 q20 vss vss vdd_bench vdd_bench nq20 sky130_fd_sc_hd__inv_1
cw_q20 q20 vss 2f
vclk21_src clk21_src 0 pwl(0 0 {tc21} 0 {tc21+50p} {vdd})
xbuf_clk21 clk21_src vss vss vdd_bench vdd_bench clk21 sky130_fd_sc_hd__buf_2
xs21 clk21 d21 vref q21 qb21 vdd vss strongarm_ff
xload21 q21 vss vss vdd_bench vdd_bench nq21 sky130_fd_sc_hd__inv_1
cw_q21 q21 vss 2f
vclk22_src clk22_src 0 pwl(0 0 {tc22} 0 {tc22+50p} {vdd})
xbuf_clk22 clk22_src vss vss vdd_bench vdd_bench clk22 sky130_fd_sc_hd__buf_2
xs22 clk22 vref d22 q22 qb22 vdd vss strongarm_ff
xload22 q22 vss vss vdd_bench vdd_bench nq22 sky130_fd_sc_hd__inv_1
cw_q22 q22 vss 2f
vclk23_src clk23_src 0 pwl(0 0 {tc23} 0 {tc23+50p} {vdd})
xbuf_clk23 clk23_src vss vss vdd_bench vdd_bench clk23 sky130_fd_sc_hd__buf_2
xs23 clk23 d23 vref q23 qb23 vdd vss strongarm_ff
xload23 q23 vss vss vdd_bench vdd_bench nq23 sky130_fd_sc_hd__inv_1
cw_q23 q23 vss 2f
vclk24_src clk24_src 0 pwl(0 0 {tc24} 0 {tc24+50p} {vdd})
xbuf_clk24 clk24_src vss vss vdd_bench vdd_bench clk24 sky130_fd_sc_hd__buf_2
xs24 clk24 vref d24 q24 qb24 vdd vss strongarm_ff
xload24 q24 vss vss vdd_bench vdd_bench nq24 sky130_fd_sc_hd__inv_1
cw_q24 q24 vss 2f
vclk25_src clk25_src 0 pwl(0 0 {tc25} 0 {tc25+50p} {vdd})
xbuf_clk25 clk25_src vss vss vdd_bench vdd_bench clk25 sky130_fd_sc_hd__buf_2
xs25 clk25 d25 vref q25 qb25 vdd vss strongarm_ff
xload25 q25 vss vss vdd_bench vdd_bench nq25 sky130_fd_sc_hd__inv_1
cw_q25 q25 vss 2f
vclk26_src clk26_src 0 pwl(0 0 {tc26} 0 {tc26+50p} {vdd})
xbuf_clk26 clk26_src vss vss vdd_bench vdd_bench clk26 sky130_fd_sc_hd__buf_2
xs26 clk26 vref d26 q26 qb26 vdd vss strongarm_ff
xload26 q26 vss vss vdd_bench vdd_bench nq26 sky130_fd_sc_hd__inv_1
cw_q26 q26 vss 2f
vclk27_src clk27_src 0 pwl(0 0 {tc27} 0 {tc27+50p} {vdd})
xbuf_clk27 clk27_src vss vss vdd_bench vdd_bench clk27 sky130_fd_sc_hd__buf_2
xs27 clk27 d27 vref q27 qb27 vdd vss strongarm_ff
xload27 q27 vss vss vdd_bench vdd_bench nq27 sky130_fd_sc_hd__inv_1
cw_q27 q27 vss 2f
vclk28_src clk28_src 0 pwl(0 0 {tc28} 0 {tc28+50p} {vdd})
xbuf_clk28 clk28_src vss vss vdd_bench vdd_bench clk28 sky130_fd_sc_hd__buf_2
xs28 clk28 vref d28 q28 qb28 vdd vss strongarm_ff
xload28 q28 vss vss vdd_bench vdd_bench nq28 sky130_fd_sc_hd__inv_1
cw_q28 q28 vss 2f
vclk29_src clk29_src 0 pwl(0 0 {tc29} 0 {tc29+50p} {vdd})
xbuf_clk29 clk29_src vss vss vdd_bench vdd_bench clk29 sky130_fd_sc_hd__buf_2
xs29 clk29 d29 vref q29 qb29 vdd vss strongarm_ff
xload29 q29 vss vss vdd_bench vdd_bench nq29 sky130_fd_sc_hd__inv_1
cw_q29 q29 vss 2f
vclk30_src clk30_src 0 pwl(0 0 {tc30} 0 {tc30+50p} {vdd})
xbuf_clk30 clk30_src vss vss vdd_bench vdd_bench clk30 sky130_fd_sc_hd__buf_2
xs30 clk30 vref d30 q30 qb30 vdd vss strongarm_ff
xload30 q30 vss vss vdd_bench vdd_bench nq30 sky130_fd_sc_hd__inv_1
cw_q30 q30 vss 2f
vclk31_src clk31_src 0 pwl(0 0 {tc31} 0 {tc31+50p} {vdd})
xbuf_clk31 clk31_src vss vss vdd_bench vdd_bench clk31 sky130_fd_sc_hd__buf_2
xs31 clk31 d31 vref q31 qb31 vdd vss strongarm_ff
xload31 q31 vss vss vdd_bench vdd_bench nq31 sky130_fd_sc_hd__inv_1
cw_q31 q31 vss 2f
vclk32_src clk32_src 0 pwl(0 0 {tc32} 0 {tc32+50p} {vdd})
xbuf_clk32 clk32_src vss vss vdd_bench vdd_bench clk32 sky130_fd_sc_hd__buf_2
xs32 clk32 vref d32 q32 qb32 vdd vss strongarm_ff
xload32 q32 vss vss vdd_bench vdd_bench nq32 sky130_fd_sc_hd__inv_1
cw_q32 q32 vss 2f

.save v(start) v(d1) v(clk1) v(q1) v(d2) v(clk2) v(q2) v(d3) v(clk3) v(q3) v(d4) v(clk4) v(q4) v(d5) v(clk5) v(q5) v(d6) v(clk6) v(q6) v(d7) v(clk7) v(q7) v(d8) v(clk8) v(q8) v(d9) v(clk9) v(q9) v(d10) v(clk10) v(q10) v(d11) v(clk11) v(q11) v(d12) v(clk12) v(q12) v(d13) v(clk13) v(q13) v(d14) v(clk14) v(q14) v(d15) v(clk15) v(q15) v(d16) v(clk16) v(q16) v(d17) v(clk17) v(q17) v(d18) v(clk18) v(q18) v(d19) v(clk19) v(q19) v(d20) v(clk20) v(q20) v(d21) v(clk21) v(q21) v(d22) v(clk22) v(q22) v(d23) v(clk23) v(q23) v(d24) v(clk24) v(q24) v(d25) v(clk25) v(q25) v(d26) v(clk26) v(q26) v(d27) v(clk27) v(q27) v(d28) v(clk28) v(q28) v(d29) v(clk29) v(q29) v(d30) v(clk30) v(q30) v(d31) v(clk31) v(q31) v(d32) v(clk32) v(q32)

.control
set wr_singlescale
set wr_vecnames

* WORKING VECTORS
* Vectors made in a transient's plot are lost at the next run, so those that must
* last are made in the constants plot first.
setplot const
let taps = vector(32)
let arrival = vector(32)
let low = vector(32)
let high = vector(32)
let middle = vector(32)
let start_time = 0
let step = 0
let k = 0

* IDLE WALK
tran 1p 3.4n 0 20p
meas tran t_start when v(start)=$&half rise=1
let start_time = t_start
let k = 1
while k le 32
  unlet crossing
  if k - 2*floor(k/2) eq 1
    meas tran crossing when v(d$&k)=$&half rise=1
  else
    meas tran crossing when v(d$&k)=$&half fall=1
  end
  let taps[k - 1] = crossing - start_time
  unlet clock
  meas tran clock when v(clk$&k)=$&half rise=1
  let arrival[k - 1] = clock - 3e-9
  let k = k + 1
end

* THRESHOLD SEARCH
* The source edge leads the clock pin by the buffer delay, so the bracket is set on the source.
* A sampler decides up to about 200 ps after its clock edge, so the bracket reaches 300 ps early.
let low = taps + start_time - arrival - 300e-12
let high = taps + start_time - arrival + 60e-12
let step = 1
while step le 9
  let middle = (low + high)/2
  let k = 1
  while k le 32
    let value = middle[k - 1]
    alterparam tc$&k = $&value
    let k = k + 1
  end
  reset
  tran 1p 3n 0 20p
  let k = 1
  while k le 32
    let value = middle[k - 1]
    let decision = v(q$&k)
    let final = decision[length(decision) - 1]
    if final gt half
      let high[k - 1] = value
    else
      let low[k - 1] = value
    end
    unlet clock
    meas tran clock when v(clk$&k)=$&half rise=1
    let arrival[k - 1] = clock - value
    let k = k + 1
  end
  let step = step + 1
end

* RESULTS
let thresholds = (low + high)/2 + arrival - start_time
echo "tap threshold" > dnl.txt
let k = 0
while k lt 32
  let first = taps[k]
  let second = thresholds[k]
  echo "$&first $&second" >> dnl.txt
  let k = k + 1
end
.endc

.end
