.subckt clock_driver in out vdd vss

* TAPERED INVERTERS
* Sized for 32 samplers of 6.5 fF of clock gate each on the metal4 spine (1.43 fF a slice), about
* 255 fF in all. For another load per sampler, scale stages 3 and 4 by (load + 1.43 fF)/7.9 fF
* and keep their 32 fingers: the dnl and model benches clock each sampler from one finger of each
* (benches/sampler_clock.inc), and a test holds those copies to 1/32 of these devices.
xstage1n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 3 fF on the conditioner's stop node
xstage1p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ about 3 fF on the conditioner's stop node
xstage2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 6 from the fixed first stage
xstage2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 6 from the fixed first stage
xstage3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=32 ad=2.784 as=2.958 pd=28.48 ps=30.26 $ fanout 4.8
xstage3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.15 nf=32 ad=5.568 as=5.916 pd=47.68 ps=50.66 $ fanout 4.8
xstage4n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ spine edge 49 ps at ss_cold against 60
xstage4p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ spine edge 49 ps at ss_cold against 60

.ends clock_driver
