# Eight-bit mirror adder array
#
# Eight icc_fa_mirror slices abut with no wire between them. Odd bits take
# complemented operands and return true sums, so the ports alternate.

set t $slice::t
set bits 8
set tile [slice::draw_subcell icc_fa_mirror $root]
set pitch [slice::tile $tile $bits]
set width [expr {$bits * $pitch}]

# Label operands and sums of each bit
for {set k 0} {$k < $bits} {incr k} {
    set x0 [expr {$k * $pitch}]
    if {$k % 2 == 0} {
        set operand "" ; set sum SN
    } else {
        set operand N ; set sum S
    }
    slice::bit_pin A A$operand$k $x0 input
    slice::bit_pin B B$operand$k $x0 input
    slice::bit_pin SN $sum$k $x0 output
}

# Label carry ends and rails
set carry_y [dict get $t carry_y]
set half [expr {[dict get $t level_width] / 2.0}]
slice::pin CI m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CO m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] output
slice::frame_ports
