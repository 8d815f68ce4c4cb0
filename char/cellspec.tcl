# ----------------------------------------------------------------------
# cellspec.tcl   Cell descriptions and their logic
# ----------------------------------------------------------------------

namespace eval ::cellspec {
    variable current {}
    variable senses  {positive_unate negative_unate non_unate}
}

# ----------------------------------------------------------------------
# Reading a description
# ----------------------------------------------------------------------

proc ::cellspec::load {file {name ""}} {
    variable current
    if {![file readable $file]} {
        error "cellspec: cannot read cell description $file"
    }
    if {$name eq ""} {
        set name [lindex [split [file tail $file] .] 0]
    }
    set current [dict create name $name file $file pins {} function {} \
        statetable {} state_function {} arcs {} legal "" leakage {} options {} \
        ff {} edges {} constraints {} pulses {} probes {}]

    set child [interp create -safe]
    foreach command {pin function statetable state_function arc legal leakage option
                     ff edge constraint pulse probe} {
        interp alias $child $command {} ::cellspec::Declare_$command
    }
    set failed [catch {interp eval $child [files::read_text $file "cellspec: cannot read $file"]} message]
    interp delete $child
    if {$failed} {
        error "cellspec: $file: $message"
    }
    set spec $current
    set current {}
    check $spec
    return $spec
}

proc ::cellspec::Declare_pin {name direction} {
    variable current
    if {$direction ni {input output}} {
        error "pin $name has direction $direction, not input or output"
    }
    if {[dict exists $current pins $name]} {
        error "pin $name is declared twice"
    }
    dict set current pins $name $direction
}

proc ::cellspec::Declare_function {output expression} {
    variable current
    dict set current function $output $expression
}

proc ::cellspec::Declare_statetable {inputs node rows} {
    variable current
    set parsed {}
    foreach row $rows {
        set fields [split [join $row " "] ":"]
        if {[llength $fields] != 3} {
            error "statetable row \"$row\" does not have three fields"
        }
        lassign $fields levels present next
        set levels  [string trim $levels]
        set present [string trim $present]
        set next    [string trim $next]
        if {[llength $levels] != [llength $inputs]} {
            error "statetable row \"$row\" has [llength $levels] levels for [llength $inputs] inputs"
        }
        foreach level $levels {
            if {$level ni {L H -}} {
                error "statetable row \"$row\" has input level $level"
            }
        }
        if {$present ni {L H -} || $next ni {L H N}} {
            error "statetable row \"$row\" has states $present $next"
        }
        lappend parsed [list $levels $present $next]
    }
    dict set current statetable [dict create inputs $inputs node $node rows $parsed]
}

proc ::cellspec::Declare_state_function {output expression} {
    variable current
    dict set current state_function $output $expression
}

proc ::cellspec::Declare_arc {related output sense args} {
    variable current
    variable senses
    if {$sense ni $senses} {
        error "arc $related to $output has sense $sense"
    }
    set when ""
    foreach {key value} $args {
        switch -- $key {
            -when   { set when $value }
            default { error "arc $related to $output has unknown option $key" }
        }
    }
    dict lappend current arcs [dict create related $related output $output sense $sense when $when]
}

# A flip-flop: its state node and complement, clock pin and next state.
proc ::cellspec::Declare_ff {node complement clock next_state} {
    variable current
    if {[dict size [dict get $current ff]] > 0} {
        error "ff is declared twice"
    }
    dict set current ff [dict create node $node complement $complement clock $clock next_state $next_state]
}

# Clock to output arc of a flip-flop.
proc ::cellspec::Declare_edge {clock output edge} {
    variable current
    if {$edge ne "rising"} {
        error "edge $clock to $output is $edge, only rising edges are characterised"
    }
    dict lappend current edges [dict create clock $clock output $output edge $edge]
}

# Setup and hold of a data pin to a clock edge.
proc ::cellspec::Declare_constraint {pin clock edge} {
    variable current
    if {$edge ne "rising"} {
        error "constraint $pin to $clock is on the $edge edge, only rising edges are characterised"
    }
    dict lappend current constraints [dict create pin $pin clock $clock edge $edge]
}

# Least high and low pulse of a clock.
proc ::cellspec::Declare_pulse {clock} {
    variable current
    dict lappend current pulses $clock
}

# An inner net that must hold the next state, or with -inverted its
# complement, through the high phase.
proc ::cellspec::Declare_probe {net args} {
    variable current
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "probe \"$net\" is no net name"
    }
    if {$args ni {{} -inverted}} {
        error "probe $net has unknown option $args"
    }
    dict lappend current probes [dict create net $net inverted [expr {$args eq "-inverted"}]]
}

proc ::cellspec::Declare_legal {expression} {
    variable current
    dict set current legal $expression
}

proc ::cellspec::Declare_leakage {when} {
    variable current
    dict lappend current leakage $when
}

# Per-cell settings: loads (pF index), max_capacitance (pF), settle (ns
# after an edge and ns per pF of load).
proc ::cellspec::Declare_option {key value} {
    variable current
    if {$key ni {loads max_capacitance settle}} {
        error "unknown option $key"
    }
    if {$key eq "settle" && ([llength $value] != 2
            || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]])} {
        error "option settle needs ns and ns per pF, not \"$value\""
    }
    dict set current options $key $value
}

proc ::cellspec::check {spec} {
    set file [dict get $spec file]
    set inputs  [inputs $spec]
    set outputs [outputs $spec]
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "cellspec: $file declares no input or no output pin"
    }
    foreach output $outputs {
        set count [expr {[dict exists $spec function $output] + [dict exists $spec state_function $output]}]
        if {$count != 1} {
            error "cellspec: $file needs exactly one function or state_function for $output"
        }
    }
    if {[dict size [dict get $spec state_function]] > 0 && [dict size [dict get $spec statetable]] == 0} {
        error "cellspec: $file has a state_function and no statetable"
    }
    if {[dict size [dict get $spec ff]] > 0} {
        if {[dict size [dict get $spec statetable]] > 0} {
            error "cellspec: $file has both an ff and a statetable"
        }
        if {[dict get $spec ff clock] ni $inputs} {
            error "cellspec: $file clocks its ff on [dict get $spec ff clock], which is no input"
        }
        foreach entry [concat [dict get $spec edges] [dict get $spec constraints]] {
            if {[dict get $entry clock] ne [dict get $spec ff clock]} {
                error "cellspec: $file times [dict get $entry clock], which is not the ff's clock"
            }
        }
        foreach entry [dict get $spec edges] {
            if {[dict get $entry output] ni $outputs} {
                error "cellspec: $file has an edge to [dict get $entry output], which is no output"
            }
        }
        foreach entry [dict get $spec constraints] {
            if {[dict get $entry pin] ni $inputs || [dict get $entry pin] eq [dict get $spec ff clock]} {
                error "cellspec: $file constrains [dict get $entry pin], which is no data input"
            }
        }
        foreach clock [dict get $spec pulses] {
            if {$clock ne [dict get $spec ff clock]} {
                error "cellspec: $file has a pulse width of $clock, which is not the ff's clock"
            }
        }
    } elseif {[llength [concat [dict get $spec edges] [dict get $spec constraints] [dict get $spec pulses]]] > 0} {
        error "cellspec: $file has clocked timing but no ff"
    }
    if {[dict size [dict get $spec statetable]] > 0} {
        foreach pin [dict get $spec statetable inputs] {
            if {$pin ni $inputs} {
                error "cellspec: $file statetable reads $pin, which is no input"
            }
        }
    }
    foreach arc [dict get $spec arcs] {
        dict with arc {
            if {$related ni $inputs || $output ni $outputs} {
                error "cellspec: $file has an arc $related to $output between unknown pins"
            }
        }
    }
    return $spec
}

proc ::cellspec::inputs {spec} {
    set result {}
    dict for {pin direction} [dict get $spec pins] {
        if {$direction eq "input"} { lappend result $pin }
    }
    return $result
}

proc ::cellspec::outputs {spec} {
    set result {}
    dict for {pin direction} [dict get $spec pins] {
        if {$direction eq "output"} { lappend result $pin }
    }
    return $result
}

proc ::cellspec::sequential {spec} {
    expr {[dict size [dict get $spec statetable]] > 0 || [flipflop $spec]}
}

proc ::cellspec::flipflop {spec} {
    expr {[dict size [dict get $spec ff]] > 0}
}

# ----------------------------------------------------------------------
# Boolean expressions in Liberty syntax
# ----------------------------------------------------------------------

# values: dict pin -> 0/1. Operators ! & * | + ^ and parentheses.
proc ::cellspec::evaluate {expression values} {
    set text [string trim $expression]
    if {$text eq ""} {
        return 1
    }
    set tcl ""
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_]*} $text name]} {
            if {![dict exists $values $name]} {
                error "cellspec: expression \"$expression\" names $name, which has no value"
            }
            append tcl [expr {[dict get $values $name] ? 1 : 0}]
            incr position [string length $name]
            continue
        }
        switch -- $char {
            " " - "\t" { }
            "!"        { append tcl "!" }
            "&" - "*"  { append tcl "&&" }
            "|" - "+"  { append tcl "||" }
            "^"        { append tcl "^" }
            "(" - ")"  { append tcl $char }
            "0" - "1"  { append tcl $char }
            default {
                error "cellspec: expression \"$expression\" has an unknown character \"$char\""
            }
        }
        incr position
    }
    if {[catch {expr $tcl} result]} {
        error "cellspec: expression \"$expression\" cannot be evaluated"
    }
    return [expr {$result ? 1 : 0}]
}

# Literals of a plain conjunction such as "!A&B&OUT", as a dict pin -> 0/1.
proc ::cellspec::literals {expression} {
    set result {}
    foreach term [split [string map {* &} $expression] &] {
        set term [string trim $term]
        if {![regexp {\A(!?)([A-Za-z_][A-Za-z0-9_]*)\Z} $term -> negation name]} {
            error "cellspec: \"$expression\" is not a conjunction of pins"
        }
        if {[dict exists $result $name]} {
            error "cellspec: \"$expression\" names $name twice"
        }
        dict set result $name [expr {$negation eq "" ? 1 : 0}]
    }
    return $result
}

# ----------------------------------------------------------------------
# State and outputs
# ----------------------------------------------------------------------

# Next state of the statetable node for input values and present state q.
proc ::cellspec::next_state {spec values q} {
    set table [dict get $spec statetable]
    foreach row [dict get $table rows] {
        lassign $row levels present next
        set match 1
        foreach pin [dict get $table inputs] level $levels {
            set value [dict get $values $pin]
            if {($level eq "L" && $value) || ($level eq "H" && !$value)} {
                set match 0
                break
            }
        }
        if {!$match} { continue }
        if {($present eq "L" && $q) || ($present eq "H" && !$q)} { continue }
        return [dict get {L 0 H 1 N -} $next]
    }
    error "cellspec: statetable of [dict get $spec name] has no row for [Show $values] with state $q"
}

proc ::cellspec::Show {values} {
    set words {}
    dict for {pin value} $values {
        lappend words $pin=$value
    }
    return [join $words " "]
}

# State reached from q once the inputs have settled.
proc ::cellspec::settle {spec values q} {
    if {![sequential $spec]} {
        return -
    }
    if {[flipflop $spec]} {
        return $q
    }
    for {set step 0} {$step < 4} {incr step} {
        set next [next_state $spec $values $q]
        if {$next eq "-"} {
            return $q
        }
        if {$next == $q} {
            return $q
        }
        set q $next
    }
    error "cellspec: [dict get $spec name] does not settle at [Show $values]"
}

proc ::cellspec::output_value {spec output values q} {
    if {[flipflop $spec]} {
        dict set values [dict get $spec ff node] $q
        dict set values [dict get $spec ff complement] [expr {!$q}]
    }
    if {[dict exists $spec function $output]} {
        return [evaluate [dict get $spec function $output] $values]
    }
    set node [dict get $spec statetable node]
    return [evaluate [dict get $spec state_function $output] [dict merge $values [list $node $q]]]
}

# Stable states for input values: {-} for a combinational cell.
proc ::cellspec::stable_states {spec values} {
    if {![sequential $spec]} {
        return -
    }
    set result {}
    foreach q {0 1} {
        if {[settle $spec $values $q] == $q} {
            lappend result $q
        }
    }
    return $result
}

proc ::cellspec::legal_values {spec values} {
    evaluate [dict get $spec legal] $values
}

# The inputs that switch with pin from these values, so that the values
# after the edge stay legal: none where the pin alone keeps them legal,
# else the one input whose flip restores them (a pin and its complement).
proc ::cellspec::partners {spec values pin} {
    set after [dict replace $values $pin [expr {![dict get $values $pin]}]]
    if {[legal_values $spec $after]} {
        return {}
    }
    foreach other [inputs $spec] {
        if {$other eq $pin} { continue }
        set both [dict replace $after $other [expr {![dict get $after $other]}]]
        if {[legal_values $spec $both]} {
            return [list $other]
        }
    }
    return -code error "cellspec: no legal edge of $pin from [Show $values] in [dict get $spec name]"
}

# Values after an edge of pin, its partners switching with it.
proc ::cellspec::flip {spec values pin} {
    foreach name [concat [list $pin] [partners $spec $values $pin]] {
        dict set values $name [expr {![dict get $values $name]}]
    }
    return $values
}

# Every assignment of the pins, first pin most significant.
proc ::cellspec::assignments {pins} {
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            dict set values [lindex $pins $index] [expr {($code >> ($count - 1 - $index)) & 1}]
        }
        lappend result $values
    }
    return $result
}

# ----------------------------------------------------------------------
# Side states of an arc
# ----------------------------------------------------------------------

# Each entry: before (input values), q (state or -), out (rise or fall).
proc ::cellspec::side_states {spec arc edge} {
    set related [dict get $arc related]
    set output  [dict get $arc output]
    set when    [dict get $arc when]
    set others  [lsearch -all -inline -not -exact [inputs $spec] $related]
    set from    [expr {$edge eq "rise" ? 0 : 1}]
    set result {}
    foreach side [assignments $others] {
        set before [dict merge $side [list $related $from]]
        if {![legal_values $spec $before]} { continue }
        if {![evaluate $when $before]} { continue }
        set after [flip $spec $before $related]
        foreach q [stable_states $spec $before] {
            set old [output_value $spec $output $before $q]
            set q_after [settle $spec $after $q]
            set new [output_value $spec $output $after $q_after]
            if {$old == $new} { continue }
            lappend result [dict create before $before q $q out [expr {$new ? "rise" : "fall"}] \
                partners [partners $spec $before $related]]
        }
    }
    return $result
}

# Every stable, legal state with the pin at the level before the edge.
proc ::cellspec::pin_states {spec pin edge} {
    set others [lsearch -all -inline -not -exact [inputs $spec] $pin]
    set from   [expr {$edge eq "rise" ? 0 : 1}]
    set result {}
    foreach side [assignments $others] {
        set before [dict merge $side [list $pin $from]]
        if {![legal_values $spec $before]} { continue }
        set moved [partners $spec $before $pin]
        foreach q [stable_states $spec $before] {
            lappend result [dict create before $before q $q partners $moved]
        }
    }
    return $result
}

# Leakage state from a `when` conjunction: input values and state.
proc ::cellspec::leakage_state {spec when} {
    set given [literals $when]
    set values {}
    foreach pin [inputs $spec] {
        if {![dict exists $given $pin]} {
            error "cellspec: leakage state \"$when\" of [dict get $spec name] leaves $pin open"
        }
        dict set values $pin [dict get $given $pin]
    }
    set states [stable_states $spec $values]
    set wanted {}
    foreach q $states {
        set match 1
        dict for {pin value} $given {
            if {$pin in [outputs $spec] && [output_value $spec $pin $values $q] != $value} {
                set match 0
            }
        }
        if {$match} { lappend wanted $q }
    }
    dict for {pin value} $given {
        if {$pin ni [inputs $spec] && $pin ni [outputs $spec]} {
            error "cellspec: leakage state \"$when\" of [dict get $spec name] names unknown pin $pin"
        }
    }
    if {[llength $wanted] != 1} {
        error "cellspec: leakage state \"$when\" of [dict get $spec name] fits [llength $wanted] stable states"
    }
    if {![legal_values $spec $values]} {
        error "cellspec: leakage state \"$when\" of [dict get $spec name] is not legal"
    }
    return [dict create before $values q [lindex $wanted 0]]
}

# ----------------------------------------------------------------------
# Preconditioning
# ----------------------------------------------------------------------

# Input vectors that lead to the target values with state q, one pin
# changing at a time (with its complement where legal asks for it), the
# fixed pins never moving. The first vector forces q whatever the state
# was at power-up.
proc ::cellspec::precondition {spec target q fixed} {
    if {![sequential $spec]} {
        return [list $target]
    }
    if {[flipflop $spec]} {
        return [ff_precondition $spec $target $q $fixed]
    }
    set free [inputs $spec]
    foreach pin $fixed {
        set free [lsearch -all -inline -not -exact $free $pin]
    }

    # breadth-first search back from the target, keeping q at every step
    set seen  [dict create [Key $target] {}]
    set queue [list $target]
    while {[llength $queue] > 0} {
        set queue [lassign $queue values]
        if {[settle $spec $values 0] == $q && [settle $spec $values 1] == $q} {
            set path [list $values]
            set key [Key $values]
            while {[dict get $seen $key] ne {}} {
                set values [dict get $seen $key]
                lappend path $values
                set key [Key $values]
            }
            return $path
        }
        foreach pin $free {
            set previous [dict replace $values $pin [expr {![dict get $values $pin]}]]
            if {![legal_values $spec $previous]} {
                # a pin and its complement move together
                set found 0
                foreach other $free {
                    if {$other eq $pin} { continue }
                    set both [dict replace $previous $other [expr {![dict get $previous $other]}]]
                    if {[legal_values $spec $both]} {
                        set previous $both
                        set found 1
                        break
                    }
                }
                if {!$found} { continue }
            }
            set key [Key $previous]
            if {[dict exists $seen $key]} { continue }
            if {[settle $spec $previous $q] != $q} { continue }
            dict set seen $key $values
            lappend queue $previous
        }
    }
    error "cellspec: no input sequence of [dict get $spec name] reaches [Show $target] with state $q"
}

# A flip-flop stores q from a clock pulse with every data input at q,
# then the inputs move one at a time to the target, the clock last
# where it ends low.
proc ::cellspec::ff_precondition {spec target q fixed} {
    set clock [dict get $spec ff clock]
    if {$clock in $fixed} {
        error "cellspec: [dict get $spec name] needs its clock to store a state, so it cannot stay fixed"
    }
    set start {}
    foreach pin [inputs $spec] {
        dict set start $pin [expr {$pin eq $clock ? 0 : $q}]
        if {$pin in $fixed && $pin ne $clock && [dict get $target $pin] != $q} {
            error "cellspec: [dict get $spec name] cannot store $q with $pin fixed at [dict get $target $pin]"
        }
    }
    set path [list $start [dict replace $start $clock 1]]
    set values [lindex $path end]
    if {![dict get $target $clock]} {
        set values [dict replace $values $clock 0]
        lappend path $values
    }
    foreach pin [inputs $spec] {
        if {$pin eq $clock || [dict get $values $pin] == [dict get $target $pin]} { continue }
        set values [dict replace $values $pin [dict get $target $pin]]
        lappend path $values
    }
    return $path
}

proc ::cellspec::Key {values} {
    join [dict values $values] ""
}
