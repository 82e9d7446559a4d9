# DML Type A adder slice layout

set t $slice::t
set width [slice::width]
set bands [slice::bands]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]
set narrow 0.30

# Choose columns
#
# Started on the S track, the ten columns of the sum row would put the NWell
# around c10 past the right edge and its pSD 0.09 um from it, so a flipped
# neighbour would fail pSD.b. The columns end instead where that pSD keeps
# half of pSD.b (0.155 um) from the edge, and c0 lies 0.065 um left of the
# S track.
set psd_reach [expr {0.18 + 0.31 / 2.0}]
set x0 [expr {$width - $psd_reach - $slice::contact_inset - 10 * $slice::contact_pitch}]
proc column {k} { slice::contact_x $::x0 $k }
proc gate {k} { slice::gate_x $::x0 $k }
set through {2 3 5 6 8}

# Name band edges
foreach row {lower upper} {
    foreach type {nmos pmos} {
        lassign [dict get $bands $row $type] ${row}_${type}_bottom ${row}_${type}_top
        set ${row}_${type}_mid [dict get $bands $row ${type}_mid]
    }
}

# Place the narrow PMOS of each row
#
# The carry row's narrow chain sits against the rail edge of its band. The
# sum row's chain runs to c10, over the NWell tap, so it is raised until its
# pSD, which reaches 0.30 um beyond the diffusion at each gate (pSD.i), keeps
# 0.04 um from the tap's diffusion (pSD.d1 asks 0.03 um).
lassign [dict get $t taps VDD] tap_left tap_right tap_height
set tap_top [expr {[lindex [dict get $t vdd_rail] 0] + [dict get $t rail_width] / 2.0 + $tap_height / 2.0}]
set lower_narrow_bottom [expr {$lower_pmos_top - $narrow}]
set upper_narrow_bottom [expr {$tap_top + 0.30 + 0.04}]
set lower_narrow_mid [expr {$lower_narrow_bottom + $narrow / 2.0}]
set upper_narrow_mid [expr {$upper_narrow_bottom + $narrow / 2.0}]

# Name the band level B1
#
# B1 lies one Metal1 pitch beyond L3, inside the PMOS band beside the narrow
# chains. The template has no such level, so its lines are drawn as
# rectangles rather than with slice::hline.
set band_level [expr {[slice::level lower 3] + 0.42}]
set half_level [expr {[dict get $t level_width] / 2.0}]
proc band_line {row x1 x2} {
    set y $::band_level
    if {$row eq "upper"} {
        set y [slice::up $y]
    }
    slice::rect m1 $x1 [expr {$y - $::half_level}] $x2 [expr {$y + $::half_level}]
    return $y
}

slice::frame

# Place carry row devices
slice::chain sg13_lv_nmos [column 1] $lower_nmos_bottom $nmos_width 3
slice::chain sg13_lv_nmos [column 5] $lower_nmos_bottom $nmos_width 2
slice::chain sg13_lv_nmos [column 8] $lower_nmos_bottom $nmos_width 1
slice::chain sg13_lv_pmos [column 1] $lower_narrow_bottom $narrow 6
slice::chain sg13_lv_pmos [column 8] $lower_pmos_bottom $pmos_width 1

# Place sum row devices
slice::chain sg13_lv_nmos [column 0] $upper_nmos_bottom $nmos_width 1
slice::chain sg13_lv_nmos [column 2] $upper_nmos_bottom $nmos_width 7
slice::chain sg13_lv_pmos [column 0] $upper_pmos_bottom $pmos_width 1
slice::chain sg13_lv_pmos [column 2] $upper_narrow_bottom $narrow 8

# Join gates
set lower_narrow_top [expr {$lower_narrow_bottom + $narrow}]
set upper_narrow_top [expr {$upper_narrow_bottom + $narrow}]
foreach k $through {
    slice::gate_poly [gate $k] $lower_nmos_top $upper_nmos_bottom
}
slice::gate_poly [gate 1] $lower_nmos_top $lower_narrow_bottom
slice::gate_poly [gate 4] [slice::level lower 3] $lower_narrow_bottom
foreach k {4 7} {
    slice::gate_poly [gate $k] $upper_narrow_top $upper_nmos_bottom
}
slice::gate_poly [gate 9] $upper_narrow_top [slice::level upper 3]
slice::gate_poly [gate 0] $upper_pmos_top $upper_nmos_bottom

# Tie supply contacts
foreach k {2 5 8} {
    slice::tie lower nmos [column $k]
    slice::tie lower pmos [column $k]
}
foreach k {1 5 7} {
    slice::tie upper nmos [column $k]
}
slice::tie upper pmos [column 1]

# Tie the raised narrow PMOS to VDD
#
# slice::tie ends at the rail edge of the band, short of the raised contacts.
set rail_top [lindex [dict get $t vdd_rail] 1]
foreach k {5 7 10} {
    set x [column $k]
    slice::rect m1 [expr {$x - 0.13}] $rail_top [expr {$x + 0.13}] [expr {$upper_narrow_mid + 0.08}]
}

# Pad narrow contacts to the Metal1 area rule
#
# A narrow contact's own Metal1 is 0.26 by 0.16 um, under M1.d, so every
# contact that is not tied gets a taller pad, which also lands its Via1 clear
# of the rail.
set lower_pad [expr {$lower_narrow_mid - 0.08}]
set upper_pad [expr {$upper_narrow_mid - 0.02}]
proc narrow_pad {x y} {
    slice::rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}
foreach k {1 3 4 6 7} {
    narrow_pad [column $k] $lower_pad
}
foreach k {2 3 4 6 8 9} {
    narrow_pad [column $k] $upper_pad
}
set lower_via [expr {$lower_narrow_mid - 0.04}]
set upper_via $upper_narrow_mid

# Jump n2, p2, m3 and q3 over their supply contacts
slice::jumper [column 1] [column 3] $lower_nmos_mid
slice::jumper [column 1] [column 3] $lower_via
slice::jumper [column 6] [column 8] $upper_nmos_mid
slice::jumper [column 6] [column 8] $upper_via

# Join CON at c4 and c7 and across the carry gap
slice::jumper [column 4] [column 7] $lower_nmos_mid
slice::jumper [column 4] [column 7] $lower_via
set x_con [column 7]
slice::vwire $x_con [expr {$lower_nmos_mid - 0.145}] [expr {$lower_via + 0.145}]

# Link CON to the carry inverter and the sum gate
set y_con [slice::level lower 1]
slice::via1 $x_con $y_con horizontal
slice::polycontact [gate 8] $y_con
slice::hline lower 1 [expr {$x_con - 0.145}] [expr {[gate 8] + 0.13}]

# Join CO and bring it out at the right edge
set x_co [column 9]
set carry_y [dict get $t carry_y]
slice::via1 $x_co $lower_nmos_mid
slice::via1 $x_co $lower_pmos_mid
slice::vwire $x_co [expr {$lower_nmos_mid - 0.145}] [expr {$lower_pmos_mid + 0.145}]
slice::via1 $x_co $carry_y horizontal
slice::carry CI [expr {[gate 3] + 0.13}] CO [expr {$x_co - 0.145}]

# Feed CI to its column from the left edge
slice::polycontact [gate 3] $carry_y

# Connect KA and KSA to their clock tracks
slice::polycontact [gate 4] [slice::level lower 3]
slice::polycontact [gate 9] [slice::level upper 3]

# Link A on L1 and B on B1 in the carry gap
set y_a [slice::level lower 1]
foreach k {1 5} {
    slice::polycontact [gate $k] $y_a
}
set A_x [slice::track [dict get $t pin_tracks A]]
slice::hline lower 1 [expr {[gate 1] - 0.13}] [expr {[gate 5] + 0.13}]
slice::via1 $A_x $y_a horizontal
set a_bottom [expr {$y_a - 0.20}]
slice::rect m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}]
slice::pin A m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}] input

set y_b [band_line lower [expr {[gate 2] - 0.13}] [expr {[gate 6] + 0.13}]]
foreach k {2 6} {
    slice::polycontact [gate $k] $y_b
}
set B_x [slice::track [dict get $t pin_tracks B]]
slice::via1 $B_x $y_b horizontal
set b_top [expr {$y_b + 0.145}]
slice::rect m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top
slice::pin B m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top input

# Link the sum row's second A and CI gates
set y_a_sum [band_line upper [expr {[gate 4] - 0.13}] [expr {[gate 5] + 0.13}]]
foreach k {4 5} {
    slice::polycontact [gate $k] $y_a_sum
}
set y_ci_sum [slice::level upper 2]
foreach k {3 7} {
    slice::polycontact [gate $k] $y_ci_sum
}
slice::hline upper 2 [expr {[gate 3] - 0.13}] [expr {[gate 7] + 0.13}]

# Join SN at c2 and c9 and feed the sum inverter
set y_sn [slice::level upper 1]
foreach k {2 9} {
    set x [column $k]
    slice::via1 $x $upper_via
    slice::via1 $x $upper_nmos_mid
    slice::vwire $x [expr {$upper_via - 0.145}] [expr {$upper_nmos_mid + 0.145}]
    slice::via1 $x $y_sn horizontal
}
slice::polycontact [gate 0] $y_sn
slice::hline upper 1 [expr {[gate 0] - 0.13}] [expr {[column 9] + 0.145}]

# Join S on its pin track
set x_s [slice::track [dict get $t pin_tracks S]]
slice::via1 $x_s $upper_pmos_mid
slice::via1 $x_s $upper_nmos_mid
set s_bottom [expr {$upper_pmos_mid - 0.145}]
set s_top [expr {$upper_nmos_mid + 0.145}]
slice::vwire $x_s $s_bottom $s_top
slice::pin S m2 [expr {$x_s - 0.10}] $s_bottom [expr {$x_s + 0.10}] $s_top output

# Label carry stubs and rails
slice::pin CI m1 0 [expr {$carry_y - $half_level}] 0.3 [expr {$carry_y + $half_level}] input
slice::pin CO m1 [expr {$width - 0.3}] [expr {$carry_y - $half_level}] $width [expr {$carry_y + $half_level}] output
slice::frame_ports
