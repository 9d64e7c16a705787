* kerf-tdc sampler clocks: the dnl bench's copies against the clock driver and spine

.include benches/sampler_clock.inc

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
.csparam half={vdd/2}
.csparam supply={vdd}

* SPINE
* Samplers on rail taps, as between conversions.
vclock_src clock_src 0 pwl(0 0 2n 0 2.05n {vdd})
xbuf_clock clock_src vss vss vdd_bench vdd_bench clock_in sky130_fd_sc_hd__buf_4
xclock clock_in sclk vdd vss clock_driver
xspine sclk sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 sclk12 sclk13 sclk14 sclk15 sclk16 sclk17 sclk18 sclk19 sclk20 sclk21 sclk22 sclk23 sclk24 sclk25 sclk26 sclk27 sclk28 sclk29 sclk30 sclk31 sclk32 vss clock_spine
xreference vref vdd vss vref
cw_vref vref vss 20f
xs1 sclk1 vdd vref q1 qb1 vdd vss strongarm_ff
xs2 sclk2 vref vdd q2 qb2 vdd vss strongarm_ff
xs3 sclk3 vss vref q3 qb3 vdd vss strongarm_ff
xs4 sclk4 vref vss q4 qb4 vdd vss strongarm_ff
xs5 sclk5 vdd vref q5 qb5 vdd vss strongarm_ff
xs6 sclk6 vref vdd q6 qb6 vdd vss strongarm_ff
xs7 sclk7 vss vref q7 qb7 vdd vss strongarm_ff
xs8 sclk8 vref vss q8 qb8 vdd vss strongarm_ff
xs9 sclk9 vdd vref q9 qb9 vdd vss strongarm_ff
xs10 sclk10 vref vdd q10 qb10 vdd vss strongarm_ff
xs11 sclk11 vss vref q11 qb11 vdd vss strongarm_ff
xs12 sclk12 vref vss q12 qb12 vdd vss strongarm_ff
xs13 sclk13 vdd vref q13 qb13 vdd vss strongarm_ff
xs14 sclk14 vref vdd q14 qb14 vdd vss strongarm_ff
xs15 sclk15 vss vref q15 qb15 vdd vss strongarm_ff
xs16 sclk16 vref vss q16 qb16 vdd vss strongarm_ff
xs17 sclk17 vdd vref q17 qb17 vdd vss strongarm_ff
xs18 sclk18 vref vdd q18 qb18 vdd vss strongarm_ff
xs19 sclk19 vss vref q19 qb19 vdd vss strongarm_ff
xs20 sclk20 vref vss q20 qb20 vdd vss strongarm_ff
xs21 sclk21 vdd vref q21 qb21 vdd vss strongarm_ff
xs22 sclk22 vref vdd q22 qb22 vdd vss strongarm_ff
xs23 sclk23 vss vref q23 qb23 vdd vss strongarm_ff
xs24 sclk24 vref vss q24 qb24 vdd vss strongarm_ff
xs25 sclk25 vdd vref q25 qb25 vdd vss strongarm_ff
xs26 sclk26 vref vdd q26 qb26 vdd vss strongarm_ff
xs27 sclk27 vss vref q27 qb27 vdd vss strongarm_ff
xs28 sclk28 vref vss q28 qb28 vdd vss strongarm_ff
xs29 sclk29 vdd vref q29 qb29 vdd vss strongarm_ff
xs30 sclk30 vref vdd q30 qb30 vdd vss strongarm_ff
xs31 sclk31 vss vref q31 qb31 vdd vss strongarm_ff
xs32 sclk32 vref vss q32 qb32 vdd vss strongarm_ff

* COPIES
* One common ramp stands for the driver's stage 1 output, as in benches/taps.inc. Each copy's
* sampler has both inputs at vref, as a sampler has at its threshold in the dnl and model benches.
* A copy drives its own sampler alone, while the spine sees the mean of 32, so a copy on a rail tap
* would take that tap's clock charge instead of the mean.
.param ramp=120p
vcopy copy_in 0 pwl(0 {vdd} 2.1n {vdd} {2.1n+ramp} 0)
xreference_copy vref_copy vdd vss vref
cw_vref_copy vref_copy vss 20f
xclock1 copy_in clk1 vdd vss sampler_clock length=25.9
xcopy1 clk1 vref_copy vref_copy p1 pb1 vdd vss strongarm_ff
xclock2 copy_in clk2 vdd vss sampler_clock length=51.0
xcopy2 clk2 vref_copy vref_copy p2 pb2 vdd vss strongarm_ff
xclock3 copy_in clk3 vdd vss sampler_clock length=75.2
xcopy3 clk3 vref_copy vref_copy p3 pb3 vdd vss strongarm_ff
xclock4 copy_in clk4 vdd vss sampler_clock length=98.7
xcopy4 clk4 vref_copy vref_copy p4 pb4 vdd vss strongarm_ff
xclock5 copy_in clk5 vdd vss sampler_clock length=121.3
xcopy5 clk5 vref_copy vref_copy p5 pb5 vdd vss strongarm_ff
xclock6 copy_in clk6 vdd vss sampler_clock length=143.2
xcopy6 clk6 vref_copy vref_copy p6 pb6 vdd vss strongarm_ff
xclock7 copy_in clk7 vdd vss sampler_clock length=164.2
xcopy7 clk7 vref_copy vref_copy p7 pb7 vdd vss strongarm_ff
xclock8 copy_in clk8 vdd vss sampler_clock length=184.4
xcopy8 clk8 vref_copy vref_copy p8 pb8 vdd vss strongarm_ff
xclock9 copy_in clk9 vdd vss sampler_clock length=203.8
xcopy9 clk9 vref_copy vref_copy p9 pb9 vdd vss strongarm_ff
xclock10 copy_in clk10 vdd vss sampler_clock length=222.4
xcopy10 clk10 vref_copy vref_copy p10 pb10 vdd vss strongarm_ff
xclock11 copy_in clk11 vdd vss sampler_clock length=240.2
xcopy11 clk11 vref_copy vref_copy p11 pb11 vdd vss strongarm_ff
xclock12 copy_in clk12 vdd vss sampler_clock length=257.2
xcopy12 clk12 vref_copy vref_copy p12 pb12 vdd vss strongarm_ff
xclock13 copy_in clk13 vdd vss sampler_clock length=273.4
xcopy13 clk13 vref_copy vref_copy p13 pb13 vdd vss strongarm_ff
xclock14 copy_in clk14 vdd vss sampler_clock length=288.8
xcopy14 clk14 vref_copy vref_copy p14 pb14 vdd vss strongarm_ff
xclock15 copy_in clk15 vdd vss sampler_clock length=303.3
xcopy15 clk15 vref_copy vref_copy p15 pb15 vdd vss strongarm_ff
xclock16 copy_in clk16 vdd vss sampler_clock length=317.1
xcopy16 clk16 vref_copy vref_copy p16 pb16 vdd vss strongarm_ff
xclock17 copy_in clk17 vdd vss sampler_clock length=330.0
xcopy17 clk17 vref_copy vref_copy p17 pb17 vdd vss strongarm_ff
xclock18 copy_in clk18 vdd vss sampler_clock length=342.1
xcopy18 clk18 vref_copy vref_copy p18 pb18 vdd vss strongarm_ff
xclock19 copy_in clk19 vdd vss sampler_clock length=353.5
xcopy19 clk19 vref_copy vref_copy p19 pb19 vdd vss strongarm_ff
xclock20 copy_in clk20 vdd vss sampler_clock length=364.0
xcopy20 clk20 vref_copy vref_copy p20 pb20 vdd vss strongarm_ff
xclock21 copy_in clk21 vdd vss sampler_clock length=373.7
xcopy21 clk21 vref_copy vref_copy p21 pb21 vdd vss strongarm_ff
xclock22 copy_in clk22 vdd vss sampler_clock length=382.6
xcopy22 clk22 vref_copy vref_copy p22 pb22 vdd vss strongarm_ff
xclock23 copy_in clk23 vdd vss sampler_clock length=390.7
xcopy23 clk23 vref_copy vref_copy p23 pb23 vdd vss strongarm_ff
xclock24 copy_in clk24 vdd vss sampler_clock length=398.0
xcopy24 clk24 vref_copy vref_copy p24 pb24 vdd vss strongarm_ff
xclock25 copy_in clk25 vdd vss sampler_clock length=404.4
xcopy25 clk25 vref_copy vref_copy p25 pb25 vdd vss strongarm_ff
xclock26 copy_in clk26 vdd vss sampler_clock length=410.1
xcopy26 clk26 vref_copy vref_copy p26 pb26 vdd vss strongarm_ff
xclock27 copy_in clk27 vdd vss sampler_clock length=414.9
xcopy27 clk27 vref_copy vref_copy p27 pb27 vdd vss strongarm_ff
xclock28 copy_in clk28 vdd vss sampler_clock length=419.0
xcopy28 clk28 vref_copy vref_copy p28 pb28 vdd vss strongarm_ff
xclock29 copy_in clk29 vdd vss sampler_clock length=422.2
xcopy29 clk29 vref_copy vref_copy p29 pb29 vdd vss strongarm_ff
xclock30 copy_in clk30 vdd vss sampler_clock length=424.7
xcopy30 clk30 vref_copy vref_copy p30 pb30 vdd vss strongarm_ff
xclock31 copy_in clk31 vdd vss sampler_clock length=426.3
xcopy31 clk31 vref_copy vref_copy p31 pb31 vdd vss strongarm_ff
xclock32 copy_in clk32 vdd vss sampler_clock length=427.1
xcopy32 clk32 vref_copy vref_copy p32 pb32 vdd vss strongarm_ff

.save v(clock_in) v(copy_in) v(sclk1) v(clk1) v(sclk2) v(clk2) v(sclk3) v(clk3) v(sclk4) v(clk4) v(sclk5) v(clk5) v(sclk6) v(clk6) v(sclk7) v(clk7) v(sclk8) v(clk8) v(sclk9) v(clk9) v(sclk10) v(clk10) v(sclk11) v(clk11) v(sclk12) v(clk12) v(sclk13) v(clk13) v(sclk14) v(clk14) v(sclk15) v(clk15) v(sclk16) v(clk16) v(sclk17) v(clk17) v(sclk18) v(clk18) v(sclk19) v(clk19) v(sclk20) v(clk20) v(sclk21) v(clk21) v(sclk22) v(clk22) v(sclk23) v(clk23) v(sclk24) v(clk24) v(sclk25) v(clk25) v(sclk26) v(clk26) v(sclk27) v(clk27) v(sclk28) v(clk28) v(sclk29) v(clk29) v(sclk30) v(clk30) v(sclk31) v(clk31) v(sclk32) v(clk32)

.control
set num_threads=1
tran 1p 3.2n 0 2p

* EDGE TIMES
* 10, 50 and 90% of each sampler's clock on the spine and on its copy
let real = vector(96)
let copy = vector(96)
let k = 1
while k le 32
  let j = 0
  while j lt 3
    let level = supply * (0.1 + 0.4*j)
    unlet spine_time
    unlet copy_time
    meas tran spine_time when v(sclk$&k)=$&level rise=1
    meas tran copy_time when v(clk$&k)=$&level rise=1
    let real[3*(k - 1) + j] = spine_time
    let copy[3*(k - 1) + j] = copy_time
    let j = j + 1
  end
  let k = k + 1
end

* COMPARISON
* The copies start from stage 1's output, not the driver's input, so one common shift is taken
* out; what is left is the error in each clock's shape and in its place along the spine.
let shift = mean(copy - real)
let error = copy - real - shift
let copy_error_ps = max(abs(vecmax(error)), abs(vecmin(error))) * 1e12
meas tran t_in when v(clock_in)=$&half rise=1
let first = real[1]
let last = real[94]
let spine_skew_ps = (last - first) * 1e12
let spine_edge_ps = (real[95] - real[93]) * 1e12
let copy_skew_ps = (copy[94] - copy[1]) * 1e12
let copy_edge_ps = (copy[95] - copy[93]) * 1e12
let spine_delay_ps = (first - t_in) * 1e12
let copy_shift_ps = shift * 1e12
echo "spine_delay_ps = $&spine_delay_ps"
echo "spine_skew_ps = $&spine_skew_ps"
echo "spine_edge_ps = $&spine_edge_ps"
echo "copy_skew_ps = $&copy_skew_ps"
echo "copy_edge_ps = $&copy_edge_ps"
echo "copy_shift_ps = $&copy_shift_ps"
echo "copy_error_ps = $&copy_error_ps"
.endc

.end
