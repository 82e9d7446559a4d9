# Direct check of the stack width ratios

source [file join [file dirname [file normalize [info script]]] stack.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/ratio_check.tcl OUTPUT_FOLDER"
    exit 2
}
set output [lindex $argv 0]
set runs [file join $output runs]

# Search range and agreement, stack width in um
set low_width 1.0
set high_width 8.0
set steps 16
set bound 0.15

# Write the equal-current deck of one stack width
#
# The single reference device and the stack hang on the same rail, each with
# its own meter, so one operating point gives both currents. Each stack
# device is split into fingers near the reference's width, because the
# current per micron of sg13_lv_nmos follows the finger width, and a widened
# stack is drawn that way.
proc equal_deck {type depth supply width fingers} {
    set lines [stack::head "$type $depth-stack at [format %.6f $width] um in $fingers fingers against one 1 um device, $supply V"]
    lappend lines "VSUP rail 0 $supply"
    lappend lines {*}[stack::circuit $type 1 $stack::width_um r rail]
    lappend lines {*}[stack::circuit $type $depth $width s rail $fingers]
    lappend lines "" ".control" "set num_threads=1" "op" \
        "let reference = i(VrM)" \
        "let stacked = i(VsM)" \
        "echo RESULT point=0 reference=\$&reference stacked=\$&stacked" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Give the reference and stack currents at one width
proc currents {folder type depth supply width fingers} {
    set point [lindex [stack::run $folder [equal_deck $type $depth $supply $width $fingers] {reference stacked} 1] 0]
    set reference [dict get $point reference]
    set stacked [dict get $point stacked]
    if {$reference <= 0 || $stacked <= 0} {
        error "deck [file join $folder deck.sp]: currents $reference A and $stacked A are not both positive"
    }
    return [list $reference $stacked]
}

set misses [stack::listed_misses [file join [file dirname [file dirname [file normalize [info script]]]] signoff pending]]

# Clear the last results, so that a failed run leaves none behind
file delete [file join $output ratio_check.csv] [file join $output ratio_check_one_finger.csv]

# Read the fitted ratios
set path [file join $output ratios.csv]
if {![file readable $path]} {
    error "ratio check: no fitted ratios at $path"
}
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "device,depth,supply_v,supply,ratio"} {
    error "ratio check: $path has header '[lindex $lines 0]'"
}
set cases {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "ratio check: garbled line '$line' in $path"
    }
    lassign $fields type depth supply key ratio
    if {![dict exists $stack::models $type] || ![string is integer -strict $depth]
            || ![string is double -strict $supply] || ![string is double -strict $ratio]} {
        error "ratio check: garbled line '$line' in $path"
    }
    lappend cases [list $type $depth $supply $key $ratio]
}
if {[llength $cases] != 8} {
    error "ratio check: [llength $cases] of 8 ratios in $path"
}
puts "ratio check: [llength $cases] cases, bisection of the stack width from $low_width um to $high_width um in $steps steps"
flush stdout

# Search the equal-current width of one stack, um over the reference's
proc search {runs name type depth supply fingers} {
    global low_width high_width steps

    # Bracket the width
    set low $low_width
    set high $high_width
    set run 0
    foreach width [list $low $high] side {low high} {
        set folder [file join $runs $name [format step_%02d $run]]
        lassign [currents $folder $type $depth $supply $width $fingers] reference stacked
        if {($side eq "low") != ($stacked < $reference)} {
            error "deck [file join $folder deck.sp]: $width um does not bound the equal-current width ($stacked A against $reference A)"
        }
        incr run
    }

    # Halve the bracket a fixed number of times
    for {set step 0} {$step < $steps} {incr step} {
        set width [expr {($low + $high) / 2.0}]
        set folder [file join $runs $name [format step_%02d $run]]
        lassign [currents $folder $type $depth $supply $width $fingers] reference stacked
        if {$stacked < $reference} {
            set low $width
        } else {
            set high $width
        }
        incr run
    }
    return [expr {($low + $high) / 2.0 / $stack::width_um}]
}

# Search each case twice
#
# The fingered search, with fingers near the reference's width, is the check.
# The search with one wide finger per device shows where equation 3 does not
# hold for a device drawn that way, and its misses are listed apart.
set rows {}
set single_rows {}
set failed 0
set number 0
foreach case $cases {
    lassign $case type depth supply key fitted
    set name ratio_${type}_${depth}_$key
    set fingers [expr {max(1, round($fitted))}]
    incr number

    foreach drawing {fingered single} count [list $fingers 1] suffix {"" /one_finger} {
        set direct [search $runs $name$suffix $type $depth $supply $count]
        set difference [expr {($fitted - $direct) / $direct}]
        set listed [expr {"$type/stack${depth}_$key$suffix" in $misses}]
        set verdict [stack::verdict $difference $bound $listed]
        if {[string match FAILED* $verdict]} {
            incr failed
        }
        set row [list $type $depth $supply $key [format %.4f $direct] [format %.4f $fitted] [format %.4f $difference] $verdict]
        if {$drawing eq "fingered"} {
            lappend rows $row
        } else {
            lappend single_rows $row
        }
        puts [format "ratio check: %d/%d %s %d-stack at %s V, %d fingers  direct %.4f  fitted %.4f  difference %+.2f%%  %s" \
            $number [llength $cases] $type $depth $supply $count $direct $fitted [expr {100 * $difference}] $verdict]
        flush stdout
    }
}

set header {device depth supply_v supply direct_ratio fitted_ratio difference result}
stack::write_csv [file join $output ratio_check.csv] $header $rows
stack::write_csv [file join $output ratio_check_one_finger.csv] $header $single_rows
puts "ratio check: wrote [file join $output ratio_check.csv] and ratio_check_one_finger.csv"
if {$failed > 0} {
    puts "ratio check: FAILED, $failed of [expr {2 * [llength $cases]}] direct searches differ from equation 3 by more than [expr {round(100 * $bound)}]% without a listed miss, or agree with one"
    exit 1
}
puts "ratio check: every direct search within [expr {round(100 * $bound)}]% of equation 3 or a listed miss"
