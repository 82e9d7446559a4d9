# Liberty writer

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# One table of rows by slew and columns by load
#
# With third set, each entry is itself a list over the related loads, the
# table's third index, and each slew and load gives one line of values.
proc liberty::table {kind template rows indent {third 0}} {
    set pad [string repeat " " $indent]
    if {[llength $rows] != [llength $char::slews]} {
        error "liberty: $kind has [llength $rows] rows for [llength $char::slews] slews"
    }
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 ([index $char::slews]);" \
        "$pad  index_2 ([index $char::loads]);"]
    if {$third} {
        lappend lines "$pad  index_3 ([index $char::related_loads]);"
    }
    lappend lines "$pad  values ( \\"
    set strings {}
    set k 0
    foreach row $rows {
        if {[llength $row] != [llength $char::loads]} {
            error "liberty: $kind row $k has [llength $row] entries for [llength $char::loads] loads"
        }
        if {!$third} {
            lappend strings [index $row]
        } else {
            foreach entry $row {
                if {[llength $entry] != [llength $char::related_loads]} {
                    error "liberty: $kind row $k has an entry of [llength $entry] values for [llength $char::related_loads] related loads"
                }
                lappend strings [index $entry]
            }
        }
        incr k
    }
    set last [expr {[llength $strings] - 1}]
    set k 0
    foreach string $strings {
        set end [expr {$k == $last ? " \\" : ", \\"}]
        lappend lines "$pad    $string$end"
        incr k
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# Size of a table template, with the related loads if it has a third index
proc liberty::size {{third 0}} {
    set size [llength $char::slews]x[llength $char::loads]
    if {$third} {
        append size x[llength $char::related_loads]
    }
    return $size
}

# Does any arc of the cells take a related output's load as its third index
proc liberty::has_third {cells} {
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            if {[dict exists $arc related]} {
                return 1
            }
        }
    }
    return 0
}

# Write a library
#
# cells is a list of dicts with name, area, pins (input capacitances), outputs
# (name and function), arcs (with their tables), leakage (when and pW) and
# clocks (input pins marked as clocks). conditions names the condition set,
# if any.
proc liberty::write {path name corner cells {conditions ""}} {
    set vdd [dict get $corner vdd]
    set size [size]
    if {$conditions eq ""} {
        set title "/* $name: Liberty at corner [dict get $corner name]."
    } else {
        set title "/* $name: Liberty of condition set $conditions at corner [dict get $corner name]."
    }
    set lines [list \
        $title \
        "   Written by char/char.tcl from ngspice runs on the netlists that" \
        "   signoff extract wrote. Do not edit; make rebuilds it. */" \
        "" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number [lindex $char::slews end]];" \
        "  input_threshold_pct_fall : $char::delay_pct;" \
        "  input_threshold_pct_rise : $char::delay_pct;" \
        "  output_threshold_pct_fall : $char::delay_pct;" \
        "  output_threshold_pct_rise : $char::delay_pct;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : $char::slew_low_pct;" \
        "  slew_lower_threshold_pct_rise : $char::slew_low_pct;" \
        "  slew_upper_threshold_pct_fall : $char::slew_high_pct;" \
        "  slew_upper_threshold_pct_rise : $char::slew_high_pct;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_$size) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index $char::slews]);" \
        "    index_2 ([index $char::loads]);" \
        "  \}" \
        "  power_lut_template (energy_$size) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index $char::slews]);" \
        "    index_2 ([index $char::loads]);" \
        "  \}"]
    if {[has_third $cells]} {
        lappend lines \
            "  lu_table_template (delay_[size 1]) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    variable_3 : related_out_total_output_net_capacitance;" \
            "    index_1 ([index $char::slews]);" \
            "    index_2 ([index $char::loads]);" \
            "    index_3 ([index $char::related_loads]);" \
            "  \}"
    }

    foreach cell $cells {
        lappend lines {*}[cell_lines $cell]
    }
    lappend lines "\}"

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc liberty::cell_lines {cell} {
    set size [size]
    set leakage [dict get $cell leakage]
    set total 0.0
    foreach {when power} $leakage {
        set total [expr {$total + $power}]
    }
    set lines [list \
        "  cell ([dict get $cell name]) \{" \
        "    area : [number [dict get $cell area]];" \
        "    cell_leakage_power : [number [expr {$total / ([llength $leakage] / 2)}]];"]
    foreach {when power} $leakage {
        lappend lines "    leakage_power () \{" "      value : [number $power];" "      when : \"$when\";" "    \}"
    }

    # Inputs
    set clocks {}
    if {[dict exists $cell clocks]} {
        set clocks [dict get $cell clocks]
    }
    dict for {pin cap} [dict get $cell pins] {
        lappend lines \
            "    pin ($pin) \{" \
            "      direction : input;"
        if {$pin in $clocks} {
            lappend lines "      clock : true;"
        }
        lappend lines \
            "      max_transition : [number [lindex $char::slews end]];" \
            "      capacitance : [number [dict get $cap mean]];" \
            "      rise_capacitance : [number [dict get $cap rise]];" \
            "      fall_capacitance : [number [dict get $cap fall]];" \
            "    \}"
    }

    # Outputs with their arcs
    foreach {pin function} [dict get $cell outputs] {
        lappend lines \
            "    pin ($pin) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      min_capacitance : [number [lindex $char::loads 0]];" \
            "      max_capacitance : [number [lindex $char::loads end]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set tables [dict get $arc tables]
            if {![dict exists $tables cell_rise] && ![dict exists $tables cell_fall]} {
                error "liberty: arc [dict get $arc name] of [dict get $cell name] has no delay table"
            }
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc input]\";"
            set third [dict exists $arc related]
            if {$third} {
                lappend lines "        related_output_pin : \"[dict get $arc related]\";"
            }
            lappend lines "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";" "        sdf_cond : \"[dict get $arc sdf_cond]\";"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $kind]} {
                    lappend lines {*}[table $kind delay_[size $third] [dict get $tables $kind] 8 $third]
                }
            }
            lappend lines "      \}"
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc input]\";"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            foreach kind {rise_power fall_power} {
                if {[dict exists $tables $kind]} {
                    lappend lines {*}[table $kind energy_$size [dict get $tables $kind] 8]
                }
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}
