# Stack on-current sweep

source [file join [file dirname [file normalize [info script]]] stack.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/sweep.tcl OUTPUT_FOLDER"
    exit 2
}
set output [lindex $argv 0]
set runs [file join $output runs]

# Write the sweep deck of one stack
proc sweep_deck {type depth} {
    set lines [stack::head "$type $depth-stack on-current, mos_tt, 25 C"]
    lappend lines "VSUP rail 0 $stack::sweep_stop"
    lappend lines {*}[stack::circuit $type $depth $stack::width_um s rail]
    lappend lines "" ".control" "set num_threads=1" \
        "dc VSUP $stack::sweep_start $stack::sweep_stop $stack::sweep_step" \
        "let current = i(VsM)" \
        "let supply = v(rail)" \
        "let point = 0" \
        "while point < length(current)" \
        "  let vdd = supply\[point\]" \
        "  let value = current\[point\]" \
        "  echo RESULT point=\$&point vdd=\$&vdd current=\$&value" \
        "  let point = point + 1" \
        "end" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write the threshold deck of one device
#
# The PMOS is run with its source and bulk at 0 and a negative drain and
# gate, so that both decks sweep the gate from the source.
proc threshold_deck {type} {
    set model [dict get $stack::models $type]
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set lines [stack::head "$type threshold by constant current, mos_tt, 25 C"]
    lappend lines \
        "VD drain 0 [expr {$sign * $stack::vt_vds}]" \
        "VG gate 0 0" \
        "X1 drain gate 0 0 $model w=${stack::width_um}u l=${stack::length_um}u ng=1"
    lappend lines "" ".control" "set num_threads=1" \
        "dc VG 0 [expr {$sign * 1.2}] [expr {$sign * 0.001}]" \
        "let current = [expr {$sign > 0 ? "-i(VD)" : "i(VD)"}]" \
        "meas dc vgs when current=[format %.6e [stack::vt_current]]" \
        "let last = current\[length(current) - 1\]" \
        "echo RESULT point=0 vgs=\$&vgs last=\$&last" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Clear the last results, so that a failed run leaves none behind
file mkdir $output
foreach type [dict keys $stack::models] {
    foreach depth $stack::depths {
        file delete [file join $output sweep_${type}_$depth.csv]
    }
}
file delete [file join $output vt.csv]

set total [expr {[llength $stack::depths] * [dict size $stack::models] + [dict size $stack::models]}]
set count 0
puts "sweep: $total runs in $runs, one at a time"
flush stdout

# Sweep every stack
foreach type [dict keys $stack::models] {
    foreach depth $stack::depths {
        set name ${type}_$depth
        set folder [file join $runs sweep_$name]
        set deck [file join $folder deck.sp]
        set points [stack::run $folder [sweep_deck $type $depth] {vdd current} $stack::sweep_points]

        # Check the grid and the sign
        set rows {}
        set index 0
        foreach point $points {
            set vdd [dict get $point vdd]
            set current [dict get $point current]
            set expected [expr {$stack::sweep_start + $index * $stack::sweep_step}]
            if {abs($vdd - $expected) > 1e-6} {
                error "deck $deck: point $index is at $vdd V, expected $expected V"
            }
            if {$current <= 0} {
                error "deck $deck: current $current A at $vdd V is not positive"
            }
            lappend rows [list [format %.2f $vdd] [format %.6e $current]]
            incr index
        }
        stack::write_csv [file join $output sweep_$name.csv] {vdd_v current_a} $rows

        incr count
        puts [format "sweep: %d/%d %-7s %d points, %s A at %s V to %s A at %s V" $count $total $name \
            [llength $rows] [lindex $rows 0 1] [lindex $rows 0 0] [lindex $rows end 1] [lindex $rows end 0]]
        flush stdout
    }
}

# Extract each threshold
set rows {}
foreach type [dict keys $stack::models] {
    set folder [file join $runs threshold_$type]
    set deck [file join $folder deck.sp]
    set point [lindex [stack::run $folder [threshold_deck $type] {vgs last} 1] 0]
    if {[dict get $point last] <= [stack::vt_current]} {
        error "deck $deck: the current never reaches the criterion, check its sign"
    }
    set vt [format %.4f [expr {abs([dict get $point vgs])}]]
    lappend rows [list $type $vt $stack::vt_vds [format %.6e [stack::vt_current]]]
    incr count
    puts "sweep: $count/$total threshold_$type VT = $vt V"
    flush stdout
}
stack::write_csv [file join $output vt.csv] {device vt_v vds_v current_a} $rows
puts "sweep: wrote [file join $output vt.csv] and six sweeps"
