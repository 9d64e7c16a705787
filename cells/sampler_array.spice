.subckt sampler_array d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 stop q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss

* CLOCK DRIVER
* Tapered inverters for the drawn clock load, 6.5 fF of gate and 4.4 fF of wire a sampler and
* 1.4 fF a spine segment. Stages 3 and 4 are 32 fingers each, drawn at the driver's end of the
* array. The converter's schematic benches keep cells/clock_driver.spice, sized for their
* estimated loads.
xstage1n clock_stage1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 3 fF on the conditioner's stop node
xstage1p clock_stage1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ about 3 fF on the conditioner's stop node
xstage2n clock_stage2 clock_stage1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fanout 9 from the fixed first stage
xstage2p clock_stage2 clock_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fanout 9 from the fixed first stage
xstage3n clock_stage3 clock_stage2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=32 ad=5.8 as=6.1625 pd=49.28 ps=52.36 $ fanout 6.7
xstage3p clock_stage3 clock_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86 $ fanout 6.7
xstage4n sclk clock_stage3 vss vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=32 ad=19.72 as=20.9525 pd=145.28 ps=154.36 $ 45 ps edge at sampler 32 at tt, extracted
xstage4p sclk clock_stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=272 l=0.15 nf=32 ad=39.44 as=41.905 pd=281.28 ps=298.86 $ 45 ps edge at sampler 32 at tt, extracted

* SPINE
* Metal4, 2 um wide, fed by the driver at the end beside sampler 1, one segment a slice. Each
* segment is drawn as the kit's metal4 resistor, so its resistance follows the corner and
* temperature; its capacitance comes from the extraction. The resistor marker stops 0.4 um short
* of each drop, where Magic needs plain metal4 for the terminal, so a segment is 9.4 um long.
rspine1 sclk sclk1 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine2 sclk1 sclk2 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine3 sclk2 sclk3 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine4 sclk3 sclk4 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine5 sclk4 sclk5 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine6 sclk5 sclk6 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine7 sclk6 sclk7 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine8 sclk7 sclk8 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine9 sclk8 sclk9 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine10 sclk9 sclk10 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine11 sclk10 sclk11 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine12 sclk11 sclk12 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine13 sclk12 sclk13 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine14 sclk13 sclk14 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine15 sclk14 sclk15 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine16 sclk15 sclk16 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine17 sclk16 sclk17 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine18 sclk17 sclk18 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine19 sclk18 sclk19 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine20 sclk19 sclk20 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine21 sclk20 sclk21 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine22 sclk21 sclk22 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine23 sclk22 sclk23 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine24 sclk23 sclk24 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine25 sclk24 sclk25 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine26 sclk25 sclk26 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine27 sclk26 sclk27 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine28 sclk27 sclk28 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine29 sclk28 sclk29 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine30 sclk29 sclk30 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine31 sclk30 sclk31 sky130_fd_pr__res_generic_m4 w=2 l=9.4
rspine32 sclk31 sclk32 sky130_fd_pr__res_generic_m4 w=2 l=9.4

* REFERENCE
xreference vref vdd vss vref

* SAMPLERS
* Even taps fall as the edge passes, so their samplers take vref on the positive input.
* The slices are identical, and the inputs are swapped in the wiring above them.
xs1 sclk1 d1 vref q1 qb1 vdd vss strongarm_ff
xs2 sclk2 vref d2 q2 qb2 vdd vss strongarm_ff
xs3 sclk3 d3 vref q3 qb3 vdd vss strongarm_ff
xs4 sclk4 vref d4 q4 qb4 vdd vss strongarm_ff
xs5 sclk5 d5 vref q5 qb5 vdd vss strongarm_ff
xs6 sclk6 vref d6 q6 qb6 vdd vss strongarm_ff
xs7 sclk7 d7 vref q7 qb7 vdd vss strongarm_ff
xs8 sclk8 vref d8 q8 qb8 vdd vss strongarm_ff
xs9 sclk9 d9 vref q9 qb9 vdd vss strongarm_ff
xs10 sclk10 vref d10 q10 qb10 vdd vss strongarm_ff
xs11 sclk11 d11 vref q11 qb11 vdd vss strongarm_ff
xs12 sclk12 vref d12 q12 qb12 vdd vss strongarm_ff
xs13 sclk13 d13 vref q13 qb13 vdd vss strongarm_ff
xs14 sclk14 vref d14 q14 qb14 vdd vss strongarm_ff
xs15 sclk15 d15 vref q15 qb15 vdd vss strongarm_ff
xs16 sclk16 vref d16 q16 qb16 vdd vss strongarm_ff
xs17 sclk17 d17 vref q17 qb17 vdd vss strongarm_ff
xs18 sclk18 vref d18 q18 qb18 vdd vss strongarm_ff
xs19 sclk19 d19 vref q19 qb19 vdd vss strongarm_ff
xs20 sclk20 vref d20 q20 qb20 vdd vss strongarm_ff
xs21 sclk21 d21 vref q21 qb21 vdd vss strongarm_ff
xs22 sclk22 vref d22 q22 qb22 vdd vss strongarm_ff
xs23 sclk23 d23 vref q23 qb23 vdd vss strongarm_ff
xs24 sclk24 vref d24 q24 qb24 vdd vss strongarm_ff
xs25 sclk25 d25 vref q25 qb25 vdd vss strongarm_ff
xs26 sclk26 vref d26 q26 qb26 vdd vss strongarm_ff
xs27 sclk27 d27 vref q27 qb27 vdd vss strongarm_ff
xs28 sclk28 vref d28 q28 qb28 vdd vss strongarm_ff
xs29 sclk29 d29 vref q29 qb29 vdd vss strongarm_ff
xs30 sclk30 vref d30 q30 qb30 vdd vss strongarm_ff
xs31 sclk31 d31 vref q31 qb31 vdd vss strongarm_ff
xs32 sclk32 vref d32 q32 qb32 vdd vss strongarm_ff

* END DUMMIES
* Samplers 1 and 32 get neighbours like every other slice. The dummies' clocks and inputs
* are tied to vss, so they stay in reset.
xdummy_first vss vss vss dummy_q_first dummy_qb_first vdd vss strongarm_ff
xdummy_last vss vss vss dummy_q_last dummy_qb_last vdd vss strongarm_ff

.ends sampler_array
