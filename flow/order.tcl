# Output-to-output order of column_ctrl

# Arrival at a pin of the worst path that the arguments select. Times are
# absolute in the clock waveform, so a register launched on the falling clock
# arrives after 5 ns.
proc order_arrival {corner delay pin args} {
    set ends [find_timing_paths -unconstrained -corner $corner -path_delay $delay {*}$args]
    if {[llength $ends] == 0} {
        error "order: no $delay path at $corner for $args"
    }
    set name [get_full_name $pin]
    set worst ""
    foreach end $ends {
        foreach point [get_property $end points] {
            if {[get_full_name [get_property $point pin]] eq $name} {
                set time [get_property $point arrival]
                if {$worst eq "" || ($delay eq "max" && $time > $worst) || ($delay eq "min" && $time < $worst)} {
                    set worst $time
                }
            }
        }
    }
    if {$worst eq ""} {
        error "order: no $delay path through $name at $corner for $args"
    }
    return $worst
}

# Arrival at each output port of a bus, worst over its bits
proc order_port_arrival {corner delay edge ports args} {
    set worst ""
    foreach port [get_ports $ports] {
        set time [order_arrival $corner $delay $port {*}$args -${edge}_to $port]
        if {$worst eq "" || ($delay eq "max" && $time > $worst) || ($delay eq "min" && $time < $worst)} {
            set worst $time
        }
    }
    return $worst
}

# Input pin of a cell by its Liberty name
proc order_cell_pin {cell name} {
    foreach pin [get_pins -of_objects $cell] {
        if {[get_property $pin lib_pin_name] eq $name} {
            return $pin
        }
    }
    error "order: [get_full_name $cell] has no pin $name"
}

# Slew of the worst bit of an output bus at a corner, for an edge of the port.
# OpenSTA keeps the greatest slew over the corners and the least, and the slow
# corner gives the one, the fast corner the other.
proc order_port_slew {corner edge ports} {
    set property [expr {$corner eq "slow" ? "slew_max_$edge" : "slew_min_$edge"}]
    set worst ""
    foreach port [get_ports $ports] {
        set slew [get_property $port $property]
        if {$worst eq "" || ($corner eq "slow" && $slew > $worst) || ($corner ne "slow" && $slew < $worst)} {
            set worst $slew
        }
    }
    if {$worst eq ""} {
        error "order: no slew of $ports at $corner"
    }
    return $worst
}

# Order of the outputs, as a list of name, margin in ns at column_ctrl's
# ports, and the earlier and later port with the edge of each. The column
# pins lie behind an inverter on each port, whose delay the caller adds.
proc order_pin_margins {corner} {
    set clk [get_ports clk]
    set registers [all_registers -edge_triggered -clock_pins]
    set access_clk [get_pins u_access/A]
    set access_chain [get_pins u_access/B]
    set window [get_pins u_window*/A]
    set precharge_clk [get_pins u_precharge/A]
    set precharge_chain [get_pins u_precharge/B]

    # Release: PRE_B rises as clk falls, WL and WE open a chain later. In a
    # write WE and WSEL must lead WL, which the outside strobe raises.
    set pre_release [order_port_arrival $corner max fall pre -fall_from $clk -through $precharge_clk]
    set wl_on [order_port_arrival $corner min fall {wl_b[*]} -fall_from $clk -through $access_chain]
    set we_on [order_port_arrival $corner min fall {we_b wsel_b[*]} -fall_from $clk -through $window]
    set wl_strobed [order_port_arrival $corner min fall {wl_b[*]} -rise_from [get_ports wl_in]]
    set we_on_late [order_port_arrival $corner max fall we_b -fall_from $clk -through $window]
    set wsel_on_late [order_port_arrival $corner max fall {wsel_b[*]} -fall_from $clk -through $window]

    # Close: WL shuts as clk rises, WE and WSEL one tap later, precharge last
    set wl_off [order_port_arrival $corner max rise {wl_b[*]} -rise_from $clk -through $access_clk]
    set we_off [order_port_arrival $corner min rise we_b -rise_from $clk -through $window]
    set wsel_off [order_port_arrival $corner min rise {wsel_b[*]} -rise_from $clk -through $window]
    set we_off_late [order_port_arrival $corner max rise we_b -rise_from $clk -through $window]
    set wsel_off_late [order_port_arrival $corner max rise {wsel_b[*]} -rise_from $clk -through $window]
    set pre_on [order_port_arrival $corner min rise pre -rise_from $clk -through $precharge_chain]

    # DIN moves only from its falling-clock register
    set din_early [order_arrival $corner min [get_ports din_b] -from $registers -to [get_ports din_b]]
    set din_late [order_arrival $corner max [get_ports din_b] -from $registers -to [get_ports din_b]]

    return [list \
        pre_to_wl [expr {$wl_on - $pre_release - 0.1}] pre:fall wl_b:fall \
        write_to_wl [expr {$wl_strobed - $we_on_late}] we_b:fall wl_b:fall \
        write_select_to_wl [expr {$wl_strobed - $wsel_on_late}] wsel_b:fall wl_b:fall \
        wl_off_to_we [expr {$we_off - $wl_off}] wl_b:rise we_b:rise \
        wl_off_to_wsel [expr {$wsel_off - $wl_off}] wl_b:rise wsel_b:rise \
        wl_off_to_pre [expr {$pre_on - $wl_off}] wl_b:rise pre:rise \
        write_off_to_pre [expr {$pre_on - $we_off_late}] we_b:rise pre:rise \
        write_select_off_to_pre [expr {$pre_on - $wsel_off_late}] wsel_b:rise pre:rise \
        wl_off_to_din [expr {$din_early - $wl_off}] wl_b:rise din_b:either \
        din_to_wl [expr {$wl_on - $din_late}] din_b:either wl_b:fall \
        din_to_write [expr {$we_on - $din_late}] din_b:either we_b:fall]
}

# Margins inside column_ctrl at one corner, as a list of name and margin in ns.
# Both inputs of each phase gate follow one clock edge, and only one of them
# moves its output on that edge. OpenSTA would time the hidden input too, so
# every edge is taken on the path through the input that moves it.
proc order_margins {corner} {
    set clk [get_ports clk]
    set registers [all_registers -edge_triggered -clock_pins]
    set access_clk [get_pins u_access/A]
    set access_chain [get_pins u_access/B]
    set window [get_pins u_window*/A]
    set margins {}

    # Gates: the held enable settles before its phase clock opens, and moves
    # again only after the phase clock has shut
    set gates {}
    foreach cell [get_cells {*u_wl* u_sae u_we *u_wsel*}] {
        lappend gates $cell
    }
    if {[llength $gates] != 20} {
        error "order: expected 20 output gates, found [llength $gates]"
    }
    foreach cell $gates {
        set phase [order_cell_pin $cell A]
        set enable [order_cell_pin $cell [expr {[llength [get_pins -of_objects $cell]] == 4 ? "C" : "B"}]]
        set name [get_full_name $cell]
        if {$name eq "u_we" || [string match *u_wsel* $name]} {
            set chain $window
            set early $window
        } else {
            set chain $access_chain
            set early $access_clk
        }
        set open [order_arrival $corner min $phase -fall_from $clk -through $chain -rise_through $phase]
        set shut [order_arrival $corner max $phase -rise_from $clk -through $early -fall_through $phase]
        set settle [order_arrival $corner max $enable -from $registers -through $enable]
        set move [order_arrival $corner min $enable -from $registers -through $enable]
        regsub -all {[^A-Za-z0-9]+} $name _ label
        lappend margins gate_setup_$label [expr {$open - $settle}]
        lappend margins gate_hold_$label [expr {$move - $shut}]

        # The outside strobe comes after the access phase has opened, so
        # that the strobes, not the delay chain, time WL and SAE
        if {$chain eq $access_chain} {
            set strobe [order_cell_pin $cell B]
            set open_late [order_arrival $corner max $phase -fall_from $clk -through $chain \
                               -rise_through $phase]
            set strobe_on [order_arrival $corner min $strobe -rise_through $strobe]
            lappend margins strobe_after_access_$label [expr {$strobe_on - $open_late}]
        }
    }
    return $margins
}
