.subckt clock_driver in out vdd vss

* TAPERED INVERTERS
xstage1n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 3 fF on the conditioner's stop node
xstage1p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ about 3 fF on the conditioner's stop node
xstage2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ taper of 4.9
xstage2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ taper of 4.9
xstage3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ taper of 5, fast fall into the last PMOS
xstage3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=32.0 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ taper of 5
xstage4n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=50.0 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 32 StrongARM tails (3.8 um of gate each) and 32 fF of spine
xstage4p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=110.0 l=0.15 ad=31.9 as=31.9 pd=220.58 ps=220.58 $ 49 to 56 ps rising edge at the samplers over the three corners

.ends clock_driver
