* kerf-tdc sampler decisions: rail taps and 10 mV taps, each after a decision the other way

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
.csparam half={vdd/2}
xreference vref vdd vss vref
cw_vref vref vss 20f
vclock_src clock_src 0 pulse(0 {vdd} 2n 50p 50p 8.95n 20n)
xbuf_clock clock_src vss vss vdd vdd clock_in sky130_fd_sc_hd__buf_4
xclock clock_in sclk vdd vss clock_driver
cw_sclk sclk vss 32f

* TAPS
* Every tap changes side between the two decisions, so a sampler that keeps its old
* decision is caught. The 1 kOhm sources stand for the tap driver.
vrail_up rail_up_src 0 pwl(0 0 15n 0 15.05n {vdd})
vrail_down rail_down_src 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vnear_up near_up_src 0 pwl(0 {vdd/2-0.01} 15n {vdd/2-0.01} 15.05n {vdd/2+0.01})
vnear_down near_down_src 0 pwl(0 {vdd/2+0.01} 15n {vdd/2+0.01} 15.05n {vdd/2-0.01})
rrail_up rail_up_src rail_up 1k
rrail_down rail_down_src rail_down 1k
rnear_up near_up_src near_up 1k
rnear_down near_down_src near_down 1k

* SAMPLERS
* Odd taps drive the positive input, even taps the negative one.
xs1 sclk rail_up vref q1 qb1 vdd vss strongarm_ff
xs2 sclk rail_down vref q2 qb2 vdd vss strongarm_ff
xs3 sclk near_up vref q3 qb3 vdd vss strongarm_ff
xs4 sclk near_down vref q4 qb4 vdd vss strongarm_ff
xs5 sclk vref rail_up q5 qb5 vdd vss strongarm_ff
xs6 sclk vref rail_down q6 qb6 vdd vss strongarm_ff
xs7 sclk vref near_up q7 qb7 vdd vss strongarm_ff
xs8 sclk vref near_down q8 qb8 vdd vss strongarm_ff
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q3 q3 vss 2f
cw_q4 q4 vss 2f
cw_q5 q5 vss 2f
cw_q6 q6 vss 2f
cw_q7 q7 vss 2f
cw_q8 q8 vss 2f

.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
* A 10 ps step limit resolves the kickback on the 1 kOhm taps. At 50 ps the taps rang by tens
* of millivolts at the clock edge and two 10 mV decisions at ff_hot came out wrong.
.tran 5p 32n 0 10p

.control
run
* EXPECTED
* first decision at 2 ns, second at 22 ns
compose first_expected values 0 1 0 1 1 0 1 0
compose second_expected values 1 0 1 0 0 1 0 1
let errors = 0
let k = 1
while k le 8
  unlet first
  unlet second
  meas tran first find v(q$&k) at=12n
  meas tran second find v(q$&k) at=31n
  if (first gt half) ne first_expected[k - 1]
    let errors = errors + 1
  end
  if (second gt half) ne second_expected[k - 1]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errors"
.endc

.end
