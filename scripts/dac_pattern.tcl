#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# dac_pattern.tcl   1-bit pattern of a bandpass modulator
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/dac_pattern.tcl --frequency HZ --period S --first-edge S
#            --amplitude A --length PERIODS --output FILE     (make dac_pattern)

namespace eval dac_pattern {
    variable pi     [expr {acos(-1.0)}]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # DAC edge, as the benches' clock
    variable edge   1e-9

    # option           key
    variable options {
        --frequency    frequency
        --period       period
        --first-edge   first_edge
        --amplitude    amplitude
        --length       length
        --output       output
    }
}

proc dac_pattern::fail {message} {
    puts stderr "dac_pattern: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------------

proc dac_pattern::parse {arguments} {
    variable options
    variable number
    variable edge

    if {[llength $arguments] % 2 != 0} {error "every option takes one value: $arguments"}
    set settings [dict create]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {error "unknown option $option"}
        set key [dict get $options $option]
        if {[dict exists $settings $key]} {error "$option given twice"}
        if {$key ne "output" && ![regexp $number $value]} {error "$option is not a number: $value"}
        dict set settings $key $value
    }
    foreach {option key} $options {
        if {![dict exists $settings $key]} {error "missing $option"}
    }

    dict with settings {}
    if {$output eq ""} {error "empty --output"}
    if {$frequency <= 0} {error "--frequency must be positive: $frequency"}
    if {$period <= $edge} {error "--period must be longer than the 1 ns edge: $period"}
    if {$first_edge <= 0} {error "--first-edge must be after the fall of PD: $first_edge"}
    if {abs($amplitude) > 1} {error "--amplitude beyond full scale: $amplitude"}
    if {![string is digit -strict $length] || $length < 1} {error "--length must be a whole number of periods: $length"}
    return $settings
}

# ------------------------------------------------------------------------------
# modulator
# ------------------------------------------------------------------------------

# Input at the middle of each DAC hold, with the tone starting at the fall of
# PD. The held DAC lags its edge by half a period (45 degrees at fs/4), which
# a continuous-time loop filter makes up, so that the pattern's 10 MHz part
# lies in phase with the input and cancels it at node A.
proc dac_pattern::samples {frequency period first_edge amplitude length} {
    variable pi
    set inputs {}
    for {set index 0} {$index < $length} {incr index} {
        set time [expr {$first_edge + ($index + 0.5) * $period}]
        lappend inputs [expr {$amplitude * sin(2 * $pi * $frequency * $time)}]
    }
    return $inputs
}

# Loop filter -z^-2 / (1 + z^-2), so NTF = 1 + z^-2 and STF = -z^-2. The
# loop starts from rest, with y, v and u zero before the first edge. Returns
# the quantizer inputs and the bits.
proc dac_pattern::modulate {inputs} {
    set states {0.0 0.0}
    set bits   {0 0}
    set past   {0.0 0.0}
    foreach input $inputs {
        set state [expr {-[lindex $states end-1] + [lindex $bits end-1] - [lindex $past end-1]}]
        lappend states $state
        lappend bits [expr {$state >= 0 ? 1 : -1}]
        lappend past $input
    }
    list [lrange $states 2 end] [lrange $bits 2 end]
}

proc dac_pattern::bits {inputs} {
    lindex [modulate $inputs] 1
}

# ------------------------------------------------------------------------------
# include file
# ------------------------------------------------------------------------------

# Points of one side, times from the fall of PD. Sign +1 gives the N side
# (vref + dac_ref * v), -1 the P side.
proc dac_pattern::points {bits period first_edge sign} {
    variable edge
    set level [dict create 1 {{dac_ref}} -1 {{-dac_ref}}]
    set value [dict get $level $sign]
    set points [list [list 0 $value]]
    set index 0
    foreach bit $bits {
        set time [expr {$first_edge + $index * $period}]
        lappend points [list [nanoseconds $time] $value]
        set value [dict get $level [expr {$sign * $bit}]]
        lappend points [list [nanoseconds [expr {$time + $edge}]] $value]
        incr index
    }
    return $points
}

proc dac_pattern::nanoseconds {time} {
    format %.6gn [expr {$time * 1e9}]
}

proc dac_pattern::side {name node points} {
    set lines [list [format "%-9s %-6s %-6s pwl(" $name $node vref]]
    for {set index 0} {$index < [llength $points]} {incr index 4} {
        set row {}
        foreach point [lrange $points $index [expr {$index + 3}]] {
            lappend row [format "%-7s %-11s" {*}$point]
        }
        lappend lines "+ [string trimright [join $row "  "]]"
    }
    lappend lines "+ ) td={pd_fall}"
    join $lines "\n"
}

proc dac_pattern::include {settings} {
    dict with settings {}
    set bits [bits [samples $frequency $period $first_edge $amplitude $length]]
    set rule "* [string repeat - 78]"
    set ns [expr {$period * 1e9}]

    set lines [list $rule "* dac_pattern.sp   1-bit DAC pattern of the bandpass modulator" $rule ""]
    lappend lines \
        "* Generated by scripts/dac_pattern.tcl through make dac_pattern. Do not edit." \
        "" \
        "* The pattern is the modulator with NTF = 1 + z^-2 driven by a [format %g [expr {$frequency / 1e6}]] MHz tone" \
        "* of amplitude [format %g $amplitude] of full scale that starts at the fall of PD. Times are from" \
        "* the fall of PD, the first edge [format %g [expr {$first_edge * 1e9}]] ns after it and one every [format %g $ns] ns. Up to" \
        "* the first edge the DAC holds the bit of the modulator's rest state, v = +1" \
        "* from y = 0. The including deck defines dac_ref and pd_fall." \
        ""

    # bits
    lappend lines "* bits from the first edge, + for v = +1"
    set marks [string map {-1 - 1 +} [join $bits ""]]
    for {set index 0} {$index < [string length $marks]} {incr index 44} {
        lappend lines "* [string range $marks $index [expr {$index + 43}]]"
    }
    lappend lines ""

    # P side vref - dac_ref * v, N side vref + dac_ref * v
    lappend lines [side vdacp dacp [points $bits $period $first_edge -1]] ""
    lappend lines [side vdacn dacn [points $bits $period $first_edge 1]]
    return "[join $lines "\n"]\n"
}

proc dac_pattern::run {arguments} {
    if {[catch {parse $arguments} settings]} {fail $settings}
    set text [include $settings]
    set output [dict get $settings output]
    if {[catch {
        set handle [open $output w]
        puts -nonewline $handle $text
        close $handle
    } message]} {fail $message}
    puts "$output written"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dac_pattern::run $argv
}
