# ----------------------------------------------------------------------
# settings.test   Simulator settings against their reference
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char settings.tcl]

# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

test settings-compare-1.1 {a time passes within 1 ps or within 0.5%} -body {
    lmap values {{0.1009} {1.0049} {0.3012}} {lindex [settings::compare time {0.1} $values] 2}
} -result {1 0 0}

test settings-compare-1.2 {a time just past both limits fails, just inside one passes} -body {
    list [lindex [settings::compare time {0.1} {0.1011}] 2] \
        [lindex [settings::compare time {1.0} {1.0049}] 2] \
        [lindex [settings::compare time {1.0} {1.0051}] 2] \
        [lindex [settings::compare time {1.0} {0.9949}] 2]
} -result {0 1 0 0}

test settings-compare-1.3 {energies and capacitances pass within 1%, leakage within 2%} -body {
    list [lindex [settings::compare energy {0.05} {0.0504}] 2] \
        [lindex [settings::compare energy {0.05} {0.0506}] 2] \
        [lindex [settings::compare capacitance {0.008} {0.00792}] 2] \
        [lindex [settings::compare capacitance {0.008} {0.00791}] 2] \
        [lindex [settings::compare leakage {700.0} {713.0}] 2] \
        [lindex [settings::compare leakage {700.0} {715.0}] 2]
} -result {1 0 1 0 1 0}

test settings-compare-1.4 {a search passes within one bisection step and fails past it} -body {
    list [lindex [settings::compare search {0.359114} {0.367317} 0.0082031] 2] \
        [lindex [settings::compare search {0.359114} {0.3674} 0.0082031] 2] \
        [lindex [settings::compare search {0.359114} {0.350829} 0.0082031] 2]
} -result {1 0 0}

test settings-compare-1.5 {the worst entry is reported whichever comes first} -body {
    lmap pair {{{1.0 2.0} {1.001 2.01}} {{2.0 1.0} {2.01 1.001}}} {
        lmap value [lrange [settings::compare energy {*}$pair] 0 1] {format %.4f $value}
    }
} -result {{0.0100 0.0050} {0.0100 0.0050}}

test settings-compare-1.5b {the worst entry is the one nearest its limit, not the largest difference} -body {
    lmap value [lrange [settings::compare time {1.0 0.1} {1.004 0.1009}] 0 1] {format %.4f $value}
} -result {0.0009 0.0090}

test settings-compare-1.6 {one failing entry fails the figure in either place} -body {
    list [lindex [settings::compare energy {1.0 2.0} {1.02 2.0}] 2] \
        [lindex [settings::compare energy {2.0 1.0} {2.0 1.02}] 2]
} -result {0 0}

test settings-compare-1.7 {figures of unequal length fail} -body {
    settings::compare time {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*unequal or no length, 2 and 1*}

test settings-compare-1.8 {empty figures fail} -body {
    settings::compare time {} {}
} -returnCodes error -match glob -result {*unequal or no length*}

test settings-compare-1.9 {a reference of zero passes only an equal value} -body {
    list [lindex [settings::compare energy {0.0} {0.0}] 2] [lindex [settings::compare energy {0.0} {1e-9}] 2]
} -result {1 0}

# ----------------------------------------------------------------------
# Jobs and references
# ----------------------------------------------------------------------

test settings-figures-2.1 {a job of no known kind fails} -body {
    settings::figures {} {kind other dir /x/other} {} tt
} -returnCodes error -match glob -result {*kind other, which has no figures*}

test settings-step-2.3 {the ceilings of a deck are read in ps, least and most} -body {
    list [settings::Step_of {deck "tran 0.01n 2n 0 0.01n\ntran 0.04n 8n 0 0.04n\n"}] \
        [settings::Step_of {deck "tran 10p 20003n 0 100n\n"}] \
        [settings::Step_of {deck "* none\n"}]
} -result {10-40 100000 default}

cleanupTests
