* edge conditioner: chain delay match and pin capacitance with real loads

.subckt load_inverter in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends load_inverter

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
* The front dummy delay cell is stood in for by its inverter pair without the starving devices.
xfrontdummy start frontout vdd vss load_inverter wn=1.6 wp=4
xfrontnext frontout frontnext vdd vss load_inverter wn=1.6 wp=4
cfrontwire frontout vss 1f
cstartwire start vss 2f

* STOP LOAD
xclock stop sclk vdd vss clock_driver
csclkwire sclk vss 32f
xregister0 stop vss vdd vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xregister1 stop vdd vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xregister2 stop vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xregister3 stop vdd vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xregister4 stop vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xregister5 stop vdd vdd vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
cstopwire stop vss 5f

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
