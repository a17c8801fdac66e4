current_design pll_logic

# clocks
create_clock -name ref_clk -period 32.0 [get_ports ref_clk]
create_clock -name tap -period 8.0 [get_ports tap]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# A pattern that matches nothing would leave its exception out without an error, so each
# one must match.
proc leaf_pins {patterns} {
    set found {}
    foreach pattern $patterns {
        set matched [get_pins -quiet $pattern]
        if {![llength $matched]} {
            error "constraint.sdc: no pin matches $pattern"
        }
        lappend found {*}$matched
    }
    return $found
}

# Port delays count from the mean clock arrival at the registers once the tree is built, so
# the flow sources this file again after clock tree synthesis with ::clock_tree_built set.
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival ref_clk]
set tap_outside [at_mean_arrival tap]
set bus_outside [at_mean_arrival pclk]

# APB slave, with a combinational read mux from psel and paddr to prdata
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready}]
set_input_delay {*}$bus_outside -max 3.0 $bus_inputs
set_input_delay {*}$bus_outside -min 0.2 $bus_inputs
set_output_delay {*}$bus_outside -max 4.0 $bus_outputs
set_output_delay {*}$bus_outside -min 0.0 $bus_outputs

# The PFD's window flag moves just after the falling reference edge.
set_input_delay {*}$ref_outside -clock_fall -max 4.0 [get_ports phase_err]
set_input_delay {*}$ref_outside -clock_fall -min 0.5 [get_ports phase_err]

# Controls of the analog blocks. pre, acq_en and trk_en leave on the falling edge and must
# settle before the next pump pulse at the rising edge.
set analog_outputs [get_ports {bias_en pre acq_en trk_en nsel band[*]}]
set_output_delay {*}$ref_outside -max 8.0 $analog_outputs
set_output_delay {*}$ref_outside -min 0.0 $analog_outputs

# fb_retime captures the terminal count on the tap's falling edge.
set_output_delay {*}$tap_outside -clock_fall -max 0.5 [get_ports fb_tc]
set_output_delay {*}$tap_outside -clock_fall -min 0.0 [get_ports fb_tc]

# lock and out_en mix the reference domain's flags with the tap domain's stopped-reference
# flag, and are taken asynchronously (the fabric synchronises lock, out_buf retimes out_en).
# A bound from their registers in either domain replaces the clocked checks, and the output
# delay is there only to mark the ports as constrained.
set async_outputs [get_ports {lock out_en}]
set_output_delay {*}$ref_outside 0.0 $async_outputs
set_max_delay -ignore_clock_latency 8.0 -to $async_outputs
set_false_path -hold -to $async_outputs

# Resets are asserted asynchronously and released through each domain's reset synchroniser,
# so a bound replaces the clocked checks of these two ports as well.
set reset_synchronisers [leaf_pins {ref_reset.*/RESET_B tap_reset.*/RESET_B bus_reset.*/RESET_B}]
set_input_delay {*}$ref_outside 0.0 [get_ports rst_n]
set_input_delay {*}$bus_outside 0.0 [get_ports presetn]
set_max_delay -ignore_clock_latency 8.0 -from [get_ports {rst_n presetn}] -to $reset_synchronisers
set_false_path -hold -from [get_ports {rst_n presetn}] -to $reset_synchronisers

# Each crossing below ends on the first flop of a two-flop synchroniser, or on a word that its
# request and acknowledge toggles hold still while it is sampled. Each is bound to the shorter
# of its two clock periods and has no hold check, because the clocks have no fixed phase.
# OpenSTA spells -datapath_only as -ignore_clock_latency.
proc crossing {bound from to} {
    set pins [leaf_pins $to]
    set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to $pins
    set_false_path -hold -from [get_clocks $from] -to $pins
}

# tap to reference: stopped-reference toggle
crossing 8.0 tap {sync_lost.meta*/D}

# The Gray count changes one bit a tap edge, so its bits must land within one tap period of
# each other. Half a period leaves room for a tap above 125 MHz during the band search.
crossing 4.0 tap {sampler.sync_gray.meta*/D}

# reference to tap: nsel level, reference toggle and the acknowledge of the stopped reference
crossing 8.0 ref_clk {sync_nsel.meta*/D watchdog.sync_ref.meta*/D watchdog.sync_ack.meta*/D}

# APB to reference: CTRL and TOLERANCE word with its request, and the acknowledge of the status word
crossing 10.0 pclk {registers.config_crossing.sync_request.meta*/D registers.config_crossing.target_data*/D}
crossing 10.0 pclk {registers.status_crossing.sync_acknowledge.meta*/D}

# reference to APB: STATUS and MONITOR word with its request, the acknowledge of the config
# word, and the loss-of-lock toggle
crossing 10.0 ref_clk {registers.status_crossing.sync_request.meta*/D registers.status_crossing.target_data*/D}
crossing 10.0 ref_clk {registers.config_crossing.sync_acknowledge.meta*/D registers.sync_lol.meta*/D}

# tap to APB: stopped-reference level
crossing 8.0 tap {registers.sync_lost.meta*/D}
