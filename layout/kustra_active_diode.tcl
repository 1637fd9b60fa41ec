# Active diode pass device

units microns

# Start from an empty cell, because Magic would load a stale .mag left here
file delete -force kustra_active_diode.mag
load kustra_active_diode
box values 0 0 0 0

# Place the pass PMOS, 12 fingers of 40 um with its n-well tap ring
magic::gencell sky130::sky130_fd_pr__pfet_01v8 pass w 40 l 0.18 nf 12 \
    guard 1 full_metal 1 viagr 100
select cell pass
puts "kustra_active_diode: pass device placed at [box values]"
select clear

# Geometry of the generated device, in um from the placement origin.
# Source and drain stripes are metal1, 0.23 wide at a 0.48 pitch, and even
# stripes (seven of them) are the source. Metal1 is widened to 0.32 under each
# via1 column because a bare stripe is too narrow for the via enclosure.
set stripe_x0 0.57
set stripe_pitch 0.48
set stripes 13

# Join the gate contacts, which alternate between bottom and top.
# The tap ring has metal1 on its right side only, so the gate bars leave
# over its left side on metal1.
box values -1.6 0.395 5.755 0.625
paint metal1
box values -1.6 41.035 6.235 41.265
paint metal1
box values -1.6 0.395 -0.9 41.265
paint metal1

# Draw alternating VNVC and VREC bands on metal2 across the fingers.
# A finger's current runs at most one band height along its metal1 stripe
# before it reaches a band of its own net.
set bands 8
set band_height 4.7
set band_pitch 5.0
set band_bottom 0.98
for {set band 0} {$band < $bands} {incr band} {
    set y0 [expr {$band_bottom + $band * $band_pitch}]
    set y1 [expr {$y0 + $band_height}]
    if {$band % 2 == 0} {
        set first 0
        box values -6.0 $y0 6.56 $y1
    } else {
        set first 1
        box values 0.4 $y0 12.56 $y1
    }
    paint metal2
    for {set stripe $first} {$stripe < $stripes} {incr stripe 2} {
        set xc [expr {$stripe_x0 + $stripe * $stripe_pitch}]
        box values [expr {$xc - 0.16}] [expr {$y0 + 0.1}] [expr {$xc + 0.16}] [expr {$y1 - 0.1}]
        paint metal1
        box grow e -0.03
        box grow w -0.03
        paint via1
    }
}

# Gather the bands into VNVC and VREC straps on metal3.
# Size every band and strap for 10 mA, above the 3.6 mA peak of a 500 ohm load
# at 1.8 V amplitude. At the kit's average current density limits for 90 C
# (2.8 mA/um on met1 and met2, 6.8 mA/um on met3) a 4.7 um band carries 13 mA
# and a 4 um strap 27 mA.
set strap_bottom $band_bottom
set strap_top [expr {$band_bottom + ($bands - 1) * $band_pitch + $band_height}]
box values -6.0 $strap_bottom -2.0 $strap_top
paint metal3
box values 8.56 $strap_bottom 12.56 $strap_top
paint metal3
for {set band 0} {$band < $bands} {incr band} {
    set y0 [expr {$band_bottom + $band * $band_pitch + 0.2}]
    set y1 [expr {$y0 + $band_height - 0.4}]
    if {$band % 2 == 0} {
        box values -5.8 $y0 -2.2 $y1
    } else {
        box values 8.76 $y0 12.36 $y1
    }
    paint via2
}

# Tie the well tap ring to the VMAX strap
box values 7.56 -0.085 8.16 41.745
paint metal1
box values 6.86 0.3 7.66 1.0
paint metal1
box values 6.86 40.7 7.66 41.4
paint metal1

# Label the ports
box values -6.0 $strap_bottom -2.0 $strap_top
label VNVC c metal3
port make 1
box values 8.56 $strap_bottom 12.56 $strap_top
label VREC c metal3
port make 2
box values -1.6 0.395 -0.9 41.265
label PG c metal1
port make 3
box values 7.56 -0.085 8.16 41.745
label VMAX c metal1
port make 4

# Check the rules and write the layout
select top cell
drc check
drc catchup
puts "kustra_active_diode: [drc list count total] Magic DRC errors"
gds write kustra_active_diode
quit -noprompt
