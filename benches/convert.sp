* kerf-tdc whole converter, conversions through two range changes

.include cells/tdc.spice

.include benches/harness.inc

* CLOCKS AND CONTROLS
* Coarse until 70 ns, fine until 190 ns, then coarse again; each change is followed by 80 ns idle.
vref_src ref_src 0 pwl(0 0
+ 10n 0 10.05n {vdd} 21n {vdd} 21.05n 0
+ 30n 0 30.05n {vdd} 41n {vdd} 41.05n 0
+ 50n 0 50.05n {vdd} 61n {vdd} 61.05n 0
+ 152n 0 152.05n {vdd} 163n {vdd} 163.05n 0
+ 172n 0 172.05n {vdd} 183n {vdd} 183.05n 0
+ 272n 0 272.05n {vdd} 283n {vdd} 283.05n 0)
* Conversion 1 stops 3.4 ns ahead of its start edge, while the line still clears.
vfb_src fb_src 0 pwl(0 0
+ 13.0n 0 13.05n {vdd} 22.0n {vdd} 22.05n 0
+ 26.6n 0 26.65n {vdd} 35.6n {vdd} 35.65n 0
+ 51.6n 0 51.65n {vdd} 60.6n {vdd} 60.65n 0
+ 152.5n 0 152.55n {vdd} 161.5n {vdd} 161.55n 0
+ 172.9n 0 172.95n {vdd} 181.9n {vdd} 181.95n 0
+ 275.6n 0 275.65n {vdd} 284.6n {vdd} 284.65n 0
+ 294n 0 294.05n {vdd} 303n {vdd} 303.05n 0)
vrange_src range_src 0 pwl(0 {vdd} 70n {vdd} 70.05n 0 190n 0 190.05n {vdd})
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

.save v(xdut.sclk) v(xdut.stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(over)
.save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) 
.tran 5p 300n 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata convert.txt v(xdut.sclk) v(xdut.stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(over) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16) v(xdut.d17) v(xdut.d18) v(xdut.d19) v(xdut.d20) v(xdut.d21) v(xdut.d22) v(xdut.d23) v(xdut.d24) v(xdut.d25) v(xdut.d26) v(xdut.d27) v(xdut.d28) v(xdut.d29) v(xdut.d30) v(xdut.d31) v(xdut.d32) 
.endc

.end
