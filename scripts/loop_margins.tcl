#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loop_margins.tcl   phase and gain margins of sampled loop gains
# ------------------------------------------------------------------------------
#
# usage: tclsh loop_margins.tcl LABEL=FILE ...
# Each FILE holds rows of frequency, Re T and Im T (ngspice wrdata, with its
# header line; lines starting with * are skipped). The figures of every file
# are printed under its label, and the worst over all files under bare names.

source [file join [file dirname [info script]] sweep.tcl]

namespace eval margins {}

proc margins::fail {message} {
    puts stderr "loop_margins: $message"
    exit 1
}

proc margins::wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped < 0} {set wrapped [expr {$wrapped + 360.0}]}
    return [expr {$wrapped - 180.0}]
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

proc margins::read_loop {path} {
    if {[catch {sweep::read $path 3} rows]} {fail $rows}
    return $rows
}

# ------------------------------------------------------------------------------
# margins of one loop
# ------------------------------------------------------------------------------

proc margins::measure {rows} {
    set pi [expr {acos(-1.0)}]
    set degree [expr {180.0 / $pi}]

    # magnitude, continuous phase, and the phase of 1 + T
    set previous ""
    set turn 0.0
    set phase_prior ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * $degree}]
        if {$previous ne ""} {
            set step [wrap [expr {$phase - [lindex $previous 2]}]]
            set phase [expr {[lindex $previous 3] + $step}]
        }
        set return [expr {atan2($imaginary, 1.0 + $real) * $degree}]
        if {$phase_prior ne ""} {
            set turn [expr {$turn + [wrap [expr {$return - $phase_prior}]]}]
        }
        set phase_prior $return
        set previous [list $frequency $magnitude [expr {atan2($imaginary, $real) * $degree}] $phase]
        lappend points $previous
    }

    set phase_margins {}
    set gain_margins {}
    set every_crossing {}
    set crossover 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 w0 p0
        lassign [lindex $points $index] f1 m1 w1 p1

        # unity crossings, interpolated in log frequency and log magnitude
        if {($m0 - 1.0) * ($m1 - 1.0) < 0 || ($m1 == 1.0 && $m0 != 1.0)} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set phase [wrap [expr {$p0 + $share * ($p1 - $p0)}]]
            set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set margin [expr {180.0 - abs($phase)}]
            if {[llength $phase_margins] == 0 || $margin < [tcl::mathfunc::min {*}$phase_margins]} {
                set worst_crossing $crossover
            }
            lappend phase_margins $margin
        }

        # -180 degree crossings of the continuous phase
        set k0 [expr {floor(($p0 + 180.0) / 360.0)}]
        set k1 [expr {floor(($p1 + 180.0) / 360.0)}]
        if {$k0 != $k1} {
            set edge [expr {360.0 * max($k0, $k1) - 180.0}]
            set share [expr {($edge - $p0) / ($p1 - $p0)}]
            set magnitude [expr {exp(log($m0) + $share * (log($m1) - log($m0)))}]
            lappend every_crossing [expr {-20.0 * log10($magnitude)}]
            if {$magnitude < 1.0} {
                lappend gain_margins [expr {-20.0 * log10($magnitude)}]
            }
        }
    }
    if {[llength $phase_margins] == 0} {
        fail "the loop gain never crosses unity in the sweep"
    }
    if {[lindex $points end 1] >= 1.0} {
        fail "the loop gain is still above unity at the end of the sweep"
    }

    # Where no -180 degree crossing lies below unity in the sweep, the margin
    # is given as that of the last point, a bound for any crossing beyond it.
    if {[llength $gain_margins] == 0} {
        lappend gain_margins [expr {-20.0 * log10([lindex $points end 1])}]
    }

    # Clockwise turns of 1 + T about the origin over the whole Nyquist
    # contour, which is twice the positive-frequency half.
    set encirclements [expr {round(-2.0 * $turn / 360.0)}]

    # An unstable loop is judged at every -180 degree crossing, those above
    # unity too, so that its gain margin fails with its phase margin.
    if {$encirclements != 0 && [llength $every_crossing]} {
        set gain_margins $every_crossing
    }

    return [list [tcl::mathfunc::min {*}$phase_margins] [tcl::mathfunc::min {*}$gain_margins] \
                 $encirclements [expr {$crossover / 1e6}] [llength $phase_margins] \
                 [expr {$worst_crossing / 1e6}]]
}

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

proc margins::report {arguments} {
    if {[llength $arguments] == 0} {fail "usage: loop_margins.tcl LABEL=FILE ..."}
    set worst_phase ""
    set worst_gain ""
    set worst_turns 0
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> label path]} {fail "'$argument' is not LABEL=FILE"}
        lassign [measure [read_loop $path]] phase gain turns crossover count worst_crossing
        if {$turns != 0} {set phase -180.0}
        puts [format "pm_deg_%s = %.3f" $label $phase]
        puts [format "pm_mhz_%s = %.3f" $label $worst_crossing]
        puts [format "gm_db_%s = %.3f" $label $gain]
        puts [format "encirclements_%s = %d" $label $turns]
        puts [format "crossover_mhz_%s = %.3f" $label $crossover]
        puts [format "unity_crossings_%s = %d" $label $count]
        if {$worst_phase eq "" || $phase < $worst_phase} {set worst_phase $phase}
        if {$worst_gain eq "" || $gain < $worst_gain} {set worst_gain $gain}
        if {abs($turns) > abs($worst_turns)} {set worst_turns $turns}
    }
    puts [format "pm_deg = %.3f" $worst_phase]
    puts [format "gm_db = %.3f" $worst_gain]
    puts [format "encirclements = %d" $worst_turns]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    margins::report $argv
}
