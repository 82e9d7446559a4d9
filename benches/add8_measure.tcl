# Eight-bit ripple measurement

source [file join [file dirname [file normalize [info script]]] add8.tcl]

namespace eval measure {}

# Read the waveforms that the deck wrote with wrdata
#
# The result is a dict of column name and list of values, with the time in
# the column "time".
proc measure::read_data {path} {
    set text [add8::read_text $path measure "waveform file"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path does not start with a time column"
    }
    set columns [lmap name $names {string tolower $name}]
    set count [llength $columns]
    set values [lrepeat $count {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure: $path line $number has [llength $fields] fields where $count are due"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number holds '$field', which is not a number"
            }
            lset values $i end+1 $field
            incr i
        }
    }
    set data {}
    foreach column $columns list $values {
        dict set data $column $list
    }
    set times [dict get $data time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times [expr {$i - 1}]]} {
            error "measure: $path goes back in time at line [expr {$i + 2}]"
        }
    }
    return $data
}

# Give the column of a node, failing where the deck did not write it
proc measure::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "measure: the waveforms hold no $name"
    }
    dict get $data $key
}

# Find the first row at or after time t
proc measure::row_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t > [lindex $times $high]} {
        error "measure: time $t s is past the end of the waveforms"
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Give a waveform's value at time t by linear interpolation
proc measure::value_at {times values t} {
    set i [row_at $times $t]
    if {$i == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Give the time of the last crossing of a level between t0 and t1
proc measure::last_crossing {times values level t0 t1 what} {
    set first [row_at $times $t0]
    set last [expr {[row_at $times $t1]}]
    set found {}
    for {set i [expr {max($first, 1)}]} {$i <= $last} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 - $level) * ($v1 - $level) < 0 || ($v1 == $level && $v0 != $level)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            set found [expr {$ta + ($tb - $ta) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    if {$found eq "" || $found < $t0} {
        error "measure: $what does not cross [format %.3f $level] V between [format %.3f [expr {$t0 * 1e9}]] ns and [format %.3f [expr {$t1 * 1e9}]] ns"
    }
    return $found
}

# Fit a straight line and return its slope
proc measure::slope {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "measure: a slope needs two or more points, and as many x as y"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "measure: a slope needs two distinct x"
    }
    expr {$sxy / $sxx}
}

# Give the energy in J that a supply delivers between t0 and t1
#
# ngspice gives a source's current flowing into its positive node, so the
# current that the supply delivers is its negative.
proc measure::energy {times currents vdd t0 t1} {
    set first [row_at $times $t0]
    set last [row_at $times $t1]
    set total 0.0
    set previous_t $t0
    set previous_i [value_at $times $currents $t0]
    for {set i $first} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t > $t1} {
            set t $t1
            set current [value_at $times $currents $t1]
        } else {
            set current [lindex $currents $i]
        }
        if {$t > $previous_t} {
            set total [expr {$total + 0.5 * ($current + $previous_i) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_i $current
    }
    expr {-$vdd * $total}
}

# Count the sampled outputs that are not within 10% of the expected rail
proc measure::errors {data array expected vdd} {
    set times [column $data time]
    set ports [add8::output_ports $array]
    set count 0
    set index 0
    foreach bits $expected {
        set t [expr {[add8::sample_ns $index] * 1e-9}]
        foreach name $ports bit [split $bits ""] {
            set value [value_at $times [column $data v($name)] $t]
            if {abs($value - $bit * $vdd) > 0.1 * $vdd} {
                incr count
                puts "measure: vector $index, $name at [format %.3f $value] V where $bit is due"
            }
        }
        incr index
    }
    return $count
}

# Give the carry delay per bit and the delay to the last sum of one ripple
#
# Each carry's arrival is its last crossing of half the supply in the
# vector's window, taken after the carry in at the array's pin.
proc measure::ripple {data array index vdd} {
    set times [column $data time]
    set t0 [expr {[add8::start_ns $index] * 1e-9}]
    set t1 [expr {[add8::sample_ns $index] * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set start [last_crossing $times [column $data v(CI)] $half $t0 $t1 "CI of vector $index"]
    set bits {}
    set arrivals {}
    for {set k 1} {$k <= 8} {incr k} {
        set node [lindex [add8::port $array C $k] 0]
        lappend bits $k
        lappend arrivals [last_crossing $times [column $data v($node)] $half $start $t1 "$node of vector $index"]
    }
    set last_sum [lindex [add8::port $array S 7] 0]
    set end [last_crossing $times [column $data v($last_sum)] $half $start $t1 "$last_sum of vector $index"]
    list [slope $bits $arrivals] [expr {$end - $start}]
}

# Give the greatest of a list, with the index that holds it
proc measure::worst {values} {
    set best [lindex $values 0]
    set where 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > $best} {
            set best [lindex $values $i]
            set where $i
        }
    }
    list $best $where
}

# Give the area per bit in um2 from the LEF size of a cell
proc measure::area_per_bit {path} {
    set text [add8::read_text $path measure LEF]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "measure: no SIZE in $path"
    }
    expr {$width * $height / 8.0}
}

# Give the area per bit in um2 of a ripple of kit cells, unplaced
#
# Each cell counts with the size of its macro in the kit's LEF.
proc measure::kit_area_per_bit {array {lef ""}} {
    if {$lef eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "measure: PDK_ROOT is not set, so the kit's LEF cannot be read"
        }
        set lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    }
    set text \n[add8::read_text $lef measure "kit LEF"]
    set total 0.0
    foreach line [add8::kit_ripple $array] {
        set cell [lindex $line end]
        set start [string first "\nMACRO $cell\n" $text]
        set end [string first "\nEND $cell" $text $start]
        if {$start < 0 || $end < 0
                || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
            error "measure: no SIZE of $cell in $lef"
        }
        set total [expr {$total + $width * $height}]
    }
    expr {$total / 8.0}
}

# Give the expected outputs of a ripple of kit cells from a plain sum
proc measure::kit_expected {vectors} {
    set rows {}
    foreach vector $vectors {
        set total [expr {[dict get $vector A] + [dict get $vector B] + [dict get $vector CI]}]
        set bits ""
        for {set k 0} {$k < 8} {incr k} {
            append bits [expr {($total >> $k) & 1}]
        }
        append bits [expr {($total >> 8) & 1}]
        lappend rows $bits
    }
    return $rows
}

# Measure one run of an array's deck and return its figures as a dict
#
# The vectors and expected outputs are read from tests/cases and the array's
# LEF from lef/, unless other folders are given.
proc measure::run {array data_path vdd {cases ""} {lefs ""}} {
    set settings [dict get $add8::arrays $array]
    if {$cases eq ""} {
        set cases [file join $add8::root tests cases]
    }
    if {$lefs eq ""} {
        set lefs [file join $add8::root lef]
    }
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    if {[dict get $settings kind] eq "kit"} {
        set expected [kit_expected $vectors]
    } else {
        set expected [add8::read_expected [file join $cases add8_expected_$array.txt] [llength $vectors]]
    }
    set data [read_data $data_path]
    set figures [dict create errors [errors $data $array $expected $vdd]]

    # Take the worse of the two patterns for each sense
    set last_sums {}
    foreach sense {rise fall} {
        set slopes {}
        foreach index [add8::indices $vectors $sense] {
            lassign [ripple $data $array $index $vdd] per_bit last_sum
            lappend slopes $per_bit
            lappend last_sums $last_sum
        }
        if {[llength $slopes] != 2} {
            error "measure: [llength $slopes] $sense ripples in the vectors where two are due"
        }
        dict set figures ${sense}_ps_per_bit [expr {[lindex [worst $slopes] 0] * 1e12}]
    }

    # Take the supply's energy over the random vectors
    set times [column $data time]
    set current [column $data i(VDDA)]
    set random [add8::indices $vectors random]
    if {[llength $random] == 0} {
        error "measure: no random vector"
    }
    set t0 [expr {[add8::start_ns [lindex $random 0]] * 1e-9}]
    set t1 [expr {[add8::start_ns [expr {[lindex $random end] + 1}]] * 1e-9}]
    dict set figures energy_fj_per_add [expr {[energy $times $current $vdd $t0 $t1] / [llength $random] * 1e15}]

    # Take the worst delay to the last sum and the area per bit
    dict set figures ci_to_s7_ps [expr {[lindex [worst $last_sums] 0] * 1e12}]
    if {[dict get $settings kind] eq "kit"} {
        dict set figures area_um2_per_bit [kit_area_per_bit $array]
        return $figures
    }
    set lef [file join $lefs [dict get $settings cell].lef]
    dict set figures area_um2_per_bit [area_per_bit $lef]

    # Take the energy of the glitch-free event, which only the drawn arrays
    # compare with their slice's Liberty
    set event [add8::indices $vectors event]
    if {[llength $event] == 0} {
        error "measure: no event vector"
    }
    set t0 [expr {[add8::start_ns [lindex $event 0]] * 1e-9}]
    set t1 [expr {[add8::start_ns [expr {[lindex $event end] + 1}]] * 1e-9}]
    dict set figures event_fj [expr {[energy $times $current $vdd $t0 $t1] * 1e15}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![dict exists $add8::arrays [lindex $argv 0]]} {
        puts stderr "usage: tclsh benches/add8_measure.tcl [join [dict keys $add8::arrays] |]"
        exit 2
    }
    set array [lindex $argv 0]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "measure: $name is not set"
            exit 1
        }
    }
    puts "measure: reading $::env(SIGNOFF_DIR)/add8.data for $array"
    if {[catch {measure::run $array [file join $::env(SIGNOFF_DIR) add8.data] $::env(SIGNOFF_VDD)} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
