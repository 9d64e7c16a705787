* kerf-tdc whole converter, one idle walk of the fine line for the model's reference LSB

.include ../../cells/tdc.spice
.include ../harness.inc

* CLOCKS AND CONTROLS
* fb stays low, so the samplers stay idle while the edge walks the line.
vref_src ref_src 0 pwl(0 0 10n 0 10.05n {vdd})
vfb_src fb_src 0 0
vrange_src range_src 0 0
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

* TIME STEP
* Default tolerances put the 31-tap spacing about 2% high at tt (47.5 against 46.5 ps with 1 ps
* steps), so the walk takes the dnl bench's tight truncation-error tolerance.
.option trtol=1

.save v(ref) v(fb) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32)

.control
set wr_singlescale
set wr_vecnames
tran 5p 14n 0 100p
wrdata walk.txt v(ref) v(fb) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32)
.endc
