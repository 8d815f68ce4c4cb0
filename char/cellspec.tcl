# ----------------------------------------------------------------------
# cellspec.tcl   Cell descriptions and their logic
# ----------------------------------------------------------------------

namespace eval ::cellspec {
    variable current {}
    variable senses  {positive_unate negative_unate non_unate}

    # setup search extent past the ramps, ns
    variable reach_ns 0.9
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
        ff {} edges {} constraints {} pulses {} probes {} powers {} reachable {}]

    set child [interp create -safe]
    foreach command {pin function statetable state_function arc legal leakage option
                     ff edge constraint pulse probe power} {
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
    if {[llength [nodes $spec]] > 1} {
        if {[catch {Explore $spec} reachable]} {
            error "cellspec: $file: $reachable"
        }
        dict set spec reachable $reachable
    }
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

# A statetable over input pins and one or more internal nodes. Each row
# gives the input levels, the nodes' present states and their next ones.
proc ::cellspec::Declare_statetable {inputs nodes rows} {
    variable current
    if {[llength $nodes] == 0} {
        error "statetable has no internal node"
    }
    set count [llength $nodes]
    set parsed {}
    foreach row $rows {
        set fields [split [join $row " "] ":"]
        if {[llength $fields] != 3} {
            error "statetable row \"$row\" does not have three fields"
        }
        lassign $fields levels present next
        set levels  [string trim $levels]
        set present [join [string trim $present] " "]
        set next    [join [string trim $next] " "]
        if {[llength $levels] != [llength $inputs]} {
            error "statetable row \"$row\" has [llength $levels] levels for [llength $inputs] inputs"
        }
        foreach level $levels {
            if {$level ni {L H -}} {
                error "statetable row \"$row\" has input level $level"
            }
        }
        if {[llength $present] != $count || [llength $next] != $count} {
            error "statetable row \"$row\" does not give $count present and $count next states"
        }
        foreach word $present {
            if {$word ni {L H -}} {
                error "statetable row \"$row\" has states $present $next"
            }
        }
        foreach word $next {
            if {$word ni {L H N}} {
                error "statetable row \"$row\" has states $present $next"
            }
        }
        lappend parsed [list $levels $present $next]
    }
    dict set current statetable [dict create inputs $inputs node $nodes rows $parsed]
}

proc ::cellspec::Declare_state_function {output expression} {
    variable current
    dict set current state_function $output $expression
}

# An arc, split by -when; -settle gives its own settling time (ns after
# the edge, ns per pF of load) where a weak device drives the edge.
proc ::cellspec::Declare_arc {related output sense args} {
    variable current
    variable senses
    if {$sense ni $senses} {
        error "arc $related to $output has sense $sense"
    }
    set entry [dict create related $related output $output sense $sense when ""]
    foreach {key value} $args {
        switch -- $key {
            -when   { dict set entry when $value }
            -settle {
                Settle_check $value
                dict set entry settle $value
            }
            default { error "arc $related to $output has unknown option $key" }
        }
    }
    dict lappend current arcs $entry
}

proc ::cellspec::Settle_check {value} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        error "option settle needs ns and ns per pF, not \"$value\""
    }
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

# Setup and hold of a data pin to a clock edge: in the states that -when
# allows, for the data edges in -edges, as 2 x 2 tables or -scalar ones.
# -reach is how far past the ramps the setup search looks, in ns. -over
# names inputs that the when leaves open: the searches run at each of
# their levels and the table takes the greater value.
proc ::cellspec::Declare_constraint {pin clock edge args} {
    variable current
    variable reach_ns
    if {$edge ni {rising falling}} {
        error "constraint $pin to $clock is on the $edge edge, not the rising or falling one"
    }
    set entry [dict create pin $pin clock $clock edge $edge when "" edges {rise fall} scalar 0 reach $reach_ns \
        over {}]
    while {[llength $args] > 0} {
        set args [lassign $args key]
        switch -- $key {
            -when   { set args [lassign $args value]; dict set entry when $value }
            -scalar { dict set entry scalar 1 }
            -over   {
                set args [lassign $args value]
                if {[llength $value] == 0 || [llength [lsort -unique $value]] != [llength $value]} {
                    error "constraint $pin to $clock needs distinct pins to run over, not \"$value\""
                }
                dict set entry over $value
            }
            -edges  {
                set args [lassign $args value]
                if {[llength $value] == 0 || [llength [lsort -unique $value]] != [llength $value]
                        || [llength [lsearch -all -inline -not -regexp $value {^(rise|fall)$}]] > 0} {
                    error "constraint $pin to $clock has edges \"$value\", not rise and fall"
                }
                dict set entry edges $value
            }
            -reach  {
                set args [lassign $args value]
                if {![string is double -strict $value] || $value <= 0} {
                    error "constraint $pin to $clock needs a reach in ns, not \"$value\""
                }
                dict set entry reach $value
            }
            default { error "constraint $pin to $clock has unknown option $key" }
        }
    }
    dict lappend current constraints $entry
}

# Least high and low pulse of a clock, storing a move of the data pin in
# the states that -when allows.
proc ::cellspec::Declare_pulse {clock args} {
    variable current
    set entry [dict create clock $clock data "" when ""]
    foreach {key value} $args {
        switch -- $key {
            -data   { dict set entry data $value }
            -when   { dict set entry when $value }
            default { error "pulse of $clock has unknown option $key" }
        }
    }
    if {[llength $args] % 2} {
        error "pulse of $clock has an option without a value"
    }
    dict lappend current pulses $entry
}

# An inner net that must hold the next state, or with -inverted its
# complement, through the high phase. A net that names a statetable node
# carries that node, or its complement: the decks set it and the
# searches judge it.
proc ::cellspec::Declare_probe {net args} {
    variable current
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "probe \"$net\" is no net name"
    }
    set node ""
    if {[llength $args] > 0 && ![string match -* [lindex $args 0]]} {
        set args [lassign $args node]
    }
    if {$args ni {{} -inverted}} {
        error "probe $net has unknown option $args"
    }
    set entry [dict create net $net inverted [expr {$args eq "-inverted"}]]
    if {$node ne ""} {
        dict set entry node $node
    }
    dict lappend current probes $entry
}

# Internal power of an input's own rise and fall in the state given by a
# conjunction over every other input and the nodes or outputs.
proc ::cellspec::Declare_power {pin when} {
    variable current
    dict lappend current powers [dict create pin $pin when $when]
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
    if {$key eq "settle"} {
        Settle_check $value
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
    set timed [concat [dict get $spec edges] [dict get $spec constraints] [dict get $spec pulses]]
    if {[dict size [dict get $spec ff]] > 0} {
        if {[dict size [dict get $spec statetable]] > 0} {
            error "cellspec: $file has both an ff and a statetable"
        }
        if {[dict get $spec ff clock] ni $inputs} {
            error "cellspec: $file clocks its ff on [dict get $spec ff clock], which is no input"
        }
        foreach entry $timed {
            if {[dict get $entry clock] ne [dict get $spec ff clock]} {
                error "cellspec: $file times [dict get $entry clock], which is not the ff's clock"
            }
        }
        foreach entry [dict get $spec constraints] {
            if {[dict get $entry when] ne "" || [dict get $entry scalar] || [dict get $entry edges] ne {rise fall}
                    || [llength [dict get $entry over]] > 0} {
                error "cellspec: $file splits a constraint of its ff, which takes one 2 x 2 table of each edge"
            }
            if {[dict get $entry edge] ne "rising"} {
                error "cellspec: $file constrains [dict get $entry pin] to the [dict get $entry edge] edge of an ff,\
                    which stores on the rising one"
            }
        }
        if {[llength [dict get $spec powers]] > 0} {
            error "cellspec: $file names input power states, which an ff derives from its data pin"
        }
    } elseif {[llength $timed] > 0 || [llength [dict get $spec powers]] > 0} {
        if {[dict size [dict get $spec statetable]] == 0} {
            error "cellspec: $file has clocked timing but no ff or statetable"
        }
        set clocks [lsort -unique [lmap entry $timed {dict get $entry clock}]]
        if {[llength $clocks] != 1 || [lindex $clocks 0] ni $inputs} {
            error "cellspec: $file times [join $clocks { and }], not one clock input"
        }
        foreach entry [dict get $spec pulses] {
            if {[dict get $entry data] ni $inputs} {
                error "cellspec: $file has a pulse width of [dict get $entry clock] with no data input"
            }
        }
    }
    foreach entry [dict get $spec edges] {
        if {[dict get $entry output] ni $outputs} {
            error "cellspec: $file has an edge to [dict get $entry output], which is no output"
        }
    }
    foreach entry [dict get $spec constraints] {
        if {[dict get $entry pin] ni $inputs || [dict get $entry pin] eq [dict get $entry clock]} {
            error "cellspec: $file constrains [dict get $entry pin], which is no data input"
        }
        foreach pin [dict get $entry over] {
            if {$pin ni $inputs || $pin in [list [dict get $entry pin] [dict get $entry clock]]
                    || $pin in [Names [dict get $entry when]]} {
                error "cellspec: $file runs the constraint of [dict get $entry pin] over $pin,\
                    which is no other input that its when leaves open"
            }
        }
    }
    foreach entry [dict get $spec powers] {
        if {[dict get $entry pin] ni $inputs} {
            error "cellspec: $file gives input power of [dict get $entry pin], which is no input"
        }
    }
    if {[dict size [dict get $spec statetable]] > 0} {
        foreach pin [dict get $spec statetable inputs] {
            if {$pin ni $inputs} {
                error "cellspec: $file statetable reads $pin, which is no input"
            }
        }
        foreach node [nodes $spec] {
            if {$node in $inputs || $node in $outputs} {
                error "cellspec: $file names the node $node like a pin"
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

    # A cell of several nodes is set by the nets that carry them.
    set carried {}
    foreach probe [dict get $spec probes] {
        if {![dict exists $probe node]} { continue }
        if {[dict get $probe node] ni [nodes $spec]} {
            error "cellspec: $file probes [dict get $probe net] as [dict get $probe node], which is no node"
        }
        lappend carried [dict get $probe node]
    }
    if {[llength [nodes $spec]] > 1} {
        foreach node [nodes $spec] {
            if {$node ni $carried} {
                error "cellspec: $file names no net that carries the node $node"
            }
        }
    }
    return $spec
}

# Internal nodes of the statetable, or none.
proc ::cellspec::nodes {spec} {
    if {[dict size [dict get $spec statetable]] == 0} {
        return {}
    }
    dict get $spec statetable node
}

# The clock of a clocked cell, or "" for one without clocked timing.
proc ::cellspec::clock {spec} {
    if {[flipflop $spec]} {
        return [dict get $spec ff clock]
    }
    foreach entry [concat [dict get $spec edges] [dict get $spec constraints] [dict get $spec pulses]] {
        return [dict get $entry clock]
    }
    return ""
}

# Whether the cell's decks set its state with .ic on the nets of its
# nodes rather than by a sequence of input vectors.
proc ::cellspec::by_nets {spec} {
    expr {[llength [nodes $spec]] > 1}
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

# Names in an expression, in their order.
proc ::cellspec::Names {expression} {
    regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression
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

# Next state of the statetable nodes, a list of one level each, for
# input values and present state q. A node of unknown level (x) fits a
# row only where the row leaves it open; no fitting row leaves every
# node unknown, which only an unknown node may cause.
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
        foreach word $present level $q {
            if {($word eq "L" && $level ne "0") || ($word eq "H" && $level ne "1")} {
                set match 0
                break
            }
        }
        if {!$match} { continue }
        return [lmap word $next level $q {dict get [list L 0 H 1 N $level] $word}]
    }
    if {"x" in $q} {
        return [lmap level $q {string cat x}]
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
        if {$next eq $q} {
            return $q
        }
        set q $next
    }
    error "cellspec: [dict get $spec name] does not settle at [Show $values]"
}

# Node levels of a state as a dict node -> level.
proc ::cellspec::node_values {spec q} {
    set result {}
    foreach node [nodes $spec] level $q {
        dict set result $node $level
    }
    return $result
}

proc ::cellspec::output_value {spec output values q} {
    if {[flipflop $spec]} {
        dict set values [dict get $spec ff node] $q
        dict set values [dict get $spec ff complement] [expr {!$q}]
    }
    if {[dict exists $spec function $output]} {
        return [evaluate [dict get $spec function $output] $values]
    }
    return [evaluate [dict get $spec state_function $output] [dict merge $values [node_values $spec $q]]]
}

# Input, node and output levels of a state, for `when` conditions.
proc ::cellspec::levels {spec values q} {
    set result [dict merge $values [node_values $spec $q]]
    if {[sequential $spec] && ![flipflop $spec]} {
        foreach output [outputs $spec] {
            dict set result $output [output_value $spec $output $values $q]
        }
    }
    return $result
}

# Stable states for input values: {-} for a combinational cell. A cell
# of several nodes has those that some input sequence reaches from
# power-up, where every node is unknown.
proc ::cellspec::stable_states {spec values} {
    if {![sequential $spec]} {
        return -
    }
    if {[by_nets $spec]} {
        set key [Vector_key $spec $values]
        if {![dict exists $spec reachable $key]} {
            return {}
        }
        return [dict get $spec reachable $key]
    }
    set result {}
    foreach q {0 1} {
        if {[settle $spec $values $q] == $q} {
            lappend result $q
        }
    }
    return $result
}

# Every state that one input move at a time reaches from power-up, as a
# dict from the input vector's key to its sorted states. Tools that read
# the statetable look each step up once, so every row must give the
# settled state: a second look-up may change nothing.
proc ::cellspec::Explore {spec} {
    set inputs  [inputs $spec]
    set unknown [lmap node [nodes $spec] {string cat x}]
    set seen    {}
    set queue   {}
    foreach values [assignments $inputs] {
        if {![legal_values $spec $values]} { continue }
        set state [list $values [next_state $spec $values $unknown]]
        if {![dict exists $seen $state]} {
            dict set seen $state 1
            lappend queue $state
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue state]
        lassign $state values q
        foreach pin $inputs {
            if {[catch {flip $spec $values $pin} after]} { continue }
            set next [next_state $spec $after $q]
            if {"x" ni $next && [next_state $spec $after $next] ne $next} {
                error "statetable needs a second look-up at [Show $after] from state $q"
            }
            set reached [list $after $next]
            if {![dict exists $seen $reached]} {
                dict set seen $reached 1
                lappend queue $reached
            }
        }
    }
    set result {}
    foreach state [dict keys $seen] {
        lassign $state values q
        if {"x" in $q} { continue }
        dict lappend result [Vector_key $spec $values] $q
    }
    dict for {key states} $result {
        dict set result $key [lsort $states]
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
        set after [flip $spec $before $related]
        foreach q [stable_states $spec $before] {
            if {![evaluate $when [levels $spec $before $q]]} { continue }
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

# The states whose input values and levels fit a conjunction that names
# every input, and nodes or outputs where it needs to.
proc ::cellspec::fitting_states {spec when {what state}} {
    set given [literals $when]
    set names [concat [inputs $spec] [outputs $spec] [nodes $spec]]
    if {[flipflop $spec]} {
        lappend names [dict get $spec ff node] [dict get $spec ff complement]
    }
    dict for {pin value} $given {
        if {$pin ni $names} {
            error "cellspec: $what \"$when\" of [dict get $spec name] names unknown pin $pin"
        }
    }
    set values {}
    foreach pin [inputs $spec] {
        if {![dict exists $given $pin]} {
            error "cellspec: $what \"$when\" of [dict get $spec name] leaves $pin open"
        }
        dict set values $pin [dict get $given $pin]
    }
    if {![legal_values $spec $values]} {
        error "cellspec: $what \"$when\" of [dict get $spec name] is not legal"
    }
    set wanted {}
    foreach q [stable_states $spec $values] {
        set levels [levels $spec $values $q]
        foreach output [outputs $spec] {
            dict set levels $output [output_value $spec $output $values $q]
        }
        set match 1
        dict for {pin value} $given {
            if {[dict exists $levels $pin] && [dict get $levels $pin] != $value} {
                set match 0
            }
        }
        if {$match} { lappend wanted $q }
    }
    return [list $values $wanted]
}

# Leakage state from a `when` conjunction: input values and state.
proc ::cellspec::leakage_state {spec when} {
    lassign [fitting_states $spec $when "leakage state"] values wanted
    if {[llength $wanted] != 1} {
        error "cellspec: leakage state \"$when\" of [dict get $spec name] fits [llength $wanted] stable states"
    }
    return [dict create before $values q [lindex $wanted 0]]
}

# ----------------------------------------------------------------------
# States of a clocked statetable cell
# ----------------------------------------------------------------------

# The state after the pins move one after the other, each settling.
proc ::cellspec::after_moves {spec values q pins} {
    foreach pin $pins {
        set values [flip $spec $values $pin]
        set q [settle $spec $values $q]
    }
    return [list $values $q]
}

# States with the clock low from which its rise moves the output to
# `out`: entries as of side_states.
proc ::cellspec::clock_states {spec output out} {
    set clock  [clock $spec]
    set others [lsearch -all -inline -not -exact [inputs $spec] $clock]
    set result {}
    foreach side [assignments $others] {
        set before [dict merge $side [list $clock 0]]
        if {![legal_values $spec $before]} { continue }
        foreach q [stable_states $spec $before] {
            lassign [after_moves $spec $before $q [list $clock]] after q_after
            set old [output_value $spec $output $before $q]
            set new [output_value $spec $output $after $q_after]
            if {$old == $new || ($new ? "rise" : "fall") ne $out} { continue }
            lappend result [dict create before $before q $q out $out partners {}]
        }
    }
    return $result
}

# A state whose own clock cycle changes nothing and from which the pins
# in `moves`, one after the other, lead to the state given. Decks set it
# with .ic and cycle the clock once, which leaves the inner nodes of the
# latches as running does, before the moves. Returns {values q}, or {}
# where no such state is reached.
proc ::cellspec::warm_start {spec values q moves} {
    set clock [clock $spec]
    set start $values
    foreach pin [lreverse $moves] {
        dict set start $pin [expr {![dict get $start $pin]}]
    }
    foreach candidate [stable_states $spec $start] {
        lassign [after_moves $spec $start $candidate [list $clock $clock]] cycled_values cycled
        if {$cycled ne $candidate} { continue }
        lassign [after_moves $spec $start $candidate $moves] reached_values reached
        if {$reached eq $q} {
            return [list $start $candidate]
        }
    }
    return {}
}

# States from which a setup or hold search of the constraint's pin for
# one data edge races the clock's edge, in the order of the pins. Each
# entry: before, q, pass (the final state when the race is won), out
# (the output's level then), and the warm start and moves that lead to
# before. The output must end apart from where a lost race leaves it.
# On the rising edge it must also move on the clock edge; a setup edge
# alone leaves it where it is, and a hold edge after the clock moves it
# no more. A hold's pin then takes its level after the warm start, as a
# setup's had it before. The falling edge closes latches that are open
# while the clock is high, so the pin alone moves the output there and
# the clock's fall alone does not.
proc ::cellspec::races {spec constraint kind data_edge} {
    set clock   [dict get $constraint clock]
    set pin     [dict get $constraint pin]
    set rising  [expr {[dict get $constraint edge] eq "rising"}]
    set output  [lindex [outputs $spec] 0]
    set to      [expr {$data_edge eq "rise" ? 1 : 0}]
    set moves   [expr {$kind eq "setup" || !$rising ? {} : [list $pin]}]
    set result {}
    foreach side [assignments [Without [inputs $spec] $clock]] {
        if {[dict get $side $pin] == $to} { continue }
        set before [dict merge $side [list $clock [expr {!$rising}]]]
        if {![legal_values $spec $before]} { continue }
        foreach q [stable_states $spec $before] {
            if {![evaluate [dict get $constraint when] [levels $spec $before $q]]} { continue }
            set order [expr {$kind eq "setup" ? [list $pin $clock] : [list $clock $pin]}]
            lassign [after_moves $spec $before $q $order] won_values won
            lassign [after_moves $spec $before $q [lreverse $order]] lost_values lost
            lassign [after_moves $spec $before $q [lrange $order 0 0]] first_values first
            lassign [after_moves $spec $before $q [list $clock]] clocked_values clocked
            set start [output_value $spec $output $before $q]
            set end   [output_value $spec $output $won_values $won]
            set loss  [output_value $spec $output $lost_values $lost]
            set step  [output_value $spec $output $first_values $first]
            if {$end == $loss} { continue }
            if {$rising} {
                if {$end == $start} { continue }
                if {$step != ($kind eq "setup" ? $start : $end)} { continue }
            } elseif {[output_value $spec $output $clocked_values $clocked] != $start} {
                continue
            }
            set warm [warm_start $spec $before $q $moves]
            if {[llength $warm] == 0} { continue }
            lappend result [dict create before $before q $q pass $won out $end warm $warm moves $moves]
        }
    }
    return $result
}

# The levels of the pins that a constraint runs over, one dict each, or
# one empty dict where it runs over none.
proc ::cellspec::over_levels {constraint} {
    set over [dict get $constraint over]
    if {[llength $over] == 0} {
        return [list {}]
    }
    assignments $over
}

# The constraint that one search of it runs: its when narrowed to the
# levels of the pins it runs over.
proc ::cellspec::narrowed {constraint levels} {
    set terms {}
    if {[dict get $constraint when] ne ""} {
        lappend terms [dict get $constraint when]
    }
    dict for {pin level} $levels {
        lappend terms [expr {$level ? "" : "!"}]$pin
    }
    dict set constraint when [join $terms &]
    dict set constraint over {}
    return $constraint
}

# A name that tells a constraint from the others of its pin: empty for
# the first one on the rising edge, else the edge and its count there.
proc ::cellspec::constraint_tag {spec constraint} {
    set count 0
    foreach entry [dict get $spec constraints] {
        if {$entry eq $constraint} { break }
        if {[dict get $entry pin] eq [dict get $constraint pin]
                && [dict get $entry edge] eq [dict get $constraint edge]} {
            incr count
        }
    }
    set tag [expr {[dict get $constraint edge] eq "falling" ? "_falling" : ""}]
    if {$count > 0} {
        append tag _$count
    }
    return $tag
}

# The state before a pulse of the clock that must store a move of the
# data pin to the level `to`, from its other level: for a high pulse the
# data moved in the low phase, for a low pulse in the high phase. Returns
# before, q, pass, out, warm and moves as races does.
proc ::cellspec::pulse_state {spec pulse level {to 1}} {
    set clock [dict get $pulse clock]
    set data  [dict get $pulse data]
    set output [lindex [outputs $spec] 0]
    set moves [expr {$level eq "high" ? [list $data] : [list $clock $data]}]
    foreach side [assignments [Without [inputs $spec] $clock $data]] {
        set start [dict merge $side [list $data [expr {!$to}] $clock 0]]
        if {![legal_values $spec $start]} { continue }
        foreach q0 [stable_states $spec $start] {
            if {![evaluate [dict get $pulse when] [levels $spec $start $q0]]} { continue }
            lassign [after_moves $spec $start $q0 $moves] before q
            set warm [warm_start $spec $before $q $moves]
            if {[llength $warm] == 0} { continue }
            lassign [after_moves $spec $before $q [list $clock $clock]] after pass
            set old [output_value $spec $output $before $q]
            set new [output_value $spec $output $after $pass]
            if {$old == $new} { continue }
            return [dict create before $before q $q pass $pass out $new warm $warm moves $moves]
        }
    }
    error "cellspec: [dict get $spec name] has no state in which a $level pulse of $clock stores a\
        [expr {$to ? "rise" : "fall"}] of $data"
}

# The state of an input power entry, with the pin low, and a check that
# both of its edges leave every output where it is.
proc ::cellspec::power_state {spec power} {
    set pin  [dict get $power pin]
    set when [dict get $power when]
    if {[dict exists [literals $when] $pin]} {
        error "cellspec: power state \"$when\" of [dict get $spec name] names its own pin $pin"
    }
    lassign [fitting_states $spec "!$pin&$when" "power state"] before wanted
    if {[llength $wanted] != 1} {
        error "cellspec: power state \"$when\" of [dict get $spec name] fits [llength $wanted] stable states"
    }
    set q [lindex $wanted 0]
    lassign [after_moves $spec $before $q [list $pin]] high q_high
    lassign [after_moves $spec $high $q_high [list $pin]] low q_low
    foreach output [outputs $spec] {
        set levels [list [output_value $spec $output $before $q] [output_value $spec $output $high $q_high] \
            [output_value $spec $output $low $q_low]]
        if {[llength [lsort -unique $levels]] != 1} {
            error "cellspec: power state \"$when\" of [dict get $spec name] lets $pin move $output"
        }
    }
    return [dict create before $before q $q]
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
    if {[by_nets $spec]} {
        if {$q ni [stable_states $spec $target]} {
            error "cellspec: no input sequence of [dict get $spec name] reaches [Show $target] with state $q"
        }
        return [list $target]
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

# Key of input values in the order of the pins, whatever the dict's order.
proc ::cellspec::Vector_key {spec values} {
    join [lmap pin [inputs $spec] {dict get $values $pin}] ""
}

proc ::cellspec::Without {list args} {
    lmap item $list {expr {$item in $args ? [continue] : $item}}
}
