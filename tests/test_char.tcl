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
} error {measure: delay 'n/a' of state 1 is not a positive number}

# Figures from raw points

namespace eval char_tests {
    # One point: 100 ps and 80 ps delays, supply charges of -20 fC and 5 fC
    variable point [dict create point 0 d1_Y 1e-10 d2_Y 8e-11 s1_Y 5e-11 s2_Y 4e-11 \
        q1 -2e-14 q2 5e-15 i0 0 v1_Y 1.2 v2_Y 0.0 half 1.0]
}

test char/figures/rise_energy_less_load {
    # Supply gives 1.2 V x 20 fC = 24 fJ, the 10 fF load takes 14.4 fJ
    set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.01} {1 0}]
    set rise [lindex [dict get $figures rise] 0]
    check_near [dict get $rise energy] [expr {0.024 - 0.0144}] 1e-12
    check_near [dict get $rise delay] 0.1 1e-12
    set fall [lindex [dict get $figures fall] 0]
    check_near [dict get $fall energy] -0.006 1e-12
    check_near [dict get $fall slew] 0.04 1e-12
} ok

test char/figures/two_rising_loads {
    # Both outputs rise in the first half: 24 fJ less two loads of 1.44 fJ
    set figures [measure::arc_figures deck Y positive_unate 1.2 [list $char_tests::point] {0.001} {2 0}]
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
    measure::arc_figures deck9 Z positive_unate 1.2 [list $char_tests::point] {0.001} {1 0}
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
    set figures [measure::arc_figures deck Y negative_unate 1.2 [list $point] {0.001} {0 1}]
    check_near [dict get [lindex [dict get $figures fall] 0] delay] 0.1 1e-12
    check_near [dict get [lindex [dict get $figures rise] 0] delay] 0.08 1e-12
} ok

test char/figures/settle_just_inside {
    set point [dict merge $char_tests::point {v1_Y 1.0801}]
    measure::arc_figures deck Y positive_unate 1.2 [list $point] {0.001} {1 0}
} ok

test char/figures/settle_just_outside {
    set point [dict merge $char_tests::point {v1_Y 1.0799}]
    measure::arc_figures deck7 Y positive_unate 1.2 [list $point] {0.001} {1 0}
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
            set table_rise [libread::entry [lindex [libread::children $timing cell_rise] 0] 0.0966 0.0234]
            set table_fall [libread::entry [lindex [libread::children $timing cell_fall] 0] 0.0966 0.0234]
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
        netlists [file join $char_tests::root tests cases] lef [file join $char_tests::root tests cases] \
        work [file join $char_tests::scratch probe] corner tt out $out]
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
