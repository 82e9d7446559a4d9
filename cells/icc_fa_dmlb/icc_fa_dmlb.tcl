# DML Type B adder slice layout
#
# Carry gate in the lower row, sum gate in the upper row:
#   carry pmos  c1..c9   [CON p2 VDD p2 CON p1 VDD p2 VDD]
#                        gates CI A B CI A B A B
#   carry inverter c9..c10, gate CON, on the end of the pmos chain
#   carry nmos  c0..c1   [VSS CON], gate KB
#               c2..c7   [n2 VSS n2 CON n1 VSS], gates A B CI A B
#   sum nmos    c2..c10  [VSS SN m1 m2 VSS m3 VSS m3 SN]
#                        gates KSB B CI A B A CI CON
#   sum pmos    c3..c10  [SN q1 q2 VDD q3 VDD q3 SN]
#   sum inverter c0..c1, gate SN
# The pull-up devices on CI and on the A-or-B pair are drawn as two fingers
# each (CI in g1 and g4, A in g2 and g7, B in g3 and g8), so the carry
# pull-up and the carry inverter form one PMOS chain of nine gates. KB has
# gate column 0 to itself, with no PMOS above it. Gate columns 3 to 7 and 9
# carry the same input in both rows and have one poly line through both.
# doc/template.md gives the column budget.

set t $slice::t
set width [slice::width]
set bands [slice::bands]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]
set narrow 0.30
set half_level [expr {[dict get $t level_width] / 2.0}]

# Choose columns
set x0 0.655
proc column {k} { slice::contact_x $::x0 $k }
proc gate {k} { slice::gate_x $::x0 $k }
set through {3 4 5 6}

# Name band edges
foreach row {lower upper} {
    foreach type {nmos pmos} {
        lassign [dict get $bands $row $type] ${row}_${type}_bottom ${row}_${type}_top
        set ${row}_${type}_mid [dict get $bands $row ${type}_mid]
    }
}

# Place the narrow NMOS of each row against the rail edge of its band
set lower_narrow_bottom $lower_nmos_bottom
set lower_narrow_top [expr {$lower_narrow_bottom + $narrow}]
set upper_narrow_top $upper_nmos_top
set upper_narrow_bottom [expr {$upper_narrow_top - $narrow}]
set lower_narrow_mid [expr {$lower_narrow_bottom + $narrow / 2.0}]
set upper_narrow_mid [expr {$upper_narrow_bottom + $narrow / 2.0}]

# Name via heights in the full PMOS bands
#
# Each PMOS band takes two Metal2 lines: the output line along its gap
# side and the jumper along its rail side, 0.40 um apart.
set lower_pmos_line [expr {$lower_pmos_bottom + 0.215}]
set lower_pmos_jumper [expr {$lower_pmos_top - 0.215}]
set upper_pmos_line [expr {$upper_pmos_top - 0.215}]
set upper_pmos_jumper [expr {$upper_pmos_bottom + 0.215}]

slice::frame

# Place carry row devices
slice::chain sg13_lv_nmos [column 0] $lower_narrow_bottom $narrow 1
slice::chain sg13_lv_nmos [column 2] $lower_narrow_bottom $narrow 5
slice::chain sg13_lv_nmos [column 9] $lower_nmos_bottom $nmos_width 1
slice::chain sg13_lv_pmos [column 1] $lower_pmos_bottom $pmos_width 9

# Place sum row devices
slice::chain sg13_lv_nmos [column 0] $upper_nmos_bottom $nmos_width 1
slice::chain sg13_lv_nmos [column 2] $upper_narrow_bottom $narrow 8
slice::chain sg13_lv_pmos [column 0] $upper_pmos_bottom $pmos_width 1
slice::chain sg13_lv_pmos [column 3] $upper_pmos_bottom $pmos_width 7

# Join gates across the gaps and under the VDD rail
#
# The A finger in g7 has no carry NMOS below it, so its line starts at its
# contact on L1.
set y_a [slice::level lower 1]
foreach k $through {
    slice::gate_poly [gate $k] $lower_narrow_top $upper_narrow_bottom
}
slice::gate_poly [gate 7] $y_a $upper_narrow_bottom
slice::gate_poly [gate 9] $lower_nmos_top $upper_narrow_bottom

# Stop the carry row's own gates in the carry gap
#
# KB rises from its NMOS to the clock track, and the PMOS fingers of CI in
# g1 and of B in g8 come down to the carry level.
set carry_y [dict get $t carry_y]
set y_kb [slice::level lower 3]
slice::gate_poly [gate 0] $lower_narrow_top $y_kb
slice::gate_poly [gate 1] $carry_y $lower_pmos_bottom
slice::gate_poly [gate 2] $lower_narrow_top $lower_pmos_bottom
slice::gate_poly [gate 8] $carry_y $lower_pmos_bottom

# Stop the sum row's own gates in the sum gap
set y_ksb [slice::level upper 3]
slice::gate_poly [gate 0] $upper_pmos_top $upper_nmos_bottom
slice::gate_poly [gate 2] $y_ksb $upper_narrow_bottom
slice::gate_poly [gate 8] $upper_pmos_top $upper_narrow_bottom

# Tie supply contacts
foreach k {0 3 7 9} {
    slice::tie lower nmos [column $k]
}
foreach k {3 7 9} {
    slice::tie lower pmos [column $k]
}
foreach k {1 2 6 8} {
    slice::tie upper nmos [column $k]
}
foreach k {1 6 8} {
    slice::tie upper pmos [column $k]
}

# Pad narrow contacts to the Metal1 area rule
set lower_pad [expr {$lower_narrow_mid + 0.08}]
set upper_pad [expr {$upper_narrow_mid - 0.08}]
proc narrow_pad {x y} {
    slice::rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}
foreach k {1 2 4 5 6} {
    narrow_pad [column $k] $lower_pad
}
foreach k {3 4 5 7 9 10} {
    narrow_pad [column $k] $upper_pad
}

# Set narrow vias off the middle of the diffusion
#
# A via at the middle would bring its Metal1 within 0.18 um of the rail, so
# each sits 0.04 um further into the band.
set lower_via [expr {$lower_narrow_mid + 0.04}]
set upper_via [expr {$upper_narrow_mid - 0.04}]

# Join n2 and m3 over their supply contacts, and p2 and q3 over theirs
slice::jumper [column 2] [column 4] $lower_via
slice::jumper [column 2] [column 8] $lower_pmos_jumper
slice::via1 [column 4] $lower_pmos_jumper
slice::jumper [column 7] [column 9] $upper_via
slice::jumper [column 7] [column 9] $upper_pmos_jumper

# Join CON across the carry row
#
# The NMOS contacts at c1 and c5 rise on Metal2 to a line along the gap
# side of the PMOS band, which takes the PMOS contacts of the same columns.
# The line runs on over the inverter and drops to L1 beside the inverter's
# gate, 0.31 um of Metal2 space short of the CO vertical.
set x_con_drop 5.25
set y_con_gate [slice::level lower 1]
foreach k {1 5} {
    set x [column $k]
    slice::via1 $x $lower_via
    slice::via1 $x $lower_pmos_line
    slice::vwire $x $lower_via $lower_pmos_line
}
slice::hwire $lower_pmos_line [expr {[column 1] - 0.10}] [expr {$x_con_drop + 0.10}]
slice::vwire $x_con_drop $y_con_gate $lower_pmos_line
slice::via1 $x_con_drop $y_con_gate horizontal
slice::polycontact [gate 9] $y_con_gate
slice::hline lower 1 [expr {$x_con_drop - 0.145}] [expr {[gate 9] + 0.13}]

# Join CO and bring it out at the right edge
set x_co [column 10]
slice::via1 $x_co $lower_nmos_mid
slice::via1 $x_co $lower_pmos_mid
slice::vwire $x_co [expr {$lower_nmos_mid - 0.145}] [expr {$lower_pmos_mid + 0.145}]
slice::via1 $x_co $carry_y horizontal
slice::carry CI [expr {[gate 4] + 0.13}] CO [expr {$x_co - 0.145}]

# Feed CI to both its carry columns from the left edge
foreach k {1 4} {
    slice::polycontact [gate $k] $carry_y
}

# Connect KB and KSB to their clock tracks
slice::polycontact [gate 0] $y_kb
slice::polycontact [gate 2] $y_ksb

# Link A on L1 of the carry gap
foreach k {2 5 7} {
    slice::polycontact [gate $k] $y_a
}
set A_x [slice::track [dict get $t pin_tracks A]]
slice::hline lower 1 [expr {$A_x - 0.145}] [expr {[gate 7] + 0.13}]
slice::via1 $A_x $y_a horizontal
set a_bottom [expr {$y_a - 0.20}]
slice::rect m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}]
slice::pin A m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}] input

# Link the carry row's B fingers in g6 and g8 on L2 of the carry gap
foreach k {6 8} {
    slice::polycontact [gate $k] $carry_y
}
slice::hline lower 2 [expr {[gate 6] - 0.13}] [expr {[gate 8] + 0.13}]

# Link B on L1 of the sum gap
set y_b [slice::level upper 1]
foreach k {3 6} {
    slice::polycontact [gate $k] $y_b
}
set B_x [slice::track [dict get $t pin_tracks B]]
slice::hline upper 1 [expr {[gate 3] - 0.13}] [expr {[gate 6] + 0.13}]
slice::via1 $B_x $y_b horizontal
set b_top [expr {$y_b + 0.20}]
slice::rect m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top
slice::pin B m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top input

# Link the sum row's CI gates on L2 of the sum gap
set y_ci_sum [slice::level upper 2]
foreach k {4 8} {
    slice::polycontact [gate $k] $y_ci_sum
}
slice::hline upper 2 [expr {[gate 4] - 0.13}] [expr {[gate 8] + 0.13}]

# Join SN across the sum row and feed the sum inverter
#
# As CON below, SN rises from its NMOS contacts at c3 and c10 to a line
# along the gap side of the PMOS band. The line runs left to a drop onto
# L1 beside the inverter's gate, clear of the S vertical on track 1.
set x_sn_drop 1.20
set y_sn [slice::level upper 1]
foreach k {3 10} {
    set x [column $k]
    slice::via1 $x $upper_via
    slice::via1 $x $upper_pmos_line
    slice::vwire $x $upper_pmos_line $upper_via
}
slice::hwire $upper_pmos_line [expr {$x_sn_drop - 0.10}] [expr {[column 10] + 0.10}]
slice::vwire $x_sn_drop $upper_pmos_line $y_sn
slice::via1 $x_sn_drop $y_sn horizontal
slice::polycontact [gate 0] $y_sn
slice::hline upper 1 [expr {[gate 0] - 0.13}] [expr {$x_sn_drop + 0.145}]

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
