#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# tune.tcl   trim search of the centre-frequency code
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/tune.tcl                  run under the sign-off tool
#        tclsh scripts/tune.tcl --node-cap CAP   the same, CAP more on nodes A and B
#        tclsh scripts/tune.tcl --log FILE       judge an ngspice log already made
#
# Under the sign-off tool the script writes one deck that measures the centre
# frequency at each of the 32 codes of both bands, runs ngspice, and picks the
# setting nearest to 10 MHz.

namespace eval tune {
    variable target_mhz 10.0
    variable codes      32
    variable bands      2
}

proc tune::fail {message} {
    puts stderr "tune: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

proc tune::deck {root header netlist {node_cap ""}} {
    variable codes
    variable bands
    set lines [list "Baures trim search" \
        ".include $header" \
        ".include $netlist" \
        ".param code=0" \
        ".param band=0" \
        ".param input_ac=1" \
        ".include $root/spice/baures_analog.spice" \
        ".include $root/benches/lib/resonator_bench.sp" \
        ".include $root/benches/lib/boost_replica.sp" \
        "xdut vdd 0 inp inn sump sumn outp outn outp outn cmg cmg" \
        "+ code0 code1 code2 code3 code4 band vboost pd ben cen rel baures_analog"]
    if {$node_cap ne ""} {
        lappend lines \
            "cnode_sump sump    0 $node_cap" \
            "cnode_sumn sumn    0 $node_cap" \
            "cnode_bp   xdut.bp 0 $node_cap" \
            "cnode_bn   xdut.bn 0 $node_cap"
    }
    lappend lines \
        ".save v(outp) v(outn) v(rboost)" \
        ".control" \
        "set num_threads=1" \
        "tran 0.2n 600n" \
        "meas tran vboost_v min v(rboost) from=450n to=600n" \
        "set boost = \$&vboost_v"
    for {set band 0} {$band < $bands} {incr band} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines \
                "alterparam band = $band" \
                "alterparam code = $code" \
                "reset" \
                "alter vbst dc = \$boost" \
                "ac lin 841 4e6 25e6" \
                "let response = mag(v(outp) - v(outn))" \
                "let edge = vecmax(response) / sqrt(2)" \
                "meas ac f_low when response = edge rise=1" \
                "meas ac f_high when response = edge fall=1" \
                "let f0 = sqrt(f_low * f_high) / 1e6" \
                "echo \"f0_band_${band}_code_$code = \$&f0\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

proc tune::simulate {{node_cap ""}} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {fail "$name is not set: run under the sign-off tool or give --log"}
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set path [file join $::env(SIGNOFF_DIR) tune.sp]
    set handle [open $path w]
    puts $handle [deck $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $node_cap]
    close $handle

    set log [file join $::env(SIGNOFF_DIR) tune.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed: $message (see $log)"
    }
    return $log
}

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

# One list of 32 frequencies a band. Raises an error on a missing, failed or
# garbled log.
proc tune::read_log {path} {
    variable codes
    variable bands
    if {![file readable $path]} {error "cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line] || [regexp {failed!} $line]} {error "ngspice: [string trim $line]"}
    }
    set table {}
    for {set band 0} {$band < $bands} {incr band} {
        set frequencies {}
        for {set code 0} {$code < $codes} {incr code} {
            set found [regexp -all -inline -line "^f0_band_${band}_code_$code = (.*)\$" $text]
            if {[llength $found] != 2} {error "no single centre frequency for band $band, code $code"}
            set value [string trim [lindex $found 1]]
            if {![string is double -strict $value] || $value <= 0} {
                error "band $band, code $code: '$value' is not a frequency"
            }
            lappend frequencies $value
        }
        lappend table $frequencies
    }
    return $table
}

# range and steps of one band
proc tune::band_span {frequencies} {
    set worst_step 0.0
    set monotonic 1
    for {set code 1} {$code < [llength $frequencies]} {incr code} {
        set previous [lindex $frequencies [expr {$code - 1}]]
        set value [lindex $frequencies $code]
        set step [expr {100.0 * abs($previous - $value) / $previous}]
        if {$step > $worst_step} {set worst_step $step}
        if {$value >= $previous} {set monotonic 0}
    }
    set highest [tcl::mathfunc::max {*}$frequencies]
    set lowest  [tcl::mathfunc::min {*}$frequencies]
    return [list [expr {100.0 * ($highest / $lowest - 1.0)}] $worst_step $monotonic]
}

# The range is that of the 5-bit bank with BAND low. The spare is how far
# 10 MHz lies inside the span of both bands, at its nearer end.
proc tune::search {table} {
    variable target_mhz
    set best_band 0
    set best_code 0
    set best_mhz [lindex $table 0 0]
    set worst_step 0.0
    set monotonic 1
    for {set band 0} {$band < [llength $table]} {incr band} {
        set frequencies [lindex $table $band]
        for {set code 0} {$code < [llength $frequencies]} {incr code} {
            set value [lindex $frequencies $code]
            if {abs($value - $target_mhz) < abs($best_mhz - $target_mhz)} {
                set best_band $band
                set best_code $code
                set best_mhz $value
            }
        }
        lassign [band_span $frequencies] range step steady
        if {$band == 0} {set range_pct $range}
        set worst_step [expr {max($worst_step, $step)}]
        set monotonic [expr {$monotonic && $steady}]
    }
    set every [concat {*}$table]
    set highest [tcl::mathfunc::max {*}$every]
    set lowest  [tcl::mathfunc::min {*}$every]
    set spare [expr {100.0 * min($highest / $target_mhz - 1.0, 1.0 - $lowest / $target_mhz)}]
    set frequencies [lindex $table $best_band]
    set last [expr {[llength $frequencies] - 1}]
    set overlap [expr {100.0 * ([lindex $table end 0] / [lindex $table 0 end] - 1.0)}]
    return [dict create \
        best_band      $best_band \
        best_code      $best_code \
        monotonic      $monotonic \
        f0_best_mhz    $best_mhz \
        f0_error_pct   [expr {100.0 * abs($best_mhz - $target_mhz) / $target_mhz}] \
        range_pct      $range_pct \
        span_spare_pct $spare \
        overlap_pct    $overlap \
        step_max_pct   $worst_step \
        f0_below_mhz   [lindex $frequencies [expr {min($best_code + 1, $last)}]] \
        f0_above_mhz   [lindex $frequencies [expr {max($best_code - 1, 0)}]]]
}

proc tune::report {arguments} {
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--log"} {
        set log [lindex $arguments 1]
    } elseif {[llength $arguments] == 0} {
        set log [simulate]
    } elseif {[llength $arguments] == 2 && [lindex $arguments 0] eq "--node-cap"} {
        set node_cap [lindex $arguments 1]
        if {![regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?[fp]?$} $node_cap]} {
            fail "--node-cap: '$node_cap' is not a capacitance"
        }
        set log [simulate $node_cap]
    } else {
        fail "usage: tune.tcl \[--node-cap CAP | --log FILE\]"
    }
    if {[catch {read_log $log} table]} {fail $table}
    set result [search $table]
    foreach key {best_band best_code monotonic} {puts "$key = [dict get $result $key]"}
    foreach key {f0_best_mhz f0_error_pct range_pct span_spare_pct overlap_pct step_max_pct
                 f0_below_mhz f0_above_mhz} {
        puts [format "%s = %.4f" $key [dict get $result $key]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tune::report $argv
}
