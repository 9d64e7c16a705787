.subckt bias_mirror ibias range vbn vbp vdd vss

* The diodes and the replica are fingers of the line's 0.5/0.15 unit, so each ratio is a whole
* count. The NMOS diode's 2 units set 60/2 times its current in a cell's 60-unit starve, and its
* 138 units set 60/138 times at twice the current. That current ratio of 34.5 gives a delay ratio
* near 4 (walk bench), because each stage keeps an intrinsic delay that the current does not
* scale. The pin's 20 uA is first multiplied by long devices, because a diode of a few units
* mismatches by tens of percent.

* RANGE
xrbn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two switch gates
xrbp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* FRONT MIRROR
* Output fingers are 4/2 um, long enough to match within 1%. The input fingers are short on
* purpose: a short device's threshold moves more with process, so at ss_cold the outputs carry
* about 10% more than with a long input, and at ff_hot about 5% less. At 0.25 um they carry
* about 8% more than at 0.5 um at every corner. At 0.15 um they fell by a fifth, and a 1 um input
* made the coarse line 12% slower at ss_cold. An input of 32/0.5 um, four times the area at the
* same W/L, put the range ratio at 5.6.
xfin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fingers of 4/0.25 um at 5 uA, pin at 0.68 V at tt, 0.74 V at ss_cold
xfoutp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 55 uA into the PMOS diode at tt
xfoutr front_p ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 22 uA into the PMOS front diode at tt
xfpin front_p front_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 fingers, front_p at 0.21 V in coarse at ss_cold; 8 left vbp 1.18 mV from final 80 ns after the change to fine at ff_hot
xfpout vbn front_p vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=2 nf=19 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 104 uA into the NMOS diode at tt in fine, 208 in coarse

* COARSE FRONT OUTPUTS
* The coarse mirror runs at twice the current on twice the units to halve the variance of the
* coarse LSB. The extra outputs are switched at their drains, because their gates switched onto
* the pin would share charge that only the pin's 20 uA can restore.
xfoutpc vbp_coarse ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as xfoutp, 55 uA more in coarse
xfoutrc front_coarse ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xfoutr, 22 uA more in coarse
xsfp vbp range vbp_coarse vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops 0.3 V at tt and 0.2 V at ss_cold, which leaves the output at least 0.6 V
xsfr front_p range front_coarse vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops under 0.05 V

* NMOS DIODE
* The coarse units are switched at their gates, so no switch carries diode current.
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 4 the drawn line's fine LSB was 52 ps at tt
xdnc vbn gate_n vss vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=136 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 136 more in coarse, 138 in all
xsnon gate_n range vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no DC current
xsnoff gate_n range_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* PMOS DIODE
* Part of the PMOS diode current comes from a replica of the NMOS diode and the rest from the
* front mirror. The replica's drain sits at vbp, so its share rises at ff_hot and falls at
* ss_cold (44% at ss_cold, 52% at tt and 60% at ff_hot in coarse, 62% at tt in fine). On the
* schematic line a full replica put the range ratio 0.75 lower at ff_hot than at ss_cold, and the
* front mirror alone put it 0.25 higher.
xrn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 1 the fine LSB was 1 ps longer
xrnc vbp gate_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=60 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 62 in all
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 units; 4 left vbp 1.8 mV from final 80 ns after the change to fine
xdpc vbp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=123 l=0.15 nf=246 ad=35.67 as=35.67 pd=246.58 ps=246.58 $ 246 more in coarse, 252 in all
xspon gate_p range_b vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no DC current
xspnon gate_p range vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes vbp where the PMOS alone is too weak (ss_cold)
xspoff gate_p range vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* DECOUPLING
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the line's gate-drain kick
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF against the line's gate-drain kick

.ends bias_mirror
