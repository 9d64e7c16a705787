* kerf-tdc whole converter, 16 stop delays over the coarse range

.include cells/tdc.spice
.param range_level=1
.include benches/transfer.inc

.end
