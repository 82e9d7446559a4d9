# Drive floor check

source [file join [file dirname [file normalize [info script]]] template_read.tcl]

namespace eval drive {
    # Widths of the kit's _1 inverter, the least drive of any slice device
    variable floor {sg13_lv_nmos 0.74 sg13_lv_pmos 1.12}

    # Device kind that a slice type draws at minimal width off its outputs:
    # the complementary network and the precharge or discharge devices
    variable minimal {mirror {} domino sg13_lv_pmos dmla sg13_lv_pmos dmlb sg13_lv_nmos
                      maj_dmla sg13_lv_pmos maj_dmlb sg13_lv_nmos}
}

proc drive::fail {path message} {
    error "drive check: $path: $message"
}

# Read the devices and output ports of one subcircuit
proc drive::read_cell {path cell} {
    if {![file readable $path]} {
        fail $path "cannot read the netlist"
    }
    set handle [open $path r]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle

    set inside 0
    set found 0
    set devices {}
    set outputs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+(\\S+)" $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {[regexp {^\*\.PININFO\s+(.*)$} $line -> pins]} {
            foreach pin $pins {
                if {[regexp {^(\S+):O$} $pin -> port]} {
                    lappend outputs $port
                }
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^M} $line]} {
            fail $path "unparsed line in $cell: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 7} {
            fail $path "device line too short: $line"
        }
        lassign $fields name drain gate source bulk model
        if {![dict exists $drive::floor $model]} {
            fail $path "$name: unknown model $model"
        }
        set width ""
        foreach field [lrange $fields 6 end] {
            regexp -nocase {^w=([0-9.eE+-]+)u$} $field -> width
        }
        if {$width eq "" || ![string is double -strict $width]} {
            fail $path "$name: no width in microns"
        }
        lappend devices [dict create name $name model $model width $width \
            gate $gate nets [lsort [list $drain $source]]]
    }
    if {$found == 0} {
        fail $path "no .subckt $cell"
    }
    if {[llength $devices] == 0} {
        fail $path "$cell has no devices"
    }
    if {[llength $outputs] == 0} {
        fail $path "$cell has no output port in *.PININFO"
    }
    return [list $devices $outputs]
}

# Add up the fingers of each device
#
# Fingers of one device share its name up to a final lower-case letter
# (MN_C0a, MN_C0b), and its model, gate and nets.
proc drive::devices {devices} {
    set merged {}
    foreach device $devices {
        set name [dict get $device name]
        regexp {^(.*[0-9])[a-z]$} $name -> name
        if {[dict exists $merged $name]} {
            set old [dict get $merged $name]
            foreach key {model gate nets} {
                if {[dict get $old $key] ne [dict get $device $key]} {
                    error "drive check: fingers of $name differ in $key"
                }
            }
            dict set old width [expr {[dict get $old width] + [dict get $device width]}]
            dict set merged $name $old
        } else {
            dict set device name $name
            dict set merged $name $device
        }
    }
    return [dict values $merged]
}

# Hold every device to the floor, and report the narrowest of each kind
proc drive::check {cell path} {
    variable floor
    variable minimal
    lassign [read_cell $path $cell] raw outputs
    set type [template::cell_type $cell]
    if {![dict exists $minimal $type]} {
        error "drive check: no rule for slice type $type"
    }
    set kind_exempt [dict get $minimal $type]

    set misses {}
    set narrowest {}
    set exempt 0
    set merged [devices $raw]
    foreach device $merged {
        dict with device {}
        set on_output 0
        foreach net $nets {
            if {$net in $outputs} {
                set on_output 1
            }
        }
        if {$model eq $kind_exempt && !$on_output} {
            incr exempt
            continue
        }
        set least [dict get $floor $model]
        if {$width < $least - 1e-9} {
            lappend misses "$name [format %g $width] um under $least um"
        }
        if {![dict exists $narrowest $model] || $width < [lindex [dict get $narrowest $model] 1]} {
            dict set narrowest $model [list $name $width]
        }
    }
    return [dict create misses $misses narrowest $narrowest exempt $exempt \
        count [llength $merged]]
}

# Run on the cells named on the command line
proc drive::main {root cells} {
    set status 0
    foreach cell $cells {
        set path [file join $root cells $cell $cell.cdl]
        if {[catch {check $cell $path} result]} {
            puts "drive check $cell: $result"
            set status 1
            continue
        }
        set parts {}
        dict for {model entry} [dict get $result narrowest] {
            lassign $entry name width
            lappend parts "narrowest $model $name $width um"
        }
        puts "drive check $cell: [dict get $result count] devices, [join $parts {, }],\
            [dict get $result exempt] at minimal width off the outputs"
        foreach miss [dict get $result misses] {
            puts "drive check $cell: $miss"
        }
        if {[llength [dict get $result misses]] > 0} {
            puts "drive check $cell: FAIL"
            set status 1
        } else {
            puts "drive check $cell: pass"
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh layout/drive_check.tcl CELL ..."
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    exit [drive::main $root $argv]
}
