* kerf-tdc sampler decisions: rail and 10 mV taps, each after a decision the other way

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
.csparam half={vdd/2}
xreference vref vdd vss vref
cw_vref vref vss 20f
vclock_src clock_src 0 pulse(0 {vdd} 2n 50p 50p 8.95n 20n)
xbuf_clock clock_src vss vss vdd vdd clock_in sky130_fd_sc_hd__buf_4
xclock clock_in sclk vdd vss clock_driver
xspine sclk sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 sclk12 sclk13 sclk14 sclk15 sclk16 sclk17 sclk18 sclk19 sclk20 sclk21 sclk22 sclk23 sclk24 sclk25 sclk26 sclk27 sclk28 sclk29 sclk30 sclk31 sclk32 vss clock_spine

* TAPS
* Every tap changes side between the two decisions, so a sampler that keeps its old decision is
* caught. Each sampler has its own 1 kOhm, which stands for its tap's driver.
vrail_up rail_up 0 pwl(0 0 15n 0 15.05n {vdd})
vrail_down rail_down 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vnear_up near_up 0 pwl(0 {vdd/2-0.01} 15n {vdd/2-0.01} 15.05n {vdd/2+0.01})
vnear_down near_down 0 pwl(0 {vdd/2+0.01} 15n {vdd/2+0.01} 15.05n {vdd/2-0.01})

* SAMPLERS
* All 32 on the spine, as in the converter. Every fourth sits on a 10 mV tap, so those eight
* spread from near the driver to the far end. Input side and tap direction cycle through their
* four combinations, twice over on the 10 mV taps and six times on the rail taps.
rtap1 rail_up tap1 1k
xs1 sclk1 tap1 vref q1 qb1 vdd vss strongarm_ff
cw_q1 q1 vss 2f
rtap2 rail_down tap2 1k
xs2 sclk2 tap2 vref q2 qb2 vdd vss strongarm_ff
cw_q2 q2 vss 2f
rtap3 rail_up tap3 1k
xs3 sclk3 vref tap3 q3 qb3 vdd vss strongarm_ff
cw_q3 q3 vss 2f
rtap4 near_up tap4 1k
xs4 sclk4 tap4 vref q4 qb4 vdd vss strongarm_ff
cw_q4 q4 vss 2f
rtap5 rail_down tap5 1k
xs5 sclk5 vref tap5 q5 qb5 vdd vss strongarm_ff
cw_q5 q5 vss 2f
rtap6 rail_up tap6 1k
xs6 sclk6 tap6 vref q6 qb6 vdd vss strongarm_ff
cw_q6 q6 vss 2f
rtap7 rail_down tap7 1k
xs7 sclk7 tap7 vref q7 qb7 vdd vss strongarm_ff
cw_q7 q7 vss 2f
rtap8 near_down tap8 1k
xs8 sclk8 tap8 vref q8 qb8 vdd vss strongarm_ff
cw_q8 q8 vss 2f
rtap9 rail_up tap9 1k
xs9 sclk9 vref tap9 q9 qb9 vdd vss strongarm_ff
cw_q9 q9 vss 2f
rtap10 rail_down tap10 1k
xs10 sclk10 vref tap10 q10 qb10 vdd vss strongarm_ff
cw_q10 q10 vss 2f
rtap11 rail_up tap11 1k
xs11 sclk11 tap11 vref q11 qb11 vdd vss strongarm_ff
cw_q11 q11 vss 2f
rtap12 near_up tap12 1k
xs12 sclk12 vref tap12 q12 qb12 vdd vss strongarm_ff
cw_q12 q12 vss 2f
rtap13 rail_down tap13 1k
xs13 sclk13 tap13 vref q13 qb13 vdd vss strongarm_ff
cw_q13 q13 vss 2f
rtap14 rail_up tap14 1k
xs14 sclk14 vref tap14 q14 qb14 vdd vss strongarm_ff
cw_q14 q14 vss 2f
rtap15 rail_down tap15 1k
xs15 sclk15 vref tap15 q15 qb15 vdd vss strongarm_ff
cw_q15 q15 vss 2f
rtap16 near_down tap16 1k
xs16 sclk16 vref tap16 q16 qb16 vdd vss strongarm_ff
cw_q16 q16 vss 2f
rtap17 rail_up tap17 1k
xs17 sclk17 tap17 vref q17 qb17 vdd vss strongarm_ff
cw_q17 q17 vss 2f
rtap18 rail_down tap18 1k
xs18 sclk18 tap18 vref q18 qb18 vdd vss strongarm_ff
cw_q18 q18 vss 2f
rtap19 rail_up tap19 1k
xs19 sclk19 vref tap19 q19 qb19 vdd vss strongarm_ff
cw_q19 q19 vss 2f
rtap20 near_up tap20 1k
xs20 sclk20 tap20 vref q20 qb20 vdd vss strongarm_ff
cw_q20 q20 vss 2f
rtap21 rail_down tap21 1k
xs21 sclk21 vref tap21 q21 qb21 vdd vss strongarm_ff
cw_q21 q21 vss 2f
rtap22 rail_up tap22 1k
xs22 sclk22 tap22 vref q22 qb22 vdd vss strongarm_ff
cw_q22 q22 vss 2f
rtap23 rail_down tap23 1k
xs23 sclk23 tap23 vref q23 qb23 vdd vss strongarm_ff
cw_q23 q23 vss 2f
rtap24 near_down tap24 1k
xs24 sclk24 tap24 vref q24 qb24 vdd vss strongarm_ff
cw_q24 q24 vss 2f
rtap25 rail_up tap25 1k
xs25 sclk25 vref tap25 q25 qb25 vdd vss strongarm_ff
cw_q25 q25 vss 2f
rtap26 rail_down tap26 1k
xs26 sclk26 vref tap26 q26 qb26 vdd vss strongarm_ff
cw_q26 q26 vss 2f
rtap27 rail_up tap27 1k
xs27 sclk27 tap27 vref q27 qb27 vdd vss strongarm_ff
cw_q27 q27 vss 2f
rtap28 near_up tap28 1k
xs28 sclk28 vref tap28 q28 qb28 vdd vss strongarm_ff
cw_q28 q28 vss 2f
rtap29 rail_down tap29 1k
xs29 sclk29 tap29 vref q29 qb29 vdd vss strongarm_ff
cw_q29 q29 vss 2f
rtap30 rail_up tap30 1k
xs30 sclk30 vref tap30 q30 qb30 vdd vss strongarm_ff
cw_q30 q30 vss 2f
rtap31 rail_down tap31 1k
xs31 sclk31 vref tap31 q31 qb31 vdd vss strongarm_ff
cw_q31 q31 vss 2f
rtap32 near_down tap32 1k
xs32 sclk32 vref tap32 q32 qb32 vdd vss strongarm_ff
cw_q32 q32 vss 2f

.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32)
* A 10 ps step limit resolves the kickback on the 1 kOhm taps. At 50 ps the taps rang by tens
* of millivolts at the clock edge and two 10 mV decisions at ff_hot came out wrong.
.tran 5p 32n 0 10p

.control
run
* EXPECTED
* first decision at 2 ns, second at 22 ns
compose first_expected values 0 1 1 0 0 0 1 1 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 1 1 0 0 1 1 1 0 0
compose second_expected values 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 1 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 1
let errors = 0
let near_errors = 0
let k = 1
while k le 32
  unlet first
  unlet second
  meas tran first find v(q$&k) at=12n
  meas tran second find v(q$&k) at=31n
  let wrong = ((first gt half) ne first_expected[k - 1]) + ((second gt half) ne second_expected[k - 1])
  let errors = errors + wrong
  if k - 4*floor(k/4) eq 0
    let near_errors = near_errors + wrong
  end
  let k = k + 1
end
echo "near_errors = $&near_errors"
echo "decision_errors = $&errors"
.endc

.end
