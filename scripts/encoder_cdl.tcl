set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $env(ENCODER_VERILOG)
link_design tdc_encoder

# SUPPLY PINS
add_global_connection -net vdd -pin_pattern {^VPWR$} -power
add_global_connection -net vdd -pin_pattern {^VPB$}
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$}
global_connect

write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $env(ENCODER_CDL)
