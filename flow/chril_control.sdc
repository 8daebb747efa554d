# ref at 50 MHz, fb at the 200 MHz that calibration reaches at ff
create_clock -name ref -period 20.0 [get_ports ref]
create_clock -name fb -period 5.0 [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# register access and the analog controls, in the ref domain
set_input_delay 4.0 -clock ref [get_ports {reg_select[*] reg_write reg_wdata[*]}]
set_output_delay 4.0 -clock ref [all_outputs]

# rst_n is released through each domain's reset synchroniser, and vc_low and
# vc_high enter two-flop synchronisers, so each is bounded to one fb period
# with no hold check
set asynchronous_inputs [get_ports {rst_n vc_low vc_high}]
set_input_delay 0.0 -clock ref $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# fb is unrelated to ref, and every path between them is the snapshot handshake
# (request and acknowledge into two-flop synchronisers, the snapshot read two
# ref edges after its acknowledge), so each is bounded to one fb period in
# place of an edge-to-edge check
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
