* kerf-tdc energy per conversion at 50 MHz, coarse range

.include cells/tdc.spice
.include benches/harness.inc

* CLOCKS AND CONTROLS
* Two settling periods at 3 ns, then seven conversions whose stop delays jump about the coarse
* range, as in frequency acquisition, so that the samplers and encoder change state every period.
.csparam conversions=7
vref_src ref_src 0 pwl(0 0
+ 10n 0 10.05n {vdd} 21n {vdd} 21.05n 0
+ 30n 0 30.05n {vdd} 41n {vdd} 41.05n 0
+ 50n 0 50.05n {vdd} 61n {vdd} 61.05n 0
+ 70n 0 70.05n {vdd} 81n {vdd} 81.05n 0
+ 90n 0 90.05n {vdd} 101n {vdd} 101.05n 0
+ 110n 0 110.05n {vdd} 121n {vdd} 121.05n 0
+ 130n 0 130.05n {vdd} 141n {vdd} 141.05n 0
+ 150n 0 150.05n {vdd} 161n {vdd} 161.05n 0
+ 170n 0 170.05n {vdd} 181n {vdd} 181.05n 0)
vfb_src fb_src 0 pwl(0 0
+ 13n 0 13.05n {vdd} 22n {vdd} 22.05n 0
+ 33n 0 33.05n {vdd} 42n {vdd} 42.05n 0
+ 52.3n 0 52.35n {vdd} 61.3n {vdd} 61.35n 0
+ 70.6n 0 70.65n {vdd} 79.6n {vdd} 79.65n 0
+ 95n 0 95.05n {vdd} 104n {vdd} 104.05n 0
+ 111.4n 0 111.45n {vdd} 120.4n {vdd} 120.45n 0
+ 134.1n 0 134.15n {vdd} 143.1n {vdd} 143.15n 0
+ 149.9n 0 149.95n {vdd} 158.9n {vdd} 158.95n 0
+ 173.2n 0 173.25n {vdd} 182.2n {vdd} 182.25n 0)
vrange_src range_src 0 {vdd}
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

.save i(vsupply) v(vdd)
.tran 5p 190n 0 1n

.control
run
meas tran charge integ i(vsupply) from=50n to=190n
meas tran supply avg v(vdd) from=50n to=190n
let energy_pj = -charge*supply/conversions*1e12
echo "energy_pj = $&energy_pj"
.endc

.end
