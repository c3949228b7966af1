# ------------------------------------------------------------------------------
# test_stage_fit.tcl   known answers for the stage pole and zero fit
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# Figures of the fit of one or more cases; where a key is printed more than
# once, the last value stands.
proc fit {names args} {
    set output [exec tclsh [file join $::root scripts stage_fit.tcl] {*}$args \
                    {*}[lmap name $names {file join $::cases $name}] 2>@1]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set result $key $value}
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc refused {path args} {
    expr {[catch {exec tclsh [file join $::root scripts stage_fit.tcl] {*}$args $path 2>@1}] != 0}
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

test known-gains {gains and signs come back from a known amplifier} -body {
    set r [fit stage_known.dat]
    lmap key {a1 a2 a3 a4 f1 f2 f3} value {-10 5 4 -6 -2 -1.5 -0.6} {
        near [dict get $r $key] $value [expr {0.001 * abs($value)}]
    }
} -result {1 1 1 1 1 1 1}

test known-poles {poles in MHz come back from a known amplifier} -body {
    set r [fit stage_known.dat]
    lmap key {p1_mhz p2_mhz p3_mhz p4_mhz} value {300 20 400 15} {
        near [dict get $r $key] $value [expr {0.001 * $value}]
    }
} -result {1 1 1 1}

test known-zeros {a right-half-plane zero and a complex pair} -body {
    set r [fit stage_known.dat]
    list [near [dict get $r z1_mhz] -5842.5 1.0] [near [dict get $r z2_mhz] 927.5 0.5] \
         [near [dict get $r z2_imag_mhz] 883.8 0.5]
} -result {1 1 1}

test cancelled {zeros placed on p2, p3 and p4 give no error} -body {
    set r [fit stage_cancelled.dat]
    list [expr {[dict get $r zero_error_pct] < 0.001}] [near [dict get $r p2_mhz] 20 0.02]
} -result {1 1}

test detuned {doubling f2 moves the zeros off p2 and p4} -body {
    set r [fit stage_detuned.dat]
    list [near [dict get $r zero_error_p3_pct] 11.41 0.05] [near [dict get $r zero_error_p4_pct] 33.33 0.05] \
         [expr {[dict get $r zero_error_pct] > 1000}]
} -result {1 1 1}

# The series branch makes the output 1558.8 Ohm and 11.485 MHz at 10 MHz,
# while the zeros stay where stage_cancelled.dat puts them.
test output-band {the output is fitted at its admittance in the band} -body {
    set r [fit stage_network.dat --band 9.99e6 1.001e7]
    list [near [dict get $r p4_mhz] 11.485 0.01] [near [dict get $r a4] -4.676 0.005] \
         [near [dict get $r zero_error_p4_pct] 30.60 0.1] [expr {[dict get $r zero_error_p2_pct] < 0.001}]
} -result {1 1 1 1}

test output-band-inner {the band leaves the inner nodes' fit alone} -body {
    set whole [fit stage_cancelled.dat]
    set banded [fit stage_cancelled.dat --band 9e6 1.1e7]
    lmap key {p1_mhz p2_mhz p3_mhz p4_mhz zero_error_pct} {
        near [dict get $banded $key] [dict get $whole $key] 1e-3
    }
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------------
# inputs that must be refused
# ------------------------------------------------------------------------------

test missing-file {a missing sweep fails} -body {
    refused [file join $cases no_such_stages.dat]
} -result 1

test short-row {a row with a missing column fails} -body {
    refused [file join $cases stage_short_row.dat]
} -result 1

test garbled-value {a value that is no number fails} -body {
    refused [file join $cases stage_garbled.dat]
} -result 1

test empty-band {a band with no point of the sweep fails} -body {
    refused [file join $cases stage_known.dat] --band 1.01e7 1.02e7
} -result 1

test reversed-band {a band whose ends fall fails} -body {
    refused [file join $cases stage_known.dat] --band 2e7 1e7
} -result 1

test garbled-band {a band end that is no number fails} -body {
    refused [file join $cases stage_known.dat] --band 1e7 ten
} -result 1

# ------------------------------------------------------------------------------
# several settings: the last line is the worst zero error of them all
# ------------------------------------------------------------------------------

test settings-worst-last {the detuned sweep's error is the last line, read after the cancelled one} -body {
    set worst [dict get [fit {stage_cancelled.dat stage_detuned.dat}] zero_error_pct]
    list [expr {$worst > 1000}] [near $worst [dict get [fit stage_detuned.dat] zero_error_pct] 0.5]
} -result {1 1}

test settings-worst-first {the same worst when the detuned sweep comes first} -body {
    set worst [dict get [fit {stage_detuned.dat stage_cancelled.dat}] zero_error_pct]
    list [expr {$worst > 1000}] [near $worst [dict get [fit stage_detuned.dat] zero_error_pct] 0.5]
} -result {1 1}

test settings-garbled {a garbled sweep among the settings fails} -body {
    refused [file join $cases stage_garbled.dat] [file join $cases stage_cancelled.dat]
} -result 1

test settings-missing {a missing sweep among the settings fails} -body {
    refused [file join $cases no_such.dat] [file join $cases stage_cancelled.dat]
} -result 1

cleanupTests
