.subckt edge_conditioner ref fb start stop vdd vss

* START CHAIN
xstart1n start1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit stage, sets the 1.6 fF pin load
xstart1p start1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit stage
xstart2n start2 start1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fanout 1.8
xstart2p start2 start1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 1.8
xstart3n start3 start2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fanout 1.8
xstart3p start3 start2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout 1.8
xstart4n start start3 vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ drives about 16 fF at fanout 1.7
xstart4p start start3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ p/n 2.5, rise edge under 60 ps at ss_cold

* STOP CHAIN
xstop1n stop1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit stage, sets the 1.6 fF pin load
xstop1p stop1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit stage
xstop2n stop2 stop1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ fanout 1.8
xstop2p stop2 stop1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 1.8
xstop3n stop3 stop2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fanout 1.8
xstop3p stop3 stop2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout 1.8
xstop4n stop stop3 vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 $ drives about 16 fF at fanout 1.7
xstop4p stop stop3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ p/n 2.5, rise edge under 60 ps at ss_cold

* STOP DUMMY LOAD
* The front dummy cell of the drawn line (6/2.4 um inverter with its wiring) loads start about
* 2 fF more than the clock driver, the output register and their wiring load stop.
xdummyn dummy stop vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 2 fF, start load less stop load
xdummyp dummy stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 2 fF, start load less stop load

.ends edge_conditioner
