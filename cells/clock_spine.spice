.subckt clock_spine in c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32

* Metal4, 2 um wide, one 10.2 um slice a sampler, fed at the end beside sampler 1. Each segment
* is drawn as the kit's metal4 resistor, so its resistance follows the corner and temperature
* (0.24 ohm at tt); its capacitance comes from the extraction.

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

.ends clock_spine
