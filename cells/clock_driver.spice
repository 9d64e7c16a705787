.subckt clock_driver in out vdd vss

* TAPERED INVERTERS
xstage1n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 3 fF on the conditioner's stop node
xstage1p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ about 3 fF on the conditioner's stop node
xstage2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper of 3.5
xstage2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ taper of 3.5
xstage3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper of 3.5
xstage3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ taper of 3.5
xstage4n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 32 sampler clocks and 32 fF of spine, edge under 60 ps at ss_cold
xstage4p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=52.0 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 32 sampler clocks and 32 fF of spine, edge under 60 ps at ss_cold

.ends clock_driver
