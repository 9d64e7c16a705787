* kerf-tdc line and mirror walks from the operating point of each range

* SUPPLIES AND BIAS
* The kit buffers run from their own supply, so vsupply carries the line, mirror and samplers.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p

* SCHEDULE
* Each range starts from its own operating point, so the bias is settled and no range change is
* simulated. The fine run has one rising walk with the samplers idle. The coarse run has an idle
* rising walk, then the sampler clock rises and a falling and a rising walk follow with the
* samplers evaluating. Each coarse walk gets 12 ns, room for a line well past its 8.5 ns limit.
.param range_level=0
.param t_walk=1n t_clock=12n t_eval_fall=13n t_eval_rise=25n
.param t_fine_stop=4n t_coarse_stop=37n edge=50p
.csparam t_fine_stop={t_fine_stop}
.csparam t_coarse_stop={t_coarse_stop}
vstart_src start_src 0 pwl(0 0 {t_walk} 0 {t_walk+edge} {vdd}
+ {t_eval_fall} {vdd} {t_eval_fall+edge} 0 {t_eval_rise} 0 {t_eval_rise+edge} {vdd})
vrange_src range_src 0 {range_level*vdd}
vclock_src clock_src 0 pwl(0 0 {t_clock} 0 {t_clock+edge} {vdd})

* TIME STEP
* As in the line bench, a tight truncation-error tolerance keeps the steps short while the taps
* move.
.option trtol=1

* SOLVER
* KLU gives the same walks to 0.01 ps in about 12% less time.
.option klu

* DRIVERS
xbuf_start start_src vss vss vdd_bench vdd_bench start sky130_fd_sc_hd__buf_4
xbuf_range range_src vss vss vdd_bench vdd_bench range sky130_fd_sc_hd__buf_2
xbuf_clock clock_src vss vss vdd_bench vdd_bench clock_in sky130_fd_sc_hd__buf_4
xclock clock_in sclk vdd vss clock_driver
xspine sclk sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 sclk12 sclk13 sclk14 sclk15 sclk16 sclk17 sclk18 sclk19 sclk20 sclk21 sclk22 sclk23 sclk24 sclk25 sclk26 sclk27 sclk28 sclk29 sclk30 sclk31 sclk32 vss clock_spine

* LINE AND REFERENCE
xline start ibias_pin range d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 vdd vss tdc_line
xreference vref vdd vss vref

* SAMPLERS
* Even taps fall as a rising edge passes, so their samplers take vref on the positive input.
xs1 sclk1 d1 vref q1 qb1 vdd vss strongarm_ff
xs2 sclk2 vref d2 q2 qb2 vdd vss strongarm_ff
xs3 sclk3 d3 vref q3 qb3 vdd vss strongarm_ff
xs4 sclk4 vref d4 q4 qb4 vdd vss strongarm_ff
xs5 sclk5 d5 vref q5 qb5 vdd vss strongarm_ff
xs6 sclk6 vref d6 q6 qb6 vdd vss strongarm_ff
xs7 sclk7 d7 vref q7 qb7 vdd vss strongarm_ff
xs8 sclk8 vref d8 q8 qb8 vdd vss strongarm_ff
xs9 sclk9 d9 vref q9 qb9 vdd vss strongarm_ff
xs10 sclk10 vref d10 q10 qb10 vdd vss strongarm_ff
xs11 sclk11 d11 vref q11 qb11 vdd vss strongarm_ff
xs12 sclk12 vref d12 q12 qb12 vdd vss strongarm_ff
xs13 sclk13 d13 vref q13 qb13 vdd vss strongarm_ff
xs14 sclk14 vref d14 q14 qb14 vdd vss strongarm_ff
xs15 sclk15 d15 vref q15 qb15 vdd vss strongarm_ff
xs16 sclk16 vref d16 q16 qb16 vdd vss strongarm_ff
xs17 sclk17 d17 vref q17 qb17 vdd vss strongarm_ff
xs18 sclk18 vref d18 q18 qb18 vdd vss strongarm_ff
xs19 sclk19 d19 vref q19 qb19 vdd vss strongarm_ff
xs20 sclk20 vref d20 q20 qb20 vdd vss strongarm_ff
xs21 sclk21 d21 vref q21 qb21 vdd vss strongarm_ff
xs22 sclk22 vref d22 q22 qb22 vdd vss strongarm_ff
xs23 sclk23 d23 vref q23 qb23 vdd vss strongarm_ff
xs24 sclk24 vref d24 q24 qb24 vdd vss strongarm_ff
xs25 sclk25 d25 vref q25 qb25 vdd vss strongarm_ff
xs26 sclk26 vref d26 q26 qb26 vdd vss strongarm_ff
xs27 sclk27 d27 vref q27 qb27 vdd vss strongarm_ff
xs28 sclk28 vref d28 q28 qb28 vdd vss strongarm_ff
xs29 sclk29 d29 vref q29 qb29 vdd vss strongarm_ff
xs30 sclk30 vref d30 q30 qb30 vdd vss strongarm_ff
xs31 sclk31 d31 vref q31 qb31 vdd vss strongarm_ff
xs32 sclk32 vref d32 q32 qb32 vdd vss strongarm_ff

* WIRES
* Tap wires from the line's pins to the samplers, about 5 um of metal 2 each.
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
cw_start start vss 2f
cw_vref vref vss 20f
* Sampler outputs to the encoder, about 10 um each.
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q3 q3 vss 2f
cw_q4 q4 vss 2f
cw_q5 q5 vss 2f
cw_q6 q6 vss 2f
cw_q7 q7 vss 2f
cw_q8 q8 vss 2f
cw_q9 q9 vss 2f
cw_q10 q10 vss 2f
cw_q11 q11 vss 2f
cw_q12 q12 vss 2f
cw_q13 q13 vss 2f
cw_q14 q14 vss 2f
cw_q15 q15 vss 2f
cw_q16 q16 vss 2f
cw_q17 q17 vss 2f
cw_q18 q18 vss 2f
cw_q19 q19 vss 2f
cw_q20 q20 vss 2f
cw_q21 q21 vss 2f
cw_q22 q22 vss 2f
cw_q23 q23 vss 2f
cw_q24 q24 vss 2f
cw_q25 q25 vss 2f
cw_q26 q26 vss 2f
cw_q27 q27 vss 2f
cw_q28 q28 vss 2f
cw_q29 q29 vss 2f
cw_q30 q30 vss 2f
cw_q31 q31 vss 2f
cw_q32 q32 vss 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(start) v(range) v(sclk) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(xline.dend) v(xline.vbn) v(xline.vbp)

* FINE
tran 10p $&t_fine_stop 0 1n
wrdata walk_fine.txt v(vdd) v(start) v(range) v(sclk) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(xline.dend) v(xline.vbn) v(xline.vbp)

* COARSE
alterparam range_level=1
reset
tran 10p $&t_coarse_stop 0 1n
wrdata walk_coarse.txt v(vdd) v(start) v(range) v(sclk) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(xline.dend) v(xline.vbn) v(xline.vbp)
.endc

.end
