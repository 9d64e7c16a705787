* sampler: resolution, offset, input capacitance and kickback of strongarm_ff against vref

.param vref0 = {vdd/2}
.param odd_first = {vref0 - 0.01}
.param odd_second = {vref0 + 0.01}
.param even_first = {vref0 - 0.01}
.param even_second = {vref0 + 0.01}

* SUPPLIES
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vclock vdd_clock 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* STOP CLOCK
vstop stop_src 0 pwl(0 0 1n 0 1.05n {vdd} 10n {vdd} 10.05n 0 21n 0 21.05n {vdd})
xstopbuffer stop_src vss vss vdd_bench vdd_bench stop sky130_fd_sc_hd__buf_4
xclock stop sclk vdd_clock vss clock_driver
cw_stop stop vss 10f
cw_sclk sclk vss 32f

* REFERENCE
xreference vref vdd vss vref
cw_vref vref vss 20f

* SAMPLERS UNDER TEST
vodd odd_src 0 pwl(0 {odd_first} 13n {odd_first} 14n {odd_second})
rodd odd_src tap_odd 20k
cw_odd tap_odd vss 6f
xodd sclk tap_odd vref q_odd qb_odd vdd_dut vss strongarm_ff
xodd_load q_odd vss vdd vss vss vdd vdd m_odd sky130_fd_sc_hd__maj3_1
cw_qodd q_odd vss 2f
cw_qbodd qb_odd vss 1f

veven even_src 0 pwl(0 {even_first} 13n {even_first} 14n {even_second})
reven even_src tap_even 20k
cw_even tap_even vss 6f
xeven sclk vref tap_even q_even qb_even vdd_dut vss strongarm_ff
xeven_load q_even vss vdd vss vss vdd vdd m_even sky130_fd_sc_hd__maj3_1
cw_qeven q_even vss 2f
cw_qbeven qb_even vss 1f

* PROBE SAMPLER
vprobe probe 0 pwl(0 {vref0-0.025} 5n {vref0-0.025} 5.1n {vref0+0.025} 15n {vref0+0.025} 15.1n {vref0-0.025})
xprobe sclk probe vref q_probe qb_probe vdd vss strongarm_ff
cw_qprobe q_probe vss 2f

* FULL-SWING SAMPLER
vswing swing_src 0 pwl(0 0 13n 0 13.05n {vdd})
xswing_driver swing_src vss vss vdd_bench vdd_bench tap_swing sky130_fd_sc_hd__inv_1
cw_swing tap_swing vss 6f
xswing sclk tap_swing vref q_swing qb_swing vdd vss strongarm_ff
cw_qswing q_swing vss 2f

* OTHER SAMPLERS
xs5 sclk vdd vref q5 qb5 vdd vss strongarm_ff
xs6 sclk vref vss q6 qb6 vdd vss strongarm_ff
xs7 sclk vdd vref q7 qb7 vdd vss strongarm_ff
xs8 sclk vref vss q8 qb8 vdd vss strongarm_ff
xs9 sclk vdd vref q9 qb9 vdd vss strongarm_ff
xs10 sclk vref vss q10 qb10 vdd vss strongarm_ff
xs11 sclk vdd vref q11 qb11 vdd vss strongarm_ff
xs12 sclk vref vss q12 qb12 vdd vss strongarm_ff
xs13 sclk vdd vref q13 qb13 vdd vss strongarm_ff
xs14 sclk vref vss q14 qb14 vdd vss strongarm_ff
xs15 sclk vdd vref q15 qb15 vdd vss strongarm_ff
xs16 sclk vref vss q16 qb16 vdd vss strongarm_ff
xs17 sclk vdd vref q17 qb17 vdd vss strongarm_ff
xs18 sclk vref vss q18 qb18 vdd vss strongarm_ff
xs19 sclk vss vref q19 qb19 vdd vss strongarm_ff
xs20 sclk vref vdd q20 qb20 vdd vss strongarm_ff
xs21 sclk vss vref q21 qb21 vdd vss strongarm_ff
xs22 sclk vref vdd q22 qb22 vdd vss strongarm_ff
xs23 sclk vss vref q23 qb23 vdd vss strongarm_ff
xs24 sclk vref vdd q24 qb24 vdd vss strongarm_ff
xs25 sclk vss vref q25 qb25 vdd vss strongarm_ff
xs26 sclk vref vdd q26 qb26 vdd vss strongarm_ff
xs27 sclk vss vref q27 qb27 vdd vss strongarm_ff
xs28 sclk vref vdd q28 qb28 vdd vss strongarm_ff
xs29 sclk vss vref q29 qb29 vdd vss strongarm_ff
xs30 sclk vref vdd q30 qb30 vdd vss strongarm_ff
xs31 sclk vss vref q31 qb31 vdd vss strongarm_ff
xs32 sclk vref vdd q32 qb32 vdd vss strongarm_ff

.tran 1p 22.5n 0 10p

.control
set num_threads=1
op
print v(vref) v(tap_odd) v(xodd.tail) v(xodd.p) v(xodd.x) v(q_odd)
let vr = v(vref)
alterparam vref0 = $&vr
reset
run
let half = v(vdd)[0] / 2
meas tran tclk when v(sclk)=$&half rise=2
meas tran tq when v(q_odd)=$&half cross=1 td=15n
meas tran tqb when v(qb_odd)=$&half cross=1 td=15n
print (tq-tclk)*1e12 (tqb-tclk)*1e12
wrdata wave v(sclk) v(tap_odd) v(tap_even) v(vref) v(q_odd) v(qb_odd) v(xodd.x) v(xodd.y) v(xodd.p) v(xodd.n) v(xodd.tail) v(probe) i(vprobe) i(vdut)
.endc
.end
