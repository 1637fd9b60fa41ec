# Negative voltage converter layout

# Start from an empty cell, never from a stale nvc.mag in the build folder
file delete -force kustra_nvc.mag
drc off
snap internal
load kustra_nvc

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Device geometry from the generator, in um about the device centre
# place stops if the kit's generator draws another outline.
set pitch 0.48
set nmos_half {3.45 20.785}
set pmos_half {4.17 20.83}
set nmos_strips 13
set pmos_strips 16
set ring_x(n) 3.45
set ring_x(p) 4.17
set gate_pad_y 20.16

# Floor plan
# Straps, trunks and buses carry the whole input current. They are sized for 10 mA peak at
# the kit's DC current density (metal1 and metal2 2.8 mA/um, metal3 6.8 mA/um, via1 0.29 mA
# and via2 0.48 mA a cut): metal3 trunks 3 um, metal2 buses 5 um, and four metal2 straps of
# 3 um on each terminal, which also keep every 0.23 um metal1 strip under 0.5 mA.
set trunk_width 3.0
set column_pitch 12.54
set pmos_y 50.0
set nmos_y 0.0
proc trunk_x {i} { return [expr {$i * $::column_pitch}] }
proc device_x {j} { return [expr {7.77 + $j * $::column_pitch}] }

# Place one generated device centred at x y
proc place {kind name x y nf} {
    if {$kind eq "n"} {
        set half $::nmos_half
        set gencell sky130::sky130_fd_pr__nfet_01v8
    } else {
        set half $::pmos_half
        set gencell sky130::sky130_fd_pr__pfet_01v8
    }
    set x0 [expr {$x - [lindex $half 0]}]
    set y0 [expr {$y - [lindex $half 1]}]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell $gencell $name w 40 l 0.15 nf $nf
    set def [instance list celldef $name]
    set params [cellname list property $def parameters]
    set outline [cellname list property $def FIXED_BBOX]
    set drawn [list [expr {[lindex $outline 2] * 0.005}] [expr {[lindex $outline 3] * 0.005}]]
    if {abs([lindex $drawn 0] - [lindex $half 0]) > 0.001 || abs([lindex $drawn 1] - [lindex $half 1]) > 0.001} {
        error "$name is drawn $drawn um about its centre, the script expects $half"
    }
    puts "placed $name: [dict get $params w] um x [dict get $params nf] fingers, l [dict get $params l] um"
}

# Wire one device, its source trunk on side -1 (left) or 1 (right)
proc wire_device {kind x y side source_trunk drain_trunk gate_line_y} {
    set pitch $::pitch
    set strips [expr {$kind eq "n" ? $::nmos_strips : $::pmos_strips}]
    set first [expr {$x - ($strips - 1) * $pitch / 2.0}]
    set last [expr {$x + ($strips - 1) * $pitch / 2.0}]
    set ring [expr {$x + $side * $::ring_x($kind)}]

    # Pick the source strips: those at the source side's end
    set source_parity [expr {$side < 0 ? 0 : ($strips - 1) % 2}]

    # Tie the guard ring on the source side to metal1
    rect viali [expr {$ring - 0.085}] [expr {$y - 19.5}] [expr {$ring + 0.085}] [expr {$y + 19.5}]
    rect metal1 [expr {$ring - 0.13}] [expr {$y - 19.6}] [expr {$ring + 0.13}] [expr {$y + 19.6}]

    # Draw alternating source and drain straps
    for {set i 0} {$i < 8} {incr i} {
        set yc [expr {$y - 17.5 + 5.0 * $i}]
        set is_source [expr {$i % 2 == 0}]
        if {$is_source} {
            set parity $source_parity
            set trunk $source_trunk
        } else {
            set parity [expr {1 - $source_parity}]
            set trunk $drain_trunk
        }
        set trunk_left [trunk_x $trunk]
        set trunk_right [expr {$trunk_left + $::trunk_width}]
        set x0 [expr {min($first - 0.2, $trunk_left)}]
        set x1 [expr {max($last + 0.2, $trunk_right)}]
        rect metal2 $x0 [expr {$yc - 1.5}] $x1 [expr {$yc + 1.5}]
        for {set k $parity} {$k < $strips} {incr k 2} {
            set sx [expr {$first + $k * $pitch}]
            rect via1 [expr {$sx - 0.13}] [expr {$yc - 1.3}] [expr {$sx + 0.13}] [expr {$yc + 1.3}]
        }
        rect via2 [expr {$trunk_left + 0.3}] [expr {$yc - 1.3}] [expr {$trunk_right - 0.3}] [expr {$yc + 1.3}]
        if {$is_source} {
            rect via1 [expr {$ring - 0.13}] [expr {$yc - 1.3}] [expr {$ring + 0.13}] [expr {$yc + 1.3}]
        }
    }

    # Join the gate contacts at both ends and run the spine to the gate line
    # The generator contacts alternate fingers at the top and the rest at the bottom.
    set bar_left [expr {$first}]
    set bar_right [expr {$last}]
    foreach end {1 -1} {
        set pad [expr {$y + $end * $::gate_pad_y}]
        set outer [expr {$y + $end * 22.0}]
        rect metal1 $bar_left [expr {min($pad, $outer)}] $bar_right [expr {max($pad, $outer)}]
        set v1a [expr {$y + $end * 21.0}]
        set v1b [expr {$y + $end * 21.5}]
        rect via1 [expr {$x - 0.5}] [expr {min($v1a, $v1b)}] [expr {$x + 0.5}] [expr {max($v1a, $v1b)}]
        set m2a [expr {$y + $end * 20.9}]
        set m2b [expr {$y + $end * 22.7}]
        rect metal2 [expr {$x - 0.6}] [expr {min($m2a, $m2b)}] [expr {$x + 0.6}] [expr {max($m2a, $m2b)}]
        set v2a [expr {$y + $end * 22.0}]
        set v2b [expr {$y + $end * 22.6}]
        rect via2 [expr {$x - 0.5}] [expr {min($v2a, $v2b)}] [expr {$x + 0.5}] [expr {max($v2a, $v2b)}]
    }
    set spine_start [expr {$y - ($gate_line_y > $y ? 22.7 : -22.7)}]
    set spine_end [expr {$gate_line_y > $y ? $gate_line_y + 1.0 : $gate_line_y}]
    rect metal3 [expr {$x - 0.5}] [expr {min($spine_start, $spine_end)}] [expr {$x + 0.5}] [expr {max($spine_start, $spine_end)}]
    rect via2 [expr {$x - 0.45}] [expr {$gate_line_y + 0.1}] [expr {$x + 0.45}] [expr {$gate_line_y + 0.9}]
}

# Horizontal lines and buses (bottom edge of each)
set top_inn 73.0
set top_inp 75.0
set vnvc_bus 77.5
set bottom_inp -24.0
set bottom_inn -26.0
set vss_bus -32.5
set cell_left [trunk_x 0]
set cell_right [expr {[trunk_x 4] + $trunk_width}]

# Place the PMOS row: MP2A MP2B MP1A MP1B
place p XMP2A [device_x 0] $pmos_y 15
place p XMP2B [device_x 1] $pmos_y 15
place p XMP1A [device_x 2] $pmos_y 15
place p XMP1B [device_x 3] $pmos_y 15

# Place the NMOS row under MP2B and MP1A
place n XMN1 [device_x 1] $nmos_y 12
place n XMN2 [device_x 2] $nmos_y 12

# Merge the PMOS wells into one
rect nwell [expr {[device_x 0] - 4.435}] [expr {$pmos_y - 21.1}] [expr {[device_x 3] + 4.435}] [expr {$pmos_y + 21.1}]

# Surround the well with a p+ ring to VSS
# The ring collects the holes that the PMOS drains inject when INP or INN rises above VNVC,
# before they reach the NMOS row.
set ring_left [expr {[device_x 0] - 6.0}]
set ring_right [expr {[device_x 3] + 6.0}]
set ring_bottom [expr {$pmos_y - 22.5}]
set ring_top [expr {$pmos_y + 22.5}]
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
        $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
        [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    rect psubdiff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list \
        [expr {$ring_left + 0.5}] [expr {$ring_bottom + 0.165}] [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.335}] \
        [expr {$ring_left + 0.5}] [expr {$ring_top - 0.335}] [expr {$ring_right - 0.5}] [expr {$ring_top - 0.165}] \
        [expr {$ring_left + 0.165}] [expr {$ring_bottom + 0.5}] [expr {$ring_left + 0.335}] [expr {$ring_top - 0.5}] \
        [expr {$ring_right - 0.335}] [expr {$ring_bottom + 0.5}] [expr {$ring_right - 0.165}] [expr {$ring_top - 0.5}]] {
    rect psubdiffcont $x0 $y0 $x1 $y1
}

# Tie the ring's lower side to the VSS trunk
set tie_left [expr {[trunk_x 2] + 0.3}]
set tie_right [expr {[trunk_x 2] + $trunk_width - 0.3}]
rect viali $tie_left [expr {$ring_bottom + 0.165}] $tie_right [expr {$ring_bottom + 0.335}]
rect metal1 $tie_left [expr {$ring_bottom - 0.6}] $tie_right [expr {$ring_bottom + 0.4}]
rect via1 $tie_left [expr {$ring_bottom - 0.55}] $tie_right [expr {$ring_bottom - 0.05}]
rect metal2 $tie_left [expr {$ring_bottom - 1.6}] $tie_right [expr {$ring_bottom - 0.0}]
rect via2 $tie_left [expr {$ring_bottom - 1.5}] $tie_right [expr {$ring_bottom - 0.9}]

# Wire the PMOS row: trunks VNVC 0, INN 1, VNVC 2, INP 3, VNVC 4
wire_device p [device_x 0] $pmos_y -1 0 1 $top_inp
wire_device p [device_x 1] $pmos_y 1 2 1 $top_inp
wire_device p [device_x 2] $pmos_y -1 2 3 $top_inn
wire_device p [device_x 3] $pmos_y 1 4 3 $top_inn

# Wire the NMOS row: trunks INN 1, VSS 2, INP 3
wire_device n [device_x 1] $nmos_y 1 2 1 $bottom_inp
wire_device n [device_x 2] $nmos_y -1 2 3 $bottom_inn

# Draw the trunks
proc trunk {i y0 y1} {
    rect metal3 [trunk_x $i] $y0 [expr {[trunk_x $i] + $::trunk_width}] $y1
}
proc trunk_via {i y} {
    rect via2 [expr {[trunk_x $i] + 0.3}] [expr {$y + 0.1}] [expr {[trunk_x $i] + $::trunk_width - 0.3}] [expr {$y + 0.9}]
}
foreach i {0 2 4} {
    trunk $i [expr {$pmos_y - 20.0}] [expr {$vnvc_bus + 5.0}]
    rect via2 [expr {[trunk_x $i] + 0.3}] [expr {$vnvc_bus + 0.3}] [expr {[trunk_x $i] + $trunk_width - 0.3}] [expr {$vnvc_bus + 4.7}]
}
trunk 1 $bottom_inn [expr {$top_inn + 1.0}]
trunk_via 1 $top_inn
trunk_via 1 $bottom_inn
trunk 3 $bottom_inp [expr {$top_inp + 1.0}]
trunk_via 3 $top_inp
trunk_via 3 $bottom_inp
trunk 2 $vss_bus $ring_bottom
rect via2 [expr {[trunk_x 2] + 0.3}] [expr {$vss_bus + 0.3}] [expr {[trunk_x 2] + $trunk_width - 0.3}] [expr {$vss_bus + 4.7}]

# Draw the gate lines and the supply buses
foreach line_y [list $top_inn $top_inp $bottom_inp $bottom_inn] {
    rect metal2 $cell_left $line_y $cell_right [expr {$line_y + 1.0}]
}
rect metal2 $cell_left $vnvc_bus $cell_right [expr {$vnvc_bus + 5.0}]
rect metal2 $cell_left $vss_bus $cell_right [expr {$vss_bus + 5.0}]

# Label the ports in schematic order
proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port use [expr {$name in {VNVC VSS} ? "power" : "signal"}]
    port class inout
}
pin INP metal3 [trunk_x 3] [expr {$top_inp - 3.0}] [expr {[trunk_x 3] + $trunk_width}] $top_inp 1
pin INN metal3 [trunk_x 1] [expr {$top_inn - 3.0}] [expr {[trunk_x 1] + $trunk_width}] $top_inn 2
pin VNVC metal2 $cell_left $vnvc_bus $cell_right [expr {$vnvc_bus + 5.0}] 3
pin VSS metal2 $cell_left $vss_bus $cell_right [expr {$vss_bus + 5.0}] 4

# Write the layout
gds write kustra_nvc
quit -noprompt
