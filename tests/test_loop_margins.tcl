# ------------------------------------------------------------------------------
# test_loop_margins.tcl   known answers for the loop-margin measurement
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc margins {args} {
    set command [list tclsh [file join $::root scripts loop_margins.tcl]]
    foreach pair $args {
        lassign [split $pair =] label name
        lappend command "$label=[file join $::cases $name]"
    }
    set result [dict create]
    foreach line [split [exec {*}$command] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set result $key $value}
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc refused {args} {
    set command [list tclsh [file join $::root scripts loop_margins.tcl] {*}$args]
    expr {[catch {exec {*}$command 2>@1}] != 0}
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

test single-pole {one pole: 90 degrees, no -180 crossing} -body {
    set r [margins a=single_pole.dat]
    list [near [dict get $r pm_deg] 90.06 0.2] [expr {[dict get $r gm_db] > 60}] \
         [dict get $r encirclements] [near [dict get $r crossover_mhz_a] 1.0 0.02]
} -result {1 1 0 1}

test three-pole-k4 {three poles, gain 4: 27.1 degrees and 6.02 dB} -body {
    set r [margins a=three_pole_k4.dat]
    list [near [dict get $r pm_deg] 27.14 0.3] [near [dict get $r gm_db] 6.02 0.05]
} -result {1 1}

test three-pole-k2 {three poles, gain 2: 67.6 degrees and 12.04 dB} -body {
    set r [margins a=three_pole_k2.dat]
    list [near [dict get $r pm_deg] 67.6 0.3] [near [dict get $r gm_db] 12.04 0.05]
} -result {1 1}

# ------------------------------------------------------------------------------
# resonator loop with its notch below unity
# ------------------------------------------------------------------------------

# The loop bench's gain at ss_cold_rc_low, BAND high, code 31 on revision
# da3bde6 misses the specification's 45 degrees at the notch's lower crossing.
# On the 40-per-decade grid that the bench first used, the same loop reads
# about 5 degrees better.
set notch [file join $cases loop_notch_ss_cold_rc_low.dat]

source [file join $root scripts sweep.tcl]

proc thinned {path} {
    set rows [sweep::read $path 3]

    # ngspice's ac dec 40 1e4 20e9 takes 252 equal steps in log frequency
    set kept {}
    for {set k 0} {$k <= 252} {incr k} {
        set target [expr {1e4 * pow(2e6, $k / 252.0)}]
        set best ""
        foreach row $rows {
            set distance [expr {abs([lindex $row 0] - $target)}]
            if {$best eq "" || $distance < $best} {
                set best $distance
                set nearest $row
            }
        }
        if {[lindex $kept end] ne $nearest} {lappend kept $nearest}
    }
    return [makeFile [join $kept "\n"] loop_notch_thinned.dat]
}

test notch-fine {the notch's lower crossing misses 45 degrees} -body {
    set r [margins a=[file tail $notch]]
    list [near [dict get $r pm_deg] 44.64 0.05] [expr {[dict get $r pm_deg] < 45.0}] \
         [dict get $r unity_crossings_a] [near [dict get $r gm_db] 19.14 0.05]
} -result {1 1 3 1}

test notch-worst-crossing {the worst margin is placed at the notch, not at the last crossing} -body {
    set r [margins a=[file tail $notch]]
    list [near [dict get $r pm_mhz_a] 9.88 0.01] [near [dict get $r crossover_mhz_a] 721.8 0.5]
} -result {1 1}

test single-crossing {one crossing places the margin and the crossover together} -body {
    set r [margins a=single_pole.dat]
    list [near [dict get $r pm_mhz_a] 1.0 0.02] [near [dict get $r pm_mhz_a] [dict get $r crossover_mhz_a] 1e-9]
} -result {1 1}

test notch-coarse {on a 40-per-decade grid the same loop reads 49.4 degrees} -body {
    set r [margins a=[thinned $notch]]
    list [near [dict get $r pm_deg] 49.4 0.1] [dict get $r unity_crossings_a]
} -result {1 3}

# ------------------------------------------------------------------------------
# worst of several loops, both orders
# ------------------------------------------------------------------------------

test worst-forward {the worse loop listed second} -body {
    set r [margins a=three_pole_k2.dat b=three_pole_k4.dat]
    list [near [dict get $r pm_deg] 27.14 0.3] [near [dict get $r gm_db] 6.02 0.05] \
         [near [dict get $r pm_deg_a] 67.6 0.3]
} -result {1 1 1}

test worst-reverse {the worse loop listed first} -body {
    set r [margins a=three_pole_k4.dat b=three_pole_k2.dat]
    list [near [dict get $r pm_deg] 27.14 0.3] [near [dict get $r gm_db] 6.02 0.05] \
         [near [dict get $r pm_deg_b] 67.6 0.3]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# unstable loops
# ------------------------------------------------------------------------------

test unstable-three-pole {gain 10 encircles -1 twice and fails both margins} -body {
    set r [margins a=three_pole_k10.dat]
    list [dict get $r encirclements] [dict get $r pm_deg] [expr {[dict get $r gm_db] < 0}]
} -result {2 -180.000 1}

test unstable-wrapped {a -242 degree crossing does not read as a 62 degree margin} -body {
    set r [margins a=four_pole_k40.dat]
    list [dict get $r encirclements] [dict get $r pm_deg]
} -result {2 -180.000}

test unstable-among-stable {one unstable loop fails the worst figure} -body {
    set r [margins a=three_pole_k2.dat b=three_pole_k10.dat]
    list [dict get $r encirclements] [dict get $r pm_deg]
} -result {2 -180.000}

# ------------------------------------------------------------------------------
# inputs that must be refused
# ------------------------------------------------------------------------------

test missing-file {a missing file fails} -body {
    refused a=[file join $cases no_such_loop.dat]
} -result 1

test garbled-line {a garbled line fails} -body {
    refused a=[file join $cases loop_garbled.dat]
} -result 1

test too-short {a sweep of three points fails} -body {
    refused a=[file join $cases loop_short.dat]
} -result 1

test no-arguments {no loop at all fails} -body {
    refused
} -result 1

test no-unity {a sweep that ends above unity fails} -body {
    refused a=[file join $cases loop_above_unity.dat]
} -result 1

cleanupTests
