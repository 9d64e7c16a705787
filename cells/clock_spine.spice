.subckt clock_spine in c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 vss

* Metal4, 2 um wide and 326 um long, fed at the end beside sampler 1, one 10.2 um slice a
* sampler. The segments are the kit's metal4 resistor model (0.046 ohm/sq at tt, 0.053 high,
* 0.039 low, tc1 3.4e-3/K), so R follows the corner and temperature; 0.24 ohm a segment at tt.
* The capacitance comes from the Magic tech file's nominal figures with the spine over a layer of
* metal1: 15.03 aF/um2 of area and 42.56 aF/um of fringe at each edge (0.31 + 0.87 fF a segment),
* and 0.25 fF for the via stack and 3 um of metal1 down to each sampler's clock pin, 1.43 fF in all.
* Nothing else runs on metal4 within 2 um of it.

* SEGMENTS
rspine1 in c1 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine2 c1 c2 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine3 c2 c3 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine4 c3 c4 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine5 c4 c5 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine6 c5 c6 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine7 c6 c7 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine8 c7 c8 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine9 c8 c9 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine10 c9 c10 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine11 c10 c11 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine12 c11 c12 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine13 c12 c13 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine14 c13 c14 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine15 c14 c15 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine16 c15 c16 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine17 c16 c17 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine18 c17 c18 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine19 c18 c19 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine20 c19 c20 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine21 c20 c21 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine22 c21 c22 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine23 c22 c23 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine24 c23 c24 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine25 c24 c25 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine26 c25 c26 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine27 c26 c27 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine28 c27 c28 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine29 c28 c29 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine30 c29 c30 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine31 c30 c31 sky130_fd_pr__res_generic_m4 w=2 l=10.2
rspine32 c31 c32 sky130_fd_pr__res_generic_m4 w=2 l=10.2

* WIRE CAPACITANCE
cw_1 c1 vss 1.43f
cw_2 c2 vss 1.43f
cw_3 c3 vss 1.43f
cw_4 c4 vss 1.43f
cw_5 c5 vss 1.43f
cw_6 c6 vss 1.43f
cw_7 c7 vss 1.43f
cw_8 c8 vss 1.43f
cw_9 c9 vss 1.43f
cw_10 c10 vss 1.43f
cw_11 c11 vss 1.43f
cw_12 c12 vss 1.43f
cw_13 c13 vss 1.43f
cw_14 c14 vss 1.43f
cw_15 c15 vss 1.43f
cw_16 c16 vss 1.43f
cw_17 c17 vss 1.43f
cw_18 c18 vss 1.43f
cw_19 c19 vss 1.43f
cw_20 c20 vss 1.43f
cw_21 c21 vss 1.43f
cw_22 c22 vss 1.43f
cw_23 c23 vss 1.43f
cw_24 c24 vss 1.43f
cw_25 c25 vss 1.43f
cw_26 c26 vss 1.43f
cw_27 c27 vss 1.43f
cw_28 c28 vss 1.43f
cw_29 c29 vss 1.43f
cw_30 c30 vss 1.43f
cw_31 c31 vss 1.43f
cw_32 c32 vss 1.43f

.ends clock_spine
