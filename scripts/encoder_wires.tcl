set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set platform $env(FLOW_HOME)/platforms/sky130hd

set_thread_count 1
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $env(ENCODER_VERILOG)
link_design tdc_encoder

# FLOORPLAN AND PLACEMENT
# The stock flow's steps and settings: 40% utilisation, density 0.6, and the pins placed after a
# first placement without them.
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 2 -site unithd
source $platform/make_tracks.tcl
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement

# WIRES
# Each net's wire from the placement, at the platform's layer capacitances
source $platform/setRC.tcl
estimate_parasitics -placement -spef_file $env(ENCODER_SPEF)
