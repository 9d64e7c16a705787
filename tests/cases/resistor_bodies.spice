* two spine segments with floating bodies, extracted by Magic
.subckt spine in c1 c2 vss
R1 in c1 sky130_fd_pr__res_generic_m4 w=2 l=9.4
R2 c1 c2 sky130_fd_pr__res_generic_m4 w=2 l=9.4
Cw1 body_one vss 1.5e-15
Cw2 body_one in 8e-17
Cw3 body_one c1 4e-17
Cw4 body_two c1 7e-17
Cw5 body_two c2 5e-17
Cw6 body_two vss 1.2e-15
Cw7 body_two in 1e-18
Cw8 c1 vss 2e-15
Rfloat0 body_one 0 1e15
Rfloat1 body_two 0 1e15
.ends spine
