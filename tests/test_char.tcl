# Characteriser tests

source [file join $harness::root char char.tcl]
source [file join $harness::root char verilog.tcl]

namespace eval char_tests {
    variable root $harness::root

    # Make a scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-char-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

proc char_tests::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc char_tests::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Function table

test char/function/truth_table {
    foreach state [function::states {A B CI}] {
        set ones [expr {[dict get $state A] + [dict get $state B] + [dict get $state CI]}]
        check_equal [function::evaluate icc_fa_mirror SN $state] [expr {$ones % 2 == 0}]
        check_equal [function::evaluate icc_fa_mirror CON $state] [expr {$ones < 2}]
    }
} ok

test char/function/unknown_cell {
    function::inputs nokit_cell
} error {function: no function table for cell 'nokit_cell'}

test char/function/foreign_name {
    function::check {!(A^Q)} {A B}
} error {*'Q'*is not an input}

test char/function/bad_character {
    function::check {A + B} {A B}
} error {function: bad character*}

test char/function/xor_and_mixed {
    function::check {A^B&C} {A B C}
} error {function: 'A^B&C' mixes ^ with & or | without parentheses}

test char/function/xor_and_parenthesised {
    function::check {(A^B)&C} {A B C}
    function::check {!((A&B)|(A&C)|(B&C))} {A B C}
    function::check {!(A^B^C)} {A B C}
} ok

test char/function/value_not_binary {
    function::evaluate icc_fa_mirror SN {A 1 B 2 CI 0}
} error {*input 'B' is '2', not 0 or 1}

test char/function/mirror_arcs {
    set arcs [function::arcs icc_fa_mirror]
    check_equal [llength $arcs] 15

    # Split sum arcs per state, one carry arc per input
    set sum [lsearch -all -inline -regexp $arcs {output SN }]
    check_equal [llength $sum] 12
    foreach arc $sum {
        check_equal [llength [dict get $arc states]] 1
        check_true {[dict get $arc when] ne ""} "sum arc [dict get $arc name] has no condition"
    }
    foreach input {A B CI} {
        set arc [lsearch -inline -regexp $arcs "name $input-CON "]
        check_equal [dict get $arc sense] negative_unate
        check_equal [dict get $arc when] ""
        check_equal [llength [dict get $arc states]] 2
    }
    set arc [lsearch -inline -regexp $arcs {name A-SN-B0CI0 }]
    check_equal [dict get $arc sense] negative_unate
    check_equal [dict get $arc when] {!B&!CI}
    check_equal [dict get $arc sdf_cond] {(B == 1'b0 && CI == 1'b0)}
    set arc [lsearch -inline -regexp $arcs {name A-SN-B1CI0 }]
    check_equal [dict get $arc sense] positive_unate
} ok

# Corner reader

test char/corners/locked_limits {
    set corners [corners::read [file join $char_tests::root signoff iccarry.limits.toml]]
    check_equal [dict keys $corners] {tt ss}
    check_equal [dict get $corners ss vdd] 1.08
    check_equal [dict get $corners ss temp] 125
    check_equal [dict get $corners tt process] tt
} ok

test char/corners/kit_config_matches_locked {
    # The kit configuration repeats the specification's corners, so they must agree
    set locked [corners::read [file join $char_tests::root signoff iccarry.limits.toml]]
    set kit [corners::read [file join $char_tests::root signoff iccarry_kit.toml]]
    check_equal [dict keys $kit] [dict keys $locked]
    dict for {name corner} $locked {
        foreach key {process vdd temp} {
            check_true {[dict get $kit $name $key] == [dict get $corner $key]} "corner $name differs in $key"
        }
    }
} ok

test char/corners/unknown_name {
    corners::get [file join $char_tests::root signoff iccarry.limits.toml] nokit
} error {corners: * has no corner 'nokit'*}

test char/corners/missing_key {
    corners::read [char_tests::write missing.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n"]
} error {corners: * has a corner without 'temp'*}

test char/corners/garbled_value {
    corners::read [char_tests::write garbled.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 25\n"]
} error {corners: * vdd is neither a string nor a number*}

test char/corners/missing_file {
    corners::read [file join $char_tests::scratch none.toml]
} error {corners: cannot read*}

# Side-state screen

test char/screen/second_slower {
    check_equal [measure::slowest {{0.10 0.20 0.30 0.40} {0.11 0.20 0.30 0.40}}] 1
} ok

test char/screen/first_slower {
    check_equal [measure::slowest {{0.11 0.20 0.30 0.40} {0.10 0.20 0.30 0.40}}] 0
} ok

test char/screen/slower_at_one_corner_only {
    check_equal [measure::slowest {{0.10 0.20 0.30 0.40} {0.09 0.19 0.29 0.60}}] 1
    check_equal [measure::slowest {{0.09 0.19 0.29 0.60} {0.10 0.20 0.30 0.40}}] 0
} ok

test char/screen/small_corner_counts {
    # State 1 is 10 ps (17%) slower at the smallest corner and within 1% elsewhere
    check_equal [measure::slowest {{0.060 1.280 0.350 2.200} {0.070 1.275 0.355 2.185}}] 1
    check_equal [measure::slowest {{0.070 1.275 0.355 2.185} {0.060 1.280 0.350 2.200}}] 0
} ok

test char/screen/uneven_lists {
    measure::slowest {{0.1 0.2} {0.1}}
} error {measure: state 1 has 1 delays for 2 corners}

test char/screen/tie_keeps_first {
    check_equal [measure::slowest {{0.1 0.2} {0.2 0.1}}] 0
} ok

test char/screen/no_states {
    measure::slowest {}
} error {measure: no states to pick from}

test char/screen/garbled_delay {
    measure::slowest {{0.1 0.2} {0.1 n/a}}
} error {measure: delay 'n/a' of state 1 is not a number}

# Figures from raw points

namespace eval char_tests {
    # One point: 100 ps and 80 ps delays, supply charges of -20 fC and 5 fC
    variable point [dict create point 0 d1_Y 1e-10 d2_Y 8e-11 s1_Y 5e-11 s2_Y 4e-11 \
        q1 -2e-14 q2 5e-15 v1_Y 1.2 v2_Y 0.0 w1 1.0 w2 0.9]
}

test char/figures/rise_energy_less_load {
    # Supply gives 1.2 V x 20 fC = 24 fJ, the 10 fF load takes 14.4 fJ
    set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0} {0.0186} {0 0}]
    set rise [lindex [dict get $figures rise] 0]
    check_near [dict get $rise energy] [expr {0.024 - 0.0144}] 1e-12
    check_near [dict get $rise delay] 0.1 1e-12
    set fall [lindex [dict get $figures fall] 0]
    check_near [dict get $fall energy] -0.006 1e-12
    check_near [dict get $fall slew] 0.04 1e-12
} ok

test char/figures/two_rising_loads {
    # Both outputs rise in the first half: 24 fJ less two loads of 1.44 fJ
    set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.001} {2 0} {0.0186} {0 0}]
    check_near [dict get [lindex [dict get $figures rise] 0] energy] [expr {0.024 - 2 * 0.00144}] 1e-12
} ok

test char/figures/slowest_each_point {
    # State one is slower at the first point, state two at the second
    set one [dict create rise [list {delay 0.20 slew 0.1 energy 1} {delay 0.30 slew 0.2 energy 2}]]
    set two [dict create rise [list {delay 0.25 slew 0.3 energy 3} {delay 0.28 slew 0.4 energy 4}]]
    set figures [measure::slowest_each_point [list $one $two]]
    check_equal [dict get $figures rise] [list {delay 0.25 slew 0.3 energy 3} {delay 0.30 slew 0.2 energy 2}]
    set figures [measure::slowest_each_point [list $two $one]]
    check_equal [dict get $figures rise] [list {delay 0.25 slew 0.3 energy 3} {delay 0.30 slew 0.2 energy 2}]
} ok

test char/figures/slowest_each_point_uneven {
    set one [dict create rise [list {delay 0.2 slew 0.1 energy 1}]]
    set two [dict create rise [list {delay 0.2 slew 0.1 energy 1} {delay 0.3 slew 0.1 energy 1}]]
    measure::slowest_each_point [list $one $two]
} error {measure: runs differ in their edges or points}

test char/figures/missing_output_measure {
    measure::arc_figures deck9 Z positive_unate 1.2 [list $char_tests::point] {0.001} {1 0} {0.0186} {0 0}
} error {deck deck9: d1_Z is missing or not a number at point 0}

test char/plan/switching_outputs {
    # A with B=1, CI=0 moves both outputs; with B=0, CI=0 only the sum
    check_equal [char::switching icc_fa_mirror A {B 1 CI 0}] {SN positive_unate CON negative_unate}
    check_equal [char::switching icc_fa_mirror A {B 0 CI 0}] {SN negative_unate}
    check_equal [char::run_name A {B 1 CI 0}] grid-A-B1CI0
} ok

test char/plan/runs_once {
    set needed {}
    char::add_run needed icc_fa_mirror A {B 1 CI 0}
    char::add_run needed icc_fa_mirror A {B 1 CI 0}
    char::add_run needed icc_fa_mirror B {A 1 CI 0}
    check_equal [llength $needed] 2
    check_true {[char::has_run $needed icc_fa_mirror B {A 1 CI 0}]} "run of B not found"
    check_true {![char::has_run $needed icc_fa_mirror B {A 0 CI 0}]} "a run that was never added is found"
} ok

test char/figures/rising_outputs {
    # A rising with B=1, CI=0 raises SN and lowers CON; falling undoes both
    check_equal [measure::rising_outputs icc_fa_mirror A {B 1 CI 0}] {1 1}
    # A rising with B=0, CI=0 lowers SN only
    check_equal [measure::rising_outputs icc_fa_mirror A {B 0 CI 0}] {0 1}
} ok

test char/figures/negative_unate_edges {
    # The first half is the falling output
    set point [dict merge $char_tests::point {v1_Y 0.0 v2_Y 1.2}]
    set figures [measure::arc_figures deck Y negative_unate 1.2 [list $point] {0.001} {0 1} {0.0186} {0 0}]
    check_near [dict get [lindex [dict get $figures fall] 0] delay] 0.1 1e-12
    check_near [dict get [lindex [dict get $figures rise] 0] delay] 0.08 1e-12
} ok

test char/figures/settle_just_inside {
    set point [dict merge $char_tests::point {v1_Y 1.0801}]
    measure::arc_figures deck Y positive_unate 1.2 [list $point] {0.001} {1 0} {0.0186} {0 0}
} ok

test char/figures/settle_just_outside {
    set point [dict merge $char_tests::point {v1_Y 1.0799}]
    measure::arc_figures deck7 Y positive_unate 1.2 [list $point] {0.001} {1 0} {0.0186} {0 0}
} error {deck deck7: Y at 1.080 V after the rise edge at point 0, not settled}

test char/figures/pin_capacitance {
    # Two states of 12 fC and 14 fC rising, 11 fC and 13 fC falling, at 1.2 V
    set points [list {q1 -1.2e-14 q2 1.1e-14} {q1 -1.4e-14 q2 1.3e-14}]
    set pins [measure::pin_figures deck {A B} 1.2 [concat $points $points]]
    check_near [dict get $pins A rise] [expr {0.013 / 1.2}] 1e-12
    check_near [dict get $pins B fall] [expr {0.012 / 1.2}] 1e-12
    check_near [dict get $pins A mean] [expr {0.0125 / 1.2}] 1e-12
} ok

test char/figures/pin_count_wrong {
    measure::pin_figures deck3 {A B} 1.2 {{q1 -1e-14 q2 1e-14}}
} error {deck deck3: 1 pin points for 2 inputs and 0 tied ports}

test char/figures/tied_port_capacitance {
    # A port tied high falls first: 6 fC back to its source, then 7.2 fC out
    set points [list {q1 -1.2e-14 q2 1.2e-14} {q1 6e-15 q2 -7.2e-15}]
    set pins [measure::pin_figures deck {A} 1.2 $points {KA 1}]
    check_near [dict get $pins KA fall] 0.005 1e-12
    check_near [dict get $pins KA rise] 0.006 1e-12
} ok

test char/figures/tied_port_wrong_sign {
    # A port tied high whose source gives charge as it falls
    set points [list {q1 -1.2e-14 q2 1.2e-14} {q1 -6e-15 q2 -7.2e-15}]
    measure::pin_figures deck4 {A} 1.2 $points {KA 1}
} error {deck deck4: tied port KA has capacitance * pF rising, -0.005 pF falling}

test char/function/ties {
    check_equal [function::ties icc_fa_dmla] {KA 1 KSA 1}
    check_equal [function::ties icc_fa_mirror] {}
} ok

test char/deck/tied_clocks {
    set text [deck::instance icc_fa_dmla {A B CI S CO KA KSA VDD VSS}]
    check_true {[string match "*VTIE_KA KA 0 {vdd}*" $text]} "no tie of KA in '$text'"
    check_true {[string match "*XDUT A B CI S CO KA KSA VDD VSS icc_fa_dmla*" $text]} "no instance in '$text'"
} ok

test char/deck/untied_extra_port {
    deck::instance icc_fa_mirror {A B CI SN CON KA VDD VSS}
} error {deck: port 'KA' of 'icc_fa_mirror' is neither a supply nor in its function table}

test char/figures/leakage {
    # State A=0: 200 pA from VDD. State A=1: 100 pA from VDD and 50 pA from A
    set points {{point 0 idd -2e-10 i_A -3e-11} {point 1 idd -1e-10 i_A -5e-11}}
    set powers [measure::leakage_figures deck 1.2 {A} $points]
    check_near [lindex $powers 0] 240 1e-9
    check_near [lindex $powers 1] 180 1e-9
} ok

test char/figures/leakage_count_wrong {
    measure::leakage_figures deck5 1.2 {A B} {{point 0 idd -2e-10 i_A 0 i_B 0}}
} error {deck deck5: 1 leakage points for 4 states}

# Result reader

namespace eval char_tests {
    variable good_log "Circuit: test\nRESULT point=0 d1=1.5E-10 d2=2E-10\nRESULT point=1 d1=1.6E-10 d2=2.1E-10\n"
}

test char/results/good {
    set log [char_tests::write good.log $char_tests::good_log]
    set points [results::read deck.sp $log 0 {d1 d2} 2]
    check_equal [dict get [lindex $points 1] d2] 2.1E-10
} ok

test char/results/missing_measure {
    set log [char_tests::write missing.log "RESULT point=0 d1= d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: measure d1 missing at point 0}

test char/results/garbled_value {
    set log [char_tests::write garbled.log "RESULT point=0 d1=1.5E-1O d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: measure d1 is '1.5E-1O' at point 0, not a number}

test char/results/garbled_field {
    set log [char_tests::write field.log "RESULT point=0 d1 1.5E-10 d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: garbled field 'd1'*}

test char/results/ngspice_error {
    set log [char_tests::write error.log "Error: measure  d1  trig(TRIG) : out of interval\n$char_tests::good_log"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 2
} error {deck cell/arc/deck.sp: ngspice error: Error: measure*}

test char/results/exit_status {
    set log [char_tests::write status.log $char_tests::good_log]
    results::read cell/arc/deck.sp $log 1 {d1 d2} 2
} error {deck cell/arc/deck.sp: ngspice exited with an error*}

test char/results/point_missing {
    set log [char_tests::write short.log "RESULT point=0 d1=1.5E-10 d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 2
} error {deck cell/arc/deck.sp: 1 of 2 points*}

test char/results/point_out_of_order {
    set log [char_tests::write order.log "RESULT point=1 d1=1.5E-10 d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: point out of order*}

test char/results/not_finite {
    set log [char_tests::write nan.log "RESULT point=0 d1=nan d2=2E-10\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: measure d1 is 'nan' at point 0, not a number}

test char/results/infinite {
    set log [char_tests::write inf.log "RESULT point=0 d1=1E-10 d2=inf\n"]
    results::read cell/arc/deck.sp $log 0 {d1 d2} 1
} error {deck cell/arc/deck.sp: measure d2 is 'inf' at point 0, not a number}

test char/results/no_log {
    results::read cell/arc/deck.sp [file join $char_tests::scratch none.log] 0 {d1} 1
} error {deck cell/arc/deck.sp: no ngspice log*}

# Whole runs through ngspice
#
# Each deck is a resistor and capacitor with no kit device, so the runs take
# a fraction of a second. The characteriser must stop with the deck's name.

namespace eval char_tests {
    variable rc_head "* rc\nV1 in 0 PWL(0 0 0.1n 0 0.2n 1)\nR1 in out 1k\nC1 out 0 1p\n.control\ntran 1p 5n\n"
}

proc char_tests::rc_jobs {name measure} {
    variable rc_head
    variable scratch
    set text "$rc_head$measure\n.endc\n.end\n"
    set job [dict create name rc/$name folder [file join $scratch runs $name] text $text]
    return [list [list $job] [dict create rc/$name {d1}] [dict create rc/$name 1]]
}

test char/run/good_rc_delay {
    # A 1 ns RC behind a 100 ps ramp: a ramp much shorter than RC acts as a
    # step at its midpoint, so the delay is near RC ln 2
    lassign [char_tests::rc_jobs good {meas tran d1 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo RESULT point=0 d1=$&d1}] jobs keys counts
    set points [char::run_jobs $jobs $keys $counts]
    set delay [dict get [lindex [dict get $points rc/good] 0] d1]
    check_true {abs($delay - 0.693e-9) < 0.01e-9} "RC delay $delay s"
} ok

test char/run/missing_measure {
    lassign [char_tests::rc_jobs unmeasured {meas tran d1 trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=1
echo RESULT point=0 d1=$&d1}] jobs keys counts
    char::run_jobs $jobs $keys $counts
} error {deck */runs/unmeasured/deck.sp: ngspice error: *d1*}

test char/run/ngspice_error {
    lassign [char_tests::rc_jobs broken {meas tran d1 trig v(nowhere) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo RESULT point=0 d1=$&d1}] jobs keys counts
    char::run_jobs $jobs $keys $counts
} error {deck */runs/broken/deck.sp: ngspice error*}

test char/run/garbled_result {
    lassign [char_tests::rc_jobs garbled {echo RESULT point=0 d1=fast}] jobs keys counts
    char::run_jobs $jobs $keys $counts
} error {deck */runs/garbled/deck.sp: measure d1 is 'fast' at point 0, not a number}

# Liberty reader

test char/libread/garbled_group {
    libread::read [char_tests::write open.lib "library (x) \{\n  cell (y) \{\n    area : 1;\n"]
} error {liberty: file ends inside a statement}

test char/libread/off_grid {
    set library [libread::read [file join $char_tests::root liberty iccarry_tt.lib]]
    set cell [lindex [libread::children $library cell icc_fa_mirror] 0]
    set pin [lindex [libread::children $cell pin SN] 0]
    set timing [lindex [libread::children $pin timing] 0]
    libread::entry [lindex [libread::children $timing cell_rise] 0] 0.05 0.0234
} error {liberty: slew 0.05 or load 0.0234 is not a grid point*}

# Committed views

# Read the specify paths of a Verilog model
proc char_tests::specify_paths {path} {
    set paths {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);\s*$} $line - condition input output rise fall]} {
            lappend paths [list $condition $input $output $rise $fall]
        }
    }
    return $paths
}

# Compare each specify delay with its Liberty table entry
proc char_tests::compare_specify {verilog liberty cell} {
    set library [libread::read $liberty]
    set cell_group [lindex [libread::children $library cell $cell] 0]
    set paths [specify_paths $verilog]
    set groups 0
    foreach pin [libread::children $cell_group pin] {
        incr groups [llength [libread::children $pin timing]]
    }
    if {[llength $paths] != $groups} {
        error "[llength $paths] specify paths for $groups timing groups"
    }
    foreach path $paths {
        lassign $path condition input output rise fall
        set found 0
        foreach timing [libread::children [lindex [libread::children $cell_group pin $output] 0] timing] {
            if {[libread::attribute $timing related_pin] ne $input || [libread::attribute $timing sdf_cond] ne $condition} {
                continue
            }
            incr found

            # A group that follows the load on CON is read with CON at the capacitance of CI
            set rise_table [lindex [libread::children $timing cell_rise] 0]
            set fall_table [lindex [libread::children $timing cell_fall] 0]
            if {[libread::attribute $timing related_output_pin] eq ""} {
                set table_rise [libread::entry $rise_table 0.0966 0.0234]
                set table_fall [libread::entry $fall_table 0.0966 0.0234]
            } else {
                set load [libread::attribute [lindex [libread::children $cell_group pin CI] 0] capacitance]
                set table_rise [format %.6g [libread::lookup $rise_table 0.0966 0.0234 $load]]
                set table_fall [format %.6g [libread::lookup $fall_table 0.0966 0.0234 $load]]
            }
            if {$rise != $table_rise || $fall != $table_fall} {
                error "$input to $output if ($condition): specify ($rise, $fall), Liberty ($table_rise, $table_fall)"
            }
        }
        if {$found != 1} {
            error "$input to $output if ($condition): $found timing groups"
        }
    }
    return [llength $paths]
}

test char/views/specify_equals_liberty {
    set count [char_tests::compare_specify [file join $char_tests::root verilog icc_fa_mirror.v] \
        [file join $char_tests::root liberty iccarry_tt.lib] icc_fa_mirror]
    check_equal $count 15
} ok

test char/views/specify_equals_liberty_dmla {
    set count [char_tests::compare_specify [file join $char_tests::root verilog icc_fa_dmla.v] \
        [file join $char_tests::root liberty iccarry_tt.lib] icc_fa_dmla]
    check_equal $count 15
} ok

test char/views/specify_rise_fall_swapped {
    # Swap the rise and fall delays of the first path in a copy
    set text [char_tests::read_file [file join $char_tests::root verilog icc_fa_mirror.v]]
    set text [regsub {\) = \(([^,]+), ([^)]+)\);} $text {) = (\2, \1);}]
    char_tests::compare_specify [char_tests::write swapped.v $text] \
        [file join $char_tests::root liberty iccarry_tt.lib] icc_fa_mirror
} error {A to SN if (*): specify (*), Liberty (*)}

test char/views/function_in_liberty {
    foreach corner {tt ss} {
        set library [libread::read [file join $char_tests::root liberty iccarry_$corner.lib]]
        set cell [lindex [libread::children $library cell icc_fa_mirror] 0]
        foreach output [function::outputs icc_fa_mirror] {
            set pin [lindex [libread::children $cell pin $output] 0]
            check_equal [libread::attribute $pin function] [function::expression icc_fa_mirror $output]
        }
    }
} ok

test char/views/verilog_rebuilt_from_committed_liberty {
    set path [file join $char_tests::scratch rebuilt.v]
    verilog::write $path icc_fa_mirror [file join $char_tests::root liberty iccarry_tt.lib]
    set rebuilt [char_tests::read_file $path]
    set committed [char_tests::read_file [file join $char_tests::root verilog icc_fa_mirror.v]]
    check_true {$rebuilt eq $committed} "verilog/icc_fa_mirror.v differs from a model written from liberty/iccarry_tt.lib"
} ok

# Pool failures

test char/pool/start_fails {
    # Make every pipe open fail inside the pool's namespace, then put it back
    proc ::pool::open {name args} {
        if {[string index $name 0] eq "|"} {
            error "no process left"
        }
        ::open $name {*}$args
    }
    lassign [char_tests::rc_jobs unstarted {echo RESULT point=0 d1=1e-9}] jobs keys counts
    set code [catch {char::run_jobs $jobs $keys $counts} message]
    rename ::pool::open {}
    if {!$code} {
        error "a job that never started passed"
    }
    error $message
} error {deck */runs/unstarted/deck.sp: no ngspice log*}

# A running job keeps its pipe open, so the pool goes on serving events
# while it runs; a pool whose job let go of its pipe at once would block in
# close until that run ended
test char/pool/running_job_keeps_pipe {
    set slow "* slow rc\nV1 in 0 PWL(0 0 0.1n 0 0.2n 1)\nR1 in out 1k\nC1 out 0 1p\n.control\ntran 1p 400n\n.endc\n.end\n"
    set folder [file join $char_tests::scratch order slow]
    pool::prepare $folder order/slow $slow
    set job [dict create name order/slow folder $folder text $slow log [file join $folder run.log] deck [file join $folder deck.sp]]
    set pool::queue {}
    set pool::done {}
    set pool::finished 0
    set pool::total 1
    set pool::workers 1
    set started [clock milliseconds]
    pool::start $job
    after 200 {set char_tests::waited 1}
    vwait char_tests::waited
    set open [dict size $pool::channels]
    set elapsed [expr {[clock milliseconds] - $started}]
    while {$pool::running > 0} {
        vwait pool::running
    }
    check_equal [dict get [lindex $pool::done 0] status] 0
    check_true {$open == 1} "after $elapsed ms the pool held $open running jobs, where one was due"
} ok

# Energy per edge against a second simulation
#
# A deck written here, apart from deck.tcl, moves A once each way with B and
# CI low, so SN falls and then rises while CON stays high. Each edge's supply
# energy is compared with the committed Liberty's internal_power of A to SN
# when !B&!CI at 18.6 ps and 1 fF, which catches rise and fall swapped.

proc char_tests::edge_energy {edge} {
    variable root
    variable scratch
    set netlist [file join $root build extracted icc_fa_mirror.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist at $netlist, run make extract"
    }
    set ramp [expr {0.0186 / 0.6}]
    if {$edge eq "fall"} {
        set source "VA A 0 PWL(0 0 0.1n 0 [expr {0.1 + $ramp}]n 1.2)"
    } else {
        set source "VA A 0 PWL(0 1.2 0.1n 1.2 [expr {0.1 + $ramp}]n 0)"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set text [join [list "* energy of SN $edge" ".lib $models mos_tt" ".include $netlist" ".temp 25" \
        "VVDD VDD 0 1.2" "VVSS VSS 0 0" $source "VB B 0 0" "VCI CI 0 0" \
        "XDUT A B CI SN CON VDD VSS icc_fa_mirror" "CSN SN 0 1f" "CCON CON 0 1f" \
        ".control" "set num_threads=1" "tran 1p 1.6n" \
        "meas tran q integ i(VVDD) from=0.1n to=1.5n" "meas tran i0 find i(VVDD) at=0.05n" \
        "echo RESULT point=0 q=\$&q i0=\$&i0" ".endc" ".end"] \n]
    set job [dict create name energy/$edge folder [file join $scratch energy $edge] text $text]
    set point [lindex [dict get [char::run_jobs [list $job] [dict create energy/$edge {q i0}] [dict create energy/$edge 1]] energy/$edge] 0]
    set energy [expr {-1.2 * ([dict get $point q] - [dict get $point i0] * 1.4e-9) * 1e12}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - 0.001 * 1.2 * 1.2}]
    }
    return $energy
}

proc char_tests::liberty_energy {edge} {
    variable root
    set library [libread::read [file join $root liberty iccarry_tt.lib]]
    set cell [lindex [libread::children $library cell icc_fa_mirror] 0]
    set pin [lindex [libread::children $cell pin SN] 0]
    foreach group [libread::children $pin internal_power] {
        if {[libread::attribute $group related_pin] eq "A" && [libread::attribute $group when] eq "!B&!CI"} {
            return [libread::entry [lindex [libread::children $group ${edge}_power] 0] 0.0186 0.001]
        }
    }
    error "no internal_power of A to SN when !B&!CI"
}

foreach char_tests::edge {rise fall} {
    test char/energy/second_simulation_$char_tests::edge {
        set simulated [char_tests::edge_energy $char_tests::edge]
        set table [char_tests::liberty_energy $char_tests::edge]
        puts "  $char_tests::edge: second simulation [format %.5f $simulated] pJ, Liberty $table pJ"
        if {abs($simulated - $table) > 0.15 * abs($table) + 0.0005} {
            error "$char_tests::edge energy: second simulation $simulated pJ, Liberty $table pJ"
        }
    } ok
}

# Screened arcs through ngspice
#
# The probe cell is the mirror slice's carry gate alone, so every carry arc
# has two side states that no other arc runs, and the characteriser must
# screen them. A grid of two slews and two loads keeps the runs short.

test char/screen/whole_run {
    set saved [list $char::slews $char::loads $char::specify_slew $char::specify_load]
    set char::slews {0.0186 0.3294}
    set char::loads {0.001 0.0234}
    dict set function::cells icc_probe_maj {inputs {A B CI} outputs {CON {!((A&B)|(A&CI)|(B&CI))}}}
    set out [file join $char_tests::scratch probe.lib]
    set options [dict create config [file join $char_tests::root signoff iccarry.limits.toml] \
        netlists [file join $char_tests::root tests cases] lef [file join $char_tests::root tests cases {{cell}.lef}] \
        work [file join $char_tests::scratch probe] corner tt out $out name iccarry_{corner}]
    set code [catch {char::characterise $options icc_probe_maj} message]
    lassign $saved char::slews char::loads char::specify_slew char::specify_load
    dict unset function::cells icc_probe_maj
    if {$code} {
        error $message
    }

    # Check the screens ran and each arc has its tables
    foreach input {A B CI} {
        set folder [file join $char_tests::scratch probe tt icc_probe_maj screen-$input-CON]
        check_true {[file exists [file join $folder run.log]]} "no screen run of $input"
    }
    set library [libread::read $out]
    set cell [lindex [libread::children $library cell icc_probe_maj] 0]
    set pin [lindex [libread::children $cell pin CON] 0]
    check_equal [llength [libread::children $pin timing]] 3
    foreach timing [libread::children $pin timing] {
        check_equal [libread::attribute $timing timing_sense] negative_unate
        set rise [libread::entry [lindex [libread::children $timing cell_rise] 0] 0.0186 0.001]
        check_true {$rise > 0.005 && $rise < 0.5} "carry rise delay $rise ns"
    }
} ok

# LEF lookup

proc char_tests::macro {name size} {
    set lines [list "MACRO $name" "  CLASS CORE ;" "  ORIGIN 0 0 ;"]
    if {$size ne ""} {
        lappend lines "  SIZE $size ;"
    }
    lappend lines "  PIN A" "    DIRECTION INPUT ;" "    PORT" "      LAYER Metal1 ;" \
        "        RECT 0.1 0.1 0.3 0.3 ;" "    END" "  END A" "END $name" ""
    return [join $lines \n]
}

test char/lef/many_macros_last {
    # About 600 kB, three times the kit's cell LEF, with the wanted cell last
    set text "VERSION 5.8 ;\n"
    for {set k 0} {$k < 2000} {incr k} {
        append text [char_tests::macro icc_filler_$k "[expr {0.48 * ($k % 7 + 1)}] BY 3.78"]
    }
    append text [char_tests::macro icc_wanted "2.4 BY 8.16"] "END LIBRARY\n"
    set path [char_tests::write many.lef $text]
    set start [clock milliseconds]
    set area [char::area $path icc_wanted]
    puts "  [file size $path] bytes read in [expr {[clock milliseconds] - $start}] ms"
    check_near $area [expr {2.4 * 8.16}] 1e-9
} ok

test char/lef/kit_lef_last_cell {
    # sg13g2_xor2_1 is the last macro of the kit's cell LEF
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    check_near [char::area $path sg13g2_xor2_1] [expr {3.84 * 3.78}] 1e-9
} ok

test char/lef/kit_lef_every_cell {
    # Areas of the kit's own Liberty; the old lookup took the last SIZE of the file for each
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    foreach {cell area} {sg13g2_inv_1 5.4432 sg13g2_nand3_1 9.072 sg13g2_a21oi_1 9.072 sg13g2_o21ai_1 9.072} {
        check_near [char::area $path $cell] $area 1e-9
    }
} ok

test char/lef/prefix_first {
    set path [char_tests::write prefix1.lef "[char_tests::macro icc_inv_10 {4.8 BY 3.78}][char_tests::macro icc_inv_1 {0.96 BY 3.78}]"]
    check_near [char::area $path icc_inv_1] [expr {0.96 * 3.78}] 1e-9
    check_near [char::area $path icc_inv_10] [expr {4.8 * 3.78}] 1e-9
} ok

test char/lef/prefix_last {
    set path [char_tests::write prefix2.lef "[char_tests::macro icc_inv_1 {0.96 BY 3.78}][char_tests::macro icc_inv_10 {4.8 BY 3.78}]"]
    check_near [char::area $path icc_inv_1] [expr {0.96 * 3.78}] 1e-9
    check_near [char::area $path icc_inv_10] [expr {4.8 * 3.78}] 1e-9
} ok

test char/lef/missing_size {
    # The next block's SIZE must not be taken for the wanted cell's
    set path [char_tests::write nosize.lef "[char_tests::macro icc_wanted {}][char_tests::macro icc_other {4.8 BY 3.78}]"]
    char::area $path icc_wanted
} error {char: no SIZE of 'icc_wanted' in its MACRO block of *}

test char/lef/garbled_size {
    set path [char_tests::write garbled.lef [char_tests::macro icc_wanted {4.8 BY}]]
    char::area $path icc_wanted
} error {char: * line 4 is not SIZE W BY H ; 'SIZE 4.8 BY ;'}

test char/lef/second_size {
    set text [string map {"  ORIGIN 0 0 ;" "  SIZE 1 BY 1 ;"} [char_tests::macro icc_wanted {4.8 BY 3.78}]]
    char::area [char_tests::write twice.lef $text] icc_wanted
} error {char: * gives 'icc_wanted' a second SIZE}

test char/lef/no_end {
    set text [string map {"END icc_wanted" ""} [char_tests::macro icc_wanted {4.8 BY 3.78}]]
    char::area [char_tests::write open.lef $text] icc_wanted
} error {char: * ends inside MACRO 'icc_wanted'}

test char/lef/no_macro {
    char::area [char_tests::write other.lef [char_tests::macro icc_other {4.8 BY 3.78}]] icc_wanted
} error {char: * has no MACRO 'icc_wanted'}

# Leakage of the state that each edge ends in
#
# Each case gives the quiescent currents of the low and the high state, in
# both orders: the rise ends high over its 1 ns window, the fall ends low
# over its 0.9 ns window.
foreach {char_tests::name char_tests::currents char_tests::leaks} {
    leakage_per_state {-1e-8 -5e-8} {-5e-17 -9e-18}
    leakage_per_state_swapped {-5e-8 -1e-8} {-1e-17 -4.5e-17}
} {
    test char/figures/$char_tests::name {
        lassign $char_tests::leaks first second
        set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0} {0.0966} $char_tests::currents]
        check_near [dict get [lindex [dict get $figures rise] 0] energy] [expr {-1.2 * (-2e-14 - $first) * 1e12 - 0.0144}] 1e-12
        check_near [dict get [lindex [dict get $figures fall] 0] energy] [expr {-1.2 * (5e-15 - $second) * 1e12}] 1e-12
    } ok
}

test char/figures/missing_second_leakage {
    measure::arc_figures deck6 Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0} {0.0186} {-1e-8}
} error {deck deck6: quiescent currents '-1e-8' are not two numbers}

test char/figures/garbled_leakage {
    measure::arc_figures deck6 Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0} {0.0186} {-1e-8 nan}
} error {deck deck6: quiescent currents '-1e-8 nan' are not two numbers}

# Supply charge through ngspice
#
# A 1 pF capacitor charged to 1 V through 1 kohm takes exactly 1 pC from its
# source. The long step of 2 ns is that of the characteriser at about 1 pF.

proc char_tests::rc_charge {name measure} {
    variable scratch
    set lines [list "* rc charge" "VS in 0 PWL(0 0 0.1n 0 0.11n 1)" "R1 in out 1k" "C1 out 0 1p" \
        {*}[deck::charge_probe VS] $char::options ".control" "tran 2n 40n" {*}$measure \
        "echo RESULT point=0 q=\$&q" ".endc" ".end"]
    set job [dict create name rc/$name folder [file join $scratch charge $name] text "[join $lines \n]\n"]
    set point [lindex [dict get [char::run_jobs [list $job] [dict create rc/$name {q}] [dict create rc/$name 1]] rc/$name] 0]
    return [expr {-[dict get $point q]}]
}

test char/charge/rc_by_hand {
    set charge [char_tests::rc_charge probe [deck::charge_meas q VS 0 39]]
    puts "  probe: [format %.6g [expr {$charge * 1e12}]] pC"
    check_true {abs($charge - 1e-12) < 0.0005e-12} "probe gives $charge C for 1 pC"
} ok

test char/charge/rc_integ_misses {
    # The old measurement on the same deck is off by more than the tolerance above
    set charge [char_tests::rc_charge integ {{meas tran q integ i(VS) from=0n to=39n}}]
    puts "  integ: [format %.6g [expr {$charge * 1e12}]] pC"
    check_true {abs($charge - 1e-12) > 0.0005e-12} "integ gives $charge C, as close as the probe"
} ok

# One large-load point against a fine run
#
# The kit inverter at 18.6 ps and 0.3 pF is the point where the old supply
# charge was 8% low on the rising edge. The same deck is run again with a
# 0.1 ps step at reltol 1e-6, and a measurement that follows the step fails.

proc char_tests::inverter_run {name text} {
    variable scratch
    set job [dict create name inverter/$name folder [file join $scratch inverter $name] text $text]
    set keys [measure::arc_keys Y]
    set points [dict get [char::run_jobs [list $job] [dict create inverter/$name $keys] [dict create inverter/$name 1]] inverter/$name]
    # Leakage of 31 pA over the windows is below 0.01 fJ, so both runs take none
    return [measure::arc_figures $name Y negative_unate 1.2 $points {0.3} {0 1} {0.0186} {0 0}]
}

test char/charge/large_load_point {
    set netlist [file join $char_tests::root build kit extracted sg13g2_inv_1.spice]
    if {![file readable $netlist]} {
        error "no extracted kit inverter at $netlist, run make kit-extract"
    }
    set corner [corners::get [file join $char_tests::root signoff iccarry_kit.toml] tt]
    set text [deck::arc sg13g2_inv_1 $corner $netlist A {Y negative_unate} [list [dict create state {} slew 0.0186 load 0.3]]]

    # Refine the reference run
    set fine [regsub -all -line {^tran \S+ } $text {tran 0.1p }]
    set fine [string map {reltol=1e-4 reltol=1e-6} $fine]
    check_true {[regexp -all -line {^tran 0.1p } $fine] == 1 && [string first reltol=1e-6 $fine] > 0} "reference deck not refined"

    set figures [char_tests::inverter_run char $text]
    set reference [char_tests::inverter_run fine $fine]
    foreach edge {rise fall} {
        set ours [lindex [dict get $figures $edge] 0]
        set theirs [lindex [dict get $reference $edge] 0]
        puts "  $edge: energy [format %.5f [dict get $ours energy]] pJ against [format %.5f [dict get $theirs energy]] pJ,\
            delay [format %.5f [dict get $ours delay]] ns against [format %.5f [dict get $theirs delay]] ns"
        if {abs([dict get $ours delay] - [dict get $theirs delay]) > 0.005 * [dict get $theirs delay]} {
            error "$edge delay [dict get $ours delay] ns against [dict get $theirs delay] ns"
        }
    }

    # Hold the rising edge, whose internal energy is the small remainder of a large charge
    set ours [dict get [lindex [dict get $figures rise] 0] energy]
    set theirs [dict get [lindex [dict get $reference rise] 0] energy]
    if {abs($ours - $theirs) > 0.01 * abs($theirs)} {
        error "rise energy $ours pJ against $theirs pJ in the fine run"
    }
} ok

# Refined index grids

test char/grid/refine {
    check_equal [char::refine {0.001 0.0234 0.039}] {0.001 0.0122 0.0234 0.0312 0.039}
    check_equal [llength [char::refine [char::refine $char::loads]]] 25
} ok

test char/grid/refine_not_rising {
    char::refine {0.1 0.3 0.3}
} error {char: index values 0.3 and 0.3 do not rise}

test char/grid/refine_one_value {
    char::refine {0.1}
} error {char: an index of 1 values has no midpoints}

test char/grid/refine_count_garbled {
    char::main {-corner tt -out x.lib -refine-loads two sg13g2_inv_1}
} error {char: -refine-loads needs a whole number of 0 or more, got 'two'}

# Kit cells of the reference configuration

test char/function/kit_arcs {
    # B1 of the a21oi moves Y alone with A1 A2 at 00, 01 and 10, so one arc is screened
    set arcs [function::arcs sg13g2_a21oi_1]
    check_equal [lmap arc $arcs {dict get $arc name}] {A1-Y A2-Y B1-Y}
    check_equal [llength [dict get [lindex $arcs 2] states]] 3
    set arcs [function::arcs sg13g2_xor2_1]
    check_equal [lmap arc $arcs {dict get $arc when}] {!B B !A A}
    check_equal [function::evaluate sg13g2_o21ai_1 Y {A1 0 A2 1 B1 1}] 0
} ok

# Condition sets

namespace eval char_tests {
    # Every arc of the dynamic set as name, when, sense and kept output edge
    variable dynamic_arcs {}
    foreach {phase clocks} {KA1KSA1 KA&KSA KA1KSA0 KA&!KSA} {
        foreach {input others} {A {B CI} B {A CI} CI {A B}} {
            lassign $others first second
            foreach {levels sense edge} {00 positive_unate rise 01 negative_unate fall 10 negative_unate fall 11 positive_unate rise} {
                lassign [split $levels ""] one two
                set when "$clocks&[expr {$one ? "" : "!"}]$first&[expr {$two ? "" : "!"}]$second"
                lappend dynamic_arcs [list $phase-$input-S-$first$one$second$two $when $sense $edge]
            }
        }
        foreach input {A B CI} {
            lappend dynamic_arcs [list $phase-$input-CO $clocks positive_unate rise]
        }
    }
    foreach input {A B CI} {
        lappend dynamic_arcs [list KA0KSA0-$input-CO !KA&!KSA positive_unate fall]
    }

    # Put a copy of the slice's entry with other phases in the table
    proc with_phases {phases body} {
        set saved $function::cells
        dict set function::cells icc_fa_dmla sets dynamic $phases
        set code [catch {uplevel 1 $body} result]
        set function::cells $saved
        return -code $code $result
    }
}

test char/set/dynamic_arcs {
    set arcs [function::arcs icc_fa_dmla dynamic]
    set found [lmap arc $arcs {
        list [dict get $arc name] [dict get $arc when] [dict get $arc sense] [dict get $arc edges]
    }]
    check_equal [llength $found] 33
    check_equal $found $char_tests::dynamic_arcs
    set arc [lsearch -inline -regexp $arcs {name KA1KSA0-B-S-A1CI0 }]
    check_equal [dict get $arc sdf_cond] {(KA == 1'b1 && KSA == 1'b0 && A == 1'b1 && CI == 1'b0)}
    set arc [lsearch -inline -regexp $arcs {name KA0KSA0-CI-CO }]
    check_equal [dict get $arc sdf_cond] {(KA == 1'b0 && KSA == 1'b0)}
    check_equal [dict get $arc states] {{A 0 B 1} {A 1 B 0}}
} ok

test char/set/static_arcs_unchanged {
    # The static set keeps both edges and no clock terms
    foreach arc [function::arcs icc_fa_dmla] {
        check_equal [dict get $arc edges] {rise fall}
        check_equal [dict get $arc phase] ""
        check_true {![string match *KA* [dict get $arc when]]} "static arc [dict get $arc name] names a clock"
    }
    check_equal [llength [function::arcs icc_fa_dmla]] 15
} ok

test char/set/edge_kept_and_dropped {
    lassign [function::phases icc_fa_dmla dynamic] evaluate sum_precharge precharge

    # A rising input keeps a falling sum where the sense is negative
    check_equal [function::output_edges $sum_precharge negative_unate] fall
    check_equal [function::output_edges $evaluate positive_unate] rise

    # The precharge phase keeps falling carries only and drops the sum
    check_equal [function::output_edges $precharge positive_unate] fall
    check_equal [dict get $precharge outputs] CO
    check_equal [char::switching icc_fa_dmla A {B 1 CI 0} [dict get $precharge outputs]] {CO positive_unate}
    check_equal [deck::halves $evaluate] 1
    check_equal [deck::halves $precharge] 2
    check_equal [deck::halves [lindex [function::phases icc_fa_dmla] 0]] {1 2}
} ok

test char/set/leakage_states {
    lassign [function::phases icc_fa_dmla dynamic] evaluate sum_precharge precharge
    check_equal [llength [function::leakage_states icc_fa_dmla $evaluate]] 8
    check_equal [function::leakage_states icc_fa_dmla $precharge] {{A 0 B 0 CI 0}}
    set powers [measure::leakage_figures deck 1.2 {A B CI} {{point 0 idd -1e-10 i_A 0 i_B 0 i_CI 0}} \
        [function::leakage_states icc_fa_dmla $precharge]]
    check_near [lindex $powers 0] 120 1e-9
} ok

test char/set/deck_rise_only {
    # The transient stops one step after the first half, with no second-half measure
    set corner [corners::get [file join $char_tests::root signoff iccarry.limits.toml] tt]
    set phase [lindex [function::phases icc_fa_dmla dynamic] 1]
    set netlist [file join $char_tests::root build extracted icc_fa_dmla.spice]
    set text [deck::arc icc_fa_dmla $corner $netlist A {S negative_unate CO positive_unate} \
        [list [dict create state {B 1 CI 0} slew 0.0966 load 0.0234]] $phase]
    check_true {[string match "*VTIE_KA KA 0 {vdd}*VTIE_KSA KSA 0 0*" $text]} "clocks not tied at KA 1, KSA 0"
    check_true {[regexp {tran 0.0568n 4.2703n} $text]} "transient does not stop after the first half"
    check_true {[string first d1_co $text] > 0 && [string first d2_ $text] < 0 && [string first q2 $text] < 0} \
        "second half measured"
    check_true {[string match "*echo RESULT point=0 d1_S=*w1=4.1135\n*" $text]} "result line garbled"
} ok

test char/set/deck_fall_only {
    set corner [corners::get [file join $char_tests::root signoff iccarry.limits.toml] tt]
    set phase [lindex [function::phases icc_fa_dmla dynamic] 2]
    set netlist [file join $char_tests::root build extracted icc_fa_dmla.spice]
    set text [deck::arc icc_fa_dmla $corner $netlist A {CO positive_unate} \
        [list [dict create state {B 1 CI 0} slew 0.0966 load 0.0234]] $phase]
    check_true {[regexp {tran 0.0568n 8.327n} $text]} "transient does not run both halves"
    check_true {[string first "d2_co trig v(A) val=0.6 fall=1 targ v(CO) val=0.6 fall=1" $text] > 0} "no falling carry measure"
    check_true {[string first d1_ $text] < 0 && [string first v(S) $text] < 0} "first half or sum measured"
    check_equal [measure::arc_keys CO 2] {q2 w2 d2_CO s2_CO v2_CO}
} ok

test char/set/deck_start_high {
    # Every input starts high, the side inputs fall before t0, and only the
    # input's fall at the second half is measured
    set corner [corners::get [file join $char_tests::root signoff iccarry.limits.toml] tt]
    set phase [lindex [function::phases icc_fa_dmlb dynamic] 0]
    check_equal [dict get $phase start] high
    set netlist [file join $char_tests::root build extracted icc_fa_dmlb.spice]
    set text [deck::arc icc_fa_dmlb $corner $netlist A {S positive_unate} \
        [list [dict create state {B 0 CI 1} slew 0.0966 load 0.0234]] $phase]
    check_true {[string match "*VB B 0 PWL(0 0 1e-9 0)*VCI CI 0 PWL(0 0 1e-9 0)*" $text]} "side inputs are not sources of their own"
    check_true {[string first "alter @VB\[pwl\] = \[ 0 1.2 2e-11 1.2 4e-11 0 \]" $text] > 0} "B does not fall before t0"
    check_true {[string first "alter @VCI\[pwl\] = \[ 0 1.2 2e-11 1.2 4e-11 1.2 \]" $text] > 0} "CI does not stay high"
    check_true {[regexp {alter @VA\[pwl\] = \[ 0 1.2 (\S+) 1.2 \S+ 0 \]} $text -> fall] && $fall > 1e-10} "A does not start high and fall late"
    check_true {[string first d1_ $text] < 0 && [string first "d2_s trig v(A) val=0.6 fall=1" $text] > 0} "first half measured"
    check_true {[string first "val=0.96 fall=1" $text] > 0} "slew threshold lost"
} ok

test char/set/deck_start_low_kept {
    # The Type A phases keep the input's rise and DC side inputs
    set corner [corners::get [file join $char_tests::root signoff iccarry.limits.toml] tt]
    set phase [lindex [function::phases icc_fa_dmla dynamic] 2]
    check_equal [dict get $phase start] low
    set netlist [file join $char_tests::root build extracted icc_fa_dmla.spice]
    set text [deck::arc icc_fa_dmla $corner $netlist A {CO positive_unate} \
        [list [dict create state {B 1 CI 0} slew 0.0966 load 0.0234]] $phase]
    check_true {[string first "VB B 0 0" $text] > 0 && [string first "alter VB = 1.2" $text] > 0} "side inputs not DC"
} ok

namespace eval char_tests {
    # One second-half point: CO falls 50 ps after the input, settled at 0 V
    variable fall_point [dict create point 0 d2_CO 5e-11 s2_CO 4e-11 v2_CO 0.0 q2 2e-15 w2 1.0]
}

test char/set/figures_second_half_only {
    set figures [measure::arc_figures deck CO positive_unate 1.2 [list $char_tests::fall_point] {0.001} {0 0} {0.0966} {0 0} 2 1]
    check_equal [dict keys $figures] fall
    check_near [dict get [lindex [dict get $figures fall] 0] delay] 0.05 1e-12
    check_near [dict get [lindex [dict get $figures fall] 0] energy] -0.0024 1e-12
} ok

test char/set/figures_missing_kept_half {
    measure::arc_figures deck8 CO positive_unate 1.2 [list [dict remove $char_tests::fall_point s2_CO]] {0.001} {0 0} {0.0966} {0 0} 2 1
} error {deck deck8: s2_CO is missing or not a number at point 0}

# A 2.5074 ns slew is a 4.179 ns ramp, which crosses VDD/2 2.0895 ns after it
# starts, inside a window of 10 ns
test char/set/negative_delay_just_inside {
    set point [dict merge $char_tests::fall_point {d2_CO -2.0894e-9 w2 10.0}]
    set figures [measure::arc_figures deck CO positive_unate 1.2 [list $point] {0.001} {0 0} {2.5074} {0 0} 2 1]
    check_near [dict get [lindex [dict get $figures fall] 0] delay] -2.0894 1e-9
} ok

test char/set/negative_delay_just_outside {
    set point [dict merge $char_tests::fall_point {d2_CO -2.0896e-9 w2 10.0}]
    measure::arc_figures deck2 CO positive_unate 1.2 [list $point] {0.001} {0 0} {2.5074} {0 0} 2 1
} error {deck deck2: fall delay -2.0896 ns is not above -2.0895 ns, or slew 0.04 ns is not positive, at point 0}

test char/set/negative_delay_not_ratioed {
    set point [dict merge $char_tests::fall_point {d2_CO -1e-12 w2 10.0}]
    measure::arc_figures deck3 CO positive_unate 1.2 [list $point] {0.001} {0 0} {2.5074} {0 0} 2
} error {deck deck3: fall delay -0.001 ns or slew 0.04 ns is not positive at point 0}

# A named set takes the same rule, so that 50 uA of contention in the state
# that a rise starts from is not taken off its energy
foreach {char_tests::name char_tests::currents char_tests::leak} {
    end_state_leakage {-1e-8 -5e-5} -5e-14
    end_state_leakage_swapped {-5e-5 -1e-8} -1e-17
} {
    test char/set/$char_tests::name {
        set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0} {0.0966} $char_tests::currents 1 1]
        check_equal [dict keys $figures] rise
        check_near [dict get [lindex [dict get $figures rise] 0] energy] [expr {-1.2 * (-2e-14 - $char_tests::leak) * 1e12 - 0.0144}] 1e-12
    } ok
}

test char/set/end_state_leakage_second_half {
    # The falling input brings back the low state, whose 2 uA is taken
    set figures [measure::arc_figures deck CO positive_unate 1.2 [list $char_tests::fall_point] {0.001} {0 0} {0.0966} {-2e-6 -5e-5} 2 1]
    check_near [dict get [lindex [dict get $figures fall] 0] energy] [expr {-1.2 * (2e-15 + 2e-15) * 1e12}] 1e-12
} ok

test char/set/slews_count_wrong {
    measure::arc_figures deck4 CO positive_unate 1.2 [list $char_tests::fall_point] {0.001} {0 0} {0.0966 0.174} {0 0} 2 1
} error {deck deck4: 2 slews for 1 points}

test char/screen/negative_delays {
    # State 1 switches later at the slow-input corner, where both cross before the input
    check_equal [measure::slowest {{0.10 0.20 -0.050 0.40} {0.10 0.20 -0.045 0.40}}] 1
    check_equal [measure::slowest {{0.10 0.20 -0.045 0.40} {0.10 0.20 -0.050 0.40}}] 0
} ok

test char/screen/zero_corner {
    measure::slowest {{0.1 0.0} {0.1 0.0}}
} error {measure: every delay at corner 1 is zero}

test char/set/no_set {
    function::arcs icc_fa_mirror dynamic
} error {function: cell 'icc_fa_mirror' has no condition set 'dynamic'}

foreach {char_tests::name char_tests::phases char_tests::message} {
    empty {} {*set 'dynamic' on 'icc_fa_dmla' has no phases}
    odd_phase {{ties {KA 1 KSA 1} edge}} {*is not a list of keys and values}
    no_edge {{ties {KA 1 KSA 1}}} {*has no 'edge'}
    garbled_edge {{ties {KA 1 KSA 1} edge both}} {*keeps edge 'both', not rise or fall}
    garbled_level {{ties {KA 1 KSA H} edge rise}} {*tie of 'KSA' in set 'dynamic' on 'icc_fa_dmla' is 'H', not 0 or 1}
    tied_input {{ties {KA 1 A 0} edge rise}} {*ties 'A', which is in its function table}
    other_ports {{ties {KA 1 KSA 1} edge rise} {ties {KA 0} edge fall}} {*tie different ports}
    twice {{ties {KA 1 KSA 1} edge rise} {ties {KSA 1 KA 1} edge fall}} {*ties KSA1KA1 twice}
    unknown_output {{ties {KA 0 KSA 0} edge fall outputs {CON}}} {*times 'CON', which is not an output}
    no_output {{ties {KA 0 KSA 0} edge fall outputs {}}} {*times no output}
    leakage_name {{ties {KA 0 KSA 0} edge fall leakage {{A 0 Q 0}}}} {*sets 'Q' to '0'}
    leakage_level {{ties {KA 0 KSA 0} edge fall leakage {{A 2}}}} {*sets 'A' to '2'}
    unknown_key {{ties {KA 1 KSA 1} edge rise clock KA}} {*has an unknown key 'clock'}
    start_rising {{ties {KA 1 KSA 1} edge rise start high}} {*only a falling phase may start high}
    start_garbled {{ties {KA 0 KSA 0} edge fall start up}} {*starts 'up', where only a falling phase may start high}
} {
    test char/set/garbled_$char_tests::name {
        char_tests::with_phases $char_tests::phases {
            function::arcs icc_fa_dmla dynamic
        }
    } error $char_tests::message
}

test char/set/option_names_library {
    # Stand in for the characteriser so that no run starts
    rename char::characterise char_tests::characterise
    proc char::characterise {options cells} {
        return [list [dict get $options set] [dict get $options name]]
    }
    set code [catch {
        check_equal [char::main {-corner tt -out x.lib -set dynamic icc_fa_dmla}] {dynamic iccarry_dynamic_{corner}}
        check_equal [char::main {-corner tt -out x.lib -name own_{corner} -set dynamic icc_fa_dmla}] {dynamic own_{corner}}
    } message]
    rename char::characterise {}
    rename char_tests::characterise char::characterise
    if {$code} {
        error $message
    }
} ok

test char/set/option_needs_value {
    char::main {-corner tt -out x.lib icc_fa_dmla -set}
} error {char: -set needs a value}

# Liberty of one phase's arcs

namespace eval char_tests {
    proc rows {value} {
        return [lrepeat [llength $char::slews] [lrepeat [llength $char::loads] $value]]
    }
}

test char/set/liberty_kept_tables {
    set arc [dict create name KA1KSA0-A-S-B1CI0 input A output S sense negative_unate \
        when KA&!KSA&B&!CI sdf_cond {(KA == 1'b1 && KSA == 1'b0 && B == 1'b1 && CI == 1'b0)} \
        tables [dict create cell_fall [char_tests::rows 0.2] fall_transition [char_tests::rows 0.1] fall_power [char_tests::rows 0.01]]]
    set cap {rise 0.002 fall 0.002 mean 0.002}
    set cell [dict create name icc_probe area 1 pins [dict create A $cap KA $cap] outputs {S A} \
        arcs [list $arc] leakage {KA&A 1.0 !KA&!A 2.0} clocks {KA}]
    set path [file join $char_tests::scratch kept.lib]
    liberty::write $path probe_tt {name tt vdd 1.2 temp 25} [list $cell] dynamic
    set text [char_tests::read_file $path]
    check_true {[string match "/\* probe_tt: Liberty of condition set dynamic at corner tt.*" $text]} "title"
    set library [libread::read $path]
    set cell [lindex [libread::children $library cell icc_probe] 0]
    check_equal [libread::attribute [lindex [libread::children $cell pin KA] 0] clock] true
    check_equal [libread::attribute [lindex [libread::children $cell pin A] 0] clock] ""
    set pin [lindex [libread::children $cell pin S] 0]
    set timing [lindex [libread::children $pin timing] 0]
    check_equal [llength [libread::children $timing cell_rise]] 0
    check_equal [llength [libread::children $timing rise_transition]] 0
    check_equal [libread::entry [lindex [libread::children $timing cell_fall] 0] 0.0966 0.0234] 0.2
    set power [lindex [libread::children $pin internal_power] 0]
    check_equal [libread::attribute $power when] KA&!KSA&B&!CI
    check_equal [llength [libread::children $power rise_power]] 0
    check_equal [llength [libread::children $power fall_power]] 1
} ok

test char/set/liberty_no_tables {
    set arc [dict create name KA1KSA1-A-CO input A output CO sense positive_unate when KA&KSA sdf_cond {} \
        tables [dict create rise_power [char_tests::rows 0.01]]]
    set cell [dict create name icc_probe area 1 pins {} outputs {CO A} arcs [list $arc] leakage {A 1.0} clocks {}]
    liberty::write [file join $char_tests::scratch empty.lib] probe_tt {name tt vdd 1.2 temp 25} [list $cell] dynamic
} error {liberty: arc KA1KSA1-A-CO of icc_probe has no delay table}

# Dynamic set through ngspice
#
# The drawn slice on a grid of two slews and two loads, so that every phase
# runs end to end and the Liberty holds only the kept tables.

test char/set/whole_run {
    foreach path [list [file join $char_tests::root build extracted icc_fa_dmla.spice] \
            [file join $char_tests::root build lef icc_fa_dmla.lef]] {
        if {![file readable $path]} {
            error "no $path, run make views extract"
        }
    }
    set saved [list $char::slews $char::loads]
    set char::slews {0.0186 2.5074}
    set char::loads {0.001 0.0234}
    set out [file join $char_tests::scratch dynamic.lib]
    set options [dict create config [file join $char_tests::root signoff iccarry.limits.toml] \
        netlists [file join $char_tests::root build extracted] lef [file join $char_tests::root build lef {{cell}.lef}] \
        work [file join $char_tests::scratch dynamic] corner tt out $out name iccarry_dynamic_{corner} set dynamic]
    set code [catch {char::characterise $options icc_fa_dmla} message]
    lassign $saved char::slews char::loads
    if {$code} {
        error $message
    }

    set library [libread::read $out]
    set cell [lindex [libread::children $library cell icc_fa_dmla] 0]
    check_equal [llength [libread::children $cell leakage_power]] 17
    foreach pin {KA KSA} {
        check_equal [libread::attribute [lindex [libread::children $cell pin $pin] 0] clock] true
    }
    set groups 0
    foreach output {S CO} {
        set pin [lindex [libread::children $cell pin $output] 0]
        foreach timing [libread::children $pin timing] {
            incr groups
            set when [libread::attribute $timing when]
            set rises [llength [libread::children $timing cell_rise]]
            set falls [llength [libread::children $timing cell_fall]]
            check_true {$rises + $falls == 1} "$output from [libread::attribute $timing related_pin] when $when has $rises rise and $falls fall tables"
            if {[string match !KA* $when]} {
                check_equal [list $output $falls] {CO 1}
            }
        }
    }
    check_equal $groups 33
} ok

# Outputs that follow another output's load
#
# The mirror's sum reads its own carry-bar, so a run that moves both takes
# its grid again at each load on CON.

test char/related/mirror_sum_follows_con {
    check_equal [function::related icc_fa_mirror SN] CON
    check_equal [function::related icc_fa_mirror CON] ""
    check_equal [function::related icc_fa_dmla S] ""
    check_equal [function::carry icc_fa_mirror CON] CI
    check_equal [function::carry icc_fa_mirror SN] ""
} ok

test char/related/run_moves_both {
    set both {SN negative_unate CON negative_unate}
    check_equal [char::related_output icc_fa_mirror $both $both] CON
    check_equal [char::related_output icc_fa_mirror {CON negative_unate SN negative_unate} $both] CON
    check_equal [char::related_output icc_fa_mirror {SN negative_unate} {SN negative_unate}] ""
    check_equal [char::related_output icc_fa_mirror {CON negative_unate} $both] ""
    check_equal [char::related_output sg13g2_xor2_1 {X positive_unate} {X positive_unate}] ""
} ok

# A phase that times SN alone still loads CON where CON moves
test char/related/untimed_related_output_moves {
    check_equal [char::related_output icc_fa_mirror {SN negative_unate} {SN negative_unate CON negative_unate}] CON
} ok

test char/related/bad_table_entry {
    set saved $function::cells
    dict set function::cells icc_fa_mirror related {SN SN}
    set code [catch {function::related icc_fa_mirror SN} message]
    set function::cells $saved
    check_equal $code 1
    check_equal $message "function: 'SN' of 'icc_fa_mirror' follows the load of 'SN', which is not another output"
} ok

test char/related/carry_not_an_input {
    set saved $function::cells
    dict set function::cells icc_fa_mirror carry {CON SN}
    set code [catch {function::carry icc_fa_mirror CON} message]
    set function::cells $saved
    check_equal $code 1
    check_equal $message "function: 'CON' of 'icc_fa_mirror' drives 'SN' of the next cell, which is not an input"
} ok

test char/related/grid_points {
    set plain [char::grid_points {A 1 B 0} ""]
    set grid [expr {[llength $char::slews] * [llength $char::loads]}]
    check_equal [llength $plain] $grid
    set points [char::grid_points {A 1 B 0} CON]
    check_equal [llength $points] [expr {$grid * (1 + [llength $char::related_loads])}]
    check_equal [dict exists [lindex $points [expr {$grid - 1}]] loads] 0
    check_equal [dict get [lindex $points $grid] loads] [list CON [lindex $char::related_loads 0]]
    check_equal [dict get [lindex $points end] loads] [list CON [lindex $char::related_loads end]]
    check_equal [dict get [lindex $points end] load] [lindex $char::loads end]
    check_equal [llength [char::split_points $points CON run]] [expr {1 + [llength $char::related_loads]}]
    check_equal [llength [char::split_points $plain "" run]] 1
} ok

test char/related/split_count_wrong {
    char::split_points [lrange [char::grid_points {A 1 B 0} CON] 1 end] CON grid-CI-A1B0
} error "char: grid-CI-A1B0 has [expr {[llength $char::slews] * [llength $char::loads] * (1 + [llength $char::related_loads]) - 1}] points for [expr {1 + [llength $char::related_loads]}] grids of [expr {[llength $char::slews] * [llength $char::loads]}]"

test char/related/two_related_outputs {
    set saved $function::cells
    dict set function::cells icc_fa_mirror related {SN CON CON SN}
    set code [catch {char::related_output icc_fa_mirror {SN negative_unate CON negative_unate} {SN negative_unate CON negative_unate}} message]
    set function::cells $saved
    check_equal $code 1
    check_equal $message "char: a run of icc_fa_mirror measures outputs that follow the loads of CON and SN"
} ok

# Each point may load one output apart from the others
test char/related/deck_point_loads {
    set corner {name tt process tt vdd 1.2 temp 25}
    set netlist [char_tests::write related/mirror.spice ".subckt icc_fa_mirror A B CI SN CON VDD VSS\n.ends\n"]
    set points [list [dict create state {A 1 B 0} slew 0.0966 load 0.001 loads {CON 0.3}]]
    set text [deck::arc icc_fa_mirror $corner $netlist CI {SN positive_unate CON negative_unate} $points]
    check_true {[string match "*alter CLOAD_SN = 1e-15\nalter CLOAD_CON = 3e-13\n*" $text]} "SN at 1 fF, CON at 0.3 pF"

    # The window is that of 0.3 pF and the step that of 1 fF
    check_true {[string match "*tran [deck::step 0.001]n [format %.6g [expr {0.1 + 2 * [deck::times 0.0966 0.3]}]]n*" $text]} "window and step"
} ok

test char/related/deck_load_not_an_output {
    set corner {name tt process tt vdd 1.2 temp 25}
    set netlist [char_tests::write related/mirror.spice ".subckt icc_fa_mirror A B CI SN CON VDD VSS\n.ends\n"]
    set points [list [dict create state {A 1 B 0} slew 0.0966 load 0.001 loads {CI 0.3}]]
    deck::arc icc_fa_mirror $corner $netlist CI {SN positive_unate} $points
} error "deck: point 0 loads 'CI' with '0.3', not an output with a load above 0"

test char/related/deck_load_zero {
    set corner {name tt process tt vdd 1.2 temp 25}
    set netlist [char_tests::write related/mirror.spice ".subckt icc_fa_mirror A B CI SN CON VDD VSS\n.ends\n"]
    set points [list [dict create state {A 1 B 0} slew 0.0966 load 0.001 loads {CON 0}]]
    deck::arc icc_fa_mirror $corner $netlist CI {SN positive_unate} $points
} error "deck: point 0 loads 'CON' with '0', not an output with a load above 0"

# A table with the related load as its third index, written and read back
namespace eval char_tests {
    # Delay of a probe table: 0.1 ns, 0.1 ns a ns of slew, 1 ns a pF on the
    # output and 2 ns a pF on the related output
    proc probe_delay {slew load related} {
        return [expr {0.1 + 0.1 * $slew + $load + 2 * $related}]
    }

    proc probe_figures {related} {
        set figures {}
        foreach slew $char::slews {
            foreach load $char::loads {
                lappend figures [dict create delay [probe_delay $slew $load $related] slew 0.05 energy 0.001]
            }
        }
        return $figures
    }

    proc probe_library {} {
        set figures [probe_figures 0.0]
        set grids [lmap related $char::related_loads {probe_figures $related}]
        set tables {}
        foreach edge {rise fall} {
            dict set tables cell_$edge [char::delay_rows $figures delay $grids]
            dict set tables ${edge}_transition [char::delay_rows $figures slew $grids]
            dict set tables ${edge}_power [char::delay_rows $figures energy]
        }
        set arc [dict create name CI-SN-A1B0 input CI output SN sense positive_unate when A&!B \
            sdf_cond {(A == 1'b1 && B == 1'b0)} related CON tables $tables]
        set plain [dict create name CI-SN-A1B1 input CI output SN sense negative_unate when A&B \
            sdf_cond {(A == 1'b1 && B == 1'b1)} tables [dict create \
            cell_rise [char::delay_rows $figures delay] rise_transition [char::delay_rows $figures slew] \
            cell_fall [char::delay_rows $figures delay] fall_transition [char::delay_rows $figures slew]]]
        set cap {rise 0.011 fall 0.011 mean 0.011}
        set cell [dict create name icc_fa_mirror area 1 pins [dict create A $cap B $cap CI $cap] \
            outputs {SN !(A^B^CI) CON !((A&B)|(A&CI)|(B&CI))} arcs [list $arc $plain] leakage {A 1.0} clocks {}]
        set path [file join $char_tests::scratch related.lib]
        liberty::write $path probe_tt {name tt vdd 1.2 temp 25} [list $cell]
        return $path
    }
}

test char/related/liberty_third_index {
    set path [char_tests::probe_library]
    set text [char_tests::read_file $path]
    check_true {[string match "*variable_3 : related_out_total_output_net_capacitance;*" $text]} "template"
    set library [libread::read $path]
    set pin [lindex [libread::children [lindex [libread::children $library cell icc_fa_mirror] 0] pin SN] 0]
    lassign [libread::children $pin timing] timing plain
    check_equal [libread::attribute $timing related_output_pin] CON
    check_equal [libread::attribute $plain related_output_pin] ""
    set table [lindex [libread::children $timing cell_rise] 0]
    set strings [libread::numbers $table values]
    check_equal [llength $strings] [expr {[llength $char::slews] * [llength $char::loads]}]

    # Write the load fastest, then the slew: the second line is the first slew at the second load
    set expected [lmap related $char::related_loads {char_tests::probe_delay [lindex $char::slews 0] [lindex $char::loads 1] $related}]
    foreach value [lindex $strings 1] want $expected {
        check_near $value $want 1e-6
    }
    set expected [lmap related $char::related_loads {char_tests::probe_delay [lindex $char::slews 1] [lindex $char::loads 0] $related}]
    foreach value [lindex $strings [llength $char::loads]] want $expected {
        check_near $value $want 1e-6
    }

    # Read it between points on all three indices
    check_near [libread::lookup $table 0.1 0.005 0.0111] [char_tests::probe_delay 0.1 0.005 0.0111] 1e-9
    check_near [libread::lookup $table 0.0186 0.3 0.3] [char_tests::probe_delay 0.0186 0.3 0.3] 1e-9

    # A table without the third index does not follow the related load
    set flat [lindex [libread::children $plain cell_fall] 0]
    check_near [libread::lookup $flat 0.1 0.005 0.3] [libread::lookup $flat 0.1 0.005] 1e-12
} ok

test char/related/lookup_needs_related_load {
    set library [libread::read [char_tests::probe_library]]
    set pin [lindex [libread::children [lindex [libread::children $library cell icc_fa_mirror] 0] pin SN] 0]
    libread::lookup [lindex [libread::children [lindex [libread::children $pin timing] 0] cell_rise] 0] 0.1 0.005
} error "liberty: cell_rise has a third index and no related load was given"

test char/related/lookup_short_row {
    set text [char_tests::read_file [char_tests::probe_library]]
    regsub {(values \( \\\n\s+"[^"]*), [^,"]+"} $text {\1"} text
    set library [libread::read [char_tests::write related_short.lib $text]]
    set pin [lindex [libread::children [lindex [libread::children $library cell icc_fa_mirror] 0] pin SN] 0]
    libread::lookup [lindex [libread::children [lindex [libread::children $pin timing] 0] cell_rise] 0] 0.1 0.005 0.01
} error "liberty: cell_rise does not match its indices"

test char/related/liberty_entry_count_wrong {
    set rows [char::delay_rows [char_tests::probe_figures 0.0] delay [list [char_tests::probe_figures 0.0]]]
    liberty::table cell_rise delay_7x7x5 $rows 8 1
} error "liberty: cell_rise row 0 has an entry of 1 values for [llength $char::related_loads] related loads"

# The Verilog model takes CON at the capacitance of CI, which it drives in the array
test char/related/verilog_related_load {
    set path [char_tests::probe_library]
    set paths [verilog::paths [libread::read $path] icc_fa_mirror]
    set path0 [lindex $paths 0]
    check_equal [dict get $path0 related] CON
    check_near [dict get $path0 related_load] 0.011 1e-12
    check_near [dict get $path0 rise] [char_tests::probe_delay 0.0966 0.0234 0.011] 1e-6
    set out [file join $char_tests::scratch related.v]
    verilog::write $out icc_fa_mirror $path
    check_true {[string match "*// Delays to SN that follow the load on CON take CON at 11 fF, the capacitance of CI, which CON drives in the array.*" [char_tests::read_file $out]]} "load named"
} ok

test char/related/verilog_third_index_without_related_output {
    set text [string map {{related_output_pin : "CON";} {}} [char_tests::read_file [char_tests::probe_library]]]
    verilog::paths [libread::read [char_tests::write related_plain.lib $text]] icc_fa_mirror
} error "verilog: icc_fa_mirror CI to SN has a cell_rise table with a third index and no related output"

test char/related/verilog_related_output_without_third_index {
    set text [string map {{when : "A&B";} {related_output_pin : "CON"; when : "A&B";}} [char_tests::read_file [char_tests::probe_library]]]
    verilog::paths [libread::read [char_tests::write related_flat.lib $text]] icc_fa_mirror
} error "verilog: icc_fa_mirror CI to SN has a cell_rise table without the third index of its related output CON"

test char/related/verilog_no_carry {
    set saved $function::cells
    dict unset function::cells icc_fa_mirror carry
    set code [catch {verilog::paths [libread::read [char_tests::probe_library]] icc_fa_mirror} message]
    set function::cells $saved
    check_equal $code 1
    check_equal $message "verilog: icc_fa_mirror names no input that CON drives in its array"
} ok

# The mirror through ngspice on a grid of two slews, two loads and two
# related loads: the sum's groups in the propagate states take CON's load
# as their third index, and a heavier CON makes the sum later
test char/related/whole_run {
    foreach path [list [file join $char_tests::root build extracted icc_fa_mirror.spice] \
            [file join $char_tests::root build lef icc_fa_mirror.lef]] {
        if {![file readable $path]} {
            error "no $path, run make views extract"
        }
    }
    set saved [list $char::slews $char::loads $char::related_loads]
    set char::slews {0.0186 0.6408}
    set char::loads {0.001 0.0234}
    set char::related_loads {0.001 0.3}
    set out [file join $char_tests::scratch mirror_related.lib]
    set options [dict create config [file join $char_tests::root signoff iccarry.limits.toml] \
        netlists [file join $char_tests::root build extracted] lef [file join $char_tests::root build lef {{cell}.lef}] \
        work [file join $char_tests::scratch mirror_related] corner tt out $out name iccarry_{corner}]
    set code [catch {char::characterise $options icc_fa_mirror} message]
    if {!$code} {
        set code [catch {
            set library [libread::read $out]
            set cell [lindex [libread::children $library cell icc_fa_mirror] 0]
            set third {}
            foreach output {SN CON} {
                foreach timing [libread::children [lindex [libread::children $cell pin $output] 0] timing] {
                    set related [libread::attribute $timing related_output_pin]
                    if {$related ne ""} {
                        lappend third "[libread::attribute $timing related_pin]-$output-[libread::attribute $timing when]"
                        foreach kind {cell_rise cell_fall} {
                            set table [lindex [libread::children $timing $kind] 0]
                            set light [libread::lookup $table 0.0186 0.001 0.001]
                            set heavy [libread::lookup $table 0.0186 0.001 0.3]
                            check_true {$heavy > 3 * $light} "$kind of $output when [libread::attribute $timing when]: $heavy ns with CON at 0.3 pF, $light ns at 1 fF"
                        }
                    }
                }
            }
            check_equal [lsort $third] [lsort {A-SN-!B&CI A-SN-B&!CI B-SN-!A&CI B-SN-A&!CI CI-SN-!A&B CI-SN-A&!B}]
        } message]
    }
    lassign $saved char::slews char::loads char::related_loads
    if {$code} {
        error $message
    }
} ok
