* kerf-tdc whole converter, 16 stop delays over the fine range

.include cells/tdc.spice
.param range_level=0
.include benches/transfer.inc

.end
