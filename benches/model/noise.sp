* kerf-tdc stage jitter of the drawn line, an estimate from .noise

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias_pin 20u
rbias vdd ibias_pin 5meg
cbias vdd ibias_pin 1p
vrange range 0 0

* HELD LINE
* Every tap is held by a source, taps 1 to 18 as after the edge and 20 to 32 as before it.
* Tap 16 (falling) and tap 19 (rising) sit at vdd/2 with their stage inputs at the rails that
* drive them, so each of those stages conducts through one starved path into its source.
xline start ibias_pin range d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 vdd vss tdc_line
vstart start 0 {vdd}
vtap1 d1 0 {vdd}
vtap2 d2 0 0
vtap3 d3 0 {vdd}
vtap4 d4 0 0
vtap5 d5 0 {vdd}
vtap6 d6 0 0
vtap7 d7 0 {vdd}
vtap8 d8 0 0
vtap9 d9 0 {vdd}
vtap10 d10 0 0
vtap11 d11 0 {vdd}
vtap12 d12 0 0
vtap13 d13 0 {vdd}
vtap14 d14 0 0
vtap15 d15 0 {vdd} ac 1
vtap16 d16 0 {vdd/2}
vtap17 d17 0 {vdd}
vtap18 d18 0 0 ac 1
vtap19 d19 0 {vdd/2}
vtap20 d20 0 {vdd}
vtap21 d21 0 0
vtap22 d22 0 {vdd}
vtap23 d23 0 0
vtap24 d24 0 {vdd}
vtap25 d25 0 0
vtap26 d26 0 {vdd}
vtap27 d27 0 0
vtap28 d28 0 {vdd}
vtap29 d29 0 0
vtap30 d30 0 {vdd}
vtap31 d31 0 0
vtap32 d32 0 {vdd}
hsense_fall sense_fall 0 vtap16 1
hsense_rise sense_rise 0 vtap19 1

.control
set wr_singlescale
set wr_vecnames
op
let fall_current = abs(i(vtap16))
let rise_current = abs(i(vtap19))
echo "fall_current rise_current" > noise.txt
echo "$&fall_current $&rise_current" >> noise.txt
noise v(sense_fall) vtap15 dec 10 1e3 1e11
setplot noise1
wrdata noise_fall.txt onoise_spectrum
noise v(sense_rise) vtap18 dec 10 1e3 1e11
setplot noise3
wrdata noise_rise.txt onoise_spectrum
.endc
