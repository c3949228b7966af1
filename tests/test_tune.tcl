# ------------------------------------------------------------------------------
# test_tune.tcl   known answers for the trim search
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc tune {name} {
    set output [exec tclsh [file join $::root scripts tune.tcl] --log [file join $::cases $name] 2>@1]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set result $key $value}
    }
    return $result
}

proc refused {name} {
    expr {[catch {exec tclsh [file join $::root scripts tune.tcl] --log [file join $::cases $name] 2>@1}] != 0}
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

test linear-best {a linear sweep: BAND low, code 20, 0.2% error, 55.56% range} -body {
    set r [tune tune_linear.log]
    list [dict get $r best_band] [dict get $r best_code] [dict get $r f0_error_pct] \
         [dict get $r range_pct] [dict get $r monotonic]
} -result {0 20 0.2000 55.5556 1}

test band-high {the best setting is in BAND high} -body {
    set r [tune tune_band_high.log]
    list [dict get $r best_band] [dict get $r best_code] [dict get $r f0_best_mhz] [dict get $r range_pct]
} -result {1 8 10.0100 30.3922}

test band-low {the best setting is in BAND low, with BAND high just past it} -body {
    set r [tune tune_band_low.log]
    list [dict get $r best_band] [dict get $r best_code] [dict get $r f0_best_mhz]
} -result {0 10 9.9900}

test spare-high-end {the spare is set by the upper end of the span} -body {
    set r [tune tune_linear.log]
    list [dict get $r span_spare_pct] [dict get $r overlap_pct]
} -result {30.2000 13.5006}

test spare-low-end {the spare is set by the lower end of the span} -body {
    dict get [tune tune_band_high.log] span_spare_pct
} -result 22.9000

test nearest-below {the nearest code lies below the target} -body {
    set r [tune tune_nearest_below.log]
    list [dict get $r best_code] [dict get $r f0_best_mhz] [dict get $r f0_error_pct]
} -result {17 9.9700 0.3000}

test nearest-above {the nearest code lies above the target} -body {
    set r [tune tune_nearest_above.log]
    list [dict get $r best_code] [dict get $r f0_best_mhz] [dict get $r f0_error_pct]
} -result {16 10.0300 0.3000}

test neighbours {the neighbours of the best code are printed} -body {
    set r [tune tune_linear.log]
    list [dict get $r f0_above_mhz] [dict get $r f0_below_mhz]
} -result {10.1700 9.8700}

# ------------------------------------------------------------------------------
# inputs that must be refused
# ------------------------------------------------------------------------------

test missing-code {a code with no centre frequency fails} -body {
    refused tune_missing_code.log
} -result 1

test missing-band {a log of one band fails} -body {
    refused tune_missing_band.log
} -result 1

test garbled-value {an empty value fails} -body {
    refused tune_garbled.log
} -result 1

test ngspice-error {a failed measure fails} -body {
    refused tune_ngspice_error.log
} -result 1

test missing-log {a missing log fails} -body {
    refused no_such_tune.log
} -result 1

test no-environment {outside the sign-off tool, with no log, it fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {unset ::env($name)}
    set failed [catch {exec tclsh [file join $::root scripts tune.tcl] 2>@1}]
    array set ::env $saved
    set failed
} -result 1

# ------------------------------------------------------------------------------
# added node capacitance
# ------------------------------------------------------------------------------

source [file join $root scripts tune.tcl]

test node-cap-deck {the option puts the capacitance on nodes A and B of both halves} -body {
    lsearch -all -inline -glob [split [tune::deck /root header.spice cells.spice 50f] "\n"] "cnode_*"
} -result {{cnode_sump sump    0 50f} {cnode_sumn sumn    0 50f} {cnode_bp   xdut.bp 0 50f} {cnode_bn   xdut.bn 0 50f}}

test node-cap-default {without the option the deck adds nothing} -body {
    set lines [split [tune::deck /root header.spice cells.spice] "\n"]
    list [llength [lsearch -all -glob $lines "cnode_*"]] [llength $lines]
} -result {0 723}

test node-cap-garbled {a value that is no capacitance fails before any run} -body {
    list [catch {exec tclsh [file join $::root scripts tune.tcl] --node-cap fifty 2>@1} output] \
         [string match "*'fifty' is not a capacitance*" $output]
} -result {1 1}

test node-cap-missing {the option with no value fails} -body {
    expr {[catch {exec tclsh [file join $::root scripts tune.tcl] --node-cap 2>@1}] != 0}
} -result 1

cleanupTests
