.subckt clock_driver in out vdd vss

* TAPERED INVERTERS
xstage1n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.6 fF on the conditioner's stop node
xstage1p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2.6 fF on the conditioner's stop node
xstage2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 3
xstage2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of 3
xstage3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of 3
xstage3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ taper of 3
xstage4n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=18.0 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ spine of 32 sampler clocks and 32 fF, edge under 60 ps at ss_cold
xstage4p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=36.0 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ spine of 32 sampler clocks and 32 fF, edge under 60 ps at ss_cold

.ends clock_driver
