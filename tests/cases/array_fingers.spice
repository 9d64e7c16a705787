* sampler_array, extracted by Magic
.subckt sampler_array stop sclk vref vdd vss
X0 sclk stop vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vss stop sclk vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
R2 sclk net_24_2_n14_25_m2 sky130_fd_pr__res_generic_m4 w=2 l=9.4
X3 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=49.2
X4 vref vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rfloat0 net_14_65_n15_m4 0 1e15
Cw0 sclk vss 2.5e-15
.ends sampler_array
