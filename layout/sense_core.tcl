# Sense core layout

drc off
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SENSE_CORE_OUT)]} {
    set out [file normalize $::env(SENSE_CORE_OUT)]
} else {
    set out [file join $root build layout]
}
file mkdir $out

# Paint and place in microns

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a rectangle and its mirror image about the axis x = 0
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc centred {x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    box values [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
}

proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

# Via 1 with its metal 1 drawn long in y, to pass beside a neighbouring wire
proc via1v {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    centred $x $y 0.36 0.26
    paint m2
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

# Via 3 with metal 3 widened to its least area
proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
    centred $x $y 0.5 0.5
    paint m3
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc stack3 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Run the kit's own parameter check on a device
# The check only prints a warning and draws a corrected size, so stop the script
# on any change to a requested value instead.
proc checked {kind requested} {
    set defaults [magic::gencell_defaults sky130_fd_pr__$kind sky130 $requested]
    set parameters [sky130::sky130_fd_pr__${kind}_check $defaults]
    foreach {key value} $requested {
        set drawn [dict get $parameters $key]
        if {[string is double -strict $value] ? $drawn != $value : $drawn ne $value} {
            puts "sense_core: the kit's check changes $kind $key from $value to $drawn"
            exit 1
        }
    }
    return $parameters
}

# Place a generated device with the centre of its channel at x, y. The
# generator centres the whole cell, so a device with gate contacts at one end
# only sits off centre, by 0.18 um for a PMOS (its n-well) and 0.155 um for an NMOS.
proc device {kind name x y orient args} {
    global generated
    set shift [expr {[string match pfet* $kind] ? 0.18 : 0.155}]
    if {[dict exists $args botc] && ![dict get $args botc]} {
        set y [expr {$y + $shift}]
    }
    if {[dict exists $args topc] && ![dict get $args topc]} {
        set y [expr {$y - $shift}]
    }
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}[checked $kind $args]]
    }
    load sense_core
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $generated($key) $orient child 0 0
    identify $name
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Join the gate fingers of a device at one end with a poly bar, and widen
# the generator's gate contact along it on li and metal 1
proc gatebar {x y half} {
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect li [expr {$x - $half}] [expr {$y - 0.085}] [expr {$x + $half}] [expr {$y + 0.085}]
    rect m1 [expr {$x - $half + 0.02}] [expr {$y - 0.115}] [expr {$x + $half - 0.02}] [expr {$y + 0.115}]
}

# Widen an unused gate contact's metal 1 to the least area, away from its device
proc padfill {x y1 y2} {
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

proc pin {name layer x y} {
    centred $x $y 0.2 0.2
    label $name c $layer
    port make
}

cellname create sense_core
load sense_core

# Cell outline, one slice pitch wide
set half 4.1
set top 63.0

# Tracks that run the height of the cell: VDD on metal 4 along both edges
both m4 3.05 0.0 3.95 $top

# Substrate taps, which are also the VSS rails
puts "sense_core: rails"
foreach y {13.8 19.9 30.0 39.8} {
    tap psd psc -3.9 $y 3.9 [expr {$y + 0.5}]
}

# VSS on metal 3 from the latch up to the pair
both m3 2.6 13.8 2.9 30.5
foreach y {14.05 20.15 30.25} {
    foreach x {-2.75 2.75} {
        stack $x $y
    }
}

# StrongARM latch, the right half a mirror image of the left. Input pair M1, M2,
# cross pairs M3, M4 and M5, M6, resets M7, M8 on the outputs and M9, M10 on X, Y
puts "sense_core: latch"
set cross 6.0
set pair 9.85
rect nwell -$half 0.0 $half 3.4
tap nsd nsc -3.9 0.2 3.9 0.7
foreach {side orient sign} {left 0 -1 right h 1} {
    device pfet_01v8 reset_out_$side [expr {3.35 * $sign}] 2.1 $orient w 0.42 l 0.15 nf 1 guard 0 botc 0
    device pfet_01v8 cross_p_$side [expr {2.0 * $sign}] 2.47 $orient w 1.26 l 0.15 nf 1 guard 0 botc 0
    device pfet_01v8 reset_mid_$side [expr {0.75 * $sign}] 2.1 $orient w 0.42 l 0.15 nf 1 guard 0 botc 0
    device nfet_01v8_lvt cross_n_$side [expr {2.0 * $sign}] $cross $orient w 1.5 l 0.15 nf 2 guard 0
    device nfet_01v8_lvt pair_$side [expr {2.0 * $sign}] $pair $orient w 4 l 0.25 nf 2 guard 0
}
device nfet_01v8 clocked_tail 0 $pair 0 w 2 l 0.15 nf 2 guard 0

# PMOS sources down to the VDD rail, and the rail up to metal 4
both m1 3.455 0.5 3.685 1.9
both m1 1.665 0.5 1.895 1.9
both m1 0.415 0.5 0.645 1.9
foreach x {-3.45 3.45} {
    stack3 $x 0.45
}

# CLK to the resets on metal 2
rect m2 -3.48 2.5 3.48 2.76
foreach x {-3.35 -0.75 0.75 3.35} {
    via1 $x 2.63
}

# OUTN on the left and OUTP on the right: resets, PMOS and NMOS drains
both m1 2.105 1.89 3.245 2.31
both m1 2.57 1.985 2.83 5.63
both m2 1.39 5.37 2.83 5.63
foreach x {-2.7 -1.52 1.52 2.7} {
    via1 $x 5.5
}

# Outputs down to the bottom edge on metal 3
foreach x {-2.7 2.7} {
    stack $x 2.1
}
both m3 2.55 0.0 2.85 2.1

# Cross-coupled gates, one metal 1 column a side from the PMOS to the NMOS gate
both m1 1.955 3.305 2.275 5.09
both poly 1.595 4.81 2.405 5.14

# Jumpers between the outputs and the opposite gates. OUTN runs on the lower
# track left of the axis and on the upper track right of it, OUTP the mirror
# image, so both see the same length of each track and CLK below them alike.
# They cross on metal 1 at two levels between the tracks (OUTN lower), and each
# rises to the upper track on metal 2 beside the axis.
set low_track 3.5
set high_track 4.3
foreach {sign level} {1 3.7 -1 4.12} {
    set near [expr {0.3 * $sign}]
    set far [expr {-0.8 * $sign}]
    rect m2 [expr {min(-2.83 * $sign, $far + 0.13 * $sign)}] [expr {$low_track - 0.13}] \
        [expr {max(-2.83 * $sign, $far + 0.13 * $sign)}] [expr {$low_track + 0.13}]
    via1 [expr {-2.7 * $sign}] $low_track
    via1 $far $low_track
    rect m1 [expr {$far - 0.115}] $low_track [expr {$far + 0.115}] [expr {$level + 0.115}]
    rect m1 [expr {min($far, $near) - 0.115}] [expr {$level - 0.115}] \
        [expr {max($far, $near) + 0.115}] [expr {$level + 0.115}]
    via1 $near $level
    rect m2 [expr {$near - 0.13}] 3.57 [expr {$near + 0.13}] [expr {$high_track + 0.13}]
    rect m2 [expr {min($near - 0.13 * $sign, 2.25 * $sign)}] [expr {$high_track - 0.13}] \
        [expr {max($near - 0.13 * $sign, 2.25 * $sign)}] [expr {$high_track + 0.13}]
    via1 [expr {2.12 * $sign}] $high_track
}

# X and Y from the cross pair sources up to the input pair drains, and across
# to the resets on metal 3
both m2 1.87 6.42 2.13 8.18
both m2 0.84 6.42 2.13 6.68
foreach x {-2.0 2.0} {
    via1 $x 6.55
    via1 $x 8.05
}
foreach x {-0.97 0.97} {
    via2 $x 6.55
    stack $x 2.1
}
both m3 0.82 2.1 1.12 6.55

# T from the input pair to the clocked tail
set track [expr {$pair + 0.6}]
rect m2 -2.61 [expr {$track - 0.13}] 2.61 [expr {$track + 0.13}]
foreach x {-2.48 -1.52 0.0 1.52 2.48} {
    via1 $x $track
}

# Clocked tail sources up to the VSS rail, stepped out past the gate contact
# at the top of the tail
both m1 0.365 [expr {$pair + 0.75}] 0.76 [expr {$pair + 1.0}]
both m1 0.53 [expr {$pair + 0.75}] 0.76 13.9

# Gate bars of the input pair and the clocked tail. The tail gets a bar at its
# unused end too, so that its gate is symmetric about the axis.
set latch_gates [expr {$pair + 2.275}]
both poly 1.565 [expr {$latch_gates - 0.165}] 2.435 [expr {$latch_gates + 0.165}]
gatebar 0.0 [expr {$pair - 1.275}] 0.405
gatebar 0.0 [expr {$pair + 1.275}] 0.405

# Unused gate contacts at the far ends of the cross pair and the input pair
foreach {x y1 y2} [list 1.76 6.91 7.21 2.27 [expr {$pair - 2.46}] [expr {$pair - 2.16}]] {
    padfill -$x $y1 $y2
    padfill $x $y1 $y2
}

# CLK up the axis from the bottom edge
rect m3 -0.15 0.0 0.15 [expr {$pair - 1.275}]
via2 0.0 2.63
stack 0.0 [expr {$pair - 1.275}]

# Preamp tail: the enable inverter M8, M7, the reservoir M5, the discharge M6,
# the tail source M3 and its switch M4, all on the axis
puts "sense_core: tail"
device nfet_01v8 inverter_n 0 15.3 0 w 0.42 l 0.15 nf 1 guard 0 botc 0
rect poly -0.075 15.6 0.075 16.3
device pfet_01v8 inverter_p 0 16.77 0 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0
device nfet_01v8 discharge 0 19.1 0 w 1 l 0.15 nf 1 guard 0 topc 0
device nfet_01v8 reservoir 0 22.2 0 w 2 l 1 nf 1 guard 0 topc 0
device nfet_01v8_lvt tail 0 25.0 0 w 2 l 0.15 nf 4 guard 0
device nfet_01v8 switch 0 28.2 0 w 2 l 0.15 nf 2 guard 0

# N-well island of the inverter, tied to VDD
rect nwell -0.8 15.85 0.8 18.2
tap nsd nsc -0.5 17.5 0.5 18.0
rect m2 -3.59 17.62 3.59 17.88
foreach x {-0.3 0.3} {
    via1 $x 17.75
}

# Reservoir gate to VDD
rect m2 -3.59 20.795 3.59 21.055
via1 0.0 20.925
foreach y {17.75 20.925} {
    foreach x {-3.45 3.45} {
        via2 $x $y
        via3 $x $y
    }
}

# Inverter sources to the rails
rect m1 -0.335 14.2 -0.105 15.3
rect m1 -0.335 16.77 -0.105 17.6

# EN down the axis on metal 4 to the inverter and the switch
rect m4 -0.2 0.0 0.2 26.925
foreach y {15.83 26.925} {
    stack3 0.0 $y
}
gatebar 0.0 26.925 0.405

# ENB from the inverter drains up to the discharge gate, and TD from the
# discharge up to the switch, each on metal 3 along both sides of the axis so
# that PO and PN see them alike
foreach y {15.3 16.77} {
    via1 0.22 $y
    rect m2 -0.89 [expr {$y - 0.13}] 0.89 [expr {$y + 0.13}]
}
both m3 0.6 15.3 0.9 18.325
foreach x {-0.75 0.75} {
    foreach y {15.3 16.77} {
        via2 $x $y
    }
    stack $x 18.325
}
rect m1 -0.75 18.21 0.75 18.44

# Discharge source to the rail above it
rect m1 0.105 19.1 0.335 20.0

both m3 0.6 19.1 0.9 27.7
foreach {y strips} {19.1 {-0.22} 22.2 {-0.645 0.645} 25.5 {-0.48 0.48} 27.7 {-0.48 0.48}} {
    foreach x $strips {
        via1 $x $y
    }
    rect m2 -0.89 [expr {$y - 0.13}] 0.89 [expr {$y + 0.13}]
    via2 -0.75 $y
    via2 0.75 $y
}

# Tail sources to the rail below
rect m2 -1.58 24.32 1.58 24.68
foreach x {-1.4 -0.96 0.0 0.96 1.4} {
    via1v $x 24.5
}
both m1 1.285 20.2 1.515 24.6

# BIAS up both edges on metal 2 from the bottom edge to the tail gates
both m2 3.75 0.0 3.95 23.855
both m2 0.62 23.595 3.95 23.855
foreach x {-0.75 0.75} {
    via1 $x 23.725
}
gatebar 0.0 23.725 0.885

# Unused gate contacts at the top of the tail, and a bar on the switch that
# keeps EN symmetric below the input pair
foreach x {-0.24 0.72} {
    padfill $x 26.16 26.46
}
gatebar 0.0 29.475 0.405

# CS from the switch drain up the axis
stack 0.0 28.7

# Input pair as a cross quad of four-finger halves, with a dummy at each end of
# each row. A = M1 (INP, drains to PN) and B = M2 (INN, drains to PO) sit B A in
# the upper row and A B in the lower, so each pair shares the centre of the array.
puts "sense_core: input pair"
set lower 32.7
set upper 37.7
foreach {row y source} [list lower $lower [expr {$lower + 0.9}] upper $upper $upper] {
    device nfet_01v8_lvt pair_$row 0 $y 0 w 3 l 0.3 nf 8 guard 0
    device nfet_01v8_lvt dummy_${row}_left -3.215 $y 0 w 3 l 0.3 nf 1 guard 0
    device nfet_01v8_lvt dummy_${row}_right 3.215 $y 0 w 3 l 0.3 nf 1 guard 0

    # Gate contacts of each half joined at both ends
    foreach end {-1.775 1.775} {
        both m1 0.15 [expr {$y + $end - 0.115}] 2.21 [expr {$y + $end + 0.115}]
    }

    # Common source track
    rect m2 -2.49 [expr {$source - 0.13}] 2.49 [expr {$source + 0.13}]
    foreach x {-2.36 -1.18 0.0 1.18 2.36} {
        via1 $x $source
    }
    via2 0.0 $source
}

# Dummies tied to VSS, one metal 1 column a side from rail to rail
both m1 2.805 30.2 3.625 40.1

# Drains: PO left and PN right in the upper row. In the lower row each drain
# track runs across the other half to its own riser, and both run between
# source tracks. A drain track left next to a row's gate contacts or to the
# gate crossing picked up 0.07 fF more from one input than its mirror did.
set drain [expr {$upper + 0.9}]
both m2 0.46 [expr {$drain - 0.13}] 2.03 [expr {$drain + 0.13}]
foreach x {-1.77 -0.59 0.59 1.77} {
    via1 $x $drain
}
foreach {net y from to strips riser} [list \
    PN [expr {$lower + 0.3}] -1.9 2.03 {-1.77 -0.59} 1.9 \
    PO [expr {$lower - 0.3}] -2.03 1.9 {0.59 1.77} -1.9] {
    rect m2 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
    foreach x $strips {
        via1 $x $y
    }
    via2 $riser $y
}
foreach x {-1.9 1.9} {
    via2 $x $drain
}

# Second source track of the lower row
set source [expr {$lower - 0.9}]
rect m2 -2.49 [expr {$source - 0.13}] 2.49 [expr {$source + 0.13}]
foreach x {-2.36 -1.18 0.0 1.18 2.36} {
    via1 $x $source
}

# Gates across the axis between the rows, INP above INN. Each crossing runs on
# metal 2 with metal 1 down to its gate contacts, so both nets use the same layers.
set middle [expr {($lower + $upper) / 2.0}]
foreach {net y x1 x2} [list INP [expr {$middle + 0.3}] 1.05 -0.45 INN [expr {$middle - 0.3}] -1.05 0.45] {
    set from [expr {$upper - 1.775}]
    set to [expr {$lower + 1.775}]
    rect m1 [expr {$x1 - 0.115}] $y [expr {$x1 + 0.115}] $from
    rect m1 [expr {$x2 - 0.115}] $to [expr {$x2 + 0.115}] $y
    rect m2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
    via1 $x1 $y
    via1 $x2 $y
}

# CS riser from the upper row down to the switch
rect m3 -0.15 28.7 0.15 $upper

# PO and PN risers from the loads down to the latch inputs
both m3 1.75 $latch_gates 2.05 41.9
foreach x {-1.9 1.9} {
    via2 $x $latch_gates
}
foreach x {-1.73 1.73} {
    via1 $x $latch_gates
}
both m2 1.6 [expr {$latch_gates - 0.13}] 2.04 [expr {$latch_gates + 0.13}]

# R_D pair between dummy units, R2 (PO) left and R1 (PN) right of the axis
puts "sense_core: loads"
set loads 51.8
device res_high_po_1p41 loads 0 $loads 0 w 1.41 l 17.8 nx 4 guard 0

# PO and PN from the load heads to their risers
both m2 0.815 41.77 2.03 42.03
foreach x {-1.9 1.9} {
    via2 $x 41.9
}
foreach x {-0.945 0.945} {
    via1 $x 41.9
}

# Dummy units to VSS at both heads, down to the rail above the pair
both m1 2.18 40.1 3.49 42.9
both m1 3.2 42.9 3.49 60.7

# Load heads to VDD
rect m2 -3.59 61.57 3.59 61.83
foreach x {-0.945 0.945} {
    via1 $x 61.7
}
foreach x {-3.45 3.45} {
    via2 $x 61.7
    via3 $x 61.7
}

# SL and SLB in from the top edge on metal 3, INN left and INP right, down to
# the upper row's gates
set gates [expr {$upper + 1.775}]
both m3 2.4 $gates 2.7 $top
foreach {x1 x2} {-2.55 -1.2 2.55 1.2} {
    via2 $x1 $gates
    via1 $x2 $gates
}
both m2 1.07 [expr {$gates - 0.14}] 2.69 [expr {$gates + 0.14}]

# Ports, and the preamp outputs for probing. SL and SLB enter at the top edge,
# everything else at the bottom edge.
pin INP m3 2.55 62.8
pin INN m3 -2.55 62.8
pin EN m4 0.0 0.2
pin CLK m3 0.0 0.2
pin BIAS m2 -3.85 0.2
pin OUTP m3 2.7 0.2
pin OUTN m3 -2.7 0.2
pin VDD m1 0.0 0.45
pin VSS m1 0.0 14.05
pin PO m3 -1.9 20.0
pin PN m3 1.9 20.0

# Write the GDS before the DRC check. A GDS written after loading the DRC style
# lost the RPM and PSDM layers of the loads.
load sense_core
select top cell
gds write [file join $out sense_core.gds]
puts "sense_core: wrote [file join $out sense_core.gds]"

# Check the full rules
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "sense_core: $errors DRC errors in Magic"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "sense_core: [llength $boxes] of $why"
    }
    exit 1
}
quit -noprompt
