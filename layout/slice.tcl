# Slice layout procedures
#
# Run inside Magic with the kit's ihp-sg13g2.magicrc. Coordinates are in
# microns from the slice origin and are snapped to the 5 nm grid.

namespace eval slice {
    variable t {}
    variable cell {}
    variable drawing {}
    variable ports {}
    variable pin_boxes {}

    # Magic device offsets: generated cell origin to the left end of the first
    # diffusion contact centre and to the bottom of the diffusion
    variable contact_inset 0.15
    variable contact_pitch 0.51
    variable poly_extension 0.18
    variable well_surround 0.31
    variable contact_m1 0.26
    variable via_m1 0.29
    variable via_size 0.20
    variable strip_inset 0.07
}

proc slice::snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc slice::box_um {x1 y1 x2 y2} {
    set coords {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend coords "[format %.3f [snap $v]]um"
    }
    box values {*}$coords
}

# Paint one rectangle
proc slice::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Start a new slice cell
#
# The layout is drawn into a scratch cell and flattened later, so the cell's
# own name, which sets its slice type, is given apart.
proc slice::begin {name template cell_name} {
    variable t
    variable cell
    variable drawing
    variable ports
    set t $template
    set cell $cell_name
    set drawing $name
    set ports {}
    set pin_boxes {}
    load $name -silent
    select top cell
    erase *
    drc off
    units microns
}

proc slice::width {} {
    variable t
    template::width $t
}

proc slice::track {k} {
    variable t
    template::track_x $t $k
}

proc slice::up {y} {
    variable t
    template::upper $t $y
}

proc slice::level {row k} {
    variable t
    set y [lindex [dict get $t levels] [expr {$k - 1}]]
    if {$y eq ""} {
        error "slice: level $k does not exist"
    }
    if {$row eq "upper"} {
        return [up $y]
    }
    return $y
}

# Metal1 line on a routing level
proc slice::hline {row k x1 x2 {layer m1}} {
    variable t
    set y [level $row $k]
    set half [expr {[dict get $t level_width] / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Via1 with its Metal1 and Metal2 landings
proc slice::via1 {x y {direction vertical}} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    set long [expr {$half + 0.045}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$direction eq "vertical"} {
        rect m1 [expr {$x - $half - 0.005}] [expr {$y - $long}] [expr {$x + $half + 0.005}] [expr {$y + $long}]
        rect m2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    } else {
        rect m1 [expr {$x - $long}] [expr {$y - $half - 0.005}] [expr {$x + $long}] [expr {$y + $half + 0.005}]
        rect m2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    }
}

# Vertical Metal2 wire
proc slice::vwire {x y1 y2 {layer m2}} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Horizontal Metal2 wire
proc slice::hwire {y x1 x2} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Poly contact with its Metal1 pad
proc slice::polycontact {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Label a port on a rectangle of metal
proc slice::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    variable ports
    variable pin_boxes
    dict set pin_boxes $name [list $layer $x1 $y1 $x2 $y2]
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [expr {[llength $ports] + 1}]
    port class $class
    port use $use
    select clear
    lappend ports $name
}

# Place a generated transistor chain
#
# The chain's first diffusion contact is centred at x0 and its diffusion
# starts at y0. Gates are left uncontacted so that each slice chooses its
# own poly contact level.
proc slice::chain {type x0 y0 width fingers} {
    variable contact_inset
    variable poly_extension
    variable well_surround
    set cellname [magic::gencell_makecell sg13g2::$type \
        w $width l 0.13 nf $fingers m 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1 guard 0]
    if {$type eq "sg13_lv_pmos"} {
        set dx [expr {$contact_inset + $well_surround - 0.0}]
        set dy $well_surround
    } else {
        set dx $contact_inset
        set dy $poly_extension
    }
    box_um [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x0 - $dx}] [expr {$y0 - $dy}]
    getcell $cellname
    return $cellname
}

# Diffusion contact column centre
proc slice::contact_x {x0 k} {
    variable contact_pitch
    expr {$x0 + $k * $contact_pitch}
}

# Gate column centre
proc slice::gate_x {x0 k} {
    variable contact_pitch
    expr {$x0 + ($k + 0.5) * $contact_pitch}
}

# Band edges of both rows
#
# Returns nmos and pmos bands as {bottom top} for the lower and upper row,
# and the middle height of each band.
proc slice::bands {} {
    variable t
    set bands {}
    foreach key {nmos_band pmos_band} {
        lassign [dict get $t $key] low high
        set name [lindex [split $key _] 0]
        dict set bands lower $name [list $low $high]
        dict set bands upper $name [list [up $high] [up $low]]
    }
    dict for {row devices} $bands {
        dict for {name band} $devices {
            lassign $band low high
            dict set bands $row ${name}_mid [expr {($low + $high) / 2.0}]
        }
    }
    return $bands
}

# Tie a diffusion contact column to the rail beside its band
proc slice::tie {row type x} {
    variable t
    variable strip_inset
    set band [dict get [bands] $row $type]
    lassign $band low high
    if {$row eq "lower" && $type eq "nmos"} {
        set rail_edge [lindex [dict get $t vss_rail] 1]
        rect m1 [expr {$x - 0.13}] $rail_edge [expr {$x + 0.13}] [expr {$low + $strip_inset}]
    } elseif {$row eq "lower"} {
        set rail_edge [lindex [dict get $t vdd_rail] 0]
        rect m1 [expr {$x - 0.13}] [expr {$high - $strip_inset}] [expr {$x + 0.13}] $rail_edge
    } elseif {$type eq "pmos"} {
        set rail_edge [lindex [dict get $t vdd_rail] 1]
        rect m1 [expr {$x - 0.13}] $rail_edge [expr {$x + 0.13}] [expr {$low + $strip_inset}]
    } else {
        set rail_edge [lindex [dict get $t vss_rail_top] 0]
        rect m1 [expr {$x - 0.13}] [expr {$high - $strip_inset}] [expr {$x + 0.13}] $rail_edge
    }
}

# Metal2 jumper across a diffusion between two contact columns
proc slice::jumper {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    hwire $y $x1 $x2
}

# Vertical poly between two heights in a gate column
proc slice::gate_poly {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

# Tap diffusion with a row of contacts at contact_y
proc slice::tap {diffusion contact x1 x2 y height contact_y} {
    rect $diffusion $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    rect $contact [expr {$x1 + 0.07}] [expr {$contact_y - 0.08}] [expr {$x2 - 0.07}] [expr {$contact_y + 0.08}]
}

# Rails, taps, well, supply straps and clock feed-throughs
proc slice::frame {} {
    variable t
    variable cell
    set width [width]
    set height [dict get $t height]

    # Draw rails
    foreach key {vss_rail vdd_rail vss_rail_top} {
        lassign [dict get $t $key] low high
        rect m1 0 $low $width $high
    }

    # Draw substrate taps at the VSS rails
    #
    # Each tap keeps tap_edge from the top or bottom edge, so that the pSD
    # of two arrays stacked with their VSS rails together stays apart
    # (pSD.b). It grows beside the end of the chains to reach the pSD area
    # (pSD.k), while its contact row stays under the rail.
    set edge [dict get $t tap_edge]
    lassign [dict get $t taps VSS] tap_left tap_right tap
    lassign [dict get $t vss_rail] low high
    set mid [expr {($low + $high) / 2.0}]
    tap psd psc $tap_left $tap_right [expr {max($mid, $edge + $tap / 2.0)}] $tap [expr {max($mid, $edge + 0.15)}]
    lassign [dict get $t vss_rail_top] low high
    set mid [expr {($low + $high) / 2.0}]
    tap psd psc $tap_left $tap_right [expr {min($mid, $height - $edge - $tap / 2.0)}] $tap [expr {min($mid, $height - $edge - 0.15)}]

    # Draw the NWell band and its tap under the VDD rail
    lassign [dict get $t nwell] low high
    rect nwell 0 $low $width $high
    lassign [dict get $t taps VDD] tap_left tap_right tap
    lassign [dict get $t vdd_rail] low high
    set mid [expr {($low + $high) / 2.0}]
    tap nsd nsc $tap_left $tap_right $mid $tap $mid

    # Draw the supply straps with Via1 onto their rails
    dict for {net k} [dict get $t supply_tracks] {
        set x [track $k]
        vwire $x 0 $height
        if {$net eq "VDD"} {
            set rails {vdd_rail}
        } else {
            set rails {vss_rail vss_rail_top}
        }
        foreach key $rails {
            lassign [dict get $t $key] low high
            via1 $x [expr {($low + $high) / 2.0}]
        }
    }

    # Draw the clock feed-throughs this slice type carries
    set half [expr {[dict get $t level_width] / 2.0}]
    dict for {level name} [template::cell_clocks $t $cell] {
        set y [dict get $t clock_y $level]
        rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
}

# Label rails and clocks as ports
proc slice::frame_ports {} {
    variable t
    variable cell
    set width [width]
    set label_x [expr {$width / 2.0 - 0.5}]
    lassign [dict get $t vss_rail] low high
    pin VSS m1 $label_x $low [expr {$label_x + 1.0}] $high inout ground
    lassign [dict get $t vdd_rail] low high
    pin VDD m1 $label_x $low [expr {$label_x + 1.0}] $high inout power
    set half [expr {[dict get $t level_width] / 2.0}]
    dict for {level name} [template::cell_clocks $t $cell] {
        set y [dict get $t clock_y $level]
        pin $name m1 0 [expr {$y - $half}] $width [expr {$y + $half}] input
    }
}

# Carry stubs at the left and right edges
proc slice::carry {in_name in_end out_name out_start} {
    variable t
    set y [dict get $t carry_y]
    set half [expr {[dict get $t level_width] / 2.0}]
    set width [width]
    rect m1 0 [expr {$y - $half}] $in_end [expr {$y + $half}]
    rect m1 $out_start [expr {$y - $half}] $width [expr {$y + $half}]
    return [list $y $half]
}

# Finish the cell: fix its abutment box and write GDS
proc slice::finish {gds_path {bits 1}} {
    variable t
    variable cell
    set width [format %.3f [expr {$bits * [width]}]]
    set height [format %.3f [dict get $t height]]
    select top cell
    property FIXED_BBOX "0 0 $width $height"
    file mkdir [file dirname $gds_path]
    gds write $gds_path
}
