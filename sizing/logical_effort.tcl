# Logical effort of the DML row gates

set le_directory [file dirname [file normalize [info script]]]
source [file join $le_directory .. char pool.tcl]
source [file join $le_directory .. char results.tcl]

namespace eval le {
    variable root [file dirname $le_directory]
    variable work [file join $root build sizing le]
    variable report [file join $root build sizing logical_effort.md]
    variable widths_file [file join $root sizing widths.tcl]

    # Operating point
    variable section mos_tt
    variable vdd 1.2
    variable temp 25
    variable length 0.13

    # Unit width, um, the NMOS width of the kit's _1 cells, and the drawn
    # width of the DML cells' complementary stacks and clock devices
    variable unit 0.74
    variable drawn_least 0.30

    # PMOS width bracket of the beta search, um, and its step count
    variable beta_low 0.5
    variable beta_high 8.0
    variable beta_steps 20

    variable probe_count 0
    variable fanouts {1 2 3 4 6}
    variable bound 1.5
    variable workers 2

    # Testbench timing, ns
    variable source_ramp 0.05
    variable clock_edge 0.2
    variable data_edge 0.5
    variable second_edge 1.5
    variable stop 2.5
    variable step 0.002

    # Key of the three-stack ratio at 1.2 V in sizing/widths.tcl, per device
    variable ratio_key stack3_1p2

    # Table 2 of the paper, 40 nm, beta 1.5, evaluate edge only
    variable paper {
        nor3_dmla {pmos 1 nmos 1 clock 1 p 5/3 g 2/3}
        nand3_dmlb {pmos 1.5 nmos 1 clock 1 p 6.5/3 g 2.5/3}
    }

    variable titles {
        nor3_dmla {unfooted Type A NOR3}
        nand3_dmlb {unfooted Type B NAND3}
    }
}

# Size the gates and give g and p
#
# Widths are in units of the NMOS unit width. The evaluation network is three
# parallel devices, the complementary stack puts one drain on the output and
# so does the clock device. Diffusion and gate capacitance per width are taken
# as equal, so p is the output drain width over the inverter's input width.
proc le::nor3_dmla {beta {stack 1.0} {clock 1.0}} {
    set widths [dict create nmos 1.0 pmos [expr {double($stack)}] clock [expr {double($clock)}]]
    return [le::effort $widths $beta nmos pmos]
}

proc le::nand3_dmlb {beta {stack 1.0} {clock 1.0}} {
    set widths [dict create nmos [expr {double($stack)}] pmos [expr {double($beta)}] clock [expr {double($clock)}]]
    return [le::effort $widths $beta pmos nmos]
}

# Give g and p at the widths the library draws
#
# The drawn DML cells put the complementary stack and the clock device at
# 0.30 um, the least width at the chains' 0.51 um contacted pitch, against
# 0.74 um for the evaluation NMOS, so these take 0.30/0.74 of the unit.
proc le::drawn {beta} {
    variable unit
    variable drawn_least
    set least [expr {$drawn_least / $unit}]
    return [dict create least $least \
        nor3_dmla [nor3_dmla $beta $least $least] \
        nand3_dmlb [nand3_dmlb $beta $least $least]]
}

proc le::effort {widths beta parallel series} {
    if {![string is double -strict $beta] || $beta <= 0} {
        error "le: beta '$beta' is not a positive number"
    }
    set inverter [expr {1.0 + $beta}]
    set input [expr {[dict get $widths nmos] + [dict get $widths pmos]}]
    set drain [expr {3 * [dict get $widths $parallel] + [dict get $widths $series] + [dict get $widths clock]}]
    dict set widths g [expr {$input / $inverter}]
    dict set widths p [expr {$drain / $inverter}]
    return $widths
}

# Find the root of a rising function by bisection
#
# The probe is a command prefix that is called with a width and returns the
# difference to the target. The ends are probed first, so a bracket that does
# not hold the root fails rather than converging onto an end.
proc le::bisect {low high steps probe} {
    if {[{*}$probe $low] >= 0} {
        error "le: root below the bracket at $low"
    }
    if {[{*}$probe $high] <= 0} {
        error "le: root above the bracket at $high"
    }
    for {set index 0} {$index < $steps} {incr index} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$probe $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Fit a straight line by least squares
proc le::fit {points} {
    set count [llength $points]
    if {$count < 2} {
        error "le: $count points, a line needs two"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "le: every point at the same fanout"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set miss [expr {abs($y - ($slope * $x + $intercept))}]
        if {$miss > $worst} {
            set worst $miss
        }
    }
    return [dict create slope $slope intercept $intercept worst $worst]
}

# Compare a simulated figure with the computed one
proc le::compare {computed simulated bound} {
    if {$computed <= 0} {
        error "le: computed value $computed is not positive"
    }
    set ratio [expr {double($simulated) / $computed}]
    set pass [expr {$ratio > 0 && $ratio <= $bound && $ratio >= 1.0 / $bound}]
    return [dict create ratio $ratio pass $pass]
}

# Read a run's points and check the output levels
#
# Each point gives the output level just before the input edge and at the
# end of the window. An output that never left its precharged or discharged
# level, or never settled, would still give a delay on a partial swing.
proc le::read_run {job keys count {levels {}}} {
    variable vdd
    set deck [dict get $job deck]
    set points [results::read $deck [dict get $job log] [dict get $job status] $keys $count]
    foreach {before after edge} $levels {
        foreach point $points {
            set start [dict get $point $before]
            set end [dict get $point $after]
            if {$edge eq "fall"} {
                set good [expr {$start > 0.9 * $vdd && $end < 0.1 * $vdd}]
            } else {
                set good [expr {$start < 0.1 * $vdd && $end > 0.9 * $vdd}]
            }
            if {!$good} {
                error "deck $deck: output $edge goes from $start V to $end V at point [dict get $point point]"
            }
        }
    }
    return $points
}

# Write the common head of a deck
proc le::head {title} {
    variable section
    variable temp
    variable vdd
    if {![info exists ::env(PDK_ROOT)]} {
        error "le: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list "* $title" ".lib $models $section" ".temp $temp" "VVDD VDD 0 $vdd" "VVSS VSS 0 0"]
}

proc le::device {name drain gate source type width} {
    variable length
    set bulk [expr {$type eq "nmos" ? "vss" : "vdd"}]
    return [format "X%s %s %s %s %s sg13_lv_%s w=%.3fu l=%gu ng=1" $name $drain $gate $source $bulk $type $width $length]
}

# Write a beta probe deck
proc le::beta_deck {width} {
    variable vdd
    variable length
    set lines [head "beta probe, PMOS [format %.5f $width] um against NMOS 1 um"]
    lappend lines \
        "VDN dn 0 $vdd" \
        "VDP dp 0 0" \
        "XN dn VDD VSS VSS sg13_lv_nmos w=1u l=${length}u ng=1" \
        [format "XP dp VSS VDD VDD sg13_lv_pmos w=%.5fu l=%gu ng=1" $width $length] \
        "" ".control" "op" \
        "let i_nmos = -i(VDN)" \
        "let i_pmos = i(VDP)" \
        "echo RESULT point=0 nmos=\$&i_nmos pmos=\$&i_pmos" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write the three gate subcircuits
#
# The switching input A is placed next to the output in each stack, so the
# stack's inner nodes are cut off from the output while it switches.
proc le::subcircuits {beta} {
    variable unit
    set n $unit
    set p [expr {$beta * $unit}]
    set lines {}

    lappend lines ".subckt le_inv a y vdd vss" \
        [device N y a vss nmos $n] \
        [device P y a vdd pmos $p] \
        ".ends"

    lappend lines ".subckt le_nor3_dmla a b c ka y vdd vss" \
        [device NA y a vss nmos $n] \
        [device NB y b vss nmos $n] \
        [device NC y c vss nmos $n] \
        [device PC p1 c vdd pmos $n] \
        [device PB p2 b p1 pmos $n] \
        [device PA y a p2 pmos $n] \
        [device PK y ka vdd pmos $n] \
        ".ends"

    lappend lines ".subckt le_nand3_dmlb a b c kb y vdd vss" \
        [device PA y a vdd pmos $p] \
        [device PB y b vdd pmos $p] \
        [device PC y c vdd pmos $p] \
        [device NA y a n1 nmos $n] \
        [device NB n1 b n2 nmos $n] \
        [device NC n2 c vss nmos $n] \
        [device NK y kb vss nmos $n] \
        ".ends"
    return $lines
}

# Write a delay-versus-fanout deck
#
# Every fanout has its own copy of the testbench in one netlist. An ideal
# ramp feeds a shaping inverter, and a reference inverter drives the gate
# under test together with h - 1 further copies of the gate, so the input edge
# of the gate under test slows with h much as it would in a chain of equal
# stages. Loads and driver copies hold their clock at the static level and
# their other inputs at the non-controlling level, so only their input
# capacitance is seen.
proc le::fanout_deck {kind beta} {
    variable vdd
    variable fanouts
    variable source_ramp
    variable clock_edge
    variable data_edge
    variable second_edge
    variable stop
    variable step

    set middle [expr {$vdd / 2.0}]
    set lines [head "delay against fanout, $kind, beta [format %.4f $beta]"]
    lappend lines {*}[subcircuits $beta]

    # Set the sources and pins of each gate type
    set ramp $source_ramp
    switch -- $kind {
        nor3_dmla {
            lappend lines \
                "VK k 0 PWL(0 0 ${clock_edge}n 0 [expr {$clock_edge + $ramp}]n $vdd)" \
                "VSRC src 0 PWL(0 0 ${data_edge}n 0 [expr {$data_edge + $ramp}]n $vdd)"
            set pins {VSS VSS k}
            set quiet {VSS VSS VDD}
            set edges {fall}
        }
        nand3_dmlb {
            lappend lines \
                "VK k 0 PWL(0 $vdd ${clock_edge}n $vdd [expr {$clock_edge + $ramp}]n 0)" \
                "VSRC src 0 PWL(0 $vdd ${data_edge}n $vdd [expr {$data_edge + $ramp}]n 0)"
            set pins {VDD VDD k}
            set quiet {VDD VDD VSS}
            set edges {rise}
        }
        inv {
            set back [expr {$data_edge + $second_edge}]
            lappend lines \
                "VSRC src 0 PWL(0 0 ${data_edge}n 0 [expr {$data_edge + $ramp}]n $vdd ${back}n $vdd [expr {$back + $ramp}]n 0)"
            set pins {}
            set quiet {}
            set edges {fall rise}
        }
        default {
            error "le: no testbench for gate '$kind'"
        }
    }
    set cell le_$kind

    # Place one testbench per fanout
    foreach h $fanouts {
        lappend lines "" "* fanout $h" \
            "XS$h src s$h VDD VSS le_inv" \
            "XD$h s$h in$h VDD VSS le_inv" \
            "XG$h in$h [join $pins] out$h VDD VSS $cell"
        for {set copy 1} {$copy < $h} {incr copy} {
            lappend lines "XE${h}_$copy in$h [join $quiet] e${h}_$copy VDD VSS $cell"
        }
        for {set copy 1} {$copy <= $h} {incr copy} {
            lappend lines "XL${h}_$copy out$h [join $quiet] l${h}_$copy VDD VSS $cell"
        }
    }

    # Measure each fanout
    lappend lines "" ".option method=gear reltol=1e-4" "" ".control" "tran ${step}n ${stop}n 0 ${step}n"
    set index 0
    foreach h $fanouts {
        set fields "point=$index h=$h"
        set before ${data_edge}n
        foreach edge $edges {
            set input [expr {$edge eq "fall" ? "rise" : "fall"}]
            set after [expr {$edge eq "fall" && $kind eq "inv" ? $data_edge + $second_edge : $stop - 0.01}]
            lappend lines \
                "meas tran ${edge}_$h trig v(in$h) val=$middle $input=1 targ v(out$h) val=$middle $edge=1" \
                "meas tran ${edge}_before_$h find v(out$h) at=$before" \
                "meas tran ${edge}_after_$h find v(out$h) at=${after}n"
            append fields " $edge=\$&${edge}_$h ${edge}_before=\$&${edge}_before_$h ${edge}_after=\$&${edge}_after_$h"
            set before ${after}n
        }
        lappend lines "echo RESULT $fields"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run one job and give its log and status
proc le::run {name text} {
    variable work
    set job [dict create name $name folder [file join $work $name] text $text]
    return [lindex [pool::run [list $job] 1] 0]
}

# Simulate beta
proc le::beta {} {
    variable beta_low
    variable beta_high
    variable beta_steps
    variable probe_count
    puts "beta: bisecting the PMOS width from $beta_low to $beta_high um in $beta_steps steps"
    flush stdout
    set probe_count 0
    return [bisect $beta_low $beta_high $beta_steps le::beta_probe]
}

proc le::beta_probe {width} {
    variable probe_count
    set name [format beta_%02d $probe_count]
    incr probe_count
    set job [run $name [beta_deck $width]]
    set point [lindex [read_run $job {nmos pmos} 1] 0]
    set nmos [dict get $point nmos]
    set pmos [dict get $point pmos]
    if {$nmos <= 0 || $pmos <= 0} {
        error "deck [dict get $job deck]: on-current not positive (NMOS $nmos A, PMOS $pmos A)"
    }
    puts [format "beta: PMOS %.5f um carries %.2f uA against %.2f uA" $width [expr {$pmos * 1e6}] [expr {$nmos * 1e6}]]
    flush stdout
    return [expr {$pmos - $nmos}]
}

# Read the stack ratios of sizing/widths.tcl
#
# Gives an empty dict when the file does not exist yet. A file without the
# expected keys fails, because a silent skip would hide a renamed key.
proc le::stack_ratios {path} {
    variable ratio_key
    if {![file exists $path]} {
        return {}
    }
    set ratios [uplevel #0 [list source $path]]
    if {[catch {dict size $ratios}]} {
        error "le: '$path' does not return a dict"
    }
    set found {}
    foreach device {nmos pmos} {
        if {![dict exists $ratios $device $ratio_key]} {
            error "le: '$path' has no key '$device $ratio_key' (it has: [dict keys $ratios])"
        }
        set value [dict get $ratios $device $ratio_key]
        if {![string is double -strict $value] || $value <= 0} {
            error "le: '$path' gives $device $ratio_key as '$value', not a positive number"
        }
        dict set found $device $value
    }
    return $found
}

# Simulate delay against fanout for every gate
proc le::fanout {beta} {
    variable work
    variable fanouts
    variable workers
    set jobs {}
    foreach kind {nor3_dmla nand3_dmlb inv} {
        lappend jobs [dict create name fanout_$kind kind $kind folder [file join $work fanout_$kind] text [fanout_deck $kind $beta]]
    }
    puts "fanout: [llength $jobs] decks, fanouts $fanouts, $workers workers"
    flush stdout
    set finished [pool::run $jobs $workers]

    set count [llength $fanouts]
    set fits {}
    foreach job $finished {
        set kind [dict get $job kind]
        if {$kind eq "inv"} {
            set edges {fall rise}
        } elseif {$kind eq "nor3_dmla"} {
            set edges {fall}
        } else {
            set edges {rise}
        }
        set keys {h}
        set levels {}
        foreach edge $edges {
            lappend keys $edge ${edge}_before ${edge}_after
            lappend levels ${edge}_before ${edge}_after $edge
        }
        set points [read_run $job $keys $count $levels]
        foreach edge $edges {
            set line {}
            foreach point $points {
                lappend line [list [dict get $point h] [expr {[dict get $point $edge] * 1e12}]]
            }
            set fit [fit $line]
            dict set fit delays $line
            dict set fits $kind $edge $fit
            set delays [lmap pair $line {format %.1f [lindex $pair 1]}]
            puts [format "fanout: %-10s %s delays %s ps, slope %.2f ps, intercept %.2f ps, worst miss %.2f ps" \
                $kind $edge [join $delays " "] [dict get $fit slope] [dict get $fit intercept] [dict get $fit worst]]
        }
    }
    flush stdout
    return $fits
}

# Compare each gate with its simulation
#
# Each gate is measured against the inverter's own edge of the same
# direction, so a skew between the inverter's rise and fall stays out of g.
proc le::check {computed fits} {
    variable bound
    set rows {}
    foreach {kind edge} {nor3_dmla fall nand3_dmlb rise} {
        set gate [dict get $fits $kind $edge]
        set inverter [dict get $fits inv $edge]
        set tau [dict get $inverter slope]
        set p_inv [expr {[dict get $inverter intercept] / $tau}]
        set g [expr {[dict get $gate slope] / $tau}]
        set p [expr {[dict get $gate intercept] / $tau}]
        dict set rows $kind [dict create edge $edge tau $tau p_inv $p_inv p_sim $p]
        foreach {name simulated} [list g $g p [expr {$p / $p_inv}]] {
            set result [compare [dict get $computed $kind $name] $simulated $bound]
            dict set result computed [dict get $computed $kind $name]
            dict set result simulated $simulated
            dict set rows $kind $name $result
        }
    }
    return $rows
}

# Write the results page
proc le::write_report {path beta computed static rows {drawn {}}} {
    variable paper
    variable unit
    variable fanouts
    variable bound
    variable titles

    set lines [list "## Logical effort" ""]
    lappend lines \
        "The unfooted DML Type A NOR3 and Type B NAND3 are sized here for SG13G2 lv devices at \`mos_tt\`, 1.2 V and 25 C, in the method of Low voltage Dual Mode Logic: model analysis and parameter extraction, section 3.3, Table 2. Widths are in units of the NMOS unit width of [format %.2f $unit] um. The evaluation network carries the current of the reference inverter (NMOS 1, PMOS beta), while the complementary stack and the clock device are at the unit width. g is the input width per input over the inverter's 1 + beta, and p is the drain width on the output node over 1 + beta, which assumes that diffusion and gate capacitance per width are equal. Both count the evaluate edge of dynamic mode only, as the paper does." \
        "" \
        "Every figure on this page comes from \`make sizing\`." \
        "" \
        "| Figure | Value |" \
        "|---|---|" \
        "| beta, PMOS width with the on-current of a 1 um NMOS (both at 1.2 V gate and drain) | [format %.3f $beta] |"
    foreach kind {nor3_dmla nand3_dmlb} {
        set row [dict get $rows $kind]
        set edge [dict get {fall "output falling" rise "output rising"} [dict get $row edge]]
        lappend lines \
            "| inverter tau, $edge | [format %.2f [dict get $row tau]] ps |" \
            "| inverter p, $edge | [format %.3f [dict get $row p_inv]] |"
    }

    lappend lines "" \
        "| Gate | Source | PMOS | NMOS | Clock | g | g simulated | Ratio | p | p simulated | Ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach kind {nor3_dmla nand3_dmlb} {
        set title [string totitle [dict get $titles $kind] 0 0]
        set gate [dict get $computed $kind]
        set cells [list $title SG13G2]
        foreach key {pmos nmos clock} {
            lappend cells [format %.3f [dict get $gate $key]]
        }
        foreach name {g p} {
            set check [dict get $rows $kind $name]
            set verdict [expr {[dict get $check pass] ? "pass" : "fail"}]
            lappend cells [format %.3f [dict get $check computed]] [format %.3f [dict get $check simulated]] \
                "[format %.3f [dict get $check ratio]] ($verdict)"
        }
        lappend lines "| [join $cells " | "] |"
        set cells [list $title "paper, 40 nm"]
        foreach key {pmos nmos clock g} {
            lappend cells [dict get $paper $kind $key]
        }
        lappend cells "" "" [dict get $paper $kind p] "" ""
        lappend lines "| [join $cells " | "] |"
    }

    lappend lines "" \
        "Each gate drives h copies of its own input A (h = [join $fanouts ", "]) with their other inputs at the non-controlling level and their clock at the static level. Its own input is driven by a reference inverter that drives h - 1 further copies as well, so the input edge slows with h as it would in a chain. The delay is taken from 50% of the input to 50% of the output on the evaluate edge. For the Type A NOR3 the clock is raised after a precharge with the clock low, and the input rises while the output falls. For the Type B NAND3 the clock is lowered after a discharge with the clock high, and the input falls while the output rises. A straight line through delay against h gives a slope and an intercept. The simulated g is the gate's slope over the reference inverter's slope for the same output edge, and the simulated p is the gate's intercept over that slope, divided by the inverter's own p so that it compares with the computed p. A ratio outside 1/$bound to $bound fails \`make sizing\`. The paper's values are for 40 nm with beta 1.5 over an inverter input of 3, and they are context only."

    lappend lines ""
    if {[dict size $static] == 0} {
        lappend lines "The static-mode values are not given yet, because \`sizing/widths.tcl\` does not exist."
    } else {
        set ratios [dict get $static ratios]
        lappend lines \
            "In static mode the complementary stack is sized by its own ratio at 1.2 V from \`sizing/widths.tcl\` (NMOS three-stack [format %.3f [dict get $ratios nmos]], PMOS three-stack [format %.3f [dict get $ratios pmos]]), so both edges carry the inverter's current. These values are computed only." \
            "" \
            "| Gate | PMOS | NMOS | Clock | g | p |" \
            "|---|---|---|---|---|---|"
        foreach kind {nor3_dmla nand3_dmlb} {
            set gate [dict get $static $kind]
            set cells [list [string totitle [dict get $titles $kind] 0 0]]
            foreach key {pmos nmos clock g p} {
                lappend cells [format %.3f [dict get $gate $key]]
            }
            lappend lines "| [join $cells " | "] |"
        }
    }

    if {[dict size $drawn] > 0} {
        lappend lines "" \
            "The paper puts the complementary stack and the clock device at the least width, which is the unit in its sizing. The drawn DML cells of this library keep them at 0.30 um against 0.74 um for the evaluation NMOS ([format %.3f [dict get $drawn least]] of the unit). At those widths the same formulas give the values below. These are computed only, and the factor of 1.5 of the simulated check does not tell them apart from the values above." \
            "" \
            "| Gate | PMOS | NMOS | Clock | g | p |" \
            "|---|---|---|---|---|---|"
        foreach kind {nor3_dmla nand3_dmlb} {
            set gate [dict get $drawn $kind]
            set cells [list [string totitle [dict get $titles $kind] 0 0]]
            foreach key {pmos nmos clock g p} {
                lappend cells [format %.3f [dict get $gate $key]]
            }
            lappend lines "| [join $cells " | "] |"
        }
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc le::main {arguments} {
    variable workers
    variable report
    variable widths_file
    variable bound

    foreach {option value} $arguments {
        switch -- $option {
            -workers {
                if {![string is integer -strict $value] || $value < 1} {
                    error "le: -workers takes a positive count, not '$value'"
                }
                set workers $value
            }
            -widths {
                set widths_file $value
            }
            default {
                error "usage: tclsh sizing/logical_effort.tcl ?-workers N? ?-widths PATH?"
            }
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "le: PDK_ROOT is not set"
    }
    set started [clock milliseconds]

    # Simulate beta
    set beta [beta]
    puts [format "beta: %.4f" $beta]

    # Compute the dynamic-mode figures
    set computed [dict create nor3_dmla [nor3_dmla $beta] nand3_dmlb [nand3_dmlb $beta]]
    dict for {kind gate} $computed {
        puts [format "computed: %-10s PMOS %.3f NMOS %.3f clock %.3f g %.3f p %.3f" $kind \
            [dict get $gate pmos] [dict get $gate nmos] [dict get $gate clock] [dict get $gate g] [dict get $gate p]]
    }

    # Compute the static-mode figures
    set ratios [stack_ratios $widths_file]
    set static {}
    if {[dict size $ratios] == 0} {
        puts "static: $widths_file does not exist yet, static-mode values skipped"
    } else {
        dict set static ratios $ratios
        dict set static nor3_dmla [nor3_dmla $beta [expr {$beta * [dict get $ratios pmos]}]]
        dict set static nand3_dmlb [nand3_dmlb $beta [dict get $ratios nmos]]
        foreach kind {nor3_dmla nand3_dmlb} {
            set gate [dict get $static $kind]
            puts [format "static: %-10s PMOS %.3f NMOS %.3f clock %.3f g %.3f p %.3f" $kind \
                [dict get $gate pmos] [dict get $gate nmos] [dict get $gate clock] [dict get $gate g] [dict get $gate p]]
        }
    }

    # Simulate delay against fanout
    set fits [fanout $beta]
    set rows [check $computed $fits]

    # Print each comparison
    set failures 0
    foreach kind {nor3_dmla nand3_dmlb} {
        set row [dict get $rows $kind]
        puts [format "check: %-10s inverter %s tau %.2f ps p_inv %.3f, gate p_sim %.3f" $kind \
            [dict get $row edge] [dict get $row tau] [dict get $row p_inv] [dict get $row p_sim]]
        foreach name {g p} {
            set row [dict get $rows $kind $name]
            set verdict [expr {[dict get $row pass] ? "pass" : "FAIL"}]
            if {![dict get $row pass]} {
                incr failures
            }
            puts [format "check: %-10s %s computed %.3f simulated %.3f ratio %.3f %s" $kind $name \
                [dict get $row computed] [dict get $row simulated] [dict get $row ratio] $verdict]
        }
    }

    set drawn [drawn $beta]
    foreach kind {nor3_dmla nand3_dmlb} {
        set gate [dict get $drawn $kind]
        puts [format "drawn: %-10s PMOS %.3f NMOS %.3f clock %.3f g %.3f p %.3f" $kind \
            [dict get $gate pmos] [dict get $gate nmos] [dict get $gate clock] [dict get $gate g] [dict get $gate p]]
    }
    write_report $report $beta $computed $static $rows $drawn
    puts "report: $report"
    puts [format "sizing: logical effort done in %.1f s, %d of 4 checks failed" \
        [expr {([clock milliseconds] - $started) / 1000.0}] $failures]
    if {$failures > 0} {
        error "le: $failures of 4 checks outside a factor of $bound"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {le::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
