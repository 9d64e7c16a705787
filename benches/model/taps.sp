* kerf-tdc fine-range tap delays and sampler time offsets for the model, at every corner

* SEARCH BRACKET
* The odd samplers' thresholds sit about 100 ps ahead of their taps at ss_cold, outside the dnl
* bench's bracket. Nine steps keep a resolution of 0.59 ps.
.csparam bracket_before=250e-12
.csparam bracket_after=50e-12
.csparam search_steps=9

.include ../taps.inc
