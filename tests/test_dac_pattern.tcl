# ------------------------------------------------------------------------------
# test_dac_pattern.tcl   known answers for the modulator's DAC pattern
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] baures_test_dac_pattern_[pid]]
file mkdir $work
source [file join $root scripts dac_pattern.tcl]

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# in-phase and quadrature parts against the input's own sine
proc tone {values frequency period first_edge} {
    set sine   0.0
    set cosine 0.0
    set index  0
    foreach value $values {
        set phase [expr {2 * $::pi * $frequency * ($first_edge + $index * $period)}]
        set sine   [expr {$sine + $value * sin($phase)}]
        set cosine [expr {$cosine + $value * cos($phase)}]
        incr index
    }
    set count [llength $values]
    list [expr {2 * $sine / $count}] [expr {2 * $cosine / $count}]
}

# periodogram power over bins first..last
proc band {values first last} {
    set count [llength $values]
    set total 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set step [expr {2 * $::pi * $bin / $count}]
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set real      [expr {$real + $value * cos($step * $index)}]
            set imaginary [expr {$imaginary - $value * sin($step * $index)}]
            incr index
        }
        set total [expr {$total + ($real * $real + $imaginary * $imaginary) / ($count * $count)}]
    }
    return $total
}

# |NTF|^2 = 4 cos^2(w) summed over the same bins
proc model_band {count first last} {
    set total 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set total [expr {$total + 4 * cos(2 * $::pi * $bin / $count) ** 2}]
    }
    return $total
}

proc decibels {ratio} {
    expr {10 * log10($ratio)}
}

proc pattern {amplitude length} {
    dac_pattern::bits [dac_pattern::samples 10e6 25e-9 23e-9 $amplitude $length]
}

proc arguments {output} {
    list --frequency 10e6 --period 25e-9 --first-edge 23e-9 --amplitude 1.0 --length 88 --output $output
}

proc refused {args} {
    set output [file join $::work refused.sp]
    file delete $output
    set status [catch {exec tclsh [file join $::root scripts dac_pattern.tcl] {*}$args 2>@1} message]
    list $status [file exists $output] [string match "dac_pattern: *" $message]
}

# source lines of one side: the points and what follows the closing bracket
proc side {text name} {
    if {![regexp "\n$name +(\\S+) +(\\S+) +pwl\\((\[^)\]*)\\)(\[^\n\]*)" $text -> plus minus body after]} {
        error "no source $name"
    }
    list $plus $minus [regexp -all -inline {[^\s+]\S*} $body] [string trim $after]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# modulator
# ------------------------------------------------------------------------------

# From rest y[0] = y[1] = 0, so v = +1, then y[2] = y[3] = -0 + 1 - 0 = 1 and
# y[4] = y[5] = -1 + 1 = 0: y repeats 0 0 1 1 and every bit is +1.
test idle {no input: the idle pattern, states 0 0 1 1 repeating} -body {
    lassign [dac_pattern::modulate [lrepeat 8 0.0]] states bits
    list $bits [lmap state $states {format %g $state}]
} -result {{1 1 1 1 1 1 1 1} {0 0 1 1 0 0 1 1}}

# The loop filter has no gain at DC, H(1) = -1/2, so the loop does not track
# a DC input. From rest y alternates between 0 and 1 - c in each phase, and
# the pattern stays the idle one whatever the sign of c.
test dc-unseen {a DC input of either sign leaves the idle pattern, mean 1} -body {
    lmap level {0.5 -0.5} {
        set bits [dac_pattern::bits [lrepeat 400 $level]]
        list [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}] \
             [lmap part [tone $bits 10e6 25e-9 23e-9] {expr {abs($part) < 1e-12}}]
    }
} -result {{1.0 {1 1}} {1.0 {1 1}}}

test tone-sixteen {first bits of the full-scale 10 MHz pattern} -body {
    pattern 1.0 16
} -result {1 1 1 1 1 -1 -1 1 1 -1 -1 1 1 1 -1 1}

# The loop gives v - u = y[n] + y[n+2], whose fs/4 bin over whole periods
# telescopes to 2 (|y[N]| + |y[N+1]|) / N, under 0.004 here with |y| below 2.
# The input is sampled at the middle of each hold, 35.5 ns after the fall.
test tone-in-phase {the 10 MHz part of the pattern is the input, amplitude and phase} -body {
    lmap amplitude {1.0 0.5 -0.5} {
        lassign [tone [pattern $amplitude 2000] 10e6 25e-9 35.5e-9] sine cosine
        list [near $sine $amplitude 0.004] [near $cosine 0 0.004]
    }
} -result {{1 1} {1 1} {1 1}}

test tone-bound {the quantizer input stays bounded at full scale} -body {
    lassign [dac_pattern::modulate [dac_pattern::samples 10e6 25e-9 23e-9 1.0 2000]] states
    expr {max([tcl::mathfunc::max {*}$states], -[tcl::mathfunc::min {*}$states]) < 2}
} -result 1

# For 0.1 of full scale the noise v - u in fs/4 +- fs/128 is set against bands
# as wide next to DC and fs/2, which leave out the DC and fs/2 bins that the
# idle tones fill. With white quantization noise |NTF|^2 over the same bins
# gives -30.4 dB, and the pattern must come within 2 dB of it or below.
test noise-shaped {the noise near fs/4 is 30 dB under that near DC and fs/2} -body {
    set count 1024
    set half  [expr {$count / 128}]
    set width [expr {2 * $half}]
    set inputs [dac_pattern::samples 10e6 25e-9 23e-9 0.1 $count]
    set noise  [lmap bit [dac_pattern::bits $inputs] input $inputs {expr {$bit - $input}}]
    set centre [expr {$count / 4}]
    set bands [list [list [expr {$centre - $half}] [expr {$centre + $half}]] \
                    [list 1 [expr {1 + $width}]] \
                    [list [expr {$count / 2 - 1 - $width}] [expr {$count / 2 - 1}]]]
    set measured [lmap range $bands {band $noise {*}$range}]
    set model    [lmap range $bands {model_band $count {*}$range}]
    set expected [decibels [expr {[lindex $model 0] / [lindex $model 1]}]]
    list [format %.1f $expected] \
         [lmap outer [lrange $measured 1 end] {
             expr {[decibels [expr {[lindex $measured 0] / $outer}]] < $expected + 2}
         }]
} -result {-30.4 {1 1}}

# ------------------------------------------------------------------------------
# include file
# ------------------------------------------------------------------------------

test pwl-points {rest bit, then every edge at 23 ns + k 25 ns and 1 ns later} -body {
    set settings [dac_pattern::parse [arguments unused.sp]]
    set text [dac_pattern::include $settings]
    set bits [pattern 1.0 88]
    lassign [side $text vdacp] plus minus body after
    set times {}
    set wanted {0}
    foreach {time value} $body {lappend times $time}
    for {set index 0} {$index < 88} {incr index} {
        lappend wanted "[expr {23 + 25 * $index}]n" "[expr {24 + 25 * $index}]n"
    }
    list $plus $minus [join [lrange $body 0 1]] [expr {$times eq $wanted}] [llength $times] $after
} -result {dacp vref {0 {-dac_ref}} 1 177 td={pd_fall}}

test pwl-polarity {P side vref - dac_ref v, N side vref + dac_ref v} -body {
    set text [dac_pattern::include [dac_pattern::parse [arguments unused.sp]]]
    set bits [pattern 1.0 88]
    set level [dict create 1 {{dac_ref}} -1 {{-dac_ref}}]
    lmap name {vdacp vdacn} sign {-1 1} rest {{{-dac_ref}} {{dac_ref}}} {
        lassign [side $text $name] plus minus body after
        set values [lmap {time value} $body {set value}]
        set held   [lmap {before after} [lrange $values 1 end] {set before}]
        set after  [lmap {before after} [lrange $values 1 end] {set after}]
        set wanted [lmap bit $bits {dict get $level [expr {$sign * $bit}]}]
        list $plus [expr {[lindex $values 0] eq $rest}] [expr {$after eq $wanted}] \
             [expr {[lrange $held 1 end] eq [lrange $wanted 0 end-1]}]
    }
} -result {{dacp 1 1 1} {dacn 1 1 1}}

test pwl-banner {banner, generated note and no parameter of the bench} -body {
    set text [dac_pattern::include [dac_pattern::parse [arguments unused.sp]]]
    set lines [split $text "\n"]
    list [lindex $lines 1] [expr {[lindex $lines 0] eq [lindex $lines 2]}] \
         [string match "*scripts/dac_pattern.tcl through make dac_pattern*" $text] \
         [regexp -nocase {\.param} $text]
} -result {{* dac_pattern.sp   1-bit DAC pattern of the bandpass modulator} 1 1 0}

# The committed include must be what the Makefile's own arguments give.
test pwl-committed {benches/lib/dac_pattern.sp is current with make dac_pattern} -body {
    set makefile [string map {"\\\n" " "} [read_text [file join $root Makefile]]]
    if {![regexp {\ndac_pattern:[^\n]*\n\t[^\n]*scripts/dac_pattern\.tcl ([^\n]*)} $makefile -> options]} {
        error "no dac_pattern recipe in the Makefile"
    }
    set settings [dac_pattern::parse $options]
    list [dict get $settings output] \
         [expr {[dac_pattern::include $settings] eq [read_text [file join $root [dict get $settings output]]]}]
} -result {benches/lib/dac_pattern.sp 1}

# ------------------------------------------------------------------------------
# arguments that must be refused
# ------------------------------------------------------------------------------

test written {the full argument list writes the include} -body {
    set output [file join $work written.sp]
    exec tclsh [file join $root scripts dac_pattern.tcl] {*}[arguments $output]
    string match "* dac_pattern.sp *" [read_text $output]
} -result 1

test refused-number {a value that is not a number} -body {
    refused {*}[lreplace [arguments [file join $work refused.sp]] 1 1 10MHz]
} -result {1 0 1}

test refused-unknown {an unknown option} -body {
    refused {*}[arguments [file join $work refused.sp]] --phase 0
} -result {1 0 1}

test refused-output {no output path, or an empty one} -body {
    set full [arguments [file join $work refused.sp]]
    list [refused {*}[lrange $full 0 end-2]] [refused {*}[lrange $full 0 end-1]] \
         [refused {*}[arguments ""]]
} -result {{1 0 1} {1 0 1} {1 0 1}}

test refused-missing {a numeric option left out or given twice} -body {
    list [refused {*}[lrange [arguments [file join $work refused.sp]] 2 end]] \
         [refused {*}[arguments [file join $work refused.sp]] --length 90]
} -result {{1 0 1} {1 0 1}}

test refused-range {a length that is not whole, an amplitude over full scale} -body {
    list [refused {*}[lreplace [arguments [file join $work refused.sp]] 9 9 88.5]] \
         [refused {*}[lreplace [arguments [file join $work refused.sp]] 7 7 1.5]]
} -result {{1 0 1} {1 0 1}}

file delete -force $work
cleanupTests
