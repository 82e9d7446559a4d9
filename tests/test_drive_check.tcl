# Drive floor check tests

source [file join $harness::root layout drive_check.tcl]

namespace eval drive_tests {
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-drive-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

# Write a one-cell netlist from device lines
proc drive_tests::netlist {name cell pininfo lines} {
    variable scratch
    set path [file join $scratch $name.cdl]
    set handle [open $path w]
    puts $handle "* test netlist\n.SUBCKT $cell A B S VDD VSS\n*.PININFO $pininfo"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ENDS"
    close $handle
    return $path
}

proc drive_tests::misses {cell path} {
    dict get [drive::check $cell $path] misses
}

set drive_tests::static_pins "A:I B:I S:O VDD:B VSS:B"

# Pass the committed slices
test drive.committed {
    foreach cell {icc_fa_mirror icc_fa_dmla} {
        set path [file join $harness::root cells $cell $cell.cdl]
        check_equal [drive_tests::misses $cell $path] {}
    }
} ok

# Hold NMOS and PMOS at the floor and just under it
test drive.nmos_floor {
    set at [drive_tests::netlist nmos_at icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"}]
    check_equal [drive_tests::misses icc_fa_mirror $at] {}
    set under [drive_tests::netlist nmos_under icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.735u l=0.13u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"}]
    check_equal [drive_tests::misses icc_fa_mirror $under] {{MN1 0.735 um under 0.74 um}}
} ok

test drive.pmos_floor {
    set under [drive_tests::netlist pmos_under icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.115u l=0.13u"}]
    check_equal [drive_tests::misses icc_fa_mirror $under] {{MP1 1.115 um under 1.12 um}}
} ok

# Add up fingers before the comparison
test drive.fingers {
    set even [drive_tests::netlist fingers_even icc_fa_mirror $drive_tests::static_pins {
        "MN1a S A VSS VSS sg13_lv_nmos w=0.37u l=0.13u"
        "MN1b S A VSS VSS sg13_lv_nmos w=0.37u l=0.13u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"}]
    check_equal [drive_tests::misses icc_fa_mirror $even] {}
    set short [drive_tests::netlist fingers_short icc_fa_mirror $drive_tests::static_pins {
        "MN1a S A VSS VSS sg13_lv_nmos w=0.37u l=0.13u"
        "MN1b S A VSS VSS sg13_lv_nmos w=0.365u l=0.13u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"}]
    check_equal [drive_tests::misses icc_fa_mirror $short] {{MN1 0.735 um under 0.74 um}}
} ok

# Report the narrowest device in either order
test drive.narrowest_order {
    foreach {name lines} {
        wide_first {"MN1 S A VSS VSS sg13_lv_nmos w=0.90u" "MN2 S B VSS VSS sg13_lv_nmos w=0.80u"}
        narrow_first {"MN2 S B VSS VSS sg13_lv_nmos w=0.80u" "MN1 S A VSS VSS sg13_lv_nmos w=0.90u"}
    } {
        set path [drive_tests::netlist $name icc_fa_mirror $drive_tests::static_pins $lines]
        set narrowest [dict get [drive::check icc_fa_mirror $path] narrowest]
        check_equal [dict get $narrowest sg13_lv_nmos] {MN2 0.80}
    }
} ok

# Let a DML Type A PMOS off the outputs be minimal, but not its inverter
test drive.dmla_minimal {
    set pins "A:I B:I S:O VDD:B VSS:B"
    set off [drive_tests::netlist dmla_off icc_fa_dmla $pins {
        "MN1 SN A VSS VSS sg13_lv_nmos w=0.74u"
        "MP1 SN A VDD VDD sg13_lv_pmos w=0.30u"
        "MN2 S SN VSS VSS sg13_lv_nmos w=0.74u"
        "MP2 S SN VDD VDD sg13_lv_pmos w=1.12u"}]
    check_equal [drive_tests::misses icc_fa_dmla $off] {}
    set on [drive_tests::netlist dmla_on icc_fa_dmla $pins {
        "MN1 SN A VSS VSS sg13_lv_nmos w=0.74u"
        "MN2 S SN VSS VSS sg13_lv_nmos w=0.74u"
        "MP2 S SN VDD VDD sg13_lv_pmos w=0.30u"}]
    check_equal [drive_tests::misses icc_fa_dmla $on] {{MP2 0.3 um under 1.12 um}}
} ok

# Hold a DML Type B PMOS network but let its NMOS off the outputs be minimal
test drive.dmlb_minimal {
    set path [drive_tests::netlist dmlb icc_fa_dmlb "A:I B:I S:O VDD:B VSS:B" {
        "MN1 SN A VSS VSS sg13_lv_nmos w=0.30u"
        "MP1 SN A VDD VDD sg13_lv_pmos w=0.30u"
        "MN2 S SN VSS VSS sg13_lv_nmos w=0.74u"
        "MP2 S SN VDD VDD sg13_lv_pmos w=1.12u"}]
    check_equal [drive_tests::misses icc_fa_dmlb $path] {{MP1 0.3 um under 1.12 um}}
} ok

# Catch the A-B stack drawn as one 0.69 um finger
test drive.dmla_review_case {
    set path [file join $drive_tests::scratch dmla_069.cdl]
    set handle [open [file join $harness::root cells icc_fa_dmla icc_fa_dmla.cdl] r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -all {(MN_C[67] [^\n]*) w=0.74u} $text {\1 w=0.69u}]
    close $handle
    check_equal [drive_tests::misses icc_fa_dmla $path] \
        {{MN_C6 0.69 um under 0.74 um} {MN_C7 0.69 um under 0.74 um}}
} ok

# Refuse missing and garbled netlists
test drive.missing_file {
    drive::check icc_fa_mirror [file join $drive_tests::scratch none.cdl]
} error {*cannot read*}

test drive.no_subckt {
    drive::check icc_fa_dmla [drive_tests::netlist other icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74u"}]
} error {*no .subckt icc_fa_dmla*}

test drive.no_width {
    drive::check icc_fa_mirror [drive_tests::netlist no_width icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos l=0.13u"}]
} error {*MN1: no width*}

test drive.width_without_unit {
    drive::check icc_fa_mirror [drive_tests::netlist no_unit icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74"}]
} error {*MN1: no width*}

test drive.unknown_model {
    drive::check icc_fa_mirror [drive_tests::netlist nokit icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS nokit_nmos w=0.74u"}]
} error {*unknown model nokit_nmos*}

test drive.short_line {
    drive::check icc_fa_mirror [drive_tests::netlist short icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS"}]
} error {*too short*}

test drive.fingers_apart {
    drive::check icc_fa_mirror [drive_tests::netlist fingers_apart icc_fa_mirror $drive_tests::static_pins {
        "MN1a S A VSS VSS sg13_lv_nmos w=0.37u"
        "MN1b S B VSS VSS sg13_lv_nmos w=0.37u"
        "MP1 S A VDD VDD sg13_lv_pmos w=1.12u"}]
} error {*fingers of MN1 differ in gate*}

test drive.subcircuit_instance {
    drive::check icc_fa_mirror [drive_tests::netlist instance icc_fa_mirror $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74u"
        "XMP1 S A VDD VDD small_pmos"}]
} error {*unparsed line in icc_fa_mirror: XMP1*}

test drive.no_outputs {
    drive::check icc_fa_dmla [drive_tests::netlist no_outputs icc_fa_dmla "A:I B:I S:I VDD:B VSS:B" {
        "MN2 S SN VSS VSS sg13_lv_nmos w=0.74u"
        "MP2 S SN VDD VDD sg13_lv_pmos w=0.30u"}]
} error {*has no output port*}

test drive.no_devices {
    drive::check icc_fa_mirror [drive_tests::netlist empty icc_fa_mirror $drive_tests::static_pins {}]
} error {*has no devices*}

test drive.unknown_type {
    drive::check icc_cla_dml [drive_tests::netlist cla icc_cla_dml $drive_tests::static_pins {
        "MN1 S A VSS VSS sg13_lv_nmos w=0.74u"}]
} error {*not a slice*}
