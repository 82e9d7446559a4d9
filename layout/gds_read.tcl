# Flat GDSII reader

namespace eval gds {
    # Record types by number, with the data type each must carry
    variable records {
        0x00 {HEADER 2}    0x01 {BGNLIB 2}   0x02 {LIBNAME 6}  0x03 {UNITS 5}
        0x04 {ENDLIB 0}    0x05 {BGNSTR 2}   0x06 {STRNAME 6}  0x07 {ENDSTR 0}
        0x08 {BOUNDARY 0}  0x09 {PATH 0}     0x0A {SREF 0}     0x0B {AREF 0}
        0x0C {TEXT 0}      0x0D {LAYER 2}    0x0E {DATATYPE 2} 0x0F {WIDTH 3}
        0x10 {XY 3}        0x11 {ENDEL 0}    0x12 {SNAME 6}    0x13 {COLROW 2}
        0x15 {NODE 0}      0x16 {TEXTTYPE 2} 0x17 {PRESENTATION 1}
        0x19 {STRING 6}    0x1A {STRANS 1}   0x1B {MAG 5}      0x1C {ANGLE 5}
        0x1F {REFLIBS 6}   0x20 {FONTS 6}    0x21 {PATHTYPE 2} 0x22 {GENERATIONS 2}
        0x23 {ATTRTABLE 6} 0x26 {ELFLAGS 1}  0x2A {NODETYPE 2} 0x2B {PROPATTR 2}
        0x2C {PROPVALUE 6} 0x2D {BOX 0}      0x2E {BOXTYPE 2}  0x2F {PLEX 3}
        0x30 {BGNEXTN 3}   0x31 {ENDEXTN 3}  0x36 {FORMAT 2}   0x37 {MASK 6}
        0x38 {ENDMASKS 0}
    }
}

proc gds::fail {path message} {
    error "gds $path: $message"
}

# Decode an excess-64 base-16 real from its 64 bits
proc gds::real8 {bits} {
    set sign [expr {$bits >> 63}]
    set exponent [expr {(($bits >> 56) & 0x7F) - 64}]
    set mantissa [expr {$bits & 0xFFFFFFFFFFFFFF}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**$exponent}]
    if {$sign} {
        set value [expr {-$value}]
    }
    return $value
}

# Split a file into records
#
# Returns a list of {offset name data}. Every length is checked here, so the
# element parser can trust the data it is handed.
proc gds::records {path} {
    variable records

    if {![file isfile $path] || ![file readable $path]} {
        fail $path "file not found or not readable"
    }
    if {[catch {
        set handle [open $path rb]
        set bytes [read $handle]
        close $handle
    } message]} {
        fail $path "cannot be read: $message"
    }

    set size [string length $bytes]
    set result {}
    set offset 0
    set ended 0
    while {!$ended} {
        if {$offset + 4 > $size} {
            fail $path "truncated at byte $offset, no ENDLIB record"
        }
        binary scan $bytes @${offset}Sucucu length type kind
        if {$length < 4 || $length % 2} {
            fail $path "bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            fail $path "truncated at byte $offset, record of $length bytes runs past the end ($size bytes)"
        }
        set key [format 0x%02X $type]
        if {![dict exists $records $key]} {
            fail $path "unknown record type $key at byte $offset"
        }
        lassign [dict get $records $key] name expected
        if {$kind != $expected} {
            fail $path "$name record at byte $offset has data type $kind, not $expected"
        }
        set data [string range $bytes [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        lappend result [list $offset $name $data]
        incr offset $length
        if {$name eq "ENDLIB"} {
            set ended 1
        }
    }
    return $result
}

# Check a record's data length
proc gds::expect_length {path offset name data count} {
    set length [string length $data]
    if {$count > 0 && $length != $count || $count < 0 && ($length == 0 || $length % -$count)} {
        fail $path "$name record at byte $offset has a bad length of [expr {$length + 4}] bytes"
    }
}

proc gds::string_of {data} {
    string trimright [encoding convertfrom ascii $data] \0
}

# Scale to microns, rounded to the picometre to drop binary noise
proc gds::microns {value unit} {
    expr {round($value * $unit * 1e6) / 1e6}
}

# Turn a closed Manhattan point list into one rectangle
proc gds::rectangle {path offset points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 4 || [lrange $points 0 1] ne [lrange $points end-1 end]} {
        fail $path "boundary at byte $offset is not a closed polygon"
    }
    set xs {}
    set ys {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            fail $path "boundary at byte $offset is not Manhattan ($x1,$y1 to $x2,$y2)"
        }
        lappend xs $x1
        lappend ys $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    if {[llength $xs] != 2 || [llength $ys] != 2 || $count != 5} {
        fail $path "boundary at byte $offset is not a rectangle ([expr {$count - 1}] corners)"
    }
    return [list {*}$xs {*}$ys]
}

# Read one flat structure
#
# Returns a dict: unit (microns per database unit), shapes (layer/datatype to
# a list of {x1 y1 x2 y2} in microns) and labels (a list of
# {text layer/texttype x y}).
proc gds::load {path structure} {
    set unit ""
    set found 0
    set inside 0
    set element ""
    set shapes {}
    set labels {}

    foreach record [records $path] {
        lassign $record offset name data

        # Take units and structure bounds
        switch -- $name {
            UNITS {
                expect_length $path $offset $name $data 16
                binary scan $data WuWu user meters
                set unit [expr {[real8 $meters] * 1e6}]
                if {!($unit > 0)} {
                    fail $path "UNITS record gives a database unit of $unit um"
                }
                continue
            }
            BGNSTR {
                if {$element ne ""} {
                    fail $path "BGNSTR at byte $offset inside an element"
                }
                set current ""
                continue
            }
            STRNAME {
                set current [string_of $data]
                if {$current eq $structure} {
                    if {$found} {
                        fail $path "structure $structure is defined twice"
                    }
                    if {$unit eq ""} {
                        fail $path "structure $structure comes before the UNITS record"
                    }
                    set found 1
                    set inside 1
                }
                continue
            }
            ENDSTR {
                if {$element ne ""} {
                    fail $path "ENDSTR at byte $offset inside an unfinished $element"
                }
                set inside 0
                continue
            }
        }
        if {!$inside} {
            continue
        }

        # Collect one element
        switch -- $name {
            BOUNDARY - TEXT {
                if {$element ne ""} {
                    fail $path "$name at byte $offset inside an unfinished $element"
                }
                set element $name
                set start $offset
                set layer ""
                set type ""
                set points {}
                set text ""
            }
            SREF - AREF {
                fail $path "structure $structure is not flat, $name at byte $offset"
            }
            PATH - BOX - NODE {
                fail $path "structure $structure holds a $name element at byte $offset, only rectangles are read"
            }
            LAYER {
                expect_length $path $offset $name $data 2
                binary scan $data S layer
            }
            DATATYPE - TEXTTYPE {
                expect_length $path $offset $name $data 2
                binary scan $data S type
            }
            XY {
                expect_length $path $offset $name $data -8
                binary scan $data I* points
            }
            STRING {
                set text [string_of $data]
            }
            ENDEL {
                if {$element eq ""} {
                    fail $path "ENDEL at byte $offset with no element"
                }
                if {$layer eq "" || $type eq "" || $points eq ""} {
                    fail $path "$element at byte $start lacks its layer, type or points"
                }
                if {$element eq "BOUNDARY"} {
                    set box {}
                    foreach v [rectangle $path $start $points] {
                        lappend box [microns $v $unit]
                    }
                    lassign $box x1 x2 y1 y2
                    dict lappend shapes $layer/$type [list $x1 $y1 $x2 $y2]
                } else {
                    lassign $points x y
                    lappend labels [list $text $layer/$type [microns $x $unit] [microns $y $unit]]
                }
                set element ""
            }
        }
    }

    if {!$found} {
        fail $path "no structure named $structure"
    }
    if {$inside} {
        fail $path "structure $structure has no ENDSTR"
    }
    dict create unit $unit shapes $shapes labels $labels
}

# List the structure names of a file
proc gds::structures {path} {
    set names {}
    foreach record [records $path] {
        lassign $record offset name data
        if {$name eq "STRNAME"} {
            lappend names [string_of $data]
        }
    }
    return $names
}
