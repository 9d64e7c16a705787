* One sampler's clock, a copy of the clock driver and spine as that sampler sees them. Stages 3 and
* 4 are one finger each, 1/32 of the driver's, with one sampler and its slice of spine on the
* output, as the spine loads the driver. Stage 2 is a minimum inverter, 1/9.5 of the driver's,
* whose 6 fF stands for the rest of its fanout (4.3 um of stage-3 gate), so its edge follows the
* corner. The input stands for stage 1's output and falls as the clock rises.
*
* The converter has one driver for all its samplers, so the driver's mismatch is common to them,
* while each copy would draw its own. In the kit's models mult divides only the mismatch term
* (by its square root) and does not multiply the device, so mult=1e6 leaves each copy without
* mismatch. Without it the 32 clocks spread over 14 to 21 ps under mismatch at tt.
*
* The input reaches the copy through the kit's metal4 resistor into 100 fF, a delay equal to the
* spine's Elmore delay to this sampler, so it follows the corner and temperature as the spine does.
* The length is 10.2 um times the number of samplers that the spine's segments up to this one
* carry (32 + 31 + ...), times 7.93 fF (a sampler and its slice of spine) over 100 fF. A resistor
* between stage 4 and the sampler would shield stage 4's load and speed it up by about half the
* delay, so it sits ahead of the copy.
.subckt sampler_clock in clk vdd vss length=25.9
rdelay in gate sky130_fd_pr__res_generic_m4 w=2 l={length}
cdelay gate vss 100f
xstage2n stage2 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1e6
xstage2p stage2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1e6
cfanout stage2 vss 6f
xstage3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.092438 pd=0.89 ps=0.945625 mult=1e6
xstage3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.184875 pd=1.49 ps=1.583125 mult=1e6
xstage4n clk stage3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.308125 pd=2.29 ps=2.433125 mult=1e6
xstage4p clk stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.61625 pd=4.29 ps=4.558125 mult=1e6
cw_spine clk vss 1.43f
.ends sampler_clock
