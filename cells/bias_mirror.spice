.subckt bias_mirror ibias range vbn vbp vdd vss

* The diodes and the copies are fingers of the line's 0.5/0.15 unit, so each ratio is a whole
* count. In fine, the NMOS diode's 2 units set 60/2 times its current in a cell's 60-unit starve,
* and the fine LSB is mostly the unstarved inverter delay. The pin's 20 uA is first multiplied by
* long devices, because a diode of a few units mismatches by tens of percent.
* In coarse, a starved stage waits for its input to reach the inverter's threshold, so at a fixed
* current the coarse LSB falls about 25% from -40 to 85 C while the fine LSB stays put. The coarse
* current therefore comes mostly from tracking devices with their gates at the rails, which carry
* less when the inverter is slow or hot; the bench gives under a quarter of it.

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
xfpout fine_n front_p vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=2 nf=19 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 104 uA into the NMOS diode at tt in fine
xsfine vbn range fine_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens in coarse, where the copy of vbp feeds the NMOS diode alone

* COARSE FRONT OUTPUT
* Switched at its drain, because its gate switched onto the pin would share charge that only the
* pin's 20 uA can restore.
xfoutpc vbp_coarse ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as xfoutp, 55 uA more in coarse
xsfp vbp range vbp_coarse vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops 0.3 V at tt and 0.2 V at ss_cold, which leaves the output at least 0.6 V

* TRACKING DEVICES
* On in coarse only, with their gates at the rails through range and range_b. The NMOS add to the
* PMOS diode's current and the long PMOS takes from it. The short NMOS follows the inverter's drive
* with process, the long NMOS adds the mobility's fall with heat, and the PMOS, whose current rises
* with heat and supply, cancels most of the supply slope. Sized on the walk's twelve supply and
* temperature ends; a change of 2 of the 46 PMOS units moves the range ratio by about 2.5%.
xtrack_short vbp range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 103 uA at tt
xtrack_long vbp range vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=9 ad=1.305 as=1.305 pd=14.22 ps=14.22 $ 9 units of 0.5/2, 290 uA at tt
xtrack_p vbp range_b vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=2 nf=46 ad=6.67 as=6.67 pd=72.68 ps=72.68 $ 46 units of 0.5/2, 290 uA at tt

* NMOS DIODE
* The coarse units are switched at their gates, so no switch carries diode current.
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 4 the drawn line's fine LSB was 52 ps at tt
xdnc vbn gate_n vss vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=136 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 136 more in coarse, 138 in all
xsnon gate_n range vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries no DC current
xsnoff gate_n range_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* PMOS DIODE
* In fine, part of the PMOS diode current comes from a copy of the NMOS diode and the rest from the
* front mirror. In coarse the tracking devices set it, and a PMOS copy of it feeds the NMOS diode,
* so both bias rails follow one tracked current. The NMOS copy has no coarse units, because with
* the PMOS copy they would close a loop.
xrn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units; with 1 the fine LSB was 1 ps longer
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 units; 4 left vbp 1.8 mV from final 80 ns after the change to fine
xdpc vbp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=123 l=0.15 nf=246 ad=35.67 as=35.67 pd=246.58 ps=246.58 $ 246 more in coarse, 252 in all
xcopy vbn gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=85 l=0.15 nf=170 ad=24.65 as=24.65 pd=170.58 ps=170.58 $ 170 of the diode's 252 units into the NMOS diode in coarse
xspon gate_p range_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no DC current; 4 units, as one left gate_p 9 mV behind vbp 80 ns after the change to coarse at ss_cold
xspnon gate_p range vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vbp where the PMOS alone is too weak (ss_cold)
xspoff gate_p range vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the coarse units off in fine

* DECOUPLING
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the line's gate-drain kick
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF against the line's gate-drain kick

.ends bias_mirror
