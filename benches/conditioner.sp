* edge conditioner: chain delay match and pin capacitance with real loads

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* REF AND FB DRIVE
vrefsource refsource 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd})
vfbsource fbsource 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})
xrefbuffer refsource vss vss vdd vdd refdrive sky130_fd_sc_hd__buf_4
xfbbuffer fbsource vss vss vdd vdd fbdrive sky130_fd_sc_hd__buf_4
vrefprobe refdrive ref 0
vfbprobe fbdrive fb 0

xdut ref fb start stop vdd vss edge_conditioner

* START LOAD
* The drawn line itself, so start sees the front dummy and cell 1 with their wiring, biased in
* the fine range, with its taps loaded by their samplers and wires.
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p
xbuf_range vss vss vss vdd vdd range sky130_fd_sc_hd__buf_2
xline start ibias_pin range d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 vdd vss tdc_line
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

* STOP LOAD
* The clock driver with its spine and all 32 samplers, and the encoder's output register.
xclock stop sclk vdd vss clock_driver
xspine sclk sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 sclk12 sclk13 sclk14 sclk15 sclk16 sclk17 sclk18 sclk19 sclk20 sclk21 sclk22 sclk23 sclk24 sclk25 sclk26 sclk27 sclk28 sclk29 sclk30 sclk31 sclk32 vss clock_spine
xreference vref vdd vss vref
cw_vref vref vss 20f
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
xregister0 stop vss vdd vss vss vdd vdd code_q0 sky130_fd_sc_hd__dfrtp_1
xregister1 stop vdd vdd vss vss vdd vdd code_q1 sky130_fd_sc_hd__dfrtp_1
xregister2 stop vss vdd vss vss vdd vdd code_q2 sky130_fd_sc_hd__dfrtp_1
xregister3 stop vdd vdd vss vss vdd vdd code_q3 sky130_fd_sc_hd__dfrtp_1
xregister4 stop vss vdd vss vss vdd vdd code_q4 sky130_fd_sc_hd__dfrtp_1
xregister5 stop vdd vdd vss vss vdd vdd code_q5 sky130_fd_sc_hd__dfrtp_1
cw_stop stop vss 5f

.tran 1p 25n 0 5p

.control
set num_threads=1
run

let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* CHAIN DELAYS
meas tran start_rise trig v(ref) val=$&half rise=2 targ v(start) val=$&half rise=2
meas tran start_fall trig v(ref) val=$&half fall=1 targ v(start) val=$&half fall=1
meas tran stop_rise trig v(fb) val=$&half rise=2 targ v(stop) val=$&half rise=2
meas tran stop_fall trig v(fb) val=$&half fall=1 targ v(stop) val=$&half fall=1
let mismatch_rise = (stop_rise - start_rise) * 1e12
let mismatch_fall = (stop_fall - start_fall) * 1e12
if abs(mismatch_rise) >= abs(mismatch_fall)
  let mismatch = mismatch_rise
else
  let mismatch = mismatch_fall
end

* OUTPUT EDGES
meas tran start_edge_rise trig v(start) val=$&low rise=2 targ v(start) val=$&high rise=2
meas tran stop_edge_rise trig v(stop) val=$&low rise=2 targ v(stop) val=$&high rise=2
meas tran start_edge_fall trig v(start) val=$&high fall=1 targ v(start) val=$&low fall=1
meas tran stop_edge_fall trig v(stop) val=$&high fall=1 targ v(stop) val=$&low fall=1

* PIN CAPACITANCE
meas tran ref_charge integ i(vrefprobe) from=20.9n to=22.5n
meas tran fb_charge integ i(vfbprobe) from=21.9n to=23.5n
let ref_cap = ref_charge / v(vdd)[0] * 1e15
let fb_cap = fb_charge / v(vdd)[0] * 1e15
let cap_mismatch = abs(fb_cap - ref_cap) / ref_cap * 100

let start_delay = start_rise * 1e12
let stop_delay = stop_rise * 1e12
let stop_edge = stop_edge_rise * 1e12
if stop_edge_fall > stop_edge_rise
  let stop_edge = stop_edge_fall * 1e12
end

echo "start_delay_ps = $&start_delay"
echo "stop_delay_ps = $&stop_delay"
echo "stop_edge_ps = $&stop_edge"
echo "delay_mismatch_rise_ps = $&mismatch_rise"
echo "delay_mismatch_fall_ps = $&mismatch_fall"
echo "delay_mismatch_ps = $&mismatch"
echo "ref_cap_ff = $&ref_cap"
echo "fb_cap_ff = $&fb_cap"
echo "pin_cap_mismatch_pct = $&cap_mismatch"
.endc

.end
