# Eight-bit ripple benches

namespace eval add8 {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Vector timing in ns; every input edge of the driver's source lasts edge_ns
    variable settle_ns 1.0
    variable period_ns 6.0
    variable edge_ns 0.02
    variable sample_before_ns 0.02
    variable max_step_ns 0.01
    variable tail_ns 0.1

    # Loads in fF on every sum and on the carry out
    variable load_ff 5

    # Random vectors and their seed
    variable seed 20261223
    variable random_count 40

    # Describe each ripple: its deck, its cell and the static level of each
    # clock pin; add8::port gives the sense of each port
    variable arrays [dict create \
        mirror [dict create deck add8_static_mirror cell icc_add8_mirror kind static ties {}] \
        dmla [dict create deck add8_static_dmla cell icc_add8_dmla kind static ties {KA 1 KSA 1}] \
        dmlb [dict create deck add8_static_dmlb cell icc_add8_dmlb kind static ties {KB 0 KSB 0}] \
        kit_fa [dict create deck add8_kit_fa cell {} kind kit ties {}] \
        kit_aoi [dict create deck add8_kit_aoi cell {} kind kit ties {}]]
}

# Give the port of operand, sum or carry bit k of an array, and its sense
#
# The sense is 1 where the port carries the true value and 0 where it
# carries the complement.
proc add8::port {array what k} {
    switch -- $array {
        mirror {
            set odd [expr {$k % 2}]
            switch -- $what {
                A - B { return [list [expr {$odd ? "${what}N$k" : "$what$k"}] [expr {!$odd}]] }
                S { return [list [expr {$odd ? "S$k" : "SN$k"}] $odd] }
                C { return [carry_node $array $k [list C1N C2 C3N C4 C5N C6 C7N] [expr {$k % 2 == 0}]] }
            }
        }
        dmla - dmlb - kit_fa {
            switch -- $what {
                A - B { return [list $what$k 1] }
                S { return [list S$k 1] }
                C { return [carry_node $array $k [list C1 C2 C3 C4 C5 C6 C7] 1] }
            }
        }
        kit_aoi {
            set even [expr {$k % 2 == 0}]
            switch -- $what {
                A - B { return [list [expr {$even ? "${what}N$k" : "$what$k"}] [expr {!$even}]] }
                S { return [list S$k 1] }
                C { return [carry_node $array $k [list C1N C2 C3N C4 C5N C6 C7N] [expr {$k % 2 == 0}]] }
            }
        }
    }
    error "add8: no $what port of bit $k in array $array"
}

# Name the carry into bit k (1 to 8) and its sense
proc add8::carry_node {array k names sense} {
    if {$k < 1 || $k > 8} {
        error "add8: no carry into bit $k"
    }
    if {$k == 8} {
        return [list CO 1]
    }
    set prefix [expr {[dict get $add8::arrays $array cell] eq "" ? "" : "xdut."}]
    return [list $prefix[lindex $names [expr {$k - 1}]] $sense]
}

# Step a 31-bit linear congruential generator
#
# The generator is written out so that the vectors do not depend on the
# random number generator of one Tcl release.
proc add8::next {state} {
    expr {(1103515245 * $state + 12345) % 2147483648}
}

# Make the vector list: each vector is a dict of kind, A, B and CI
proc add8::vectors {} {
    variable seed
    variable random_count
    set list {}

    # Start from zero, then toggle A0 with every other bit killing the carry
    lappend list [dict create kind start A 0 B 0 CI 0]
    lappend list [dict create kind event A 1 B 0 CI 0]
    lappend list [dict create kind event A 0 B 0 CI 0]

    # Ripple the carry through every bit in both senses, for each pattern
    foreach {a b} {255 0 0 255} {
        lappend list [dict create kind setup A $a B $b CI 0]
        lappend list [dict create kind rise A $a B $b CI 1]
        lappend list [dict create kind fall A $a B $b CI 0]
    }

    # Draw random additions
    set state $seed
    for {set i 0} {$i < $random_count} {incr i} {
        set word {}
        foreach bits {8 8 1} {
            set state [next $state]
            lappend word [expr {($state >> 16) % (1 << $bits)}]
        }
        lassign $word a b ci
        lappend list [dict create kind random A $a B $b CI $ci]
    }
    return $list
}

# Write the vector list
proc add8::write_vectors {path} {
    variable seed
    set handle [open $path w]
    puts $handle "# Eight-bit ripple bench vectors, written by benches/add8.tcl with seed $seed"
    puts $handle "# index kind A B CI (A and B in hexadecimal)"
    set index 0
    foreach vector [vectors] {
        puts $handle [format "%d %s %02x %02x %d" $index [dict get $vector kind] \
            [dict get $vector A] [dict get $vector B] [dict get $vector CI]]
        incr index
    }
    close $handle
}

# Read a whole file, failing with the caller's word for it where it is missing
proc add8::read_text {path prefix what} {
    if {![file readable $path]} {
        error "$prefix: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Give the lines of a table file that are neither blank nor comments, each
# as its line number and its trimmed text
proc add8::table_lines {path what} {
    set result {}
    set number 0
    foreach line [split [read_text $path add8 $what] \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $number $line
        }
    }
    return $result
}

# Read a vector list back, refusing any line that does not parse
proc add8::read_vectors {path} {
    set list {}
    foreach {number line} [table_lines $path "vector file"] {
        if {![regexp {^(\d+) (start|event|setup|rise|fall|random) ([0-9a-f]{2}) ([0-9a-f]{2}) ([01])$} $line -> index kind a b ci]} {
            error "add8: $path line $number does not parse: $line"
        }
        if {$index != [llength $list]} {
            error "add8: $path line $number has index $index where [llength $list] is due"
        }
        lappend list [dict create kind $kind A [scan $a %x] B [scan $b %x] CI $ci]
    }
    if {[llength $list] == 0} {
        error "add8: $path holds no vector"
    }
    return $list
}

# Give the indices of the vectors of one kind
proc add8::indices {vectors kind} {
    set found {}
    set index 0
    foreach vector $vectors {
        if {[dict get $vector kind] eq $kind} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# Give the value of each input port of an array for one vector
proc add8::input_levels {array vector} {
    set levels {}
    for {set k 0} {$k < 8} {incr k} {
        foreach operand {A B} {
            lassign [port $array $operand $k] name sense
            set bit [expr {([dict get $vector $operand] >> $k) & 1}]
            dict set levels $name [expr {$sense ? $bit : !$bit}]
        }
    }
    dict set levels CI [dict get $vector CI]
    return $levels
}

# Give the output ports of an array in the order of the expected files
proc add8::output_ports {array} {
    set names {}
    for {set k 0} {$k < 8} {incr k} {
        lappend names [lindex [port $array S $k] 0]
    }
    lappend names CO
    return $names
}

# Run the array's own Verilog model in Icarus and write the expected outputs
#
# The model is run with its specify delays, and each vector is sampled ten
# bench periods after it is applied. The models are read from verilog/ unless
# another folder is given.
proc add8::write_expected {array vectors path work {models ""}} {
    variable root
    variable period_ns
    if {$models eq ""} {
        set models [file join $root verilog]
    }
    set cell [dict get $add8::arrays $array cell]
    if {$cell eq ""} {
        error "add8: $array has no Verilog model"
    }
    file mkdir $work
    set slice [string map {add8 fa} $cell]
    set inputs [dict keys [input_levels $array [lindex $vectors 0]]]
    set outputs [output_ports $array]

    # Write the testbench
    set lines [list "`timescale 1ns / 1ps" "module add8_expected;"]
    lappend lines "  reg [join $inputs {, }];"
    lappend lines "  wire [join $outputs {, }];"
    set connections {}
    foreach name [concat $inputs $outputs] {
        lappend connections ".$name\($name\)"
    }
    dict for {name level} [dict get $add8::arrays $array ties] {
        lappend connections ".$name\(1'b$level\)"
    }
    lappend lines "  $cell dut ([join $connections {, }]);"
    lappend lines "  initial begin"
    set index 0
    foreach vector $vectors {
        set assigns {}
        dict for {name level} [input_levels $array $vector] {
            lappend assigns "$name = $level;"
        }
        lappend lines "    [join $assigns { }]"
        lappend lines "    #[expr {10 * $period_ns}] \$display(\"%0d %b\", $index, \{[join $outputs {, }]\});"
        incr index
    }
    lappend lines "    \$finish;" "  end" "endmodule"
    set bench [file join $work add8_expected_$array.v]
    set handle [open $bench w]
    puts $handle [join $lines \n]
    close $handle

    # Compile and run
    set sources [list [file join $models $cell.v] [file join $models $slice.v]]
    foreach source $sources {
        if {![file readable $source]} {
            error "add8: no Verilog model $source"
        }
    }
    set binary [file join $work add8_expected_$array.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $binary $bench {*}$sources 2>@1} message]} {
        error "add8: iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $binary} text]} {
        error "add8: vvp failed on $binary: $text"
    }

    # Keep the sampled lines
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+) ([01]+)$} $line -> index bits]} {
            lappend rows "$index $bits"
        }
    }
    if {[llength $rows] != [llength $vectors]} {
        error "add8: Icarus gave [llength $rows] samples of $array for [llength $vectors] vectors"
    }
    set handle [open $path w]
    puts $handle "# Expected outputs of $cell, written by benches/add8.tcl from its Verilog model in Icarus"
    puts $handle "# index [join $outputs { }]"
    puts $handle [join $rows \n]
    close $handle
}

# Read an expected file as a list of bit strings, one per vector
proc add8::read_expected {path count} {
    set rows {}
    foreach {number line} [table_lines $path "expected file"] {
        if {![regexp {^(\d+) ([01]{9})$} $line -> index bits] || $index != [llength $rows]} {
            error "add8: $path line $number does not parse: $line"
        }
        lappend rows $bits
    }
    if {[llength $rows] != $count} {
        error "add8: $path holds [llength $rows] rows for $count vectors"
    }
    return $rows
}

# Give the start time in ns of vector i
proc add8::start_ns {i} {
    variable settle_ns
    variable period_ns
    expr {$settle_ns + $i * $period_ns}
}

# Give the sampling time in ns of vector i
proc add8::sample_ns {i} {
    variable period_ns
    variable sample_before_ns
    expr {[start_ns $i] + $period_ns - $sample_before_ns}
}

# Write a PWL source for one driver input, which carries the complement of
# the level that the driving inverter puts on the port
proc add8::pwl {name node levels} {
    variable edge_ns
    set points [list 0 [expr {[lindex $levels 0] ? 0 : "{vdd}"}]]
    set previous [lindex $levels 0]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set level [lindex $levels $i]
        if {$level == $previous} {
            continue
        }
        set t [start_ns $i]
        set from [expr {$previous ? 0 : "{vdd}"}]
        set to [expr {$level ? 0 : "{vdd}"}]
        lappend points [format %.3fn $t] $from [format %.3fn [expr {$t + $edge_ns}]] $to
        set previous $level
    }
    set text "V$name $node 0 PWL("
    set line $text
    set lines {}
    foreach {t v} $points {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " $t $v"
    }
    lappend lines "$line )"
    return [join $lines \n]
}

# Write the ripple of kit cells for one array, a line per cell
proc add8::kit_ripple {array} {
    set lines {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [port $array A $k] a
        lassign [port $array B $k] b
        lassign [port $array S $k] s
        set carry_in [expr {$k == 0 ? "CI" : [lindex [port $array C $k] 0]}]
        set carry_out [lindex [port $array C [expr {$k + 1}]] 0]
        switch -- $array {
            kit_fa {
                lappend lines \
                    "XP$k P$k $a $b VDDA VSS sg13g2_xor2_1" \
                    "XS$k $s P$k $carry_in VDDA VSS sg13g2_xor2_1" \
                    "XG$k G$k $a $b VDDA VSS sg13g2_nand2_1" \
                    "XH$k H$k $a $carry_in VDDA VSS sg13g2_nand2_1" \
                    "XK$k K$k $b $carry_in VDDA VSS sg13g2_nand2_1" \
                    "XC$k $carry_out G$k H$k K$k VDDA VSS sg13g2_nand3_1"
            }
            kit_aoi {
                # Even bits take complemented operands, so the NAND gives the
                # true OR and the NOR the true AND
                lappend lines \
                    "XP$k P$k $a $b VDDA VSS sg13g2_xor2_1" \
                    "XN$k N$k $a $b VDDA VSS sg13g2_nand2_1" \
                    "XR$k R$k $a $b VDDA VSS sg13g2_nor2_1"
                if {$k % 2 == 0} {
                    lappend lines \
                        "XS$k $s P$k $carry_in VDDA VSS sg13g2_xor2_1" \
                        "XC$k $carry_out N$k $carry_in R$k VDDA VSS sg13g2_a21oi_1"
                } else {
                    lappend lines \
                        "XS$k $s P$k $carry_in VDDA VSS sg13g2_xnor2_1" \
                        "XC$k $carry_out R$k $carry_in N$k VDDA VSS sg13g2_o21ai_1"
                }
            }
        }
    }
    return $lines
}

# Write the deck of one array
proc add8::write_deck {array vectors path} {
    variable max_step_ns
    variable tail_ns
    variable load_ff
    set cell [dict get $add8::arrays $array cell]
    set stop [expr {[start_ns [llength $vectors]] + $tail_ns}]

    set lines [list "* Eight-bit ripple bench: $array" \
        "* Written by benches/add8.tcl from tests/cases/add8_vectors.txt; run make benches." \
        "" "* Supply the ripple and the drivers apart" \
        "VDDA VDDA 0 {vdd}" "VDRV VDRV 0 {vdd}" "VSS VSS 0 0" ""]

    # Drive every input through a kit inverter
    lappend lines "* Drive the inputs"
    set inputs {}
    foreach vector $vectors {
        dict for {name level} [input_levels $array $vector] {
            dict lappend inputs $name $level
        }
    }
    dict for {name levels} $inputs {
        lappend lines [pwl $name D$name $levels]
        lappend lines "XD$name $name D$name VDRV VSS sg13g2_inv_1"
    }
    lappend lines ""

    # Place the ripple
    lappend lines "* Place the ripple"
    if {$cell ne ""} {
        set ports [cell_ports $cell]
        set ties [dict get $add8::arrays $array ties]
        set nodes {}
        foreach name $ports {
            if {$name eq "VDD"} {
                lappend nodes VDDA
            } elseif {[dict exists $ties $name]} {
                lappend nodes [expr {[dict get $ties $name] ? "VDDA" : "VSS"}]
            } else {
                lappend nodes $name
            }
        }
        lappend lines "Xdut [join $nodes { }] $cell"
    } else {
        lappend lines {*}[kit_ripple $array]
    }
    lappend lines ""

    # Load every sum and the carry out
    lappend lines "* Load the outputs"
    foreach name [output_ports $array] {
        lappend lines "CL$name $name 0 ${load_ff}f"
    }
    lappend lines ""

    # Run and write the waveforms that the measurement reads
    set probes [list v(CI)]
    for {set k 1} {$k <= 8} {incr k} {
        lappend probes "v([lindex [port $array C $k] 0])"
    }
    foreach name [output_ports $array] {
        if {$name ne "CO"} {
            lappend probes "v($name)"
        }
    }
    lappend probes i(VDDA)
    lappend lines [format ".tran 1p %.3fn 0 %.3fn" $stop $max_step_ns] "" \
        ".control" \
        "  set num_threads = 1" \
        "  run" \
        "  set wr_singlescale" \
        "  set wr_vecnames" \
        "  option numdgt = 9" \
        "  wrdata add8.data [join $probes { }]" \
        ".endc" \
        ".end"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the port order of a cell from its schematic
proc add8::cell_ports {cell} {
    variable root
    set path [file join $root cells $cell $cell.cdl]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "add8: no .subckt line for $cell in $path"
    }
    return [string trim $ports]
}

# Write the vectors of signoff's logic check of each drawn array
#
# The arrays are judged on the benches' own vectors, which hold full ripples
# in both senses, rather than on a random sample that rarely ripples.
proc add8::write_signoff_vectors {vectors path} {
    variable arrays
    set lines [list "# Logic vectors of the arrays, written by benches/add8.tcl from" \
        "# tests/cases/add8_vectors.txt; run make update-benches"]
    dict for {array settings} $arrays {
        if {[dict get $settings kind] ne "static"} {
            continue
        }
        lappend lines "" {[[cell]]} "name = \"[dict get $settings cell]\"" "vectors = \["
        foreach vector $vectors {
            set steps {}
            dict for {name level} [input_levels $array $vector] {
                lappend steps $name=$level
            }
            lappend lines "    \"[join $steps { }]\","
        }
        lappend lines "\]"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write every file of the benches into a folder
proc add8::build {folder} {
    variable arrays
    file mkdir $folder
    set vector_path [file join $folder add8_vectors.txt]
    write_vectors $vector_path
    puts "add8: wrote $vector_path"
    set vectors [read_vectors $vector_path]
    set path [file join $folder iccarry.vectors.toml]
    write_signoff_vectors $vectors $path
    puts "add8: wrote $path"
    dict for {array settings} $arrays {
        if {[dict get $settings cell] ne ""} {
            set path [file join $folder add8_expected_$array.txt]
            write_expected $array $vectors $path [file join $folder icarus]
            puts "add8: wrote $path"
        }
        set path [file join $folder [dict get $settings deck].sp]
        write_deck $array $vectors $path
        puts "add8: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/add8.tcl FOLDER"
        exit 2
    }
    if {[catch {add8::build [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
