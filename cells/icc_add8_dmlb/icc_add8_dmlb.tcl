# Eight-bit DML Type B adder array
#
# Eight icc_fa_dmlb slices abut with no wire between them. The slice ends in
# output inverters, so every bit takes and returns true values, and the
# clock tracks KB and KSB run through all eight bits.

set t $slice::t
set bits 8
set tile [slice::draw_subcell icc_fa_dmlb $root]
set pitch [slice::tile $tile $bits]
set width [expr {$bits * $pitch}]

# Label operands and sums of each bit
for {set k 0} {$k < $bits} {incr k} {
    set x0 [expr {$k * $pitch}]
    slice::bit_pin A A$k $x0 input
    slice::bit_pin B B$k $x0 input
    slice::bit_pin S S$k $x0 output
}

# Label carry ends, clocks and rails
set carry_y [dict get $t carry_y]
set half [expr {[dict get $t level_width] / 2.0}]
slice::pin CI m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CO m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] output
slice::frame_ports
