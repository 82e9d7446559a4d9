# Verilog model writer

set verilog_directory [file dirname [file normalize [info script]]]
foreach verilog_file {settings functions liberty_read} {
    source [file join $verilog_directory $verilog_file.tcl]
}

namespace eval verilog {}

# Load on a related output in the cell's own array, pF
#
# The output drives the next cell's carry input (function::carry), so the
# load is that input's capacitance in the same Liberty.
proc verilog::related_load {group cell related} {
    set input [function::carry $cell $related]
    if {$input eq ""} {
        error "verilog: $cell names no input that $related drives in its array"
    }
    return [libread::pin_number $group $input capacitance]
}

# Specify delays of one cell from its Liberty timing groups
#
# Each timing group gives one path, with its when condition as the path's
# condition, and the rise and fall delays at the specify point. A group
# whose delays follow the load on a related output is read with that output
# driving the next cell of the array (related_load), and its path names the
# output and the load.
proc verilog::paths {library cell} {
    set groups [libread::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "verilog: the Liberty holds [llength $groups] cells named '$cell'"
    }
    set group [lindex $groups 0]
    set paths {}
    foreach pin [libread::children $group pin] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [libread::children $pin timing] {
            set input [libread::attribute $timing related_pin]
            set condition [libread::attribute $timing sdf_cond]
            set related [libread::attribute $timing related_output_pin]
            set related_load ""
            if {$related ne ""} {
                set related_load [related_load $group $cell $related]
            }
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set tables [libread::children $timing $kind]
                if {[llength $tables] != 1} {
                    error "verilog: $cell $input to $output has [llength $tables] $kind tables"
                }
                set table [lindex $tables 0]
                if {($related ne "") != [libread::has $table index_3]} {
                    error "verilog: $cell $input to $output has a $kind table [expr {$related eq "" ? "with a third index and no related output" : "without the third index of its related output $related"}]"
                }
                if {$related eq ""} {
                    lappend delays [libread::entry $table $char::specify_slew $char::specify_load]
                } else {
                    lappend delays [format %.6g [libread::lookup $table $char::specify_slew $char::specify_load $related_load]]
                }
            }
            lappend paths [dict create input $input output $output condition $condition \
                rise [lindex $delays 0] fall [lindex $delays 1] related $related related_load $related_load]
        }
    }
    if {[llength $paths] == 0} {
        error "verilog: $cell has no timing groups"
    }
    return $paths
}

proc verilog::write {path cell liberty_path} {
    set library [libread::read $liberty_path]
    set inputs [concat [function::inputs $cell] [dict keys [function::ties $cell]]]
    set outputs [function::outputs $cell]
    set lines [list \
        "// $cell: Verilog model, written by char/verilog.tcl from the function" \
        "// table in char/functions.tcl and the delays of [file tail $liberty_path]" \
        "// at [format %g [expr {$char::specify_slew * 1000}]] ps input slew and [format %g [expr {$char::specify_load * 1000}]] fF load." \
        "// Do not edit; run make verilog." \
        "" \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $cell ([join [concat $inputs $outputs] {, }]);" \
        "  input [join $inputs {, }];" \
        "  output [join $outputs {, }];" \
        ""]
    foreach output $outputs {
        lappend lines "  assign $output = [function::verilog [function::expression $cell $output]];"
    }
    lappend lines ""
    set paths [paths $library $cell]

    # Name the load on each related output once
    set named {}
    foreach item $paths {
        set related [dict get $item related]
        if {$related ne "" && $related ni $named} {
            lappend named $related
            lappend lines "  // Delays to [dict get $item output] that follow the load on $related take $related at\
                [format %.4g [expr {[dict get $item related_load] * 1000}]] fF, the capacitance of\
                [function::carry $cell $related], which $related drives in the array."
        }
    }
    if {[llength $named] > 0} {
        lappend lines ""
    }
    lappend lines "  specify"
    foreach item $paths {
        set line "([dict get $item input] => [dict get $item output]) = ([dict get $item rise], [dict get $item fall]);"
        if {[dict get $item condition] ne ""} {
            lappend lines "    if ([dict get $item condition]) $line"
        } else {
            lappend lines "    $line"
        }
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl CELL LIBERTY OUT"
        exit 1
    }
    lassign $argv cell liberty out
    if {[catch {verilog::write $out $cell $liberty} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
    puts "verilog: wrote $out"
}
