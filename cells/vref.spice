.subckt vref out vdd vss

* DIVIDER
xupper vdd out vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kOhm, 18 uA through the pair
xlower out vss vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kOhm, 18 uA through the pair

* DECOUPLING
* Half the capacitance goes to each rail, so vref follows vdd/2 at high frequency as the taps' switching point does.
xcapupper out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, absorbs the samplers' charge at each stop edge
xcaplower out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, absorbs the samplers' charge at each stop edge

.ends vref
