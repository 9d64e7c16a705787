* whole-converter harness: the including deck drives ref_src, fb_src, range_src and rst_src

* SUPPLIES AND BIAS
* The kit buffers and output loads run from their own supply, so vsupply carries the converter alone.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p

* SOLVER
* KLU takes about 30% less time than the default solver on the whole converter.
.option klu

* DRIVERS
xbuf_ref ref_src vss vss vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4
xbuf_fb fb_src vss vss vdd_bench vdd_bench fb sky130_fd_sc_hd__buf_4
xbuf_range range_src vss vss vdd_bench vdd_bench range sky130_fd_sc_hd__buf_2
xbuf_rst rst_src vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2

* CONVERTER
xdut ref fb range ibias_pin rst_n code0 code1 code2 code3 code4 over vdd vss tdc

* OUTPUT LOADS
xload0 code0 vss vss vdd_bench vdd_bench nc0 sky130_fd_sc_hd__inv_1
xload1 code1 vss vss vdd_bench vdd_bench nc1 sky130_fd_sc_hd__inv_1
xload2 code2 vss vss vdd_bench vdd_bench nc2 sky130_fd_sc_hd__inv_1
xload3 code3 vss vss vdd_bench vdd_bench nc3 sky130_fd_sc_hd__inv_1
xload4 code4 vss vss vdd_bench vdd_bench nc4 sky130_fd_sc_hd__inv_1
xload5 over vss vss vdd_bench vdd_bench nc5 sky130_fd_sc_hd__inv_1
