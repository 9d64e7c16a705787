* kerf-tdc delay-line jitter, an estimate from .noise

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p
xmirror ibias_pin vss vbn vbp vdd vss bias_mirror
xreference vref vdd vss vref
.csparam half={vdd/2}

* STAGE DELAY
* Three loaded stages after a starved input stage; the middle one is timed.
vstart_src start_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbuf_start start_src vss vss vdd_bench vdd_bench start sky130_fd_sc_hd__buf_4
xc0 start c0 vbp vbn vdd vss delay_cell
xc1 c0 c1 vbp vbn vdd vss delay_cell
xc2 c1 c2 vbp vbn vdd vss delay_cell
xc3 c2 c3 vbp vbn vdd vss delay_cell
xc4 c3 c4 vbp vbn vdd vss delay_cell
xs1 vss c1 vref q1 qb1 vdd vss strongarm_ff
xs2 vss vref c2 q2 qb2 vdd vss strongarm_ff
xs3 vss c3 vref q3 qb3 vdd vss strongarm_ff
cw1 c1 vss 1f
cw2 c2 vss 1f
cw3 c3 vss 1f

* SWITCHING POINT
* Each held stage sits with its output at vdd/2 and one path conducting; the
* current-controlled sources turn the hold current into a voltage for .noise.
vfall_in fall_in 0 {vdd} ac 1
vrise_in rise_in 0 0 ac 1
xfall fall_in fall_out vbp vbn vdd vss delay_cell
xrise rise_in rise_out vbp vbn vdd vss delay_cell
vhold_fall fall_out 0 {vdd/2}
vhold_rise rise_out 0 {vdd/2}
hsense_fall sense_fall 0 vhold_fall 1
hsense_rise sense_rise 0 vhold_rise 1

.tran 1p 2n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
meas tran t1 when v(c1)=$&half rise=1
meas tran t3 when v(c3)=$&half rise=1
let stage = (t3 - t1)/2
set stage_value = "$&stage"
op
let fall_current = abs(i(vhold_fall))
let rise_current = abs(i(vhold_rise))
echo "stage fall_current rise_current" > jitter.txt
echo "$stage_value $&fall_current $&rise_current" >> jitter.txt
noise v(sense_fall) vfall_in dec 10 1e3 1e11
setplot noise1
wrdata jitter_fall.txt onoise_spectrum
noise v(sense_rise) vrise_in dec 10 1e3 1e11
setplot noise3
wrdata jitter_rise.txt onoise_spectrum
.endc

.end
