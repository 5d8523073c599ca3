# Sense core layout

drc off
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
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

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Widen a gate contact's metal 1 to the least area and to hold a via
proc gatepad {x y} {
    centred $x $y 0.36 0.26
    paint m1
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

# Place a generated device with its centre at x, y
proc device {kind name x y orient args} {
    global generated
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

proc pin {name layer x y} {
    centred $x $y 0.2 0.2
    label $name c $layer
    port make
}

cellname create sense_core
load sense_core

# Substrate taps along both sides and the bottom
puts "sense_core: rails"
tap psd psc 4.85 0.2 5.35 56.3
tap psd psc -5.35 0.2 -4.85 56.3
tap psd psc -5.35 0.2 5.35 0.7
rect m2 -5.4 0.2 5.4 0.7
foreach x {-4.6 -3.0 -1.5 0.0 1.5 3.0 4.6} {
    via1 $x 0.45
}

# VDD on metal 3 along both sides
both m3 3.9 6.8 4.5 62.35

# Preamp tail source M3, reservoir M5 and switch M4 on the axis
puts "sense_core: tail"
device nfet_01v8_lvt tail 0 2.5 0 w 2 l 0.15 nf 4 guard 0
device nfet_01v8 reservoir 0 5.7 0 w 2 l 1 nf 1 guard 0
device nfet_01v8 switch 0 8.9 0 w 2 l 0.15 nf 2 guard 0

# Join the gate contacts, which the generator alternates top and bottom below L = 0.26
rect poly -0.885 3.61 0.885 3.94
rect poly -0.405 10.01 0.405 10.34
foreach {x y} {0.72 3.775 -0.72 1.225 0.24 1.225 -0.24 7.625} {
    gatepad $x $y
}

# Tail sources down to the rail
foreach x {-0.96 0.0 0.96} {
    via1 $x 1.95
    rect m2 [expr {$x - 0.13}] 0.45 [expr {$x + 0.13}] 1.95
}

# TD from the tail to the reservoir and the switch
both m2 0.35 3.05 0.61 8.4
foreach x {-0.48 0.48} {
    via1 $x 3.05
    via1 $x 8.4
}
via1 -0.645 5.7
via1 0.645 5.7
rect m2 -0.61 5.57 0.61 5.83

# CS up through both rows of the pair
stack 0.0 9.2
rect m3 -0.2 9.2 0.2 26.8

# BIAS to the left edge
rect m1 -1.73 3.66 -0.095 3.89
via1 -1.6 3.775
rect m2 -5.6 3.645 -1.6 3.905

# Reservoir gate to VDD
rect m1 -4.2 6.86 -0.48 7.09
stack -4.2 6.975

# ENB inverter M7, M8 and the TD discharge M6 beside the tail
puts "sense_core: ENB inverter"
device nfet_01v8 inverter_n 2.4 2.2 0 w 0.42 l 0.15 nf 1 guard 0
device nfet_01v8 discharge 2.4 5.0 0 w 1 l 0.15 nf 1 guard 0
device pfet_01v8 inverter_p 2.4 8.5 0 w 0.84 l 0.15 nf 1 guard 0
rect nwell 1.85 7.55 3.95 9.6
tap nsd nsc 3.15 7.95 3.65 9.05
gatepad 2.4 1.67
gatepad 2.4 5.82

# TD to the discharge
rect m1 0.53 4.85 2.295 5.15

# ENB from the inverter to the discharge gate
rect m2 1.57 2.07 1.83 8.63
via1 2.18 2.2
rect m2 1.57 2.07 2.18 2.33
gatepad 2.4 4.18
via1 2.4 4.18
rect m2 1.57 4.05 2.4 4.31
via1 2.18 8.5
rect m2 1.57 8.37 2.18 8.63

# Inverter and discharge sources to the rails
rect m1 2.505 2.07 4.9 2.33
rect m1 2.505 4.87 4.9 5.13
rect m1 2.505 8.37 4.2 8.63
stack 4.2 8.5

# EN from the switch to the inverter and the right edge
rect m1 0.095 10.06 3.13 10.29
rect m1 2.255 9.08 2.545 10.29
via1 3.0 10.175
rect m2 3.0 10.045 5.6 10.305
gatepad 2.4 7.76
stack 2.4 7.76
gatepad 2.4 2.73
stack 2.4 2.73
rect m3 2.2 2.73 2.6 7.76

# Input pair, rows D A B B A D and D B A A B D, A = M1 (INP) and B = M2 (INN)
puts "sense_core: input pair"
set strips {-1.18 -0.59 0.0 0.59 1.18}
set track(PN) 1.9
set track(CS) 0.0
set track(PO) -1.9
foreach {row y nets extents} {
    1 21.7 {PN CS PO CS PN} {-1.31 3.2 -0.72 0.72 -3.2 0.13}
    2 14.3 {PO CS PN CS PO} {-0.13 3.2 -0.72 0.72 -3.2 1.31}
} {
    device nfet_01v8_lvt pair$row 0 $y 0 w 6 l 0.3 nf 4 guard 0
    device nfet_01v8_lvt dummy${row}_left -2.035 $y 0 w 6 l 0.3 nf 1 guard 0
    device nfet_01v8_lvt dummy${row}_right 2.035 $y 0 w 6 l 0.3 nf 1 guard 0
    foreach x {-0.885 -0.295 0.295 0.885} {
        gatepad $x [expr {$y + 3.275}]
        gatepad $x [expr {$y - 3.275}]
    }

    # Tie each dummy's gate, source and drain to VSS
    both m1 1.625 [expr {$y - 3.39}] 2.445 [expr {$y + 3.39}]
    both m1 2.445 [expr {$y - 0.3}] 4.9 [expr {$y + 0.3}]

    # Drain and source tracks across the row
    foreach net {PN CS PO} {x1 x2} $extents {
        set middle [expr {$y + $track($net)}]
        rect m2 $x1 [expr {$middle - 0.2}] $x2 [expr {$middle + 0.2}]
    }
    foreach x $strips net $nets {
        via1 $x [expr {$y + $track($net)}]
    }
}

# Gate lines, each row's A fingers on one side and its B fingers on the other
foreach {x1 y x2 fingers riser} {
    -5.6 24.975 1.065 {-0.885 0.885} -1.6
    -0.475 18.425 1.8 {-0.295 0.295} 1.6
    -1.8 17.575 0.475 {-0.295 0.295} -1.6
    -1.065 11.025 5.6 {-0.885 0.885} 1.6
} {
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    foreach x $fingers {
        gatepad $x $y
        via1 $x $y
    }
    via2 $riser $y
}
rect m3 -1.8 17.575 -1.4 24.975
rect m3 1.4 11.025 1.8 18.425

# CS, PO and PN risers. PN also runs down past the lower row and CS up past the
# upper one, so that both outputs cross the same lines.
via2 0.0 21.7
via2 0.0 14.3
via2 -3.0 19.8
via2 -3.0 12.4
via2 3.0 23.6
via2 3.0 16.2
both m3 2.8 10.75 3.2 48.925

# R_D pair between dummy units, R2 (PO) left and R1 (PN) right of the axis.
# Keep each load one unit, in the row D A B D. Series halves in A B B A would
# cancel a gradient across the 1.89 um pitch, which is negligible, but each load
# would gain two heads, 0.25 kohm whose mismatch is larger than that gradient's.
# Shortening the bodies to take the 0.25 kohm back would break the schematic's L.
puts "sense_core: loads"
device res_high_po_1p41 loads 0 37.0 0 w 1.41 l 17.8 nx 4 guard 0
via2 -3.0 27.1
via2 3.0 27.1
both m2 0.945 26.97 3.0 27.23
via1 -0.945 27.1
via1 0.945 27.1

# Dummy units to VSS at both ends
both m1 3.3 26.6 4.9 27.6
both m1 3.3 46.4 4.9 47.4

# Load heads to VDD
rect m2 -4.2 46.77 4.2 47.03
via1 -0.945 46.9
via1 0.945 46.9
via2 -4.2 46.9
via2 4.2 46.9

# StrongARM latch, the right half a mirror image of the left. Input pair M1, M2,
# cross pairs M3, M4 and M5, M6, resets M7, M8 on the outputs and M9, M10 on X, Y
puts "sense_core: latch"
foreach {side orient sign} {left 0 -1 right h 1} {
    device nfet_01v8_lvt pair_$side [expr {2.0 * $sign}] 51.2 $orient w 4 l 0.25 nf 2 guard 0
    device nfet_01v8_lvt cross_n_$side [expr {2.0 * $sign}] 55.8 $orient w 2.5 l 0.15 nf 2 guard 0
    device pfet_01v8 cross_p_$side [expr {2.0 * $sign}] 60.12 $orient w 2 l 0.15 nf 1 guard 0 topc 0
    device pfet_01v8 reset_out_$side [expr {3.35 * $sign}] 60.12 $orient w 0.42 l 0.15 nf 1 guard 0 topc 0
    device pfet_01v8 reset_mid_$side [expr {0.75 * $sign}] 60.12 $orient w 0.42 l 0.15 nf 1 guard 0 topc 0
    gatepad [expr {1.73 * $sign}] 53.475
    gatepad [expr {2.24 * $sign}] 54.275
}

# Clocked tail M0 on the axis
device nfet_01v8 clocked_tail 0 51.2 0 w 2 l 0.15 nf 2 guard 0

# Join the gate contacts of the two-finger devices. The clocked tail gets bars
# at both ends, which keeps it symmetric about the axis.
both poly 1.565 48.76 2.435 49.09
both poly 1.595 57.16 2.405 57.49
foreach y {49.925 52.475} {
    rect poly -0.405 [expr {$y - 0.165}] 0.405 [expr {$y + 0.165}]
    rect li -0.405 [expr {$y - 0.085}] 0.405 [expr {$y + 0.085}]
    rect m1 -0.385 [expr {$y - 0.115}] 0.385 [expr {$y + 0.115}]
}

# PO and PN to the latch inputs
stack -3.0 48.925
stack 3.0 48.925
both m1 2.27 48.795 3.0 49.055

# T from the input pair to the clocked tail
rect m2 -2.54 51.07 2.54 51.33
foreach x {-2.54 -1.46 0.0 1.46 2.54} {
    via1 $x 51.2
}

# Clocked tail sources to the side rails
rect m2 -5.1 50.47 5.1 50.73
foreach x {-5.1 -0.48 0.48 5.1} {
    via1 $x 50.6
}

# X and Y from the input pair to the cross pair and the resets
both m2 1.87 52.7 2.13 55.1
both m2 0.97 54.97 2.13 55.23
foreach x {-2.0 2.0} {
    via1 $x 52.7
    via1 $x 55.1
}
foreach x {-0.97 0.97} {
    via2 $x 55.1
    stack $x 60.3
}
both m3 0.77 55.1 1.17 60.3

# OUTN on the left and OUTP on the right
both m2 1.52 56.17 2.48 56.43
foreach x {-2.48 -1.52 1.52 2.48} {
    via1 $x 56.3
}
both m1 2.52 56.3 2.78 60.43
both m1 2.22 60.17 3.13 60.43

# Cross-coupled gates, each output crossing the axis once on metal 2
both m1 1.72 57.325 2.15 59.14
gatepad -1.76 57.325
gatepad 1.76 57.325
rect m2 -2.65 57.87 1.9 58.13
via1 -2.65 58.0
via1 1.9 58.0
rect m2 -1.9 58.47 2.65 58.73
via1 -1.9 58.6
via1 2.65 58.6

# CLK to the resets and the clocked tail
rect m2 -3.35 59.64 3.35 59.9
foreach x {-3.35 -0.75 0.75 3.35} {
    gatepad $x 59.77
    via1 $x 59.77
}
via2 0.0 59.77
stack 0.0 52.475
rect m3 -0.2 52.475 0.2 59.77

# N-well and VDD rail over the latch PMOS
rect nwell -4.4 57.4 4.4 62.9
tap nsd nsc -4.0 62.1 4.0 62.6
rect m1 -4.5 62.14 4.5 62.56
both m1 0.415 60.3 0.645 62.3
both m1 1.665 61.3 1.895 62.3
both m1 3.455 60.3 3.685 62.3
stack -4.2 62.35
stack 4.2 62.35

# Ports, and the preamp outputs for probing
pin INP m2 -5.4 24.975
pin INN m2 5.4 11.025
pin EN m2 5.4 10.175
pin BIAS m2 -5.4 3.775
pin CLK m2 -1.5 59.77
pin OUTP m1 2.65 57.6
pin OUTN m1 -2.65 57.6
pin VDD m1 0.0 62.35
pin VSS m2 0.0 0.45
pin PO m3 -3.0 30.0
pin PN m3 3.0 30.0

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
