# Ripple bench tests

source [file join $harness::root benches add8_measure.tcl]

namespace eval add8_tests {
    variable cases [file join $harness::root tests cases]

    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-add8-tests-[pid]]
    file delete -force $folder
    file mkdir $folder
    harness::cleanup [list file delete -force $folder]
}

# Write a text file in the scratch folder and return its path
proc add8_tests::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Give the outputs that an 8-bit sum must show on an array's ports
#
# This adder is written apart from the bench's own tables: the mirror array
# takes complemented operands and returns true sums on odd bits, the others
# are true on every bit.
proc add8_tests::behaviour {array a b ci} {
    set total [expr {$a + $b + $ci}]
    set bits ""
    for {set k 0} {$k < 8} {incr k} {
        set sum [expr {($total >> $k) & 1}]
        if {$array eq "mirror" && $k % 2 == 0} {
            set sum [expr {1 - $sum}]
        }
        append bits $sum
    }
    append bits [expr {$total >> 8}]
}

# Build wrdata text from piecewise-linear waveforms
#
# waves is a dict of column name and a list of time and value pairs; each
# column is sampled at the union of every column's breakpoints, and 0.1 ns
# past the last, as the decks run past their last vector.
proc add8_tests::wrdata {waves} {
    set times {}
    dict for {name points} $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    lappend times [expr {[lindex $times end] + 1e-10}]
    set lines [list "time [join [dict keys $waves] { }]"]
    foreach t $times {
        set row [list [format %.12e $t]]
        dict for {name points} $waves {
            lappend row [format %.9e [pwl_at $points $t]]
        }
        lappend lines [join $row " "]
    }
    return "[join $lines \n]\n"
}

proc add8_tests::pwl_at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {pt pv} [lrange $points 2 end] {
        if {$t <= $pt} {
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# Make the waveforms of an ideal array for the committed vectors
#
# Every port settles 0.1 ns after its vector starts. In each ripple the
# carry in crosses half the supply 50 ps after the vector starts and carry k
# crosses k times the per-bit delay later, rising or falling as its sense
# gives. The per-bit delay is the option rise or fall, times the option slow
# in the pattern A = 0x00, B = 0xFF. The supply draws the current that the
# option currents gives for each kind of vector. Options also change one
# output of one vector (offset, in V) or skip a carry's move (stuck).
proc add8_tests::ideal {array vdd args} {
    set options [dict merge [dict create rise 100e-12 fall 150e-12 slow 1.2 \
        currents {start 0.3e-3 event 2e-3 setup 0.5e-3 rise 0.7e-3 fall 0.9e-3 random 1e-3} \
        offset {} stuck {}] $args]
    set vectors [add8::read_vectors [file join $add8_tests::cases add8_vectors.txt]]
    set edge 20e-12
    set waves {}

    # Give every ripple vector its per-bit delay
    set per_bit {}
    set index 0
    foreach vector $vectors {
        set kind [dict get $vector kind]
        if {$kind in {rise fall}} {
            set delay [dict get $options $kind]
            if {[dict get $vector B] == 255} {
                set delay [expr {$delay * [dict get $options slow]}]
            }
            dict set per_bit $index $delay
        }
        incr index
    }

    # Give every output its expected level in each vector
    set outputs [add8::output_ports $array]
    set levels [dict create]
    foreach vector $vectors {
        set bits [behaviour $array [dict get $vector A] [dict get $vector B] [dict get $vector CI]]
        foreach name $outputs bit [split $bits ""] {
            dict lappend levels $name [expr {$bit * $vdd}]
        }
    }

    # Move each output 0.1 ns into its vector, or in a ripple the carry out
    # and last sum when the carry reaches bit 8
    lassign [dict get $options offset] offset_vector offset_port offset_volts
    set late [list CO [lindex [add8::port $array S 7] 0]]
    foreach name $outputs {
        set points [list 0 [lindex [dict get $levels $name] 0]]
        set index 0
        foreach level [dict get $levels $name] {
            set start [expr {[add8::start_ns $index] * 1e-9}]
            if {$name in $late && [dict exists $per_bit $index]} {
                set at [expr {$start + 50e-12 + 8 * [dict get $per_bit $index] - $edge / 2}]
            } else {
                set at [expr {$start + 1e-10}]
            }
            if {$index == $offset_vector && $name eq $offset_port} {
                set level [expr {$level + $offset_volts}]
            }
            lappend points $at [lindex $points end] [expr {$at + $edge}] $level
            incr index
        }
        dict set waves v($name) $points
    }

    # Ripple the carries through the rise and fall vectors
    set ci [list 0 0]
    set carries [dict create]
    for {set k 1} {$k <= 7} {incr k} {
        lassign [add8::port $array C $k] node sense
        dict set carries $k [list 0 [expr {$sense ? 0 : $vdd}]]
    }
    dict for {index delay} $per_bit {
        set kind [dict get [lindex $vectors $index] kind]
        set start [expr {[add8::start_ns $index] * 1e-9}]
        set cross [expr {$start + 50e-12}]
        set to [expr {$kind eq "rise" ? $vdd : 0}]
        lappend ci [expr {$cross - $edge / 2}] [lindex $ci end] [expr {$cross + $edge / 2}] $to
        for {set k 1} {$k <= 7} {incr k} {
            if {$k == [dict get $options stuck]} {
                continue
            }
            lassign [add8::port $array C $k] node sense
            set level [expr {$sense ? $to : $vdd - $to}]
            set t [expr {$cross + $k * $delay}]
            set points [dict get $carries $k]
            dict set carries $k [concat $points [list [expr {$t - $edge / 2}] [lindex $points end] [expr {$t + $edge / 2}] $level]]
        }
    }
    dict set waves v(CI) $ci
    for {set k 1} {$k <= 7} {incr k} {
        dict set waves v([lindex [add8::port $array C $k] 0]) [dict get $carries $k]
    }

    # Draw the supply current of each kind of vector, with 1 ps steps
    set current {}
    set index 0
    foreach vector $vectors {
        set amps [expr {-[dict get $options currents [dict get $vector kind]]}]
        set start [expr {[add8::start_ns $index] * 1e-9}]
        set end [expr {[add8::start_ns [expr {$index + 1}]] * 1e-9}]
        if {$index == 0} {
            lappend current 0 $amps
        } else {
            lappend current [expr {$start + 0.5e-12}] $amps
        }
        lappend current [expr {$end - 0.5e-12}] $amps
        incr index
    }
    dict set waves i(vdda) $current
    return [wrdata $waves]
}

namespace eval add8_tests {

    # Rebuild the committed vectors from the seed
    test add8.vectors.rebuilt {
        set path [file join $folder vectors.txt]
        add8::write_vectors $path
        set handle [open $path r]
        set built [read $handle]
        close $handle
        set handle [open [file join $cases add8_vectors.txt] r]
        set committed [read $handle]
        close $handle
        check_equal $built $committed
    } ok

    # Hold each array's Icarus results against the separate adder
    foreach array {mirror dmla dmlb} {
        test add8.expected.$array.every_vector {
            set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
            set rows [add8::read_expected [file join $cases add8_expected_$array.txt] [llength $vectors]]
            set wrong 0
            foreach vector $vectors row $rows {
                if {$row ne [behaviour $array [dict get $vector A] [dict get $vector B] [dict get $vector CI]]} {
                    incr wrong
                }
            }
            check_equal "$wrong of [llength $rows]" "0 of 49"
        } ok
    }

    # Cover full ripples in both senses with both patterns
    test add8.vectors.ripples {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set found {}
        foreach kind {rise fall} {
            foreach index [add8::indices $vectors $kind] {
                set vector [lindex $vectors $index]
                lappend found [format "%s %02x %02x %d" $kind [dict get $vector A] [dict get $vector B] [dict get $vector CI]]
            }
        }
        check_equal $found [list "rise ff 00 1" "rise 00 ff 1" "fall ff 00 0" "fall 00 ff 0"]
    } ok

    # Refuse broken vector and expected files
    test add8.vectors.garbled {
        add8::read_vectors [write garbled.txt "0 start 00 00 0\n1 random 0g 00 1\n"]
    } error "add8: * line 2 does not parse: *"

    test add8.vectors.index_gap {
        add8::read_vectors [write gap.txt "0 start 00 00 0\n2 random 01 00 1\n"]
    } error "add8: * has index 2 where 1 is due"

    test add8.vectors.missing {
        add8::read_vectors [file join $folder none.txt]
    } error "add8: no vector file *"

    test add8.vectors.empty {
        add8::read_vectors [write empty.txt "# nothing\n"]
    } error "add8: * holds no vector"

    test add8.expected.short {
        add8::read_expected [write short.txt "0 101010100\n"] 2
    } error "add8: * holds 1 rows for 2 vectors"

    test add8.expected.garbled {
        add8::read_expected [write bits.txt "0 10101010\n"] 1
    } error "add8: * line 1 does not parse: *"

    # Read waveforms and refuse what does not parse
    test add8.data.garbled_number {
        measure::read_data [write garbled.data "time v(a)\n0 0\n1e-9 nan?\n2e-9 1\n"]
    } error "measure: * line 3 holds 'nan?', which is not a number"

    test add8.data.short_row {
        measure::read_data [write short.data "time v(a) v(b)\n0 0 0\n1e-9 1\n2e-9 1 1\n"]
    } error "measure: * line 3 has 2 fields where 3 are due"

    test add8.data.no_time {
        measure::read_data [write notime.data "v(a) v(b)\n0 0\n1 1\n2 2\n"]
    } error "measure: * does not start with a time column"

    test add8.data.backwards {
        measure::read_data [write back.data "time v(a)\n0 0\n2e-9 1\n1e-9 1\n"]
    } error "measure: * goes back in time at line 4"

    test add8.data.missing {
        measure::read_data [file join $folder none.data]
    } error "measure: no waveform file *"

    test add8.data.missing_node {
        set data [measure::read_data [write node.data "time v(a)\n0 0\n1e-9 1\n2e-9 1\n"]]
        measure::column $data v(ci)
    } error "measure: the waveforms hold no v(ci)"

    # Find the last crossing and fail where there is none
    test add8.crossing.last_of_two {
        set times {0 1 2 3 4 5}
        set values {0 1 0 0 1 1}
        check_near [measure::last_crossing $times $values 0.5 0 5 a] 3.5 1e-12
    } ok

    test add8.crossing.none {
        measure::last_crossing {0 1 2 3} {0 0.4 0.4 0.2} 0.5 0 3 node
    } error "measure: node does not cross 0.500 V between *"

    # Fit a slope and take the greater value in both orders
    test add8.slope.line {
        check_near [measure::slope {1 2 3 4} {0.1 0.3 0.5 0.7}] 0.2 1e-12
    } ok

    test add8.slope.one_point {
        measure::slope {1} {1}
    } error "measure: a slope needs two or more points*"

    test add8.worst.second_larger {
        check_equal [measure::worst {1.0 2.0}] {2.0 1}
    } ok

    test add8.worst.first_larger {
        check_equal [measure::worst {2.0 1.0}] {2.0 0}
    } ok

    # Integrate the supply's current with its sign
    test add8.energy.delivered {
        set times {0 1e-9 2e-9 3e-9}
        set currents {-1e-3 -1e-3 -1e-3 -1e-3}
        check_near [measure::energy $times $currents 1.2 0.5e-9 2.5e-9] 2.4e-12 1e-18
    } ok

    test add8.energy.returned {
        set times {0 1e-9 2e-9}
        set currents {1e-3 1e-3 1e-3}
        check_near [measure::energy $times $currents 1.2 0 2e-9] -2.4e-12 1e-18
    } ok

    # Count the kit-cell full adder as two xor2 of 3.84 um, three nand2 of
    # 1.92 um and one nand3 of 2.40 um, all 3.78 um tall
    test add8.area.kit_fa_hand_count {
        check_near [measure::kit_area_per_bit kit_fa] [expr {(2 * 3.84 + 3 * 1.92 + 2.40) * 3.78}] 1e-9
    } ok

    test add8.area.kit_missing_macro {
        measure::kit_area_per_bit kit_fa [write kit.lef "MACRO sg13g2_xor2_1\n  SIZE 3.84 BY 3.78 ;\nEND sg13g2_xor2_1\n"]
    } error "measure: no SIZE of sg13g2_nand2_1 in *"

    # Read the area of a LEF
    test add8.area.size {
        check_near [measure::area_per_bit [write a.lef "MACRO x\n  SIZE 49.920 BY 8.160 ;\nEND x\n"]] 50.9184 1e-9
    } ok

    test add8.area.no_size {
        measure::area_per_bit [write b.lef "MACRO x\nEND x\n"]
    } error "measure: no SIZE in *"

    # Measure an ideal array end to end; each figure is the slower pattern's
    foreach array {mirror dmla kit_aoi} {
        test add8.run.$array.ideal {
            set figures [measure::run $array [write ideal_$array.data [ideal $array 1.2]] 1.2]
            check_equal [dict get $figures errors] 0
            check_near [dict get $figures rise_ps_per_bit] 120.0 1e-3
            check_near [dict get $figures fall_ps_per_bit] 180.0 1e-3
            check_near [dict get $figures ci_to_s7_ps] 1440.0 1e-3
        } ok
    }

    # Take the worse pattern whichever of the two it is
    test add8.run.first_pattern_slower {
        set figures [measure::run dmla [write first_slower.data [ideal dmla 1.2 slow 0.5]] 1.2]
        check_near [dict get $figures rise_ps_per_bit] 100.0 1e-3
        check_near [dict get $figures fall_ps_per_bit] 150.0 1e-3
        check_near [dict get $figures ci_to_s7_ps] 1200.0 1e-3
    } ok

    # Integrate only the random vectors and only the events, which draw
    # currents unlike every other kind
    test add8.run.energy_windows {
        set figures [measure::run dmla [write windows.data [ideal dmla 1.2]] 1.2]
        set period [expr {$add8::period_ns * 1e-9}]
        check_near [dict get $figures energy_fj_per_add] [expr {1.2 * 1e-3 * $period * 1e15}] 0.5
        check_near [dict get $figures event_fj] [expr {1.2 * 2e-3 * 2 * $period * 1e15}] 0.5
        check_near [dict get $figures area_um2_per_bit] [expr {6.72 * 8.16}] 1e-9
    } ok

    # Count an output just past 10% of the supply, and not one just within
    test add8.run.offset_past_limit {
        set path [write past.data [ideal dmla 1.2 offset {12 S3 0.121}]]
        check_equal [dict get [measure::run dmla $path 1.2] errors] 1
    } ok

    test add8.run.offset_within_limit {
        set path [write within.data [ideal dmla 1.2 offset {12 S3 0.119}]]
        check_equal [dict get [measure::run dmla $path 1.2] errors] 0
    } ok

    # Count every output of a model with the mirror's sums in the wrong sense
    test add8.run.sums_inverted {
        set path [write swapped.data [ideal dmla 1.2]]
        set data [measure::read_data $path]
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set expected [add8::read_expected [file join $cases add8_expected_dmla.txt] [llength $vectors]]
        set flipped [lmap row $expected {string cat [string map {0 1 1 0} [string range $row 0 7]] [string index $row 8]}]
        check_equal [measure::errors $data dmla $flipped 1.2] [expr {8 * [llength $vectors]}]
    } ok

    # Fail a ripple whose carry never moves
    test add8.run.stuck_carry {
        set path [write stuck.data [ideal dmla 1.2 stuck 4]]
        measure::run dmla $path 1.2
    } error "measure: xdut.C4 of vector 4 does not cross *"
}

# Write a stand-in model of the Type B slice with no delays
#
# Its outputs go unknown unless both clocks sit at the level given, so a
# bench that ties them to the wrong level samples no line that parses.
proc add8_tests::dmlb_models {name level} {
    variable folder
    set models [file join $folder $name]
    file mkdir $models
    file copy -force [file join $harness::root verilog icc_add8_dmlb.v] $models
    set handle [open [file join $models icc_fa_dmlb.v] w]
    puts $handle [join [list "`timescale 1ns / 1ps" \
        "module icc_fa_dmlb (A, B, CI, KB, KSB, S, CO);" \
        "  input A, B, CI, KB, KSB;" \
        "  output S, CO;" \
        "  wire quiet = (KB == 1'b$level) && (KSB == 1'b$level);" \
        "  assign S = quiet ? A ^ B ^ CI : 1'bx;" \
        "  assign CO = quiet ? (A & B) | (A & CI) | (B & CI) : 1'bx;" \
        "endmodule"] \n]
    close $handle
    return $models
}

# Write the Type B array's expected outputs and LEF into a folder of cases
proc add8_tests::dmlb_cases {name} {
    variable folder
    variable cases
    set path [file join $folder $name]
    file mkdir $path
    file copy -force [file join $cases add8_vectors.txt] $path
    set rows {}
    set index 0
    foreach vector [add8::read_vectors [file join $cases add8_vectors.txt]] {
        lappend rows "$index [behaviour dmlb [dict get $vector A] [dict get $vector B] [dict get $vector CI]]"
        incr index
    }
    write $name/add8_expected_dmlb.txt "[join $rows \n]\n"
    write $name/icc_add8_dmlb.lef "MACRO icc_add8_dmlb\n  SIZE 53.760 BY 8.160 ;\nEND icc_add8_dmlb\n"
    return $path
}

namespace eval add8_tests {

    # Tie the Type B clocks low in the static deck, and leave Type A's high
    test add8.deck.clock_ties {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        foreach array {dmla dmlb} {
            add8::write_deck $array $vectors [file join $folder deck_$array.sp]
            set handle [open [file join $folder deck_$array.sp] r]
            dict set text $array [read $handle]
            close $handle
        }
        check_true {[regexp -line { S7 CO VDDA VDDA VDDA VSS icc_add8_dmla$} [dict get $text dmla]]} "Type A clocks not tied high"
        check_true {[regexp -line { S7 CO VSS VSS VDDA VSS icc_add8_dmlb$} [dict get $text dmlb]]} "Type B clocks not tied low"
        check_true {[string match "\\* Eight-bit ripple bench: dmlb\n*" [dict get $text dmlb]]} "no title line"
    } ok

    # Run the Type B array model in Icarus on a stand-in slice
    test add8.expected.dmlb.stand_in {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set path [file join $folder expected_dmlb.txt]
        add8::write_expected dmlb $vectors $path [file join $folder icarus_low] [dmlb_models low_models 0]
        set rows [add8::read_expected $path [llength $vectors]]
        set wrong 0
        foreach vector $vectors row $rows {
            if {$row ne [behaviour dmlb [dict get $vector A] [dict get $vector B] [dict get $vector CI]]} {
                incr wrong
            }
        }
        check_equal "$wrong of [llength $rows]" "0 of 49"
    } ok

    test add8.expected.dmlb.clocks_high {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        add8::write_expected dmlb $vectors [file join $folder expected_high.txt] [file join $folder icarus_high] [dmlb_models high_models 1]
    } error "add8: Icarus gave 0 samples of dmlb for 49 vectors"

    test add8.expected.dmlb.no_slice_model {
        set models [file join $folder no_slice]
        file mkdir $models
        file copy -force [file join $harness::root verilog icc_add8_dmlb.v] $models
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        add8::write_expected dmlb $vectors [file join $folder expected_none.txt] [file join $folder icarus_none] $models
    } error "add8: no Verilog model *icc_fa_dmlb.v"

    # Measure an ideal Type B array end to end, with either pattern slower
    foreach {slow rise fall last} {1.2 120.0 180.0 1440.0 0.5 100.0 150.0 1200.0} {
        test add8.run.dmlb.ideal_slow_$slow {
            set folder_cases [dmlb_cases dmlb_cases]
            set figures [measure::run dmlb [write ideal_dmlb_$slow.data [ideal dmlb 1.2 slow $slow]] 1.2 $folder_cases $folder_cases]
            check_equal [dict get $figures errors] 0
            check_near [dict get $figures rise_ps_per_bit] $rise 1e-3
            check_near [dict get $figures fall_ps_per_bit] $fall 1e-3
            check_near [dict get $figures ci_to_s7_ps] $last 1e-3
            check_near [dict get $figures area_um2_per_bit] [expr {53.76 * 8.16 / 8}] 1e-9
        } ok
    }

    # Count a Type B output just past 10% of the supply, and not one just within
    foreach {label volts count} {past 0.121 1 within 0.119 0} {
        test add8.run.dmlb.offset_$label {
            set folder_cases [dmlb_cases dmlb_cases]
            set path [write dmlb_$label.data [ideal dmlb 1.2 offset [list 12 S3 $volts]]]
            check_equal [dict get [measure::run dmlb $path 1.2 $folder_cases $folder_cases] errors] $count
        } ok
    }

    test add8.run.dmlb.no_expected {
        measure::run dmlb [write dmlb_none.data [ideal dmlb 1.2]] 1.2 [file join $folder nowhere]
    } error "add8: no vector file *nowhere*"
}
