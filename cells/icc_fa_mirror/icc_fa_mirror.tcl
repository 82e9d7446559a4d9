# Mirror adder slice layout
#
# Carry gate in the lower row, sum gate in the upper row, with gate columns
# shared by both rows where they carry the same input:
#   carry  c0..c6  [n2 VSS n2 CON | CON n1 VSS]   gates A B CI - A B
#   sum    c0..c7  [VSS m1 m2 SN m3 VSS m3 VSS]   gates A B CI CON A B CI
# A, B and CI run on one poly line through both rows in columns 0, 1, 2, 4
# and 5, so each needs one contact and one Metal1 link only. The PMOS chains
# repeat the NMOS nets with VDD. doc/template.md gives the column budget.

set t $slice::t
set width [slice::width]
set bands [slice::bands]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]
set pitch $slice::contact_pitch

# Choose columns
set x0 [slice::track [dict get $t pin_tracks S]]
proc column {k} { slice::contact_x $::x0 $k }
proc gate {k} { slice::gate_x $::x0 $k }
set through {0 1 2 4 5}

# Name band edges
foreach row {lower upper} {
    foreach type {nmos pmos} {
        lassign [dict get $bands $row $type] ${row}_${type}_bottom ${row}_${type}_top
        set ${row}_${type}_mid [dict get $bands $row ${type}_mid]
    }
}
set inset $slice::strip_inset

slice::frame

# Place carry row devices
slice::chain sg13_lv_nmos [column 0] $lower_nmos_bottom $nmos_width 3
slice::chain sg13_lv_nmos [column 4] $lower_nmos_bottom $nmos_width 2
slice::chain sg13_lv_pmos [column 0] $lower_pmos_bottom $pmos_width 3
slice::chain sg13_lv_pmos [column 4] $lower_pmos_bottom $pmos_width 2

# Place sum row devices
slice::chain sg13_lv_nmos [column 0] $upper_nmos_bottom $nmos_width 7
slice::chain sg13_lv_pmos [column 0] $upper_pmos_bottom $pmos_width 7

# Join gates across both gaps and the VDD rail
foreach k {0 1 2 4 5} {
    slice::gate_poly [gate $k] $lower_nmos_top $lower_pmos_bottom
}
foreach k $through {
    slice::gate_poly [gate $k] $lower_pmos_top $upper_pmos_bottom
}
for {set k 0} {$k < 7} {incr k} {
    slice::gate_poly [gate $k] $upper_pmos_top $upper_nmos_bottom
}

# Tie supply contacts
foreach k {1 6} {
    slice::tie lower nmos [column $k]
    slice::tie lower pmos [column $k]
}
foreach k {0 5 7} {
    slice::tie upper nmos [column $k]
    slice::tie upper pmos [column $k]
}

# Jump n2, p2, m3 and q3 over their supply contacts
slice::jumper [column 0] [column 2] $lower_nmos_mid
slice::jumper [column 0] [column 2] $lower_pmos_mid
slice::jumper [column 4] [column 6] $upper_nmos_mid
slice::jumper [column 4] [column 6] $upper_pmos_mid

# Join CON at columns 3 and 4 and across the carry gap
set x_con [gate 3]
foreach {low high} [list $lower_nmos_bottom $lower_nmos_top $lower_pmos_bottom $lower_pmos_top] {
    slice::rect m1 [expr {[column 3] - 0.13}] [expr {$low + $inset}] [expr {[column 4] + 0.13}] [expr {$high - $inset}]
}
set y_con_n [expr {$lower_nmos_top - $inset - 0.145}]
set y_con_p [expr {$lower_pmos_bottom + $inset + 0.145}]
slice::via1 $x_con $y_con_n
slice::via1 $x_con $y_con_p
slice::vwire $x_con [expr {$y_con_n - 0.145}] [expr {$y_con_p + 0.145}]

# Bring CON out at the right edge on the carry level
set carry_y [dict get $t carry_y]
slice::via1 $x_con $carry_y horizontal
set x_rise [column 8]
slice::via1 $x_rise $carry_y horizontal
slice::carry CI [expr {[gate 2] + 0.13}] CON [expr {$x_con - 0.145}]

# Feed CI to its column from the left edge
slice::polycontact [gate 2] $carry_y

# Link A and B in the carry gap
set y_a [slice::level lower 1]
set y_b [slice::level lower 3]
foreach {name level gates track} [list A 1 {0 4} [dict get $t pin_tracks A] \
                                       B 3 {1 5} [dict get $t pin_tracks B]] {
    set y [slice::level lower $level]
    foreach k $gates {
        slice::polycontact [gate $k] $y
    }
    set x_pin [slice::track $track]
    set x_first [expr {min([gate [lindex $gates 0]] - 0.13, $x_pin - 0.145)}]
    set x_last [expr {max([gate [lindex $gates end]] + 0.13, $x_pin + 0.145)}]
    slice::hline lower $level $x_first $x_last
    slice::via1 $x_pin $y horizontal
    set ${name}_x $x_pin
}
set a_bottom [expr {$y_a - 0.20}]
slice::rect m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}]
slice::pin A m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}] input
set b_top [expr {$y_b + 0.24}]
slice::rect m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top
slice::pin B m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top input

# Raise CON to the sum gap and link its gate
set y_con_sum [slice::level upper 2]
slice::vwire $x_rise [expr {$carry_y - 0.1}] [expr {$y_con_sum + 0.1}]
slice::via1 $x_rise $y_con_sum horizontal
slice::polycontact $x_con $y_con_sum
slice::hline upper 2 [expr {$x_con - 0.13}] [expr {$x_rise + 0.145}]

# Link the second CI gate of the sum row
set y_ci_sum [slice::level upper 1]
slice::polycontact [gate 2] $y_ci_sum
slice::polycontact [gate 6] $y_ci_sum
slice::hline upper 1 [expr {[gate 2] - 0.13}] [expr {[gate 6] + 0.13}]

# Join SN across the sum gap and bring it to its pin track
set x_sn [column 3]
set y_sn_p [expr {$upper_pmos_top - $inset - 0.145}]
set y_sn_n [expr {$upper_nmos_bottom + $inset + 0.145}]
slice::via1 $x_sn $y_sn_p
slice::via1 $x_sn $y_sn_n
slice::vwire $x_sn [expr {$y_sn_p - 0.145}] [expr {$y_sn_n + 0.145}]
set y_s [slice::level upper 3]
set x_s [slice::track [dict get $t pin_tracks S]]
slice::via1 $x_sn $y_s horizontal
slice::via1 $x_s $y_s horizontal
slice::hline upper 3 [expr {$x_s - 0.145}] [expr {$x_sn + 0.145}]
set s_bottom [expr {$y_s - 0.36}]
slice::rect m2 [expr {$x_s - 0.10}] $s_bottom [expr {$x_s + 0.10}] [expr {$s_bottom + 0.72}]
slice::pin SN m2 [expr {$x_s - 0.10}] $s_bottom [expr {$x_s + 0.10}] [expr {$s_bottom + 0.72}] output

# Label carry stubs and rails
set half [expr {[dict get $t level_width] / 2.0}]
slice::pin CI m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CON m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] output
slice::frame_ports
