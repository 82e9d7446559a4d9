# Dynamic ripple second source
#
# Writes add8_dynamic_second.sp and add8_dynamic_dmlb_second.sp, a second
# simulation of each DML array in dynamic mode that ngspice measures by itself
# with meas, for the figures of the dynamic decks that signoff does not
# re-simulate. Each deck is written apart from benches/add8_dynamic.tcl and
# shares with it the cycle's phases, the kit cells of the drivers and gates,
# the vectors, the output load and the table of each array type (clock
# names, precharge level, evaluating edge and gate cells), so a wrong entry
# in that table reaches both decks:
#   - the raw clocks and operands are ideal sources, with no kit inverters;
#     held operands change as the raw clocks enter precharge, and those of
#     the operand gates as late after it as in the period deck, so that no
#     gate passes a pulse before the buffered clock has reached its
#     precharge level;
#   - only the two full ripples and the random additions run, each in one
#     cycle of precharge and evaluation, with no exit to static mode;
#   - ngspice's own meas takes every crossing and every integral.
# benches/add8_dynamic_check.tcl holds the decks' figures against them.

source [file join [file dirname [file normalize [info script]]] add8_dynamic.tcl]

namespace eval second {
    # Cases of the deck: operands, clocking and whether the ripple is timed
    variable cases [dict create \
        cond [dict create operands conditioned clocking tied timed 1] \
        held [dict create operands held clocking tied timed 0] \
        dcond [dict create operands conditioned clocking delayed timed 1]]

    # Start of the first cycle and the edge of every ideal source, in ns
    variable start_ns 1.0
    variable edge_ns 0.02

    # A cycle's crossings are looked for up to this long before its end, in ns
    variable guard_ns 0.02

    # The marker pulses this long after each raw evaluating edge, after the
    # buffered clock's edge at both corners and before any sum can settle,
    # in ns
    variable marker_ns 0.3

    # Deck of each array type
    variable decks [dict create dmla add8_dynamic_second dmlb add8_dynamic_dmlb_second]
}

# Give the vectors of the deck: the full ripples of the array type, then
# the random additions
proc second::picked {array vectors} {
    set ripples [add8::indices $vectors [dynamic::type $array ripple]]
    set random [add8::indices $vectors random]
    if {[llength $ripples] != 2} {
        error "second: [llength $ripples] full ripples where two are due"
    }
    if {[llength $random] == 0} {
        error "second: no random vector"
    }
    lmap index [concat $ripples $random] {lindex $vectors $index}
}

# Give the sum bits and the carries into bits 1 to 8 of one addition
proc second::add {a b ci} {
    set sums {}
    set carries {}
    set carry $ci
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($a >> $k) & 1}]
        set y [expr {($b >> $k) & 1}]
        lappend sums [expr {$x ^ $y ^ $carry}]
        set carry [expr {($x & $y) | ($carry & ($x ^ $y))}]
        lappend carries $carry
    }
    list $sums $carries
}

# Give the start of cycle j in ns, where the raw clocks fall
proc second::cycle_ns {j} {
    variable start_ns
    expr {$start_ns + $j * [dynamic::period_ns]}
}

# Write an ideal PWL source from (time in ns, level) pairs that start at 0
proc second::source {name node pairs {inverted 0}} {
    variable edge_ns
    set points [list 0 [expr {[lindex $pairs 1] ^ $inverted ? "{vdd}" : 0}]]
    set level [lindex $pairs 1]
    foreach {t next} [lrange $pairs 2 end] {
        if {$next == $level} {
            continue
        }
        lappend points [format %.3fn $t] [expr {$level ^ $inverted ? "{vdd}" : 0}] \
            [format %.3fn [expr {$t + $edge_ns}]] [expr {$next ^ $inverted ? "{vdd}" : 0}]
        set level $next
    }
    set lines {}
    set line "V$name $node 0 PWL("
    foreach {t v} $points {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " $t $v"
    }
    lappend lines "$line )"
    join $lines \n
}

# Give the raw clock of a clocking in Type A's levels: low from each cycle's
# start for the precharge, and for a delayed KSA for the sum delay after that
proc second::clock_pairs {count low_ns} {
    set pairs [list 0 0]
    for {set j 0} {$j < $count} {incr j} {
        lappend pairs [cycle_ns $j] 0 [expr {[cycle_ns $j] + $low_ns}] 1
    }
    return $pairs
}

# Write the instance of one case with its clock drivers and operand gates
proc second::instance {array case settings ports} {
    set operands [dict get $settings operands]
    set clock [dynamic::type $array clock]
    set sum_clock [dynamic::type $array sum_clock]
    set gate [dynamic::type $array gate]
    set clock_node ${case}_$clock
    set lines [list "* Place case $case: $operands operands, $sum_clock [dict get $settings clocking]" \
        "VDD_$case VDD_$case 0 {vdd}" "VCK_$case VCK_$case 0 {vdd}" \
        "X${clock}_$case $clock_node R$clock VCK_$case VSS $dynamic::clock_buffer"]
    if {[dict get $settings clocking] eq "delayed"} {
        lappend lines "X${sum_clock}_$case ${case}_$sum_clock R$sum_clock VCK_$case VSS $dynamic::clock_buffer"
        set sum_node ${case}_$sum_clock
    } else {
        set sum_node $clock_node
    }
    set raw [expr {$operands eq "held" ? "R" : "Q"}]
    lappend lines "XCI_$case ${case}_CI ${raw}CI $clock_node VCK_$case VSS $gate"
    if {$operands eq "conditioned"} {
        lappend lines "VGT_$case VGT_$case 0 {vdd}"
        foreach operand {A B} {
            for {set k 0} {$k < 8} {incr k} {
                lappend lines "XG${case}_$operand$k ${case}_$operand$k Q$operand$k $clock_node VGT_$case VSS $gate"
            }
        }
    }
    set nodes {}
    foreach name $ports {
        if {$name eq "VDD"} {
            lappend nodes VDD_$case
        } elseif {$name eq "VSS"} {
            lappend nodes VSS
        } elseif {$name eq $clock} {
            lappend nodes $clock_node
        } elseif {$name eq $sum_clock} {
            lappend nodes $sum_node
        } elseif {[regexp {^[AB][0-7]$} $name]} {
            lappend nodes [expr {$operands eq "held" ? "R$name" : "${case}_$name"}]
        } else {
            lappend nodes ${case}_$name
        }
    }
    lappend lines "X$case [join $nodes { }] [dynamic::type $array cell]"
    foreach name {S0 S1 S2 S3 S4 S5 S6 S7 CO} {
        lappend lines "CL${case}_$name ${case}_$name 0 ${add8::load_ff}f"
    }

    # Give every sum of a timed case a crossing at the marker, so that the
    # last crossing of a sum that never moves is the marker's, not a failure
    # Type B sums rest high, so their marker pulses low and is taken with min
    if {[dict get $settings timed]} {
        set pick [expr {[dynamic::type $array precharged] ? "min" : "max"}]
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend lines "B${case}_SX$bit ${case}_SX$bit 0 V=$pick\(v(${case}_S$bit),v(MARK))"
        }
    }
    return $lines
}

# Give the node of the carry into bit k (1 to 8) of a case
proc second::carry {case k} {
    expr {$k == 8 ? "v(${case}_CO)" : "v(x$case.C$k)"}
}

# Write the meas lines of one case
#
# Every cycle takes its evaluating clock edge, the supply charge of its
# precharge, and, where the case is timed, the last crossing of every carry
# that ends away from its precharge level and of every sum; the delayed case
# also takes the charge from its last carry to the sum clock's edge.
proc second::measures {array case settings picked} {
    variable guard_ns
    set timed [dict get $settings timed]
    set delayed [expr {[dict get $settings clocking] eq "delayed"}]
    set precharged [dynamic::type $array precharged]
    set clock [dynamic::type $array clock]
    set sum_clock [dynamic::type $array sum_clock]
    set edge [expr {[dynamic::type $array evaluate] ? "RISE" : "FALL"}]
    set lines [list "* Measure case $case" "let pre_$case = 0" "let win_$case = 0" \
        "let span_$case = 0" "let sums_$case = 0" "let slope_$case = 0"]
    set j 0
    foreach vector $picked {
        set t0 [format %.3fn [cycle_ns $j]]
        set t1 [format %.3fn [expr {[cycle_ns [expr {$j + 1}]] - $guard_ns}]]
        lappend lines "meas tran ka_${case}_$j WHEN v(${case}_$clock)=\$&half $edge=1 FROM=$t0 TO=$t1" \
            "meas tran p_${case}_$j INTEG i(VDD_$case) FROM=$t0 TO=\$&ka_${case}_$j"
        if {$j >= 2} {
            lappend lines "let pre_$case = pre_$case + p_${case}_$j"
        }
        if {$timed} {
            lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
            lappend lines "let last_${case}_$j = ka_${case}_$j"
            for {set k 1} {$k <= 8} {incr k} {
                if {[lindex $carries [expr {$k - 1}]] != $precharged} {
                    set t c_${case}_${j}_$k
                    lappend lines "meas tran $t WHEN [carry $case $k]=\$&half CROSS=LAST FROM=\$&ka_${case}_$j TO=$t1" \
                        "let last_${case}_$j = (last_${case}_$j + $t + abs(last_${case}_$j - $t)) / 2"
                }
            }
            lappend lines "let d = last_${case}_$j - ka_${case}_$j" "let span_$case = (span_$case + d + abs(span_$case - d)) / 2"
            for {set bit 0} {$bit < 8} {incr bit} {
                set t s_${case}_${j}_$bit
                lappend lines "meas tran $t WHEN v(${case}_SX$bit)=\$&half CROSS=LAST FROM=\$&ka_${case}_$j TO=$t1" \
                    "let d = $t - ka_${case}_$j" "let sums_$case = (sums_$case + d + abs(sums_$case - d)) / 2"
            }
            if {$j < 2} {
                lappend lines "let d = (c_${case}_${j}_7 - c_${case}_${j}_1) / 6" \
                    "let slope_$case = (slope_$case + d + abs(slope_$case - d)) / 2"
            }
            if {$delayed && $j >= 2} {
                lappend lines "meas tran ksa_${case}_$j WHEN v(${case}_$sum_clock)=\$&half $edge=1 FROM=$t0 TO=$t1" \
                    "meas tran w_${case}_$j INTEG i(VDD_$case) FROM=\$&last_${case}_$j TO=\$&ksa_${case}_$j" \
                    "let win_$case = win_$case + w_${case}_$j"
            }
        }
        incr j
    }

    # Take the energies of the random additions and print every figure
    set count [expr {[llength $picked] - 2}]
    set from [format %.3fn [cycle_ns 2]]
    set to [format %.3fn [cycle_ns [llength $picked]]]
    set fj "-vdd / $count * 1e15"
    lappend lines "meas tran e_$case INTEG i(VDD_$case) FROM=$from TO=$to" \
        "meas tran k_$case INTEG i(VCK_$case) FROM=$from TO=$to" \
        "let f = e_$case * $fj" "echo \"second_energy_fj_per_add_$case = \$&f\"" \
        "let f = k_$case * $fj" "echo \"second_clock_fj_per_add_$case = \$&f\"" \
        "let f = pre_$case * $fj" "echo \"second_precharge_fj_per_add_$case = \$&f\""
    if {[dict get $settings operands] eq "conditioned"} {
        lappend lines "meas tran g_$case INTEG i(VGT_$case) FROM=$from TO=$to" \
            "let f = g_$case * $fj" "echo \"second_gate_fj_per_add_$case = \$&f\""
    }
    if {$timed} {
        lappend lines "let f = span_$case * 1e12" "echo \"second_ka_to_carry_ps_$case = \$&f\"" \
            "let f = sums_$case * 1e12" "echo \"second_ka_to_sum_ps_$case = \$&f\"" \
            "let f = slope_$case * 1e12" "echo \"second_[dynamic::type $array ripple]_ps_per_bit_$case = \$&f\""
    }
    if {$timed && $delayed} {
        lappend lines "let f = win_$case * $fj" "echo \"second_sum_contention_fj_per_add_$case = \$&f\""
    }
    return $lines
}

# Write the second-source deck of one array type
proc second::write_deck {array vectors path} {
    variable cases
    variable marker_ns
    variable edge_ns
    set picked [picked $array $vectors]
    set count [llength $picked]
    set inverted [expr {![dynamic::type $array evaluate]}]
    set clock [dynamic::type $array clock]
    set sum_clock [dynamic::type $array sum_clock]
    set lines [list "* Eight-bit dynamic ripple bench, second source: [dynamic::type $array title]" \
        "* Written by benches/add8_dynamic_second.tcl from tests/cases/add8_vectors.txt; run make benches." \
        "" ".csparam vdd={vdd}" "VSS VSS 0 0" ""]

    # Drive the raw clocks and operands from ideal sources
    lappend lines "* Drive the raw clocks and operands" \
        [source $clock R$clock [clock_pairs $count $dynamic::precharge_ns] $inverted] \
        [source $sum_clock R$sum_clock [clock_pairs $count [expr {$dynamic::precharge_ns + $dynamic::sum_delay_ns}]] $inverted]
    foreach {prefix late} [list R 0.0 Q [expr {$dynamic::operand_late_ps / 1000.0}]] {
        foreach name {A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI} {
            set pairs [list 0 0]
            set j 0
            foreach vector $picked {
                set bit [expr {$name eq "CI" ? [dict get $vector CI]
                    : ([dict get $vector [string index $name 0]] >> [string index $name 1]) & 1}]
                lappend pairs [expr {[cycle_ns $j] + $late}] $bit
                incr j
            }
            lappend lines [source $prefix$name $prefix$name $pairs]
        }
    }
    set pairs [list 0 0]
    for {set j 0} {$j < $count} {incr j} {
        set t [expr {[cycle_ns $j] + $dynamic::precharge_ns + $marker_ns}]
        lappend pairs $t 1 [expr {$t + 2 * $edge_ns}] 0
    }
    lappend lines [source MARK MARK $pairs [dynamic::type $array precharged]] ""

    set ports [regexp -all -inline {\S+} [add8::cell_ports [dynamic::type $array cell]]]
    dict for {case settings} $cases {
        lappend lines {*}[instance $array $case $settings $ports] ""
    }

    lappend lines [format ".tran 1p %.3fn 0 %.3fn" [expr {[cycle_ns $count] + $add8::tail_ns}] $add8::max_step_ns] "" \
        ".control" "set num_threads = 1" "run" "let half = vdd / 2"
    dict for {case settings} $cases {
        lappend lines {*}[measures $array $case $settings $picked]
    }
    lappend lines "let f = (pre_held - pre_cond) * -vdd / [expr {$count - 2}] * 1e15" \
        "echo \"second_contention_fj_per_add_held = \$&f\"" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/add8_dynamic_second.tcl FOLDER"
        exit 2
    }
    if {[catch {
        file mkdir [lindex $argv 0]
        set vectors [add8::read_vectors [file join $add8::root tests cases add8_vectors.txt]]
        dict for {array deck} $second::decks {
            set path [file join [lindex $argv 0] $deck.sp]
            second::write_deck $array $vectors $path
            puts "second: wrote $path"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
