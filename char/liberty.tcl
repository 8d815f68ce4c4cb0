# ----------------------------------------------------------------------
# liberty.tcl   Liberty writer and reader
# ----------------------------------------------------------------------

namespace eval ::liberty {
    variable delay_template      delay_5x5
    variable energy_template     energy_5x5
    variable constraint_template constraint_2x2
    variable input_template      energy_5
}

proc ::liberty::Number {value} {
    format %.6g $value
}

# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

# A table is a dict: index_1, index_2 and values, a list of rows.
proc ::liberty::table {indent name template table} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values  [dict get $table values]
    set columns [lmap row $values {llength $row}]
    if {[llength $values] != [llength $index_1] || [lsort -unique $columns] ne [llength $index_2]} {
        error "liberty: table $name has [llength $values] rows of [lsort -unique $columns] values\
            for an index of [llength $index_1] x [llength $index_2]"
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    append text "$pad  index_1 (\"[join [lmap v $index_1 {Number $v}] {, }]\");\n"
    append text "$pad  index_2 (\"[join [lmap v $index_2 {Number $v}] {, }]\");\n"
    append text "$pad  values ( \\\n"
    set lines {}
    foreach row $values {
        foreach value $row {
            if {![string is double -strict $value]} {
                error "liberty: table $name has a value \"$value\""
            }
        }
        lappend lines "$pad    \"[join [lmap v $row {Number $v}] {, }]\""
    }
    append text [join $lines ", \\\n"]
    append text " \\\n$pad  );\n$pad\}\n"
    return $text
}

# A table over one index, a dict of index_1 and values (one row).
proc ::liberty::table_1d {indent name template table} {
    set index_1 [dict get $table index_1]
    set values  [dict get $table values]
    if {[llength $values] != [llength $index_1]} {
        error "liberty: table $name has [llength $values] values for an index of [llength $index_1]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "liberty: table $name has a value \"$value\""
        }
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    append text "$pad  index_1 (\"[join [lmap v $index_1 {Number $v}] {, }]\");\n"
    append text "$pad  values (\"[join [lmap v $values {Number $v}] {, }]\");\n"
    append text "$pad\}\n"
    return $text
}

# A table of one value, a dict of values (one row of one).
proc ::liberty::table_scalar {indent name table} {
    set values [dict get $table values]
    if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} {
        error "liberty: table $name has [llength [concat {*}$values]] values for a scalar"
    }
    set value [lindex $values 0 0]
    if {![string is double -strict $value]} {
        error "liberty: table $name has a value \"$value\""
    }
    set pad [string repeat " " $indent]
    return "$pad$name (scalar) \{\n$pad  values (\"[Number $value]\");\n$pad\}\n"
}

proc ::liberty::header {library corner generator slews loads constraint_slews} {
    variable delay_template
    variable energy_template
    variable constraint_template
    variable input_template
    set process     1
    set voltage     [dict get $corner vdd]
    set temperature [dict get $corner temp]
    set slew_list [join [lmap v $slews {Number $v}] {, }]
    set load_list [join [lmap v $loads {Number $v}] {, }]
    return [string map [list @LIB@ $library @GEN@ $generator @V@ $voltage @T@ $temperature \
        @P@ $process @SLEWS@ $slew_list @LOADS@ $load_list @DT@ $delay_template \
        @ET@ $energy_template @CT@ $constraint_template @IT@ $input_template \
        @CSLEWS@ [join [lmap v $constraint_slews {Number $v}] {, }] \
        @MAXSLEW@ [Number [lindex $slews end]] \
        @MAXLOAD@ [Number [lindex $loads end]]] {/* ----------------------------------------------------------------------
   @LIB@.lib   Liberty of the fabiser cells
   ----------------------------------------------------------------------
   Written by @GEN@ from the extracted netlists, do not edit. */

library (@LIB@) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  nom_process : @P@;
  nom_voltage : @V@;
  nom_temperature : @T@;
  operating_conditions (@LIB@) {
    process : @P@;
    voltage : @V@;
    temperature : @T@;
  }
  default_operating_conditions : @LIB@;

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : @MAXSLEW@;
  default_max_capacitance : @MAXLOAD@;

  lu_table_template (@DT@) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("@SLEWS@");
    index_2 ("@LOADS@");
  }
  power_lut_template (@ET@) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("@SLEWS@");
    index_2 ("@LOADS@");
  }
  lu_table_template (@CT@) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("@CSLEWS@");
    index_2 ("@CSLEWS@");
  }
  power_lut_template (@IT@) {
    variable_1 : input_transition_time;
    index_1 ("@SLEWS@");
  }
}
}]
}

# Cell dict: name, area, inputs (pin -> capacitances), statetable,
# outputs (pin -> function or state_function, max_capacitance, timing,
# power), leakage (list of {when value}).
proc ::liberty::cell {cell} {
    variable delay_template
    variable energy_template
    variable constraint_template
    variable input_template
    set name [dict get $cell name]
    set text "\n  cell ($name) \{\n"
    append text "    area : [Number [dict get $cell area]];\n"

    # leakage
    set values [lmap entry [dict get $cell leakage] {lindex $entry 1}]
    if {[llength $values] > 0} {
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        append text "    cell_leakage_power : [Number $mean];\n"
    }
    foreach entry [dict get $cell leakage] {
        lassign $entry when value
        append text "    leakage_power () \{\n"
        append text "      value : [Number $value];\n"
        append text "      when : \"$when\";\n"
        append text "    \}\n"
    }

    # state
    if {[dict exists $cell statetable] && [dict size [dict get $cell statetable]] > 0} {
        set table [dict get $cell statetable]
        set node [dict get $table node]
        set rows {}
        foreach row [dict get $table rows] {
            lassign $row levels present next
            lappend rows "[join $levels { }] : $present : $next"
        }
        append text "    statetable (\"[join [dict get $table inputs] { }]\", \"[join $node { }]\") \{\n"
        append text "      table : \"[join $rows " ,\\\n               "]\";\n"
        append text "    \}\n"
        foreach name $node {
            append text "    pin ($name) \{\n"
            append text "      direction : internal;\n"
            append text "      internal_node : \"$name\";\n"
            append text "    \}\n"
        }
    }

    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        append text "    ff ([dict get $ff node], [dict get $ff complement]) \{\n"
        append text "      clocked_on : \"[dict get $ff clock]\";\n"
        append text "      next_state : \"[dict get $ff next_state]\";\n"
        append text "    \}\n"
    }

    # inputs
    dict for {pin data} [dict get $cell inputs] {
        append text "    pin ($pin) \{\n"
        append text "      direction : input;\n"
        if {[dict exists $data clock]} {
            append text "      clock : true;\n"
        }
        if {[dict exists $data next_state]} {
            append text "      nextstate_type : data;\n"
        }
        append text "      capacitance : [Number [dict get $data capacitance]];\n"
        foreach edge {rise fall} {
            lassign [dict get $data $edge] mean least greatest
            append text "      ${edge}_capacitance : [Number $mean];\n"
            append text "      ${edge}_capacitance_range ([Number $least], [Number $greatest]);\n"
        }
        append text "      max_transition : [Number [dict get $data max_transition]];\n"
        foreach level {high low} {
            if {[dict exists $data min_pulse_width_$level]} {
                append text "      min_pulse_width_$level : [Number [dict get $data min_pulse_width_$level]];\n"
            }
        }
        if {[dict exists $data timing]} {
            foreach timing [dict get $data timing] {
                append text "      timing () \{\n"
                append text "        related_pin : \"[dict get $timing related]\";\n"
                append text "        timing_type : [dict get $timing type];\n"
                if {[dict exists $timing when] && [dict get $timing when] ne ""} {
                    append text "        when : \"[dict get $timing when]\";\n"
                }
                foreach kind {rise_constraint fall_constraint} {
                    if {![dict exists $timing tables $kind]} { continue }
                    set found [dict get $timing tables $kind]
                    if {[dict exists $found index_1]} {
                        append text [table 8 $kind $constraint_template $found]
                    } else {
                        append text [table_scalar 8 $kind $found]
                    }
                }
                append text "      \}\n"
            }
        }
        if {[dict exists $data power]} {
            foreach power [dict get $data power] {
                append text "      internal_power () \{\n"
                append text "        when : \"[dict get $power when]\";\n"
                foreach edge {rise fall} {
                    if {[dict exists $power tables $edge]} {
                        append text [table_1d 8 ${edge}_power $input_template [dict get $power tables $edge]]
                    }
                }
                append text "      \}\n"
            }
        }
        append text "    \}\n"
    }

    # outputs
    dict for {pin data} [dict get $cell outputs] {
        append text "    pin ($pin) \{\n"
        append text "      direction : output;\n"
        if {[dict exists $data function]} {
            append text "      function : \"[dict get $data function]\";\n"
        } else {
            append text "      state_function : \"[dict get $data state_function]\";\n"
        }
        append text "      max_capacitance : [Number [dict get $data max_capacitance]];\n"
        foreach timing [dict get $data timing] {
            append text "      timing () \{\n"
            append text "        related_pin : \"[dict get $timing related]\";\n"
            append text "        timing_sense : [dict get $timing sense];\n"
            set type combinational
            if {[dict exists $timing type]} {
                set type [dict get $timing type]
            }
            append text "        timing_type : $type;\n"
            if {[dict get $timing when] ne ""} {
                append text "        when : \"[dict get $timing when]\";\n"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $timing tables $kind]} {
                    append text [table 8 $kind $delay_template [dict get $timing tables $kind]]
                }
            }
            append text "      \}\n"
        }
        foreach power [dict get $data power] {
            append text "      internal_power () \{\n"
            append text "        related_pin : \"[dict get $power related]\";\n"
            if {[dict get $power when] ne ""} {
                append text "        when : \"[dict get $power when]\";\n"
            }
            foreach kind {rise_power fall_power} {
                if {[dict exists $power tables $kind]} {
                    append text [table 8 $kind $energy_template [dict get $power tables $kind]]
                }
            }
            append text "      \}\n"
        }
        append text "    \}\n"
    }
    append text "  \}\n"
    return $text
}

# Header text ends with the library's closing brace; cells go before it.
proc ::liberty::library {header cells} {
    set close [string last "\}" $header]
    set text [string range $header 0 [expr {$close - 1}]]
    foreach cell $cells {
        append text [cell $cell]
    }
    append text "\}\n"
    return $text
}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

# Parse Liberty text into a list of statements:
#   {group TYPE ARGS BODY}, {simple NAME VALUE}, {complex NAME ARGS}.
proc ::liberty::parse {text {file text}} {
    set tokens [Tokens $text $file]
    set position 0
    set result [Statements $tokens position $file]
    if {$position < [llength $tokens]} {
        error "liberty: $file has an unexpected \"[lindex $tokens $position 1]\" at line [lindex $tokens $position 2]"
    }
    return $result
}

proc ::liberty::read {file} {
    parse [files::read_text $file "liberty: cannot read $file"] $file
}

# Tokens: {kind text line}, kind word, string or punct.
proc ::liberty::Tokens {text file} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
        } elseif {[string is space $char]} {
            incr position
        } elseif {$char eq "\\" && [regexp -start $position {\A\\[ \t\r]*\n} $text match]} {
            incr position [string length $match]
            incr line
        } elseif {[string range $text $position [expr {$position + 1}]] eq "/*"} {
            set close [string first "*/" $text [expr {$position + 2}]]
            if {$close < 0} {
                error "liberty: $file has an unclosed comment at line $line"
            }
            set comment [string range $text $position [expr {$close + 1}]]
            incr line [regexp -all \n $comment]
            set position [expr {$close + 2}]
        } elseif {$char eq "\""} {
            set close [string first "\"" $text [expr {$position + 1}]]
            if {$close < 0} {
                error "liberty: $file has an unclosed string at line $line"
            }
            set body [string range $text [expr {$position + 1}] [expr {$close - 1}]]
            regsub -all {\\\s*\n} $body "" clean
            lappend tokens [list string $clean $line]
            incr line [regexp -all \n $body]
            set position [expr {$close + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char $line]
            incr position
        } elseif {[regexp -start $position {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word $line]
            incr position [string length $word]
        } else {
            error "liberty: $file has an unreadable character at line $line"
        }
    }
    return $tokens
}

proc ::liberty::Expect {tokens positionVar text file} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {[lindex $token 1] ne $text || [lindex $token 0] ne "punct"} {
        set line [expr {[llength $token] ? [lindex $token 2] : "end"}]
        error "liberty: $file expects \"$text\" at line $line"
    }
    incr position
}

proc ::liberty::Statements {tokens positionVar file} {
    upvar 1 $positionVar position
    set result {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind name line
        if {$kind eq "punct" && $name eq "\}"} {
            break
        }
        if {$kind ne "word"} {
            error "liberty: $file has \"$name\" where a name belongs at line $line"
        }
        incr position
        lassign [lindex $tokens $position] kind text
        if {$kind eq "punct" && $text eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ni {word string}} {
                error "liberty: $file has no value for $name at line $line"
            }
            incr position
            Expect $tokens position ";" $file
            lappend result [list simple $name $value]
            continue
        }
        Expect $tokens position "(" $file
        set arguments {}
        while {1} {
            lassign [lindex $tokens $position] kind text
            if {$kind eq "punct" && $text eq ")"} { break }
            if {$kind eq "punct" && $text eq ","} { incr position; continue }
            if {$kind ni {word string}} {
                error "liberty: $file has a broken argument list for $name at line $line"
            }
            lappend arguments $text
            incr position
        }
        incr position
        lassign [lindex $tokens $position] kind text
        if {$kind eq "punct" && $text eq "\{"} {
            incr position
            set body [Statements $tokens position $file]
            Expect $tokens position "\}" $file
            lappend result [list group $name $arguments $body]
        } else {
            if {$kind eq "punct" && $text eq ";"} { incr position }
            lappend result [list complex $name $arguments]
        }
    }
    return $result
}

# Groups of a type (and first argument) among statements.
proc ::liberty::groups {statements type {argument *}} {
    set result {}
    foreach statement $statements {
        if {[lindex $statement 0] ne "group" || [lindex $statement 1] ne $type} { continue }
        if {![string match $argument [lindex $statement 2 0]]} { continue }
        lappend result $statement
    }
    return $result
}

proc ::liberty::attribute {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

# A table group read back as a dict like the writer's.
proc ::liberty::table_of {group} {
    set result {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] ne "complex"} { continue }
        set name [lindex $statement 1]
        set rows [lmap row [lindex $statement 2] {
            lmap value [split $row ,] {string trim $value}
        }]
        switch -- $name {
            index_1 - index_2 { dict set result $name [lindex $rows 0] }
            values            { dict set result values $rows }
        }
    }
    set keys {index_1 index_2 values}
    if {[lindex $group 2 0] eq "scalar"} {
        set keys {values}
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "liberty: table [lindex $group 1] has no $key"
        }
    }
    return $result
}
