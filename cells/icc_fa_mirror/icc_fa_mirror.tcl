# Mirror adder slice layout
#
# Carry gate in the lower row, sum gate in the upper row:
#   carry  c0..c10  [CON n1 VSS n1 CON n2 VSS n2 VSS n2 CON]
#                   gates A B B A CI A B A B CI
#   sum    c3..c10  [VSS m1 m2 SN m3 VSS m3 VSS]
#                   gates A CI B CON A B CI
# Every carry device is drawn as two fingers, and each pair of fingers is
# one Euler path of the carry network, so the row is a single chain. Gate
# columns 3, 4, 7, 8 and 9 carry the same input in both rows and have one
# poly line through both. The PMOS chains repeat the NMOS nets with VDD.
# doc/template.md gives the column budget.

set t $slice::t
set width [slice::width]
set bands [slice::bands]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]
set half_level [expr {[dict get $t level_width] / 2.0}]

# Take the carry fingers from the sizing step
#
# Two NMOS fingers of 0.69 um give 1.86 times the band's width, the 2-stack
# ratio of 1.87 at 1.2 V rounded to 10 nm a finger. Two PMOS fingers fill
# the band, which gives 2.0 times its width against a ratio of 2.15,
# because the band holds no taller finger.
set widths [source [file join $root sizing widths.tcl]]
set carry_nmos [expr {round([dict get $widths nmos stack2_1p2] * $nmos_width / 2.0 * 100) / 100.0}]
set carry_pmos $pmos_width

# Choose columns
#
# c0 carries a Metal2 vertical, so it keeps 0.21 um of Metal2 space from the
# VSS strap on track 0.
set x0 0.655
proc column {k} { slice::contact_x $::x0 $k }
proc gate {k} { slice::gate_x $::x0 $k }
set through {3 4 7 8 9}

# Name band edges
foreach row {lower upper} {
    foreach type {nmos pmos} {
        lassign [dict get $bands $row $type] ${row}_${type}_bottom ${row}_${type}_top
        set ${row}_${type}_mid [dict get $bands $row ${type}_mid]
    }
}
set inset $slice::strip_inset
set carry_nmos_top [expr {$lower_nmos_bottom + $carry_nmos}]

# Name via heights inside the bands
#
# A via sits as far into its contact strip as the strip's Metal1 allows.
set via_reach [expr {$inset + 0.145}]
set lower_nmos_via_high [expr {$carry_nmos_top - $via_reach}]
set lower_nmos_via_mid [expr {($lower_nmos_bottom + $carry_nmos_top) / 2.0}]
set lower_pmos_via_low [expr {$lower_pmos_bottom + $via_reach}]
set lower_pmos_via_high [expr {$lower_pmos_top - $via_reach}]
set upper_pmos_via_high [expr {$upper_pmos_top - $via_reach}]
set upper_nmos_via_low [expr {$upper_nmos_bottom + $via_reach}]

slice::frame

# Place devices
slice::chain sg13_lv_nmos [column 0] $lower_nmos_bottom $carry_nmos 10
slice::chain sg13_lv_pmos [column 0] $lower_pmos_bottom $carry_pmos 10
slice::chain sg13_lv_nmos [column 3] $upper_nmos_bottom $nmos_width 7
slice::chain sg13_lv_pmos [column 3] $upper_pmos_bottom $pmos_width 7

# Join gates across the gaps and under the VDD rail
for {set k 0} {$k < 10} {incr k} {
    slice::gate_poly [gate $k] $carry_nmos_top $lower_pmos_bottom
}
foreach k $through {
    slice::gate_poly [gate $k] $lower_pmos_top $upper_pmos_bottom
}
for {set k 3} {$k < 10} {incr k} {
    slice::gate_poly [gate $k] $upper_pmos_top $upper_nmos_bottom
}

# Tie supply contacts
foreach k {2 6 8} {
    slice::tie lower nmos [column $k]
    slice::tie lower pmos [column $k]
}
foreach k {3 8 10} {
    slice::tie upper nmos [column $k]
    slice::tie upper pmos [column $k]
}

# Jump n1, n2, p1, p2 and m3, q3 over their neighbours, n2 and p2 with a
# third via at c7
foreach {first last} {1 3 5 9} {
    slice::jumper [column $first] [column $last] $lower_nmos_via_mid
    slice::jumper [column $first] [column $last] $lower_pmos_via_low
}
slice::via1 [column 7] $lower_nmos_via_mid
slice::via1 [column 7] $lower_pmos_via_low
slice::jumper [column 7] [column 9] $upper_nmos_mid
slice::jumper [column 7] [column 9] $upper_pmos_mid

# Join CON at c0, c4 and c10
#
# c0 and c4 rise on Metal2 from their NMOS contact to a line across the top
# of the PMOS band. The c10 vertical is moved 0.20 um right, clear of the
# CI contact on the carry level, and also carries CON to the carry stub and
# the sum row.
set x_con [expr {[column 10] + 0.20}]
foreach k {0 4} {
    set x [column $k]
    slice::via1 $x $lower_nmos_via_high
    slice::via1 $x $lower_pmos_via_high
    slice::vwire $x [expr {$lower_nmos_via_high - 0.145}] [expr {$lower_pmos_via_high + 0.145}]
}
slice::via1 [column 10] $lower_nmos_via_high
slice::via1 [column 10] $lower_pmos_via_high
slice::hwire $lower_nmos_via_high [column 10] $x_con
slice::hwire $lower_pmos_via_high [column 0] $x_con

# Bring CON out at the right edge and up to the sum gap
set carry_y [dict get $t carry_y]
set y_con_sum [slice::level upper 3]
slice::vwire $x_con [expr {$lower_nmos_via_high - 0.1}] [expr {$y_con_sum + 0.145}]
slice::via1 $x_con $carry_y horizontal
slice::via1 $x_con $y_con_sum horizontal
slice::carry CI [expr {[gate 9] + 0.13}] CON [expr {$x_con - 0.145}]
slice::polycontact [gate 6] $y_con_sum
slice::hline upper 3 [expr {[gate 6] - 0.13}] [expr {$x_con + 0.145}]

# Feed CI to both its columns from the left edge
foreach k {4 9} {
    slice::polycontact [gate $k] $carry_y
}

# Link A on L1 and B on L3 of the carry gap
#
# B's via lies across its pin, so that the pin's Metal2 keeps its space
# from the p2 jumper above it.
foreach {name level gates track} [list A 1 {0 3 5 7} [dict get $t pin_tracks A] \
                                       B 3 {1 2 6 8} [dict get $t pin_tracks B]] {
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
set y_a [slice::level lower 1]
set a_bottom [expr {$y_a - 0.20}]
slice::rect m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}]
slice::pin A m2 [expr {$A_x - 0.10}] $a_bottom [expr {$A_x + 0.10}] [expr {$a_bottom + 0.72}] input
set b_top [expr {[slice::level lower 3] + 0.10}]
slice::rect m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top
slice::pin B m2 [expr {$B_x - 0.10}] [expr {$b_top - 0.72}] [expr {$B_x + 0.10}] $b_top input

# Link the sum row's own B gate on L2 of the sum gap
set y_b_sum [slice::level upper 2]
foreach k {5 8} {
    slice::polycontact [gate $k] $y_b_sum
}
slice::hline upper 2 [expr {[gate 5] - 0.13}] [expr {[gate 8] + 0.13}]

# Join SN across the sum gap and bring it to its pin track on L1
set x_sn [column 6]
slice::via1 $x_sn $upper_pmos_via_high
slice::via1 $x_sn $upper_nmos_via_low
slice::vwire $x_sn [expr {$upper_pmos_via_high - 0.145}] [expr {$upper_nmos_via_low + 0.145}]
set y_s [slice::level upper 1]
set x_s [slice::track [dict get $t pin_tracks S]]
slice::via1 $x_sn $y_s horizontal
slice::via1 $x_s $y_s horizontal
slice::hline upper 1 [expr {$x_s - 0.145}] [expr {$x_sn + 0.145}]
set s_bottom [expr {$y_s - 0.36}]
slice::rect m2 [expr {$x_s - 0.10}] $s_bottom [expr {$x_s + 0.10}] [expr {$s_bottom + 0.72}]
slice::pin SN m2 [expr {$x_s - 0.10}] $s_bottom [expr {$x_s + 0.10}] [expr {$s_bottom + 0.72}] output

# Label carry stubs and rails
slice::pin CI m1 0 [expr {$carry_y - $half_level}] 0.3 [expr {$carry_y + $half_level}] input
slice::pin CON m1 [expr {$width - 0.3}] [expr {$carry_y - $half_level}] $width [expr {$carry_y + $half_level}] output
slice::frame_ports
