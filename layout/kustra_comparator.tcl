# Comparator layout

units microns

# Start from an empty cell, because Magic would load a stale .mag left here
file delete -force kustra_comparator.mag
drc off
load kustra_comparator
set top kustra_comparator

# Grid and routing pitches
# Devices sit in rows. Source and drain stripes drop on metal1 into the channel below a
# row and gate contacts rise on metal1 into the channel above it. Channels hold metal2
# tracks, one for each net and side, and metal3 risers join the tracks of a net.
set grid 0.005
set track_pitch 0.6
set channel_margin 0.6
set riser_pitch 0.8
set device_gap 0.6

proc snap_um {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

# Rows, bottom to top. An item is one of
#   device NAME MODEL W L NF GATE STRIPE_NETS
#   dummy NAME MODEL W L NET
#   tap NET
#   well (ends one n-well and starts the next)
set rows {}

# Current sinks, B A B A B A B A B about one centre with a dummy at each end
# A p+ tap between every two devices keeps each n+ diffusion within the 15 um of LU.2.
set sinks [list [list tap VSS] [list dummy XDN1 nfet_01v8_lvt 10 8 VSS]]
foreach name {MNB1 MNA1 MNB2 MNA2 MNB3 MNA3 MNB4 MNA4 MNB5} {
    set drain [expr {[string match MNA* $name] ? "ITA" : "ITB"}]
    lappend sinks [list tap VSS] [list device X$name nfet_01v8_lvt 10 8 1 NBIAS [list VSS $drain]]
}
lappend sinks [list tap VSS] [list dummy XDN2 nfet_01v8_lvt 10 8 VSS] [list tap VSS]
lappend rows [list sinks n $sinks]

# Common-gate pair, A B A B A B A with a dummy at each end, one well at VREC
set pair [list [list tap VREC] [list dummy XDP1 pfet_01v8_lvt 5 1 VREC]]
foreach name {MA1 MB1 MA2 MB2 MA3 MB3 MA4} {
    if {[string match MA* $name]} {
        lappend pair [list device X$name pfet_01v8_lvt 5 1 1 ITA {VREC ITA}]
    } else {
        lappend pair [list device X$name pfet_01v8_lvt 5 1 1 ITA {SB ITB}]
    }
}
lappend pair [list dummy XDP2 pfet_01v8_lvt 5 1 VREC] [list tap VREC]

# T switches of the two inputs and their middle clamps, in the well of the pair
lappend pair [list device XMISOA pfet_01v8_lvt 16 1 4 GISO {SN MI SN MI SN}] \
    [list device XMISOB pfet_01v8_lvt 16 0.5 4 GISO {MI SB MI SB MI}] \
    [list device XMTI pfet_01v8 8 0.5 2 CALENB {VREC MI VREC}] \
    [list device XMICOA pfet_01v8_lvt 16 1 4 GICO {SC MC SC MC SC}] \
    [list device XMICOB pfet_01v8_lvt 16 0.5 4 GICO {MC SB MC SB MC}] \
    [list device XMTC pfet_01v8 8 0.5 2 VDDC {VREC MC VREC}] [list tap VREC]
lappend rows [list pair p $pair]

# Logic NMOS on the substrate
lappend rows [list logic_n n [list \
    [list tap VSS] \
    [list device XMKS nfet_01v8 0.42 4 1 GATEB {VSS STOP}] \
    [list device XMKN nfet_01v8_lvt 0.42 0.15 1 GATEB {VSS SWG}] \
    [list device XMI1N nfet_01v8_lvt 0.42 0.5 1 ITB {VSS STOP}] \
    [list device XMG1N nfet_01v8_lvt 0.84 0.15 1 STOP {MID GATEB}] \
    [list device XMG2N nfet_01v8 0.84 0.15 1 READY {VSS MID}] \
    [list device XMDN nfet_01v8_lvt 4 0.5 2 GATEB {VSS PG VSS}] \
    [list device XMHN nfet_01v8 0.42 1 1 READY {VSS HOLD}] \
    [list device XMHD nfet_01v8_lvt 0.42 0.5 1 HOLD {VSS PG}] \
    [list tap VSS]]]

# Logic PMOS, a well at VDDC and a well at VNVC
# MDP is drawn as two single-finger devices of 4 um, because the generator alternates the
# gate contacts of 0.15 um fingers between top and bottom, which boxes in the shared drain.
lappend rows [list logic_p p [list \
    [list tap VDDC] \
    [list device XMKSP pfet_01v8_lvt 0.42 1 1 KG {VDDC STOP}] \
    [list device XMI1P pfet_01v8_lvt 0.42 0.35 1 ITB {VDDC STOP}] \
    [list device XMG1P pfet_01v8_lvt 0.42 1 1 STOP {GPU GATEB}] \
    [list device XMG2P pfet_01v8_lvt 0.42 1 1 READY {VDDC GATEB}] \
    [list device XMDP_0 pfet_01v8 4 0.15 1 GATEB {VDDC PG}] \
    [list device XMDP_1 pfet_01v8 4 0.15 1 GATEB {PG VDDC}] \
    [list tap VDDC] \
    [list well] \
    [list tap VNVC] \
    [list device XMSW pfet_01v8_lvt 4 0.5 1 SWG {VNVC SN}] \
    [list device XMKP pfet_01v8_lvt 0.42 0.35 1 GATEB {VNVC SWG}] \
    [list device XMHP pfet_01v8 0.42 1 1 READY {VNVC HOLD}] \
    [list tap VNVC]]]

# Calibration logic NMOS, with a tap in the middle for LU.2
lappend rows [list cal_n n [list \
    [list tap VSS] \
    [list device XMKSC nfet_01v8 0.42 4 1 CALEN {VSS STOP}] \
    [list device XMKGN nfet_01v8_lvt 0.42 0.15 1 CALENB {GATEB KG}] \
    [list device XMGCN nfet_01v8 0.84 0.15 1 CALEN {MID GATEB}] \
    [list device XMDEN1 nfet_01v8_lvt 0.84 0.15 1 STOP {DEM DECB}] \
    [list device XMDEN2 nfet_01v8 0.84 0.15 1 CALEN {VSS DEM}] \
    [list device XMDON nfet_01v8 0.42 0.15 1 DECB {VSS DEC}] \
    [list device XMCEN2 nfet_01v8 0.42 0.5 1 READY {VSS CEM}] \
    [list device XMCEN1 nfet_01v8 0.42 0.5 1 CAL {CEM CALENB}] \
    [list tap VSS] \
    [list device XMCIN nfet_01v8_lvt 0.42 0.5 1 CALENB {VSS CALEN}] \
    [list device XMDIN nfet_01v8_lvt 0.42 0.5 1 CALENB {VSS GISO}] \
    [list device XMDCN nfet_01v8 0.42 0.5 1 CALEN {VSS GICO}] \
    [list device XMCO2 nfet_01v8_lvt 0.42 0.5 1 CALEN {CSK ITB}] \
    [list device XMCO1 nfet_01v8_lvt 1.1 8 1 NBIAS {VSS CSK}] \
    [list tap VSS]]]

# Calibration logic PMOS, wells at VDDC and VCAL
lappend rows [list cal_p p [list \
    [list tap VDDC] \
    [list device XMKGP pfet_01v8_lvt 0.42 0.35 1 CALEN {GATEB KG}] \
    [list device XMKGU pfet_01v8 0.42 0.5 1 CALENB {VDDC KG}] \
    [list device XMGCP pfet_01v8_lvt 0.84 0.35 1 CALEN {VDDC GPU}] \
    [list device XMDEP2 pfet_01v8_lvt 0.84 0.35 1 CALENB {VDDC DPU}] \
    [list device XMDEP1 pfet_01v8_lvt 0.42 1 1 STOP {DPU DECB}] \
    [list device XMDEP3 pfet_01v8_lvt 0.42 1 1 CALEN {VDDC DECB}] \
    [list device XMDOP pfet_01v8 0.84 0.15 1 DECB {VDDC DEC}] \
    [list device XMCEP1 pfet_01v8_lvt 0.42 0.5 1 CAL {VDDC CALENB}] \
    [list device XMCEP2 pfet_01v8_lvt 0.42 0.5 1 READY {VDDC CALENB}] \
    [list device XMCIP pfet_01v8 0.42 0.5 1 CALENB {VDDC CALEN}] \
    [list device XMDIP pfet_01v8 0.84 0.5 1 CALENB {VDDC GISO}] \
    [list device XMDCP pfet_01v8 0.42 1 1 CALEN {VDDC GICO}] \
    [list tap VDDC] \
    [list well] \
    [list tap VCAL] \
    [list device XMCS pfet_01v8_lvt 4 0.5 1 CALENB {VCAL SC}] \
    [list tap VCAL]]]

# Item widths and stripe positions
proc item_half_width {item} {
    switch [lindex $item 0] {
        device {
            lassign $item - - - w l nf
            return [expr {$nf * ($l + 0.29) / 2.0 + 0.29}]
        }
        dummy {
            lassign $item - - - w l
            return [expr {($l + 0.29) / 2.0 + 0.29}]
        }
        tap { return 0.17 }
        well { return 0.8 }
    }
}

proc stripe_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Floor plan in x: supply straps on the left edge, rows, risers, resistor, VNVC strap
set strap_width(VREC) 2.0
set strap_width(VDDC) 1.0
set strap_width(VSS) 1.0
set strap_x(VREC) 0.0
set strap_x(VDDC) 2.6
set strap_x(VSS) 4.2
set row_left 6.4

set row_right 0
set upper_right 0
set item_x {}
foreach row $rows {
    lassign $row row_name kind items
    set x $row_left
    set positions {}
    set previous ""
    foreach item $items {
        set half [item_half_width $item]
        if {$previous ne ""} {
            set x [expr {$x + $device_gap}]
        }
        set x [snap_um [expr {$x + $half}]]
        lappend positions $x
        set x [expr {$x + $half}]
        set previous $item
    }
    dict set item_x $row_name $positions
    set row_right [expr {max($row_right, $x)}]
    if {$row_name ne "sinks"} {
        set upper_right [expr {max($upper_right, $x)}]
    }
}

# Collect the channel drops: channel, side (lower rises from the row below, upper
# falls from the row above), net
set drops {}
set row_index 0
foreach row $rows {
    lassign $row row_name kind items
    set below $row_index
    set above [expr {$row_index + 1}]
    foreach item $items x [dict get $item_x $row_name] {
        switch [lindex $item 0] {
            device {
                lassign $item - name model w l nf gate nets
                for {set k 0} {$k <= $nf} {incr k} {
                    lappend drops [list $below upper [lindex $nets $k] [stripe_x $x $l $nf $k] stripe $row_name $w]
                }
                lappend drops [list $above lower $gate $x gate $row_name [expr {double($w) / $nf}]]
            }
            dummy {
                lassign $item - name model w l net
                lappend drops [list $below upper $net [stripe_x $x $l 1 0] stripe $row_name $w]
            }
            tap {
                lappend drops [list $below upper [lindex $item 1] $x tap $row_name 0]
            }
        }
    }
    incr row_index
}

# Assign tracks, lower side first
# ITB is the high-impedance output of the common-gate pair, so its track goes first on its
# side with the static READY beside it, away from the switching STOP and GATEB tracks.
set channel_count [expr {[llength $rows] + 1}]
proc track_rank {net} {
    set first {ITB READY}
    set rank [lsearch -exact $first $net]
    return [expr {$rank < 0 ? [llength $first] : $rank}]
}
for {set c 0} {$c < $channel_count} {incr c} {
    set tracks($c) {}
    foreach side {lower upper} {
        set nets {}
        foreach drop $drops {
            lassign $drop channel drop_side net
            if {$channel == $c && $drop_side eq $side && $net ni $nets} {
                lappend nets $net
            }
        }
        foreach net [lsort -command {apply {{a b} {expr {[track_rank $a] - [track_rank $b]}}}} $nets] {
            lappend tracks($c) [list $side $net]
        }
    }
}

# Row heights, from the tallest device
proc row_extent {row} {
    lassign $row row_name kind items
    set tallest 1.0
    foreach item $items {
        if {[lindex $item 0] in {device dummy}} {
            set w [lindex $item 3]
            if {[lindex $item 0] eq "device"} {
                set w [expr {double($w) / [lindex $item 5]}]
            }
            set tallest [expr {max($tallest, $w)}]
        }
    }
    return $tallest
}

# Floor plan in y
set y 0.0
set row_index 0
set row_y {}
set row_height {}
for {set c 0} {$c < $channel_count} {incr c} {
    set first [expr {$y + $channel_margin + $track_pitch / 2.0}]
    set index 0
    foreach track $tracks($c) {
        set track_y($c,$track) [snap_um [expr {$first + $index * $track_pitch}]]
        incr index
    }
    set y [expr {$y + 2 * $channel_margin + max(1, [llength $tracks($c)]) * $track_pitch}]
    if {$c < [llength $rows]} {
        set row [lindex $rows $c]
        set tallest [row_extent $row]
        set center [snap_um [expr {$y + $tallest / 2.0 + 0.6}]]
        lappend row_y $center
        lappend row_height $tallest
        set y [expr {$center + $tallest / 2.0 + 0.6}]
    }
}
set cell_top $y
puts "kustra_comparator: rows at [join $row_y { }] um, cell top $cell_top um"

# Nets that need a riser on the right, and their order
set port_nets {VNVC VREC VDDC NBIAS READY ITA ITB PG VSS CAL VCAL DEC}
set strap_nets {VREC VDDC VSS}
set riser_nets {}
set net_tracks [dict create]
for {set c 0} {$c < $channel_count} {incr c} {
    foreach track $tracks($c) {
        dict lappend net_tracks [lindex $track 1] [list $c $track]
    }
}
foreach net {ITA ITB NBIAS READY PG CAL VCAL DEC SN SB SC MI MC GISO GICO GATEB STOP SWG HOLD MID
             CALEN CALENB CEM GPU KG DECB DPU DEM CSK} {
    if {![dict exists $net_tracks $net]} continue
    if {[llength [dict get $net_tracks $net]] > 1 || $net in $port_nets || $net eq "SN"} {
        lappend riser_nets $net
    }
}
# Keep the risers beside the short upper rows, to keep the logic tracks short
set riser_left [expr {$upper_right + 1.5}]
set index 0
foreach net $riser_nets {
    set riser_x($net) [snap_um [expr {$riser_left + $index * $riser_pitch}]]
    incr index
}
set resistor_left [expr {$riser_left + $index * $riser_pitch + 1.0}]

# Place one generated device with its own origin at x y
proc place {name model w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 0 full_metal 1 topc 1 botc 0
    set def [instance list celldef $name]
    set params [cellname list property $def parameters]
    if {[dict get $params w] != $w || [dict get $params l] != $l || [dict get $params nf] != $nf} {
        error "$name was drawn with $params"
    }
    load $def
    select top cell
    units internal
    set bbox [box values]
    load $::top
    select cell $name
    move to [expr {round($x / $::grid) + [lindex $bbox 0]}] [expr {round($y / $::grid) + [lindex $bbox 1]}]
    units microns
    select clear
    puts "placed $name: $model w $w l $l nf $nf at $x $y"
}

# Draw a tap strip: n+ in a well, p+ on the substrate
proc tap_strip {kind x y0 y1} {
    set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect locali [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$x - 0.145}] [expr {$y0 + 0.14}] [expr {$x + 0.145}] [expr {$y1 - 0.14}]
}

# Place the rows
set row_index 0
foreach row $rows {
    lassign $row row_name kind items
    set yc [lindex $row_y $row_index]
    set tallest [lindex $row_height $row_index]
    set well_start ""
    foreach item $items x [dict get $item_x $row_name] {
        set half [item_half_width $item]
        if {$well_start eq ""} {
            set well_start [expr {$x - $half}]
        }
        switch [lindex $item 0] {
            device {
                lassign $item - name model w l nf
                set finger [expr {double($w) / $nf}]
                place $name $model $finger $l $nf $x $yc
                set pad_bottom [expr {$yc + $finger / 2.0 + 0.005}]
                set pad_top [expr {$yc + $finger / 2.0 + ($kind eq "n" ? 0.235 : 0.255)}]
                if {$nf > 1} {
                    # Join the gate contacts of the fingers
                    set reach [expr {$nf * ($l + 0.29) / 2.0 - 0.165}]
                    rect metal1 [expr {$x - $reach}] [expr {$pad_top - 0.23}] [expr {$x + $reach}] $pad_top
                }
            }
            dummy {
                lassign $item - name model w l
                place $name $model $w $l 1 $x $yc
                # Tie gate, source and drain together at the gate contact
                set pad_top [expr {$yc + $w / 2.0 + ($kind eq "n" ? 0.235 : 0.255)}]
                rect metal1 [stripe_x $x $l 1 0] [expr {$yc + $w / 2.0 - 0.5}] [stripe_x $x $l 1 1] $pad_top
                rect metal1 [expr {[stripe_x $x $l 1 0] - 0.115}] [expr {$yc + $w / 2.0 - 0.5}] [expr {[stripe_x $x $l 1 1] + 0.115}] [expr {$pad_top - 0.23}]
            }
            tap {
                set height [expr {max(1.0, $tallest)}]
                tap_strip $kind $x [expr {$yc - $height / 2.0}] [expr {$yc + $height / 2.0}]
            }
            well {
                if {$kind eq "p"} {
                    rect nwell [expr {$well_start - 0.4}] [expr {$yc - $tallest / 2.0 - 0.55}] [expr {$x - $half + 0.4}] [expr {$yc + $tallest / 2.0 + 0.55}]
                }
                set well_start ""
            }
        }
    }
    if {$kind eq "p" && $well_start ne ""} {
        rect nwell [expr {$well_start - 0.4}] [expr {$yc - $tallest / 2.0 - 0.55}] [expr {$x + $half + 0.4}] [expr {$yc + $tallest / 2.0 + 0.55}]
    }
    incr row_index
}

# Draw the drops, each ending on its track with a via1
set track_span [dict create]
foreach drop $drops {
    lassign $drop channel side net x what row_name w
    set row_index [lsearch -exact [lmap row $rows {lindex $row 0}] $row_name]
    set yc [lindex $row_y $row_index]
    set ty $track_y($channel,[list $side $net])
    switch $what {
        stripe { set from $yc }
        tap { set from $yc }
        gate { set from [expr {$yc + $w / 2.0 + 0.1}] }
    }
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $ty)}] [expr {$x + 0.115}] [expr {max($from, $ty)}]
    rect metal1 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    set key [list $channel $side $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# Draw the tracks out to their straps and risers
dict for {key span} $track_span {
    lassign $key channel side net
    lassign $span low high
    set ty $track_y($channel,[list $side $net])
    set low [expr {$low - 0.3}]
    set high [expr {$high + 0.3}]
    if {$net in $strap_nets} {
        set sx $strap_x($net)
        set low $sx
        set via_x [expr {$sx + $strap_width($net) / 2.0}]
    } elseif {[info exists riser_x($net)]} {
        set low [expr {min($low, $riser_x($net) - 0.2)}]
        set high [expr {max($high, $riser_x($net) + 0.2)}]
        set via_x $riser_x($net)
    } else {
        set via_x ""
    }
    rect metal2 $low [expr {$ty - 0.16}] $high [expr {$ty + 0.16}]
    if {$via_x ne ""} {
        rect metal2 [expr {$via_x - 0.185}] [expr {$ty - 0.16}] [expr {$via_x + 0.185}] [expr {$ty + 0.16}]
        rect via2 [expr {$via_x - 0.14}] [expr {$ty - 0.14}] [expr {$via_x + 0.14}] [expr {$ty + 0.14}]
    }
    dict lappend net_track_y $net $ty
}

# Place the hysteresis resistor (RH) as one snake of ten segments
# Extraction counts each of the nine bends about 0.33 um short, so every segment is drawn
# 0.3 um longer than a tenth of the schematic's length.
set resistor_length 238
set resistor_segment [expr {$resistor_length / 10.0 + 0.3}]
set resistor_y [expr {[lindex $row_y 1] - 1.855}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRH l $resistor_segment nx 10 snake 1 guard 1
select cell XRH
units internal
move to [expr {round($resistor_left / $grid)}] [expr {round($resistor_y / $grid)}]
units microns
select cell XRH
lassign [box values] resistor_x0 resistor_y0 resistor_x1 resistor_y1
select clear
puts "placed XRH: res_high_po_0p35, 10 segments of $resistor_segment um"

# Contact the resistor ends and take them to the SN riser and the VNVC strap
set pad_y0 [expr {$resistor_y0 + 0.775}]
set pad_y1 [expr {$resistor_y0 + 2.935}]
set pad_mid [snap_um [expr {($pad_y0 + $pad_y1) / 2.0}]]
set ends [list SN [expr {$resistor_x0 + 0.95}] VNVC [expr {$resistor_x1 - 0.95}]]
foreach {net ex} $ends {
    rect viali [expr {$ex - 0.085}] [expr {$pad_y0 + 0.1}] [expr {$ex + 0.085}] [expr {$pad_y1 - 0.1}]
    rect metal1 [expr {$ex - 0.175}] $pad_y0 [expr {$ex + 0.175}] $pad_y1
    rect via1 [expr {$ex - 0.13}] [expr {$pad_mid - 0.13}] [expr {$ex + 0.13}] [expr {$pad_mid + 0.13}]
}
set resistor_right $resistor_x1
set vnvc_left [expr {max($resistor_right, $row_right) + 1.5}]
set vnvc_right [expr {$vnvc_left + 2.0}]
set sn_x [lindex $ends 1]
rect metal2 [expr {$riser_x(SN) - 0.2}] [expr {$pad_mid - 0.16}] [expr {$sn_x + 0.2}] [expr {$pad_mid + 0.16}]
rect via2 [expr {$riser_x(SN) - 0.14}] [expr {$pad_mid - 0.14}] [expr {$riser_x(SN) + 0.14}] [expr {$pad_mid + 0.14}]
dict lappend net_track_y SN $pad_mid
set vnvc_x [lindex $ends 3]
rect metal2 [expr {$vnvc_x - 0.2}] [expr {$pad_mid - 0.16}] $vnvc_right [expr {$pad_mid + 0.16}]
rect via2 [expr {$vnvc_left + 0.3}] [expr {$pad_mid - 0.14}] [expr {$vnvc_right - 0.3}] [expr {$pad_mid + 0.14}]

# Bring the VNVC tracks over to the VNVC strap
dict for {key span} $track_span {
    lassign $key channel side net
    if {$net ne "VNVC"} continue
    set ty $track_y($channel,[list $side $net])
    rect metal2 [lindex $span 0] [expr {$ty - 0.16}] $vnvc_right [expr {$ty + 0.16}]
    rect via2 [expr {$vnvc_left + 0.3}] [expr {$ty - 0.14}] [expr {$vnvc_right - 0.3}] [expr {$ty + 0.14}]
}

# Draw the straps and risers on metal3
foreach net $strap_nets {
    rect metal3 $strap_x($net) 0 [expr {$strap_x($net) + $strap_width($net)}] $cell_top
}
rect metal3 $vnvc_left 0 $vnvc_right $cell_top
foreach net $riser_nets {
    set ys [dict get $net_track_y $net]
    set low [expr {min([tcl::mathfunc::min {*}$ys] - 0.2, [tcl::mathfunc::max {*}$ys] - 1.0)}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal3 [expr {$riser_x($net) - 0.2}] $low [expr {$riser_x($net) + 0.2}] $high
    set riser_span($net) [list $low $high]
}

# Label the ports in schematic order
set index 1
foreach net $port_nets {
    if {$net eq "VNVC"} {
        box values [snap_um $vnvc_left] 0 [snap_um $vnvc_right] [snap_um $cell_top]
    } elseif {$net in $strap_nets} {
        box values [snap_um $strap_x($net)] 0 [snap_um [expr {$strap_x($net) + $strap_width($net)}]] [snap_um $cell_top]
    } else {
        lassign $riser_span($net) low high
        box values [snap_um [expr {$riser_x($net) - 0.2}]] [snap_um $low] [snap_um [expr {$riser_x($net) + 0.2}]] [snap_um $high]
    }
    label $net c metal3
    port make $index
    port use [expr {$net in {VNVC VREC VDDC VSS} ? "power" : "signal"}]
    port class inout
    incr index
}

# Check the rules and write the layout
select top cell
drc on
drc check
drc catchup
puts "kustra_comparator: [drc list count total] Magic DRC errors"
drc listall why
gds write kustra_comparator
quit -noprompt
