# DML Type A adder slice layout
#
# Carry gate in the lower row, sum gate in the upper row:
#   carry nmos  c0..c8   [CON n2 VSS n2 VSS n2 CON n1 VSS]
#                        gates CI B A A B CI B A
#   carry pmos  c2..c8   [CON VDD p1 CON p2 VDD p2]
#                        gates KA A B CI B A
#   carry inverter c9..c10, gate CON
#   sum nmos    c3..c10  [SN m1 m2 VSS m3 VSS m3 SN]
#                        gates A B CI B A CI CON
#   sum pmos    c2..c10  [VDD SN q1 q2 VDD q3 VDD q3 SN]
#                        gates KSA A B CI B A CI CON
#   sum inverter c0..c1, gate SN
# The evaluation devices that carry CON low through CI, A and B are drawn
# as two fingers each, so the carry pull-down is one chain of eight gates.
# Gate column 2 holds an A finger below and the KA precharge device above,
# on two poly lines. Gate columns 3 to 7 and 9 carry the same input in both
# rows and have one poly line through both. doc/template.md gives the
# column budget.

set t $slice::t
set width [slice::width]
set bands [slice::bands]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]
set narrow 0.30
set half_level [expr {[dict get $t level_width] / 2.0}]

# Draw the carry fingers at the band's full width
#
# Two fingers of 0.74 um give 2.0 times the floor, at least the 2-stack
# ratio of 1.87 in sizing/widths.tcl. The A-B stack shares the chain with one
# finger each, and no device of an evaluation network may be narrower than
# the 0.74 um floor, so the chain keeps the band's width.
set carry_nmos $nmos_width

# Choose columns
#
# The columns match the mirror slice's. c10's diffusion keeps Act.b from the
# taps, and c0 carries a Metal2 vertical that keeps 0.21 um of Metal2 space
# from the VSS strap on track 0.
set x0 0.655
proc column {k} { slice::contact_x $::x0 $k }
proc gate {k} { slice::gate_x $::x0 $k }
set through {3 4 5 6 7 9}

# Name band edges
foreach row {lower upper} {
    foreach type {nmos pmos} {
        lassign [dict get $bands $row $type] ${row}_${type}_bottom ${row}_${type}_top
        set ${row}_${type}_mid [dict get $bands $row ${type}_mid]
    }
}
set carry_nmos_top [expr {$lower_nmos_bottom + $carry_nmos}]
set carry_nmos_mid [expr {($lower_nmos_bottom + $carry_nmos_top) / 2.0}]

# Place the narrow PMOS of each row against the rail edge of its band
set lower_narrow_bottom [expr {$lower_pmos_top - $narrow}]
set upper_narrow_bottom $upper_pmos_bottom
set lower_narrow_top [expr {$lower_narrow_bottom + $narrow}]
set upper_narrow_top [expr {$upper_narrow_bottom + $narrow}]
set lower_narrow_mid [expr {$lower_narrow_bottom + $narrow / 2.0}]
set upper_narrow_mid [expr {$upper_narrow_bottom + $narrow / 2.0}]

# Name the band level B1
#
# B1 lies one Metal1 pitch beyond L3, inside the PMOS band below the narrow
# chain. The template has no such level, so its line is drawn as a
# rectangle rather than with slice::hline.
set band_level [expr {[slice::level lower 3] + 0.42}]

slice::frame

# Place carry row devices
slice::chain sg13_lv_nmos [column 0] $lower_nmos_bottom $carry_nmos 8
slice::chain sg13_lv_nmos [column 9] $lower_nmos_bottom $nmos_width 1
slice::chain sg13_lv_pmos [column 2] $lower_narrow_bottom $narrow 6
slice::chain sg13_lv_pmos [column 9] $lower_pmos_bottom $pmos_width 1

# Place sum row devices
slice::chain sg13_lv_nmos [column 0] $upper_nmos_bottom $nmos_width 1
slice::chain sg13_lv_nmos [column 3] $upper_nmos_bottom $nmos_width 7
slice::chain sg13_lv_pmos [column 0] $upper_pmos_bottom $pmos_width 1
slice::chain sg13_lv_pmos [column 2] $upper_narrow_bottom $narrow 8

# Join gates across the gaps and under the VDD rail
foreach k $through {
    slice::gate_poly [gate $k] $carry_nmos_top $upper_nmos_bottom
}

# Stop the carry row's own gates in the carry gap
#
# CI, B and the lower A finger in g0 to g2 have no PMOS above them; each
# poly line ends at its contact, short of the narrow chain. KA comes down
# from the narrow chain to the clock track on its own poly line in g2.
slice::gate_poly [gate 0] $carry_nmos_top [dict get $t carry_y]
slice::gate_poly [gate 1] $carry_nmos_top $band_level
slice::gate_poly [gate 2] $carry_nmos_top [slice::level lower 1]
slice::gate_poly [gate 2] [slice::level lower 3] $lower_narrow_bottom

# Stop the sum row's own gates in the sum gap
slice::gate_poly [gate 0] $upper_pmos_top $upper_nmos_bottom
slice::gate_poly [gate 2] $upper_narrow_top [slice::level upper 3]
slice::gate_poly [gate 8] $upper_narrow_top $upper_nmos_bottom

# Tie supply contacts
foreach k {2 4 8 9} {
    slice::tie lower nmos [column $k]
}
foreach k {3 7 9} {
    slice::tie lower pmos [column $k]
}
foreach k {1 6 8} {
    slice::tie upper nmos [column $k]
}
foreach k {1 2 6 8} {
    slice::tie upper pmos [column $k]
}

# Pad narrow contacts to the Metal1 area rule
#
# A narrow contact's own Metal1 is 0.26 by 0.16 um, under M1.d, so every
# contact that is not tied gets a taller pad, grown away from the rail.
set lower_pad [expr {$lower_narrow_mid - 0.08}]
set upper_pad [expr {$upper_narrow_mid + 0.08}]
proc narrow_pad {x y} {
    slice::rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}
foreach k {2 4 5 6 8} {
    narrow_pad [column $k] $lower_pad
}
foreach k {3 4 5 7 9 10} {
    narrow_pad [column $k] $upper_pad
}
set lower_via [expr {$lower_narrow_mid - 0.04}]
set upper_via [expr {$upper_narrow_mid + 0.04}]

# Join n2 over its supply contacts, and p2, m3 and q3 over theirs
slice::jumper [column 1] [column 5] $carry_nmos_mid
slice::via1 [column 3] $carry_nmos_mid
slice::jumper [column 6] [column 8] $lower_via
slice::jumper [column 7] [column 9] $upper_nmos_mid
slice::jumper [column 7] [column 9] $upper_via

# Join CON across the carry row
#
# c0 rises on Metal2 from its NMOS contact to a line across the narrow
# chain that takes the PMOS contacts at c2 and c5. From c5 a vertical drops
# into the carry gap, where a line on Metal2 takes the NMOS contact at c6
# and ends on a via to the carry inverter's gate. The c5 vertical is moved
# 0.06 um left, so that it keeps 0.21 um of Metal2 space from B's via.
set x_c0 [column 0]
set x_c5 [expr {[column 5] - 0.06}]
set x_c6 [column 6]
set y_con_gap [slice::level lower 1]
set x_con_via [expr {[gate 9] - 0.25}]
slice::via1 $x_c0 $carry_nmos_mid
slice::vwire $x_c0 [expr {$carry_nmos_mid - 0.145}] [expr {$lower_via + 0.10}]
foreach k {2 5} {
    slice::via1 [column $k] $lower_via
}
slice::hwire $lower_via $x_c0 [column 5]
slice::vwire $x_c5 [expr {$y_con_gap - 0.10}] $lower_via
slice::via1 $x_c6 $carry_nmos_mid
slice::vwire $x_c6 [expr {$carry_nmos_mid - 0.145}] $y_con_gap
slice::hwire $y_con_gap [expr {$x_c5 - 0.10}] $x_con_via
slice::via1 $x_con_via $y_con_gap horizontal
slice::polycontact [gate 9] $y_con_gap
slice::hline lower 1 [expr {$x_con_via - 0.145}] [expr {[gate 9] + 0.13}]

# Join CO and bring it out at the right edge
set x_co [column 10]
set carry_y [dict get $t carry_y]
slice::via1 $x_co $lower_nmos_mid
slice::via1 $x_co $lower_pmos_mid
slice::vwire $x_co [expr {$lower_nmos_mid - 0.145}] [expr {$lower_pmos_mid + 0.145}]
slice::via1 $x_co $carry_y horizontal
slice::carry CI [expr {[gate 5] + 0.13}] CO [expr {$x_co - 0.145}]

# Feed CI to both its columns from the left edge
foreach k {0 5} {
    slice::polycontact [gate $k] $carry_y
}

# Connect KA and KSA to their clock tracks
slice::polycontact [gate 2] [slice::level lower 3]
slice::polycontact [gate 2] [slice::level upper 3]

# Link A on L1 of the carry gap
set y_a [slice::level lower 1]
foreach k {2 3 7} {
    slice::polycontact [gate $k] $y_a
}
set A_x [slice::track [dict get $t pin_tracks A]]
slice::hline lower 1 [expr {$A_x - 0.145}] [expr {[gate 7] + 0.13}]
slice::via1 $A_x $y_a horizontal
set a_bottom [expr {$y_a - 0.20}]
slice::rect m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}]
slice::pin A m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}] input

# Link B on B1 of the carry gap
#
# B's via lies along B1, so that its Metal1 keeps its space from the KA
# track below.
set y_b $band_level
foreach k {1 4 6} {
    slice::polycontact [gate $k] $y_b
}
slice::rect m1 [expr {[gate 1] - 0.13}] [expr {$y_b - $half_level}] [expr {[gate 6] + 0.13}] [expr {$y_b + $half_level}]
set B_x [slice::track [dict get $t pin_tracks B]]
slice::via1 $B_x $y_b horizontal
set b_top [expr {$y_b + 0.145}]
slice::rect m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top
slice::pin B m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top input

# Link the sum row's second CI gate on L2 of the sum gap
set y_ci_sum [slice::level upper 2]
foreach k {5 8} {
    slice::polycontact [gate $k] $y_ci_sum
}
slice::hline upper 2 [expr {[gate 5] - 0.13}] [expr {[gate 8] + 0.13}]

# Join SN at c3 and c10 and feed the sum inverter on L1 of the sum gap
set y_sn [slice::level upper 1]
foreach k {3 10} {
    set x [column $k]
    slice::via1 $x $upper_via
    slice::via1 $x $upper_nmos_mid
    slice::vwire $x [expr {$upper_via - 0.145}] [expr {$upper_nmos_mid + 0.145}]
    slice::via1 $x $y_sn horizontal
}
slice::polycontact [gate 0] $y_sn
slice::hline upper 1 [expr {[gate 0] - 0.13}] [expr {[column 10] + 0.145}]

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
