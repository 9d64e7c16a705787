* kerf-tdc energy per conversion at 50 MHz, fine range

.include cells/tdc.spice
.include benches/harness.inc

* CLOCKS AND CONTROLS
* Two settling periods, then six conversions near mid-scale.
.param delay=0.8n
.csparam conversions=6
vref_src ref_src 0 pwl(0 0
+ 10n 0 10.05n {vdd} 21n {vdd} 21.05n 0
+ 30n 0 30.05n {vdd} 41n {vdd} 41.05n 0
+ 50n 0 50.05n {vdd} 61n {vdd} 61.05n 0
+ 70n 0 70.05n {vdd} 81n {vdd} 81.05n 0
+ 90n 0 90.05n {vdd} 101n {vdd} 101.05n 0
+ 110n 0 110.05n {vdd} 121n {vdd} 121.05n 0
+ 130n 0 130.05n {vdd} 141n {vdd} 141.05n 0
+ 150n 0 150.05n {vdd} 161n {vdd} 161.05n 0)
vfb_src fb_src 0 pwl(0 0
+ {10n+delay} 0 {10n+delay+50p} {vdd} {10n+delay+9n} {vdd} {10n+delay+9.05n} 0
+ {30n+delay} 0 {30n+delay+50p} {vdd} {30n+delay+9n} {vdd} {30n+delay+9.05n} 0
+ {50n+delay} 0 {50n+delay+50p} {vdd} {50n+delay+9n} {vdd} {50n+delay+9.05n} 0
+ {70n+delay} 0 {70n+delay+50p} {vdd} {70n+delay+9n} {vdd} {70n+delay+9.05n} 0
+ {90n+delay} 0 {90n+delay+50p} {vdd} {90n+delay+9n} {vdd} {90n+delay+9.05n} 0
+ {110n+delay} 0 {110n+delay+50p} {vdd} {110n+delay+9n} {vdd} {110n+delay+9.05n} 0
+ {130n+delay} 0 {130n+delay+50p} {vdd} {130n+delay+9n} {vdd} {130n+delay+9.05n} 0
+ {150n+delay} 0 {150n+delay+50p} {vdd} {150n+delay+9n} {vdd} {150n+delay+9.05n} 0)
vrange_src range_src 0 0
vrst_src rst_src 0 pwl(0 0 4n 0 4.05n {vdd})

.save i(vsupply) v(vdd)
.tran 5p 170n 0 1n

.control
run
meas tran charge integ i(vsupply) from=50n to=170n
meas tran supply avg v(vdd) from=50n to=170n
let energy_pj = -charge*supply/conversions*1e12
echo "energy_pj = $&energy_pj"
.endc

.end
