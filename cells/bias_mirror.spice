.subckt bias_mirror ibias range vbn vbp vdd vss

* RANGE
xrbn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFERENCE DIODE
xdf ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdc diode_extra ibias vss vss sky130_fd_pr__nfet_01v8 w=7.98 l=0.15 nf=19 ad=2.3142 as=2.3142 pd=16.54 ps=16.54
xsd ibias range diode_extra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrap ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=0.5

* REPLICA
xrf vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrc replica_extra vbn vss vss sky130_fd_pr__nfet_01v8 w=15.96 l=0.15 nf=38 ad=4.6284 as=4.6284 pd=32.5 ps=32.5
xsr vbp range replica_extra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpc pmos_extra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31.92 l=0.15 nf=76 ad=9.2568 as=9.2568 pd=64.42 ps=64.42
xsp vbp range_b pmos_extra vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends bias_mirror
