* kerf-tdc sampler decisions: rail and 10 mV taps, each after a decision the other way

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vground vss 0 0
.csparam half={vdd/2}
vclock_src clock_src 0 pulse(0 {vdd} 2n 50p 50p 8.95n 20n)
xbuf_clock clock_src vss vss vdd vdd clock_in sky130_fd_sc_hd__buf_4

* TAPS
* Every tap changes side between the two decisions, so a sampler that keeps its old decision is
* caught. Each tap has its own 1 kOhm, which stands for its driver in the line.
vrail_up rail_up 0 pwl(0 0 15n 0 15.05n {vdd})
vrail_down rail_down 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vnear_up near_up 0 pwl(0 {vdd/2-0.01} 15n {vdd/2-0.01} 15.05n {vdd/2+0.01})
vnear_down near_down 0 pwl(0 {vdd/2+0.01} 15n {vdd/2+0.01} 15.05n {vdd/2-0.01})
* Odd samplers take their tap on the positive input and even ones on the negative. The eight
* 10 mV taps (3, 8, 11, 16, 19, 24, 27 and 32) alternate odd and even and spread from near the
* driver to the far end, and input side and tap direction take each of their four combinations
* twice on them and six times on the rail taps.
rtap1 rail_up d1 1k
rtap2 rail_up d2 1k
rtap3 near_up d3 1k
rtap4 rail_down d4 1k
rtap5 rail_down d5 1k
rtap6 rail_up d6 1k
rtap7 rail_up d7 1k
rtap8 near_up d8 1k
rtap9 rail_down d9 1k
rtap10 rail_down d10 1k
rtap11 near_down d11 1k
rtap12 rail_up d12 1k
rtap13 rail_up d13 1k
rtap14 rail_down d14 1k
rtap15 rail_down d15 1k
rtap16 near_down d16 1k
rtap17 rail_up d17 1k
rtap18 rail_up d18 1k
rtap19 near_up d19 1k
rtap20 rail_down d20 1k
rtap21 rail_down d21 1k
rtap22 rail_up d22 1k
rtap23 rail_up d23 1k
rtap24 near_up d24 1k
rtap25 rail_down d25 1k
rtap26 rail_down d26 1k
rtap27 near_down d27 1k
rtap28 rail_up d28 1k
rtap29 rail_up d29 1k
rtap30 rail_down d30 1k
rtap31 rail_down d31 1k
rtap32 near_down d32 1k

* SAMPLER ARRAY
xarray d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 clock_in q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss sampler_array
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

.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32)

* SOLVER
* KLU gives the same decisions, every q within 1 pV at 12 and 31 ns, in about 20% less time.
.option klu

* A 10 ps step limit resolves the kickback on the 1 kOhm taps. At 50 ps the taps rang by tens
* of millivolts at the clock edge and two 10 mV decisions at ff_hot came out wrong.
.tran 5p 32n 0 10p

.control
run
* EXPECTED
* first decision at 2 ns, second at 22 ns
compose first_expected values 0 1 0 0 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 1 0 0 1 0
compose second_expected values 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1
compose near values 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1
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
  if near[k - 1] eq 1
    let near_errors = near_errors + wrong
  end
  let k = k + 1
end
echo "near_errors = $&near_errors"
echo "decision_errors = $&errors"
.endc

.end
