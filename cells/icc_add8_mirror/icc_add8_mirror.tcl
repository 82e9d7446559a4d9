# Eight-bit mirror adder array
#
# Eight icc_fa_mirror slices abut with no wire between them. Odd bits take
# complemented operands and return true sums, so the ports alternate.

set t $slice::t
set bits 8
set tile [slice::draw_subcell icc_fa_mirror $root]
set pitch [slice::tile $tile $bits]
set width [expr {$bits * $pitch}]

# Label operands and sums of each bit on the slice's pin pieces
set pin_y [list A [slice::level lower 1] B [slice::level lower 3] S [slice::level upper 3]]
for {set k 0} {$k < $bits} {incr k} {
    set x0 [expr {$k * $pitch}]
    if {$k % 2 == 0} {
        set operand "" ; set sum SN
    } else {
        set operand N ; set sum S
    }
    foreach name {A B S} {
        set x [expr {$x0 + [slice::track [dict get $t pin_tracks $name]]}]
        set y [dict get $pin_y $name]
        if {$name eq "S"} {
            set label $sum$k
            set class output
        } else {
            set label $name$operand$k
            set class input
        }
        slice::pin $label m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $class
    }
}

# Label carry ends and rails
set carry_y [dict get $t carry_y]
set half [expr {[dict get $t level_width] / 2.0}]
slice::pin CI m1 0 [expr {$carry_y - $half}] 0.3 [expr {$carry_y + $half}] input
slice::pin CO m1 [expr {$width - 0.3}] [expr {$carry_y - $half}] $width [expr {$carry_y + $half}] output
slice::frame_ports
