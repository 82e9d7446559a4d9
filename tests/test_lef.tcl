# LEF rewrite tests

source [file join $harness::root layout template_read.tcl]
source [file join $harness::root layout lef.tcl]

namespace eval lef_tests {
    variable root $harness::root
    variable cases [file join $harness::directory cases]
    variable real_cdl [file join $root cells icc_fa_mirror icc_fa_mirror.cdl]
    variable template [template::load [file join $root layout template.tcl]]
    variable probe_pininfo [list \
        {A B SN VDD VSS} \
        {A INPUT B INPUT SN OUTPUT VDD INOUT VSS INOUT}]
}

# Read a whole file
proc lef_tests::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Rewrite a probe LEF text
proc lef_tests::rewrite_probe {text} {
    variable template
    variable probe_pininfo
    lefout::rewrite $text icc_probe $template $probe_pininfo "Probe abstract"
}

proc lef_tests::probe_text {} {
    variable cases
    read_file [file join $cases icc_probe.magic.lef]
}

# Replace one exact line of a LEF text, or drop it
proc lef_tests::replace_line {text old args} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line '$old' to replace"
    }
    join [lreplace $lines $index $index {*}$args] \n
}

# Cut out the block of one pin
proc lef_tests::pin_block {text name} {
    if {![regexp "  PIN $name\n.*?  END $name\n" $text block]} {
        error "no pin $name"
    }
    return $block
}

# List rectangles drawn on one layer
proc lef_tests::rects {text layer} {
    set found {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^LAYER\s+(\S+)\s*;} $line - current]} {
            continue
        }
        if {[string match RECT* $line]} {
            if {$current eq $layer} {
                lappend found $line
            }
        } else {
            set current ""
        }
    }
    lsort $found
}

# List the lines of each pin block
proc lef_tests::pin_lines {text} {
    set blocks {}
    set pin ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN\s+(\S+)$} $line - pin]} {
            dict set blocks $pin {}
            continue
        }
        if {$pin ne "" && $line eq "END $pin"} {
            set pin ""
            continue
        }
        if {$pin ne ""} {
            dict lappend blocks $pin $line
        }
    }
    return $blocks
}

namespace eval lef_tests {

    # Read the real schematic
    test pininfo.real_ports {
        lassign [lefout::read_pininfo $real_cdl icc_fa_mirror] ports directions
        check_equal $ports {A B CI SN CON VDD VSS}
    } ok

    test pininfo.real_directions {
        lassign [lefout::read_pininfo $real_cdl icc_fa_mirror] ports directions
        check_equal [dict get $directions A] INPUT
        check_equal [dict get $directions SN] OUTPUT
        check_equal [dict get $directions VDD] INOUT
        foreach name $ports {
            check_true {[dict exists $directions $name]} "port $name has no direction"
        }
        check_equal [dict get $directions CON] OUTPUT
        check_equal [dict get $directions VSS] INOUT
    } ok

    test pininfo.probe {
        check_equal [lefout::read_pininfo [file join $cases icc_probe.cdl] icc_probe] $probe_pininfo
    } ok

    # Reject bad schematics
    test pininfo.missing_file {
        lefout::read_pininfo [file join $cases absent.cdl] icc_probe
    } error "lef: schematic */absent.cdl not found"

    test pininfo.missing_subckt {
        lefout::read_pininfo $real_cdl icc_fa_nothing
    } error "lef: */icc_fa_mirror.cdl has no subcircuit icc_fa_nothing"

    test pininfo.cell_name_prefix {
        lefout::read_pininfo $real_cdl icc_fa
    } error "lef: */icc_fa_mirror.cdl has no subcircuit icc_fa"

    test pininfo.garbled_item {
        lefout::read_pininfo [file join $cases garbled_pininfo.cdl] icc_probe
    } error "lef: */garbled_pininfo.cdl: garbled PININFO item 'SN:X'"

    test pininfo.no_direction {
        lefout::read_pininfo [file join $cases no_direction.cdl] icc_probe
    } error "lef: */no_direction.cdl: port SN of icc_probe has no PININFO direction"

    test pininfo.continued_port_list {
        check_equal [lefout::read_pininfo [file join $cases continued_ports.cdl] icc_probe] $probe_pininfo
    } ok

    # Rewrite Magic's own abstract of the real slice
    test rewrite.magic_round_trip {
        set text [read_file [file join $cases icc_fa_mirror.magic.lef]]
        set pininfo [lefout::read_pininfo $real_cdl icc_fa_mirror]
        set note "Written by layout/lef_magic.tcl from the layout of icc_fa_mirror and layout/template.tcl."
        set out [lefout::rewrite $text icc_fa_mirror $template $pininfo $note]
        check_true {$out eq [read_file [file join $root lef icc_fa_mirror.lef]]} \
            "rewrite differs from lef/icc_fa_mirror.lef"
    } ok

    # Rewrite the probe abstract
    test rewrite.pin_order {
        check_equal [regexp -all -inline -line {^  PIN (\S+)$} [probe_text]] \
            [list "  PIN VSS" VSS "  PIN SN" SN "  PIN B" B "  PIN VDD" VDD "  PIN A" A]
        check_equal [dict keys [pin_lines [rewrite_probe [probe_text]]]] {A B SN VDD VSS}
    } ok

    test rewrite.drops_gatpoly {
        check_true {[llength [rects [probe_text] GatPoly]] == 5} "probe should hold five GatPoly rectangles"
        set out [rewrite_probe [probe_text]]
        check_equal [rects $out GatPoly] {}
        check_true {[string first GatPoly $out] < 0} "GatPoly left in the output"
    } ok

    test rewrite.drops_antenna {
        check_equal [regexp -all {ANTENNA\S+ \S+ ;} [probe_text]] 4
        check_true {[string first ANTENNA [rewrite_probe [probe_text]]] < 0} "ANTENNA left in the output"
    } ok

    test rewrite.keeps_metal {
        set text [probe_text]
        set out [rewrite_probe $text]
        foreach layer {Metal1 Metal2} {
            check_true {[llength [rects $text $layer]] > 0} "probe has no $layer"
            check_equal [rects $out $layer] [rects $text $layer]
        }
    } ok

    test rewrite.directions {
        set blocks [pin_lines [rewrite_probe [probe_text]]]
        dict for {name direction} {A INPUT B INPUT SN OUTPUT VDD INOUT VSS INOUT} {
            check_equal [lsearch -all -inline -glob [dict get $blocks $name] DIRECTION*] \
                [list "DIRECTION $direction ;"]
        }
    } ok

    test rewrite.use {
        set blocks [pin_lines [rewrite_probe [probe_text]]]
        dict for {name use} {A SIGNAL B SIGNAL SN SIGNAL VDD POWER VSS GROUND} {
            check_equal [lsearch -all -inline -glob [dict get $blocks $name] USE*] [list "USE $use ;"]
        }
    } ok

    test rewrite.pin_geometry {
        set out [rewrite_probe [probe_text]]
        check_equal [pin_block $out A] [join {
            "  PIN A"
            "    DIRECTION INPUT ;"
            "    USE SIGNAL ;"
            "    PORT"
            "      LAYER Metal1 ;"
            "        RECT 0.575 7.830 5.455 8.050 ;"
            "      LAYER Metal2 ;"
            "        RECT 0.620 1.400 0.820 7.840 ;"
            "    END"
            "  END A"
            ""
        } \n]
    } ok

    test rewrite.header {
        set lines [split [rewrite_probe [probe_text]] \n]
        check_equal [lrange $lines 0 9] [list \
            "# Probe abstract" "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" "" \
            "MACRO icc_probe" "  CLASS BLOCK ;" "  FOREIGN icc_probe ;" "  ORIGIN 0.000 0.000 ;" \
            "  SIZE 6.720 BY 8.160 ;"]
    } ok

    test rewrite.tail {
        set out [rewrite_probe [probe_text]]
        set lines [split $out \n]
        check_equal [lrange $lines end-8 end] [list \
            "  OBS" "      LAYER Metal1 ;" "        RECT 3.410 8.230 3.670 8.590 ;" \
            "      LAYER Metal2 ;" "        RECT 4.970 8.310 6.190 8.510 ;" \
            "  END" "END icc_probe" "END LIBRARY" ""]
    } ok

    # Check the size against the template
    test rewrite.size.exact {
        rewrite_probe [probe_text]
    } ok

    test rewrite.size.eight_bits {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 53.760 BY 8.160 ;"]
    } ok

    test rewrite.size.eight_bits_wide {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 53.765 BY 8.160 ;"]
    } error "lef: icc_probe is 53.765 by 8.160, the template gives * by 8.16"

    test rewrite.size.wide {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 6.725 BY 8.160 ;"]
    } error "lef: icc_probe is 6.725 by 8.160, the template gives * by 8.16"

    test rewrite.size.narrow {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 6.715 BY 8.160 ;"]
    } error "lef: icc_probe is 6.715 by 8.160, the template gives * by 8.16"

    test rewrite.size.tall {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 6.720 BY 8.165 ;"]
    } error "lef: icc_probe is 6.720 by 8.165, the template gives * by 8.16"

    test rewrite.size.short {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;" "  SIZE 6.720 BY 8.155 ;"]
    } error "lef: icc_probe is 6.720 by 8.155, the template gives * by 8.16"

    # Reject pins that do not match the schematic
    test rewrite.pin_not_port {
        set text [probe_text]
        set extra [string map {"PIN SN" "PIN SP" "END SN" "END SP"} [pin_block $text SN]]
        rewrite_probe [string map [list "  OBS\n" "$extra  OBS\n"] $text]
    } error "lef: pin SP of icc_probe is not a port of its schematic"

    test rewrite.missing_pin {
        set text [probe_text]
        rewrite_probe [string map [list [pin_block $text B] ""] $text]
    } error "lef: port B of icc_probe has no pin in the layout"

    test rewrite.duplicated_pin {
        set text [probe_text]
        rewrite_probe [string map [list "  OBS\n" "[pin_block $text A]  OBS\n"] $text]
    } error "lef: pin A of icc_probe is written twice"

    # Reject a missing macro or size
    test rewrite.no_macro {
        rewrite_probe [replace_line [probe_text] "MACRO icc_probe"]
    } error "lef: Magic wrote no macro icc_probe"

    test rewrite.other_macro {
        rewrite_probe [replace_line [probe_text] "MACRO icc_probe" "MACRO icc_probe_b"]
    } error "lef: Magic wrote no macro icc_probe"

    test rewrite.no_size {
        rewrite_probe [replace_line [probe_text] "  SIZE 6.720 BY 8.160 ;"]
    } error "lef: Magic wrote no SIZE for icc_probe"
}
