# Mirror adder slice layout
#
# Carry gate in the lower row, sum gate in the upper row. Diffusion chains
# follow the netlist's Euler paths:
#   carry  [n2 VSS n2 CON n1 VSS]          gates A B CI A B
#   sum    [VSS m1 m2 SN m3 VSS m3 VSS]    gates A B C CON A B C
# The PMOS chains repeat the NMOS order with VDD. Inputs reach their gates
# on Metal2 trunks at the left and on Metal1 links in the gaps.

set t $slice::t
set width [slice::width]
set nmos_width [expr {[lindex [dict get $t nmos_band] 1] - [lindex [dict get $t nmos_band] 0]}]
set pmos_width [expr {[lindex [dict get $t pmos_band] 1] - [lindex [dict get $t pmos_band] 0]}]

# Choose columns
set x_sum [slice::track [dict get $t pin_tracks S]]
set upper_x0 [expr {$x_sum - 3 * $slice::contact_pitch}]
set lower_x0 [expr {$upper_x0 - $slice::contact_pitch}]
set trunk_a [slice::track [dict get $t pin_tracks A]]
set trunk_b [slice::track [dict get $t pin_tracks B]]
set trunk_ci [slice::track [expr {[dict get $t pin_tracks B] + 1}]]

# Name row heights
lassign [dict get $t nmos_band] n_bottom n_top
lassign [dict get $t pmos_band] p_bottom p_top
set n_mid [expr {($n_bottom + $n_top) / 2.0}]
set p_mid [expr {($p_bottom + $p_top) / 2.0}]
set un_bottom [slice::up $n_top]
set un_top [slice::up $n_bottom]
set up_bottom [slice::up $p_top]
set up_top [slice::up $p_bottom]
set un_mid [slice::up $n_mid]
set up_mid [slice::up $p_mid]
set strip_inset 0.07
lassign [dict get $t vss_rail] - vss_top
lassign [dict get $t vdd_rail] vdd_bottom vdd_top
lassign [dict get $t vss_rail_top] vss2_bottom -

slice::frame

# Place carry row devices
slice::chain sg13_lv_nmos $lower_x0 $n_bottom $nmos_width 5
slice::chain sg13_lv_pmos $lower_x0 $p_bottom $pmos_width 5

# Place sum row devices
slice::chain sg13_lv_nmos $upper_x0 $un_bottom $nmos_width 7
slice::chain sg13_lv_pmos $upper_x0 $up_bottom $pmos_width 7

# Join carry row gates across the gap
for {set k 0} {$k < 5} {incr k} {
    set x [slice::gate_x $lower_x0 $k]
    slice::rect poly [expr {$x - 0.065}] $n_top [expr {$x + 0.065}] $p_bottom
}

# Join sum row gates across the gap
for {set k 0} {$k < 7} {incr k} {
    set x [slice::gate_x $upper_x0 $k]
    slice::rect poly [expr {$x - 0.065}] $up_top [expr {$x + 0.065}] $un_bottom
}

# Tie carry row supply contacts
foreach k {1 5} {
    set x [slice::contact_x $lower_x0 $k]
    slice::rect m1 [expr {$x - 0.13}] $vss_top [expr {$x + 0.13}] [expr {$n_bottom + $strip_inset}]
    slice::rect m1 [expr {$x - 0.13}] [expr {$p_top - $strip_inset}] [expr {$x + 0.13}] $vdd_bottom
}

# Tie sum row supply contacts
foreach k {0 5 7} {
    set x [slice::contact_x $upper_x0 $k]
    slice::rect m1 [expr {$x - 0.13}] [expr {$un_top - $strip_inset}] [expr {$x + 0.13}] $vss2_bottom
    slice::rect m1 [expr {$x - 0.13}] $vdd_top [expr {$x + 0.13}] [expr {$up_bottom + $strip_inset}]
}

# Jump n2, p2, m3 and q3 over their supply contacts
foreach {x0 first y} [list $lower_x0 0 $n_mid $lower_x0 0 $p_mid \
                           $upper_x0 4 $un_mid $upper_x0 4 $up_mid] {
    set x1 [slice::contact_x $x0 $first]
    set x2 [slice::contact_x $x0 [expr {$first + 2}]]
    slice::via1 $x1 $y
    slice::via1 $x2 $y
    slice::hwire $y $x1 $x2
}

# Route CON up to the sum gate
set x_con [slice::contact_x $lower_x0 3]
set y_con [slice::level upper 4]
slice::via1 $x_con $n_mid
slice::via1 $x_con $p_mid
slice::vwire $x_con [expr {$n_mid - 0.145}] [expr {$y_con + 0.1}]
slice::via1 $x_con $y_con horizontal
set g [slice::gate_x $upper_x0 3]
slice::polycontact $g $y_con
slice::hline upper 4 [expr {$x_con - 0.145}] [expr {$g + 0.13}]

# Bring CON out at the right edge
set carry_y [dict get $t carry_y]
set x_out [slice::contact_x $lower_x0 5]
slice::hwire $carry_y $x_con $x_out
slice::via1 $x_out $carry_y horizontal
set g [slice::gate_x $lower_x0 2]
slice::carry CI [expr {$g + 0.13}] CON [expr {$x_out - 0.145}]

# Feed CI to its carry gate and up to the sum row
slice::polycontact $g $carry_y
slice::via1 $trunk_ci $carry_y horizontal
set y_c [slice::level upper 3]
slice::vwire $trunk_ci [expr {$carry_y - 0.1}] [expr {$y_c + 0.1}]
slice::via1 $trunk_ci $y_c horizontal
foreach k {2 6} {
    slice::polycontact [slice::gate_x $upper_x0 $k] $y_c
}
slice::hline upper 3 [expr {$trunk_ci - 0.145}] [expr {[slice::gate_x $upper_x0 6] + 0.13}]

# Link A and B gates in both rows
foreach {name trunk lower_gates upper_gates level} [list \
        A $trunk_a {0 3} {0 4} 1 \
        B $trunk_b {1 4} {1 5} 2] {
    set y_low [slice::level lower $level]
    set y_high [slice::level upper $level]
    foreach k $lower_gates {
        slice::polycontact [slice::gate_x $lower_x0 $k] $y_low
    }
    foreach k $upper_gates {
        slice::polycontact [slice::gate_x $upper_x0 $k] $y_high
    }
    set last_low [slice::gate_x $lower_x0 [lindex $lower_gates end]]
    set last_high [slice::gate_x $upper_x0 [lindex $upper_gates end]]
    slice::hline lower $level [expr {$trunk - 0.145}] [expr {$last_low + 0.13}]
    slice::hline upper $level [expr {$trunk - 0.145}] [expr {$last_high + 0.13}]
    slice::via1 $trunk $y_low horizontal
    slice::via1 $trunk $y_high horizontal
    slice::vwire $trunk [expr {$y_low - 0.1}] [expr {$y_high + 0.1}]
    slice::pin $name m2 [expr {$trunk - 0.1}] [expr {$y_low - 0.1}] [expr {$trunk + 0.1}] [expr {$y_high + 0.1}] input
}

# Join the sum outputs across the gap
slice::via1 $x_sum $un_mid
slice::via1 $x_sum $up_mid
slice::vwire $x_sum [expr {$up_mid - 0.145}] [expr {$un_mid + 0.145}]
slice::pin SN m2 [expr {$x_sum - 0.1}] [expr {$up_mid - 0.145}] [expr {$x_sum + 0.1}] [expr {$un_mid + 0.145}] output

# Label carry stubs, rails and clocks
set half [expr {[dict get $t level_width] / 2.0}]
slice::pin CI m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CON m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] output
slice::frame_ports
