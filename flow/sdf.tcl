# SDF of the column_ctrl netlist at one Liberty corner

set corner $::env(SDF_CORNER)
set sdf $::env(SDF)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $::env(NETLIST)
link_design column_ctrl

# Take the loads and edges from the flow's constraints
read_sdc flow/constraint.sdc

puts "sdf: writing $sdf at $corner"
write_sdf -include_typ -divider . -digits 4 $sdf

# Give the header's conditions a typical value too, which Icarus reads
set file [open $sdf]
set text [read $file]
close $file
regsub -all {\((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+)\)} $text {(\1 \2:\2:\3)} text
regsub {\(PROCESS "([0-9.]+)::([0-9.]+)"\)} $text {(PROCESS "\1:\1:\2")} text
set file [open $sdf w]
puts -nonewline $file $text
close $file
