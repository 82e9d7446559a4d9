# Logical effort tests

source [file join $harness::root sizing logical_effort.tcl]

namespace eval le_tests {
    # Make a scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-le-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

proc le_tests::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Give a finished job whose log holds the text
proc le_tests::job {name text {status 0}} {
    set log [write $name.log $text]
    return [dict create name $name deck [file join $le_tests::scratch $name.sp] log $log status $status]
}

# Square less two, rising through zero at the root of two
proc le_tests::square_less_two {x} {
    return [expr {$x * $x - 2.0}]
}

# Gate sizing

test le/effort/nor3_beta_two {
    set gate [le::nor3_dmla 2]
    check_near [dict get $gate nmos] 1.0
    check_near [dict get $gate pmos] 1.0
    check_near [dict get $gate clock] 1.0
    check_near [dict get $gate g] [expr {2.0 / 3}]
    check_near [dict get $gate p] [expr {5.0 / 3}]
} ok

test le/effort/nand3_beta_two {
    # Three PMOS of 2 and one NMOS and a clock of 1 on the output, 2 + 1 per input
    set gate [le::nand3_dmlb 2]
    check_near [dict get $gate pmos] 2.0
    check_near [dict get $gate nmos] 1.0
    check_near [dict get $gate g] 1.0
    check_near [dict get $gate p] [expr {8.0 / 3}]
} ok

test le/effort/paper_nand3 {
    # Table 2 divides by an inverter of 3 with beta 1.5, so beta 2 with a PMOS of 1.5 gives it back
    set gate [le::effort {pmos 1.5 nmos 1 clock 1} 2 pmos nmos]
    check_near [dict get $gate g] [expr {2.5 / 3}]
    check_near [dict get $gate p] [expr {6.5 / 3}]
} ok

test le/effort/static_stacks {
    set nor3 [le::nor3_dmla 2 5.6]
    check_near [dict get $nor3 g] [expr {6.6 / 3}]
    check_near [dict get $nor3 p] [expr {9.6 / 3}]
    set nand3 [le::nand3_dmlb 2 2.8]
    check_near [dict get $nand3 g] [expr {4.8 / 3}]
    check_near [dict get $nand3 p] [expr {9.8 / 3}]
} ok

test le/effort/bad_beta {
    le::nor3_dmla 0
} error {le: beta '0' is not a positive number}

# Line fit

test le/fit/exact_line {
    set fit [le::fit {{1 10} {2 14} {3 18} {4 22} {6 30}}]
    check_near [dict get $fit slope] 4.0
    check_near [dict get $fit intercept] 6.0
    check_near [dict get $fit worst] 0.0
} ok

test le/fit/scattered_points {
    # Mean (1, 2), Sxy 1, Sxx 2, residuals -0.5, 1, -0.5
    set fit [le::fit {{0 1} {1 3} {2 2}}]
    check_near [dict get $fit slope] 0.5
    check_near [dict get $fit intercept] 1.5
    check_near [dict get $fit worst] 1.0
} ok

test le/fit/one_point {
    le::fit {{1 10}}
} error {le: 1 points, a line needs two}

test le/fit/one_fanout {
    le::fit {{2 10} {2 12}}
} error {le: every point at the same fanout}

# Factor comparison

test le/compare/just_inside_above {
    set result [le::compare 2.0 [expr {2.0 * 1.49}] 1.5]
    check_near [dict get $result ratio] 1.49
    check_equal [dict get $result pass] 1
} ok

test le/compare/just_past_above {
    check_equal [dict get [le::compare 2.0 [expr {2.0 * 1.51}] 1.5] pass] 0
} ok

test le/compare/just_inside_below {
    check_equal [dict get [le::compare 2.0 [expr {2.0 / 1.49}] 1.5] pass] 1
} ok

test le/compare/just_past_below {
    check_equal [dict get [le::compare 2.0 [expr {2.0 / 1.51}] 1.5] pass] 0
} ok

test le/compare/factor_two {
    check_equal [dict get [le::compare 0.7 1.4 1.5] pass] 0
    check_equal [dict get [le::compare 0.7 0.35 1.5] pass] 0
} ok

test le/compare/negative_simulated {
    check_equal [dict get [le::compare 1.0 -1.0 1.5] pass] 0
} ok

test le/compare/zero_computed {
    le::compare 0 1.0 1.5
} error {le: computed value 0 is not positive}

# Bisection

test le/bisect/root_of_two {
    check_near [le::bisect 1.0 2.0 40 le_tests::square_less_two] [expr {sqrt(2.0)}] 1e-9
} ok

test le/bisect/step_count {
    # 1 / 2^10 of the bracket after ten steps, midpoint returned
    set root [le::bisect 1.0 2.0 10 le_tests::square_less_two]
    check_true {abs($root - sqrt(2.0)) <= 1.0 / 2048} "root $root further than half a step from sqrt 2"
} ok

test le/bisect/root_outside {
    le::bisect 2.0 3.0 10 le_tests::square_less_two
} error {le: root below the bracket at 2.0}

# Measure reader

test le/read/good_run {
    set job [le_tests::job good "RESULT point=0 h=1 fall=2.7e-11 fall_before=1.2 fall_after=1e-7\nRESULT point=1 h=2 fall=3.9e-11 fall_before=1.2 fall_after=1e-7\n"]
    set points [le::read_run $job {h fall fall_before fall_after} 2 {fall_before fall_after fall}]
    check_equal [llength $points] 2
    check_near [dict get [lindex $points 1] fall] 3.9e-11 1e-15
} ok

test le/read/missing_measure {
    set job [le_tests::job missing "RESULT point=0 h=1 fall= fall_before=1.2 fall_after=1e-7\n"]
    le::read_run $job {h fall fall_before fall_after} 1
} error {deck */missing.sp: measure fall missing at point 0}

test le/read/garbled_measure {
    set job [le_tests::job garbled "RESULT point=0 h=1 fall=failed fall_before=1.2 fall_after=1e-7\n"]
    le::read_run $job {h fall fall_before fall_after} 1
} error {deck */garbled.sp: measure fall is 'failed' at point 0, not a number}

test le/read/ngspice_error {
    set job [le_tests::job failed "Error: measure  fall_1  trig(TARG) : out of interval\nRESULT point=0 h=1 fall=\n"]
    le::read_run $job {h fall} 1
} error {deck */failed.sp: ngspice error: Error: measure*}

test le/read/wrong_count {
    set job [le_tests::job short "RESULT point=0 h=1 fall=2.7e-11\n"]
    le::read_run $job {h fall} 5
} error {deck */short.sp: 1 of 5 points*}

test le/read/output_stuck {
    # Output stays at half the supply, so its 50% crossing means nothing
    set job [le_tests::job stuck "RESULT point=0 h=1 fall=2.7e-11 fall_before=1.2 fall_after=0.6\n"]
    le::read_run $job {h fall fall_before fall_after} 1 {fall_before fall_after fall}
} error {deck */stuck.sp: output fall goes from 1.2 V to 0.6 V at point 0}

# Stack ratios

test le/ratios/no_file {
    check_equal [le::stack_ratios [file join $le_tests::scratch none.tcl]] {}
} ok

test le/ratios/present {
    set path [le_tests::write widths.tcl "dict create nmos {stack2_1p2 1.9 stack3_1p2 2.8} pmos {stack2_1p2 2.0 stack3_1p2 3.1}\n"]
    set ratios [le::stack_ratios $path]
    check_near [dict get $ratios nmos] 2.8
    check_near [dict get $ratios pmos] 3.1
} ok

test le/ratios/renamed_key {
    set path [le_tests::write renamed.tcl "dict create nmos3 2.8 pmos3 3.1\n"]
    le::stack_ratios $path
} error {le: '*renamed.tcl' has no key 'nmos stack3_1p2' (it has: nmos3 pmos3)}

test le/ratios/garbled_ratio {
    set path [le_tests::write garbled.tcl "dict create nmos {stack3_1p2 2.8x} pmos {stack3_1p2 3.1}\n"]
    le::stack_ratios $path
} error {le: '*garbled.tcl' gives nmos stack3_1p2 as '2.8x', not a positive number}

# Results page

test le/report/static_table {
    set rows {}
    foreach {kind edge} {nor3_dmla fall nand3_dmlb rise} {
        dict set rows $kind [dict create edge $edge tau 18.0 p_inv 0.5 p_sim 0.8]
    }
    set computed [dict create nor3_dmla [le::nor3_dmla 2] nand3_dmlb [le::nand3_dmlb 2]]
    foreach kind {nor3_dmla nand3_dmlb} {
        foreach name {g p} {
            set value [dict get $computed $kind $name]
            dict set rows $kind $name [dict create computed $value simulated [expr {1.6 * $value}] ratio 1.6 pass 0]
        }
    }
    set static [dict create ratios {nmos 2.8 pmos 3.1} nor3_dmla [le::nor3_dmla 2 6.2] nand3_dmlb [le::nand3_dmlb 2 2.8]]
    set path [file join $le_tests::scratch report.md]
    le::write_report $path 2.0 $computed $static $rows
    set handle [open $path r]
    set text [read $handle]
    close $handle
    check_true {[string match "## Logical effort\n*" $text]} "page does not open with its heading"
    check_true {[string first "comes from `make sizing`" $text] >= 0} "page does not name make sizing"
    check_true {[string first "| inverter tau, output rising | 18.00 ps |" $text] >= 0} "no rising tau row"
    check_true {[string first "| Unfooted Type A NOR3 | SG13G2 | 1.000 | 1.000 | 1.000 | 0.667 | 1.067 | 1.600 (fail) |" $text] >= 0} "no NOR3 row with its failed ratio"
    check_true {[string first "| Unfooted Type B NAND3 | 2.000 | 2.800 | 1.000 | 1.600 | 3.267 |" $text] >= 0} "no static NAND3 row"
} ok

# Decks

test le/deck/kit_devices {
    foreach kind {nor3_dmla nand3_dmlb inv} {
        foreach line [split [le::fanout_deck $kind 1.9] \n] {
            check_true {![regexp {\sm=} $line]} "$kind: multiplier in '$line'"
            if {[regexp {sg13_lv_} $line]} {
                check_true {[regexp {^X\S+ \S+ \S+ \S+ (vss sg13_lv_nmos|vdd sg13_lv_pmos) w=[0-9.]+u l=0.13u ng=1$} $line]} \
                    "$kind: device line '$line'"
            }
        }
    }
} ok

test le/deck/instance_count {
    # Per fanout h: the gate, h - 1 driver copies and h loads, so 2h gates in all
    set text [le::fanout_deck nor3_dmla 1.9]
    check_equal [llength [regexp -all -inline -line {^X\S+ .* le_nor3_dmla$} $text]] 32
    check_equal [llength [regexp -all -inline -line {^echo RESULT } $text]] 5
    check_equal [llength [regexp -all -inline -line {^X\S+ .* le_inv$} $text]] 10
} ok

test le/deck/unknown_gate {
    le::fanout_deck nand2 1.9
} error {le: no testbench for gate 'nand2'}

test le/drawn_widths {
    # Stack and clock at 0.30 um of a 0.74 um unit, beta 2: NOR3 input 1 + 0.405
    set drawn [le::drawn 2.0]
    set least [expr {0.30 / 0.74}]
    check_near [dict get $drawn nor3_dmla g] [expr {(1 + $least) / 3.0}] 1e-9
    check_near [dict get $drawn nor3_dmla p] [expr {(3 + 2 * $least) / 3.0}] 1e-9
    check_near [dict get $drawn nand3_dmlb g] [expr {(2 + $least) / 3.0}] 1e-9
} ok
