* two_devices, extracted by Magic
.subckt two_devices a b g h vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X2 a h b vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=1.2k ps=2.5k w=0.5 l=0.15
X4 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 a vss 1.5e-15
Cw1 a b 2e-16
.ends two_devices
