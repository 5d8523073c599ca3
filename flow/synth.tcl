# Synthesis of column_ctrl for simulation

set lib $::env(LIBERTY)
set out $::env(NETLIST)

# Read the kit's cells as black boxes and the RTL
yosys read_liberty -lib $lib
yosys read_verilog -sv rtl/column_ctrl.sv
yosys hierarchy -check -top column_ctrl

# Map to the kit, keeping instantiated cells as they are
yosys synth -top column_ctrl -flatten
yosys dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -format _
yosys opt_clean -purge
yosys tee -o [file join [file dirname $out] column_ctrl_synth.stat] stat -liberty $lib

# Name the generated gates plainly, u_wl0 to u_wl15, u_wsel0 and u_wsel1,
# since Icarus's SDF reader cannot reach escaped names
yosys cd column_ctrl
foreach {block count} {wl 16 wsel 2} {
    for {set index 0} {$index < $count} {incr index} {
        yosys rename "g_$block\[$index\].u_$block" u_$block$index
    }
}
yosys cd ..

# Name registers after their outputs and the rest plainly
yosys rename -wire -suffix _reg t:*df*
yosys rename -enumerate -pattern n%_ w:*\$*
yosys write_verilog -noattr -noexpr -nohex -nodec $out

# Say which script wrote the netlist
set file [open $out]
set text [read $file]
close $file
set file [open $out w]
puts $file "// Gate-level column_ctrl on sky130_fd_sc_hd, written by flow/synth.tcl"
puts $file "`timescale 1ns/1ps"
puts -nonewline $file $text
close $file
