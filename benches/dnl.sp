* kerf-tdc fine-range tap delays and sampler time offsets, for the DNL

* SEARCH BRACKET
* The thresholds sit about 45 ps ahead of their taps at tt, where this bench runs.
.csparam bracket_before=100e-12
.csparam bracket_after=12e-12
.csparam search_steps=7

* SOLVER
.option klu

.include benches/taps.inc

.end
