# Flipped mirror slice pair
#
# Two icc_fa_mirror slices abut, the second flipped about its vertical axis.
# The pair exists so that the kit's DRC runs on a flipped abutment. It is no
# circuit to use, because the two carry outputs meet at the shared edge.

set t $slice::t
set tile [slice::draw_subcell icc_fa_mirror $root]
set pitch [template::width $t]
slice::place $tile 0
slice::place $tile $pitch 1
set bits 2

# Label the pins of both bits
foreach {k flip} {0 0 1 1} {
    set x0 [expr {$k * $pitch}]
    slice::bit_pin A A$k $x0 input $flip
    slice::bit_pin B B$k $x0 input $flip
    slice::bit_pin SN SN$k $x0 output $flip
}

# Label carry ends and rails
set carry_y [dict get $t carry_y]
set half [expr {[dict get $t level_width] / 2.0}]
set width [expr {2 * $pitch}]
slice::pin CI0 m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CI1 m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] input
slice::pin CON m1 [expr {$pitch - 0.15}] [expr {$carry_y - $half}] [expr {$pitch + 0.15}] [expr {$carry_y + $half}] output
foreach {net key use} {VDD vdd_rail power VSS vss_rail ground} {
    lassign [dict get $t $key] low high
    slice::pin $net m1 [expr {$pitch - 0.5}] $low [expr {$pitch + 0.5}] $high inout $use
}
