# Keep the delay cells

set delay_cells [get_cells u_delay*]
if {[llength $delay_cells] != 2} {
    error "dont_touch: expected 2 delay cells, found [llength $delay_cells]"
}
set_dont_touch $delay_cells
puts "dont_touch: [join [lmap cell $delay_cells {get_full_name $cell}]]"
