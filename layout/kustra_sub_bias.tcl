# Substrate bias pair

units microns

# Start from an empty cell, because Magic would load a stale .mag left here
file delete -force kustra_sub_bias.mag
load kustra_sub_bias

# Place XMA and XMB without rings, side by side in one well
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xma w 4 l 0.5 nf 1 guard 0 full_metal 1
select cell xma
puts "kustra_sub_bias: XMA placed at [box values]"
box values 2.6 0 2.6 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xmb w 4 l 0.5 nf 1 guard 0 full_metal 1
select cell xmb
puts "kustra_sub_bias: XMB placed at [box values]"
select clear

# Device centres. In each device the left metal1 stripe is at -0.51 to -0.28
# from the centre, the right one at 0.28 to 0.51, both 2 um either side of the
# centre line, and the gate contacts sit 2.205 to 2.435 above and below it.
set ax 0.72
set bx 3.32
set cy 2.5

# Draw the n-well and its VMAX tap ring around both devices
set x0 [expr {$ax - 0.94}]
set x1 [expr {$bx + 0.94}]
set y0 [expr {$cy - 2.9}]
set y1 [expr {$cy + 2.9}]
set ring 0.17
box values [expr {$x0 - $ring - 0.18}] [expr {$y0 - $ring - 0.18}] [expr {$x1 + $ring + 0.18}] [expr {$y1 + $ring + 0.18}]
paint nwell
set sides [list \
    [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] $y0] \
    [list [expr {$x0 - $ring}] $y1 [expr {$x1 + $ring}] [expr {$y1 + $ring}]] \
    [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] $x0 [expr {$y1 + $ring}]] \
    [list $x1 [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]]]
foreach side $sides {
    lassign $side left bottom right top
    box values $left $bottom $right $top
    paint nsubdiff
    paint locali
    box grow c 0.06
    paint metal1
}

# Keep the ring's contacts 0.48 from the outer corners, as the kit's generator does
set corner 0.48
foreach side $sides {
    lassign $side left bottom right top
    if {$right - $left > $top - $bottom} {
        box values [expr {$left + $corner}] $bottom [expr {$right - $corner}] $top
    } else {
        box values $left [expr {$bottom + $corner}] $right [expr {$top - $corner}]
    }
    paint nsubdiffcont
    paint viali
}

# Join both drains to the ring on metal1
box values [expr {$ax + 0.28}] [expr {$cy - 2.0}] [expr {$bx - 0.28}] [expr {$cy + 2.0}]
paint metal1
box values [expr {$ax + 0.8}] [expr {$y0 - $ring - 0.06}] [expr {$bx - 0.8}] [expr {$y1 + $ring + 0.06}]
paint metal1
set vmax_strap [box values]

# Lift the two source stripes to metal2.
# Metal1 is widened to 0.32 under the via1 column, because the 0.23 stripe
# is too narrow for the via enclosure.
foreach xs [list [expr {$ax - 0.395}] [expr {$bx + 0.395}]] {
    box values [expr {$xs - 0.16}] [expr {$cy - 1.9}] [expr {$xs + 0.16}] [expr {$cy + 1.9}]
    paint metal1
    box values [expr {$xs - 0.13}] [expr {$cy - 1.8}] [expr {$xs + 0.13}] [expr {$cy + 1.8}]
    paint via1
}

# Lift XMA's top gate contact and XMB's bottom one to metal2
box values [expr {$ax - 0.23}] [expr {$cy + 2.205}] [expr {$ax + 0.23}] [expr {$cy + 2.55}]
paint metal1
box values [expr {$ax - 0.13}] [expr {$cy + 2.25}] [expr {$ax + 0.13}] [expr {$cy + 2.51}]
paint via1
box values [expr {$bx - 0.23}] [expr {$cy - 2.55}] [expr {$bx + 0.23}] [expr {$cy - 2.205}]
paint metal1
box values [expr {$bx - 0.13}] [expr {$cy - 2.51}] [expr {$bx + 0.13}] [expr {$cy - 2.25}]
paint via1

# Draw the VNVC strap on the left and the VREC strap on the right on metal2.
# Each carries only the well's charging current, so it is narrow, and it runs
# the full height of the cell to give the level above a straight edge.
set strap_bottom [expr {$y0 - $ring - 0.18}]
set strap_top [expr {$y1 + $ring + 0.18}]
box values [expr {$x0 - 1.0}] $strap_bottom [expr {$x0 - 0.5}] $strap_top
paint metal2
set vnvc_strap [box values]
box values [expr {$x1 + 0.5}] $strap_bottom [expr {$x1 + 1.0}] $strap_top
paint metal2
set vrec_strap [box values]

# Wire XMA's source and XMB's gate to VNVC
box values [lindex $vnvc_strap 0] [expr {$cy - 1.9}] [expr {$ax - 0.195}] [expr {$cy + 1.9}]
paint metal2
box values [lindex $vnvc_strap 0] [expr {$cy - 2.6}] [expr {$bx + 0.2}] [expr {$cy - 2.2}]
paint metal2

# Wire XMB's source and XMA's gate to VREC
box values [expr {$bx + 0.195}] [expr {$cy - 1.9}] [lindex $vrec_strap 2] [expr {$cy + 1.9}]
paint metal2
box values [expr {$ax - 0.2}] [expr {$cy + 2.2}] [lindex $vrec_strap 2] [expr {$cy + 2.6}]
paint metal2

# Label the ports
box values {*}$vnvc_strap
label VNVC c metal2
port make 1
box values {*}$vrec_strap
label VREC c metal2
port make 2
box values {*}$vmax_strap
label VMAX c metal1
port make 3

# Check the rules and write the layout
select top cell
drc check
drc catchup
puts "kustra_sub_bias: [drc list count total] Magic DRC errors"
drc listall why
gds write kustra_sub_bias
quit -noprompt
