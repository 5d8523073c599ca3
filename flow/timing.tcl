# Timing of column_ctrl at the slow and fast corners

set flow_dir [file dirname [info script]]
set report $::env(TIMING_REPORT)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

source [file join $flow_dir order.tcl]

# Corners
define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# Read the routed design with its extraction, or a netlist with no wires
if {[info exists ::env(DESIGN_ODB)]} {
    read_db $::env(DESIGN_ODB)
    read_spef -corner slow $::env(DESIGN_SPEF)
    read_spef -corner fast $::env(DESIGN_SPEF)
} else {
    read_verilog $::env(NETLIST)
    link_design column_ctrl
}
read_sdc [file join $flow_dir constraint.sdc]
set_propagated_clock [all_clocks]

set out [open $report w]
puts $out "# column_ctrl timing, written by flow/timing.tcl"

# Delay cells, which no step may have removed or resized
foreach {name master} {u_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay2 sky130_fd_sc_hd__dlygate4sd1_1} {
    set cell [get_cells -quiet $name]
    if {[llength $cell] == 1 && [get_property $cell ref_name] eq $master} {
        puts $out "delay_cell $name $master"
    } else {
        puts $out "delay_cell $name missing"
    }
}

# Worst slack of every check OpenSTA times
proc worst_slack {corner delay} {
    set worst ""
    foreach end [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack] {
        set slack [get_property $end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "timing: no $delay path at $corner"
    }
    return $worst
}

foreach corner {slow fast} {
    puts $out [format "setup %s %.4f" $corner [worst_slack $corner max]]
    puts $out [format "hold %s %.4f" $corner [worst_slack $corner min]]
    foreach {name margin} [order_margins $corner] {
        puts $out [format "order %s %s %.4f" $corner $name $margin]
    }
    foreach {name margin early late} [order_pin_margins $corner] {
        puts $out [format "pin_order %s %s %.4f %s %s" $corner $name $margin $early $late]
    }
    foreach {port ports} {pre pre wl_b {wl_b[*]} we_b we_b wsel_b {wsel_b[*]} din_b din_b} {
        foreach edge {rise fall} {
            puts $out [format "slew %s %s %s %.4f" $corner $port $edge [order_port_slew $corner $edge $ports]]
        }
    }
    puts "timing: $corner done"
}
puts $out "end"
close $out
puts "timing: wrote $report"
