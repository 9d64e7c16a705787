* sampler: strongarm_ff against vref

.param first_oddlow = 0.89
.param second_oddlow = 0.91
.param first_oddhigh = 0.91
.param second_oddhigh = 0.89
.param first_evenlow = 0.89
.param second_evenlow = 0.91
.param first_evenhigh = 0.91
.param second_evenhigh = 0.89
.param probe_low = 0.875
.param probe_high = 0.925

* SUPPLIES
* The samplers under test, one sampler that repeats its decision and the clock driver have
* their own supplies for the energy figures.
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vclock vdd_clock 0 {vdd}
vhold vdd_hold 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* STOP CLOCK
* 20 ns period, high 9 ns and low 11 ns as the stop edge at 45% duty.
vstop stop_source 0 pwl(0 0 1n 0 1.05n {vdd} 10n {vdd} 10.05n 0 21n 0 21.05n {vdd})
xstopbuffer stop_source vss vss vdd_bench vdd_bench stop sky130_fd_sc_hd__buf_4
cw_stop stop vss 10f
xclock stop sclk vdd_clock vss clock_driver
* The samplers under test sit at the spine's far end, where its edge is slowest.
xspine sclk sclk1 sclk2 sclk3 sclk4 sclk5 sclk6 sclk7 sclk8 sclk9 sclk10 sclk11 sclk12 sclk13 sclk14 sclk15 sclk16 sclk17 sclk18 sclk19 sclk20 sclk21 sclk22 sclk23 sclk24 sclk25 sclk26 sclk27 sclk28 sclk29 sclk30 sclk31 sclk32 vss clock_spine

* REFERENCE
xreference vref vdd vss vref
cw_vref vref vss 20f

* SAMPLERS UNDER TEST
* Each tap holds one level for the first stop edge and another for the second, so every
* decision under test flips the output latch. The 1 kOhm source stands for the tap driver,
* about a kit buffer's output resistance; the starved tap's own aperture is in the dnl bench.
vtap_oddlow source_oddlow 0 pwl(0 {first_oddlow} 15n {first_oddlow} 16n {second_oddlow})
rtap_oddlow source_oddlow tap_oddlow 1k
cw_tap_oddlow tap_oddlow vss 6f
xoddlow sclk32 tap_oddlow vref q_oddlow qb_oddlow vdd_dut vss strongarm_ff
xload_oddlow q_oddlow vss vdd_bench vss vss vdd_bench vdd_bench majority_oddlow sky130_fd_sc_hd__maj3_1
cw_q_oddlow q_oddlow vss 2f

vtap_oddhigh source_oddhigh 0 pwl(0 {first_oddhigh} 15n {first_oddhigh} 16n {second_oddhigh})
rtap_oddhigh source_oddhigh tap_oddhigh 1k
cw_tap_oddhigh tap_oddhigh vss 6f
xoddhigh sclk31 tap_oddhigh vref q_oddhigh qb_oddhigh vdd_dut vss strongarm_ff
xload_oddhigh q_oddhigh vss vdd_bench vss vss vdd_bench vdd_bench majority_oddhigh sky130_fd_sc_hd__maj3_1
cw_q_oddhigh q_oddhigh vss 2f

vtap_evenlow source_evenlow 0 pwl(0 {first_evenlow} 15n {first_evenlow} 16n {second_evenlow})
rtap_evenlow source_evenlow tap_evenlow 1k
cw_tap_evenlow tap_evenlow vss 6f
xevenlow sclk30 vref tap_evenlow q_evenlow qb_evenlow vdd_dut vss strongarm_ff
xload_evenlow q_evenlow vss vdd_bench vss vss vdd_bench vdd_bench majority_evenlow sky130_fd_sc_hd__maj3_1
cw_q_evenlow q_evenlow vss 2f

vtap_evenhigh source_evenhigh 0 pwl(0 {first_evenhigh} 15n {first_evenhigh} 16n {second_evenhigh})
rtap_evenhigh source_evenhigh tap_evenhigh 1k
cw_tap_evenhigh tap_evenhigh vss 6f
xevenhigh sclk29 vref tap_evenhigh q_evenhigh qb_evenhigh vdd_dut vss strongarm_ff
xload_evenhigh q_evenhigh vss vdd_bench vss vss vdd_bench vdd_bench majority_evenhigh sky130_fd_sc_hd__maj3_1
cw_q_evenhigh q_evenhigh vss 2f

* CAPACITANCE AND KICKBACK PROBE
vprobe probe 0 pwl(0 {probe_low} 8n {probe_low} 8.05n {probe_high} 18n {probe_high} 18.05n {probe_low})
xprobe sclk27 probe vref q_probe qb_probe vdd vss strongarm_ff
cw_q_probe q_probe vss 2f

* FULL-SWING SAMPLER
vswing swing_source 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
xswingdriver swing_source vss vss vdd_bench vdd_bench tap_swing sky130_fd_sc_hd__inv_1
cw_tap_swing tap_swing vss 6f
xswing sclk28 tap_swing vref q_swing qb_swing vdd vss strongarm_ff
cw_q_swing q_swing vss 2f

* OTHER SAMPLERS
* The rest of the 32 sit on rail taps, as in a conversion, and load the spine and vref.
xsampler1 sclk1 vss vref q1 qb1 vdd_hold vss strongarm_ff
cw_q1 q1 vss 2f
xsampler2 sclk2 vref vdd q2 qb2 vdd vss strongarm_ff
cw_q2 q2 vss 2f
xsampler3 sclk3 vdd vref q3 qb3 vdd vss strongarm_ff
cw_q3 q3 vss 2f
xsampler4 sclk4 vref vss q4 qb4 vdd vss strongarm_ff
cw_q4 q4 vss 2f
xsampler5 sclk5 vss vref q5 qb5 vdd vss strongarm_ff
cw_q5 q5 vss 2f
xsampler6 sclk6 vref vdd q6 qb6 vdd vss strongarm_ff
cw_q6 q6 vss 2f
xsampler7 sclk7 vdd vref q7 qb7 vdd vss strongarm_ff
cw_q7 q7 vss 2f
xsampler8 sclk8 vref vss q8 qb8 vdd vss strongarm_ff
cw_q8 q8 vss 2f
xsampler9 sclk9 vss vref q9 qb9 vdd vss strongarm_ff
cw_q9 q9 vss 2f
xsampler10 sclk10 vref vdd q10 qb10 vdd vss strongarm_ff
cw_q10 q10 vss 2f
xsampler11 sclk11 vdd vref q11 qb11 vdd vss strongarm_ff
cw_q11 q11 vss 2f
xsampler12 sclk12 vref vss q12 qb12 vdd vss strongarm_ff
cw_q12 q12 vss 2f
xsampler13 sclk13 vss vref q13 qb13 vdd vss strongarm_ff
cw_q13 q13 vss 2f
xsampler14 sclk14 vref vdd q14 qb14 vdd vss strongarm_ff
cw_q14 q14 vss 2f
xsampler15 sclk15 vdd vref q15 qb15 vdd vss strongarm_ff
cw_q15 q15 vss 2f
xsampler16 sclk16 vref vss q16 qb16 vdd vss strongarm_ff
cw_q16 q16 vss 2f
xsampler17 sclk17 vss vref q17 qb17 vdd vss strongarm_ff
cw_q17 q17 vss 2f
xsampler18 sclk18 vref vdd q18 qb18 vdd vss strongarm_ff
cw_q18 q18 vss 2f
xsampler19 sclk19 vdd vref q19 qb19 vdd vss strongarm_ff
cw_q19 q19 vss 2f
xsampler20 sclk20 vref vss q20 qb20 vdd vss strongarm_ff
cw_q20 q20 vss 2f
xsampler21 sclk21 vss vref q21 qb21 vdd vss strongarm_ff
cw_q21 q21 vss 2f
xsampler22 sclk22 vref vdd q22 qb22 vdd vss strongarm_ff
cw_q22 q22 vss 2f
xsampler23 sclk23 vdd vref q23 qb23 vdd vss strongarm_ff
cw_q23 q23 vss 2f
xsampler24 sclk24 vref vss q24 qb24 vdd vss strongarm_ff
cw_q24 q24 vss 2f
xsampler25 sclk25 vss vref q25 qb25 vdd vss strongarm_ff
cw_q25 q25 vss 2f
xsampler26 sclk26 vref vdd q26 qb26 vdd vss strongarm_ff
cw_q26 q26 vss 2f

* Timed runs keep a 20 ps step limit. At 100 ps resolve_ps read 15 ps long against a 10 ps run.
.tran 1p 22.2n 0 20p

.control
set num_threads=1

* OPERATING POINT
op
let vref_dc = v(vref)
set vr = "$&vref_dc"
let vref_offset_mv = (vref_dc - v(vdd) / 2) * 1000
print vref_offset_mv

* RESOLUTION AT 10 MV
let level = $vr - 0.01
alterparam first_oddlow = $&level
alterparam second_oddhigh = $&level
alterparam first_evenlow = $&level
alterparam second_evenhigh = $&level
let level = $vr + 0.01
alterparam second_oddlow = $&level
alterparam first_oddhigh = $&level
alterparam second_evenlow = $&level
alterparam first_evenhigh = $&level
let level = $vr - 0.025
alterparam probe_low = $&level
let level = $vr + 0.025
alterparam probe_high = $&level
reset
tran 1p 22.2n 0 20p

let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran tstop when v(stop)=$&half rise=2
meas tran trise10 when v(sclk32)=$&low rise=2
meas tran trise90 when v(sclk32)=$&high rise=2
meas tran tfall90 when v(sclk32)=$&high fall=1
meas tran tfall10 when v(sclk32)=$&low fall=1
let clock_edge_ps = max(trise90 - trise10, tfall10 - tfall90) * 1e12
print clock_edge_ps

* Each decision is timed from the 50% crossing of its own sampler's clock node.
meas tran tclk_oddlow when v(sclk32)=$&half rise=2
meas tran tclk_oddhigh when v(sclk31)=$&half rise=2
meas tran tclk_evenlow when v(sclk30)=$&half rise=2
meas tran tclk_evenhigh when v(sclk29)=$&half rise=2
meas tran tclk_swing when v(sclk28)=$&half rise=2
let clock_delay_ps = (tclk_oddlow - tstop) * 1e12
print clock_delay_ps

* Odd samplers end with q high when their tap rose above vref, even samplers with q low.
meas tran tq_oddlow when v(q_oddlow)=$&half rise=1 td=20.5n
meas tran tq_oddhigh when v(q_oddhigh)=$&half fall=1 td=20.5n
meas tran tq_evenlow when v(q_evenlow)=$&half fall=1 td=20.5n
meas tran tq_evenhigh when v(q_evenhigh)=$&half rise=1 td=20.5n
let resolve_ps = max(max(tq_oddlow - tclk_oddlow, tq_oddhigh - tclk_oddhigh), max(tq_evenlow - tclk_evenlow, tq_evenhigh - tclk_evenhigh)) * 1e12
print resolve_ps
meas tran tq_swing when v(q_swing)=$&half rise=1 td=20.5n
let clk_to_q_ps = (tq_swing - tclk_swing) * 1e12
print clk_to_q_ps

* INPUT CAPACITANCE AND KICKBACK
* The probe source's current rings from step to step, which meas integ sums unevenly, so the
* charge is read from the integrated vector.
let probe_charge = integ(i(vprobe))
meas tran charge_before_eval find probe_charge at=7.9n
meas tran charge_after_eval find probe_charge at=8.6n
meas tran charge_before_reset find probe_charge at=17.9n
meas tran charge_after_reset find probe_charge at=18.6n
let input_cap_eval_ff = abs(charge_after_eval - charge_before_eval) / 0.05 * 1e15
let input_cap_reset_ff = abs(charge_after_reset - charge_before_reset) / 0.05 * 1e15
print input_cap_eval_ff input_cap_reset_ff
* Kickback is the largest charge the probe's source returns to hold the input during the
* decision, and its time shift on a tap slewing 15 mV/ps into 8 fF (120 uA).
meas tran charge_start find probe_charge at=20.9n
let window = (time ge 20.9n) * (time le 21.7n)
let kickback_fc = vecmax(abs(probe_charge - charge_start) * window) * 1e15
let kickback_ps = kickback_fc / 0.12
print kickback_fc kickback_ps

* REFERENCE SETTLING
* The samplers return their kickback charge within each cycle. With a time constant far
* longer than the period, the error left before a stop edge is 9/20 of the step that one
* rising edge leaves on vref, which bounds the error at any shorter time constant.
meas tran vref_before find v(vref) at=0.95n
meas tran vref_after find v(vref) at=3n
let vref_step_mv = (vref_after - vref_before) * 1000
let vref_error_mv = abs(vref_step_mv) * 9 / 20
meas tran vref_top max v(vref) from=21n to=21.7n
meas tran vref_bottom min v(vref) from=21n to=21.7n
meas tran vref_edge find v(vref) at=20.95n
let vref_bump_mv = max(abs(vref_top - vref_edge), abs(vref_bottom - vref_edge)) * 1000
print vref_step_mv vref_error_mv vref_bump_mv

* ENERGY
* One reset and one decision that flips the latch, per sampler; the clock figure is the driver and spine per stop edge.
meas tran charge_dut integ i(vdut) from=9.5n to=22.2n
meas tran charge_clock integ i(vclock) from=9.5n to=22.2n
meas tran charge_hold integ i(vhold) from=9.5n to=22.2n
let energy_fj = -charge_dut * v(vdd)[0] / 4 * 1e15
let energy_hold_fj = -charge_hold * v(vdd)[0] * 1e15
let clock_energy_pj = -charge_clock * v(vdd)[0] * 1e12
print energy_fj energy_hold_fj clock_energy_pj

* The run's last point can fall just short of 22.2 ns, where find fails (seen at ss_cold).
meas tran final_oddlow find v(q_oddlow) at=22.1n
meas tran final_oddhigh find v(q_oddhigh) at=22.1n
meas tran final_evenlow find v(q_evenlow) at=22.1n
meas tran final_evenhigh find v(q_evenhigh) at=22.1n
let decision_errors_10mv = (final_oddlow lt half) + (final_oddhigh gt half) + (final_evenlow gt half) + (final_evenhigh lt half)
print decision_errors_10mv

* DECISIONS AT 1 MV
let level = $vr - 0.001
alterparam first_oddlow = $&level
alterparam second_oddhigh = $&level
alterparam first_evenlow = $&level
alterparam second_evenhigh = $&level
let level = $vr + 0.001
alterparam second_oddlow = $&level
alterparam first_oddhigh = $&level
alterparam second_evenlow = $&level
alterparam first_evenhigh = $&level
reset
tran 1p 22.2n 0 20p
let half = v(vdd)[0] / 2
meas tran final_oddlow find v(q_oddlow) at=22.1n
meas tran final_oddhigh find v(q_oddhigh) at=22.1n
meas tran final_evenlow find v(q_evenlow) at=22.1n
meas tran final_evenhigh find v(q_evenhigh) at=22.1n
let decision_errors = (final_oddlow lt half) + (final_oddhigh gt half) + (final_evenlow gt half) + (final_evenhigh lt half)
print decision_errors

* OFFSET
* Bisection over tap minus vref, 10 steps from +/-64 mV so that mismatch samples stay inside,
* each sampler after a decision 100 mV the other way.
let level = $vr - 0.1
alterparam first_oddlow = $&level
alterparam first_evenlow = $&level
let level = $vr + 0.1
alterparam first_oddhigh = $&level
alterparam first_evenhigh = $&level
set low_oddlow = -0.064
set high_oddlow = 0.064
set low_oddhigh = -0.064
set high_oddhigh = 0.064
set low_evenlow = -0.064
set high_evenlow = 0.064
set low_evenhigh = -0.064
set high_evenhigh = 0.064
repeat 10
  let middle = ($low_oddlow + $high_oddlow) / 2 + $vr
  alterparam second_oddlow = $&middle
  let middle = ($low_oddhigh + $high_oddhigh) / 2 + $vr
  alterparam second_oddhigh = $&middle
  let middle = ($low_evenlow + $high_evenlow) / 2 + $vr
  alterparam second_evenlow = $&middle
  let middle = ($low_evenhigh + $high_evenhigh) / 2 + $vr
  alterparam second_evenhigh = $&middle
  reset
  tran 1p 22.2n 0 50p
  let half = v(vdd)[0] / 2

  * A tap above the switching point sets q on an odd sampler and clears it on an even one.
  let middle = ($low_oddlow + $high_oddlow) / 2
  if v(q_oddlow)[length(time) - 1] gt half
    set high_oddlow = "$&middle"
  else
    set low_oddlow = "$&middle"
  end
  let middle = ($low_oddhigh + $high_oddhigh) / 2
  if v(q_oddhigh)[length(time) - 1] gt half
    set high_oddhigh = "$&middle"
  else
    set low_oddhigh = "$&middle"
  end
  let middle = ($low_evenlow + $high_evenlow) / 2
  if v(q_evenlow)[length(time) - 1] lt half
    set high_evenlow = "$&middle"
  else
    set low_evenlow = "$&middle"
  end
  let middle = ($low_evenhigh + $high_evenhigh) / 2
  if v(q_evenhigh)[length(time) - 1] lt half
    set high_evenhigh = "$&middle"
  else
    set low_evenhigh = "$&middle"
  end
end

* Offsets are input-referred (inp minus inn) at the switching point; tap_offset_mv is tap minus vref.
let switch_oddlow = ($low_oddlow + $high_oddlow) / 2
let switch_oddhigh = ($low_oddhigh + $high_oddhigh) / 2
let switch_evenlow = -($low_evenlow + $high_evenlow) / 2
let switch_evenhigh = -($low_evenhigh + $high_evenhigh) / 2
let offset_mv = (switch_oddlow + switch_oddhigh + switch_evenlow + switch_evenhigh) / 4 * 1000
let tap_offset_mv = (switch_oddlow + switch_oddhigh - switch_evenlow - switch_evenhigh) / 4 * 1000
let hysteresis_mv = max(abs(switch_oddlow - switch_oddhigh), abs(switch_evenlow - switch_evenhigh)) * 1000
let offset_oddlow_mv = switch_oddlow * 1000
let offset_oddhigh_mv = switch_oddhigh * 1000
let offset_evenlow_mv = switch_evenlow * 1000
let offset_evenhigh_mv = switch_evenhigh * 1000
print offset_oddlow_mv offset_oddhigh_mv offset_evenlow_mv offset_evenhigh_mv
print offset_mv tap_offset_mv hysteresis_mv
.endc
.end
