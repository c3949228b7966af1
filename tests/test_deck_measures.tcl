# ------------------------------------------------------------------------------
# test_deck_measures.tcl   known answers for the benches' own figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] baures_test_deck_measures_[pid]]
file mkdir $work

set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
set runs [dict create]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc decibels {ratio} {
    expr {20 * log10($ratio)}
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# lines of a bench from the line FIRST up to, not including, the line LAST
proc section {path first last} {
    set lines [split [read_text [file join $::root $path]] "\n"]
    set start [lsearch -exact $lines $first]
    if {$start < 0} {error "$path: no line '$first'"}
    set end [lsearch -exact -start [expr {$start + 1}] $lines $last]
    if {$end < 0} {error "$path: no line '$last' after '$first'"}
    join [lrange $lines $start [expr {$end - 1}]] "\n"
}

# Runs a deck once in its own folder. Returns the lines NAME = VALUE that it
# printed, and every error that ngspice reported on either stream.
proc run {name text} {
    if {[dict exists $::runs $name]} {return [dict get $::runs $name]}
    set folder [file join $::work $name]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > out.log 2> err.log}]
    cd $here

    set out [read_text [file join $folder out.log]]
    set log "$out\n[read_text [file join $folder err.log]]"
    set errors [regexp -all -inline -line -nocase {^.*(?:\merror\M|failed!|warning from checkvalid).*$} $log]
    if {$status} {lappend errors "ngspice exited with an error"}
    set figures [dict create]
    foreach {- figure value} [regexp -all -inline -line {^(\w+) = (\S*)$} $out] {
        dict lappend figures $figure $value
    }
    dict set ::runs $name [dict create figures $figures errors $errors]
    dict get $::runs $name
}

# A figure of a clean run, printed once as a number, or else an empty string
proc figure {result name} {
    if {[llength [dict get $result errors]] || ![dict exists $result figures $name]} {return ""}
    set values [dict get $result figures $name]
    if {[llength $values] != 1 || ![regexp $::number [lindex $values 0]]} {return ""}
    lindex $values 0
}

proc reported {result} {
    expr {[llength [dict get $result errors]] > 0}
}

# ------------------------------------------------------------------------------
# swing.sp
# ------------------------------------------------------------------------------

set swing_pk 0.4
set gain     2.0

set swing_circuit {synthetic swing bench
.param swing_pk = SWING_PK
.csparam swing_pk = {swing_pk}
.param code     = 0
.param band     = 0
.param gain     = GAIN
.param cubic0   = CUBIC0
.param cubic1   = CUBIC1
.param cubic    = {cubic0 + band * (cubic1 - cubic0)}

vsp   sp      0   dc 0 ac 0.5
vsn   sn      0   dc 0 ac -0.5
vbst  vboost  0   3.6
vrb   rboost  0   sin(3.5 0.2 40e6)

* The cube is written as a product because ngspice takes x^3 as |x|^3.
bop   outp    0   v =  0.5 * ({gain} * v(sp,sn) + {cubic} * v(sp,sn) * v(sp,sn) * v(sp,sn))
bon   outn    0   v = -0.5 * ({gain} * v(sp,sn) + {cubic} * v(sp,sn) * v(sp,sn) * v(sp,sn))
}

# cubic terms of BAND 0 and BAND 1
set swing_cases {
    band0 {-2.0  0.5}
    band1 { 0.5 -2.0}
}

# Each edit is a pattern and its replacement in the circuit. The circuit is
# memoryless, so the bench's own run lengths are kept.
proc swing_run {name case {edits {}}} {
    lassign [dict get $::swing_cases $case] cubic0 cubic1
    set circuit [string map [list SWING_PK $::swing_pk GAIN $::gain CUBIC0 $cubic0 CUBIC1 $cubic1] $::swing_circuit]
    foreach {pattern replacement} $edits {
        set circuit [regsub -all -line $pattern $circuit $replacement]
    }
    run swing_$name "$circuit\n[section benches/swing.sp .control .endc]\n.endc\n.end"
}

# The ac run sees |H| = gain, so each side is driven with swing_pk / (2 gain)
# and x = A sin(wt) with A = swing_pk / gain. Then
#   gain x + c x^3 = (gain A + 3 c A^3 / 4) sin(wt) - (c A^3 / 4) sin(3 wt)
# and with k = 3 c A^2 / (4 gain) the fundamental is swing_pk (1 + k), HD3 is
# 20 log10(|k| / (3 |1 + k|)) and the compression is |20 log10(1 + k)|.
# At k = -0.03 a reversed sign of c moves HD3 by 0.5 dB and the compression
# by 0.008 dB, and a doubled A moves them by 12 dB and a factor of 4.
proc swing_expected {cubic} {
    set amplitude [expr {$::swing_pk / $::gain}]
    set k [expr {3 * $cubic * $amplitude ** 2 / (4 * $::gain)}]
    dict create hd3 [decibels [expr {abs($k) / (3 * abs(1 + $k))}]] \
                compression [expr {abs([decibels [expr {1 + $k}]])}] \
                swing [expr {$::swing_pk * (1 + $k)}]
}

# each setting of each case against its known answer
proc swing_check {stem unit key tolerance} {
    lmap {name cubics} $::swing_cases {
        set result [swing_run $name $name]
        lmap setting {b0c0 b1c31} cubic $cubics {
            near [figure $result ${stem}_${setting}_$unit] [dict get [swing_expected $cubic] $key] $tolerance
        }
    }
}

proc worst_setting {result stem unit} {
    set worst [figure $result ${stem}_$unit]
    lmap setting {b0c0 b1c31} {
        if {[figure $result ${stem}_${setting}_$unit] ne $worst} continue
        set setting
    }
}

test swing-hd3 {HD3 of each setting is the cubic's third harmonic} -body {
    swing_check hd3 dbc hd3 0.05
} -result {{1 1} {1 1}}

test swing-compression {compression of each setting is the cubic's change of the fundamental} -body {
    swing_check compression db compression 0.002
} -result {{1 1} {1 1}}

test swing-amplitude {the printed swing is the fundamental, close to swing_pk} -body {
    swing_check swing v swing 1e-4
} -result {{1 1} {1 1}}

test swing-worst {the worse setting is reported, whichever band it is} -body {
    lmap name {band0 band1} {
        set result [swing_run $name $name]
        list [worst_setting $result hd3 dbc] [worst_setting $result compression db]
    }
} -result {{b0c0 b0c0} {b1c31 b1c31}}

# The circuit still solves with a resistor in place of vsn, so only the
# bench's alter of vsn can find the fault.
test swing-no-vsn {a circuit without vsn gives no HD3} -body {
    set result [swing_run no_vsn band0 {{^vsn .*$} {rsn   sn      0   1k}}]
    list [reported $result] [figure $result hd3_dbc]
} -result {1 {}}

test swing-no-swing-pk {a circuit without swing_pk gives no HD3} -body {
    set result [swing_run no_swing_pk band0 {{^\.(cs)?param swing_pk .*$} {}}]
    list [reported $result] [figure $result hd3_dbc]
} -result {1 {}}

# ------------------------------------------------------------------------------
# wakeup_body.sp
# ------------------------------------------------------------------------------

set full_scale 0.46
set tone       0.2
set node_b     0.002
set line_40    1e-4
set line_30    1e-3

set wakeup_circuit {synthetic wake-up bench
.param signal     = SIGNAL
.param full_scale = FULL_SCALE
.csparam signal     = {signal}
.csparam full_scale = {full_scale}

* node B, inside xdut.xana as in the macro
.subckt analog
vbp   bp    0     sin(0  NODE_B_HALF 10e6 0 0 30)
vbn   bn    0     sin(0 -NODE_B_HALF 10e6 0 0 30)
.ends
.subckt macro
xana  analog
.ends
xdut  macro

* tone, 40 MHz line and 30 MHz line in series
vtp   outp  l40   sin(0  TONE_HALF 10e6 0 0 75)
v40   l40   l30   sin(0  LINE_40   40e6 0 0 20)
v30   l30   0     sin(0  LINE_30   30e6 0 0 -50)
vtn   outn  0     sin(0 -TONE_HALF 10e6 0 0 75)
}

proc wakeup_run {name signal line_30 {edits {}}} {
    set circuit [string map [list SIGNAL $signal FULL_SCALE $::full_scale \
        NODE_B_HALF [expr {$::node_b / 2}] TONE_HALF [expr {$::tone / 2}] \
        LINE_40 $::line_40 LINE_30 $line_30] $::wakeup_circuit]
    foreach {pattern replacement} $edits {
        set circuit [regsub -all -line $pattern $circuit $replacement]
    }
    set part [section benches/lib/wakeup_body.sp \
        {* gain at 10 MHz, output over node B, by single-bin DFT} \
        {* curves for the datasheet, on a 2 ns grid}]
    run wakeup_$name "$circuit\n.control\nset num_threads=1\ntran 0.1n 2.2u\n$part\n.endc\n.end"
}

test wakeup-gain {gain, output and node B amplitudes of the 10 MHz tone} -body {
    set result [wakeup_run quiet 0 $line_30]
    list [near [figure $result gain_10m_db] [decibels [expr {$tone / $node_b}]] 0.01] \
         [near [figure $result out_amplitude_mv] [expr {1e3 * $tone}] [expr {1e3 * $tone / 1000}]] \
         [near [figure $result b_amplitude_uv] [expr {1e6 * $node_b}] [expr {1e6 * $node_b / 1000}]]
} -result {1 1 1}

test wakeup-spurs {40 MHz against full scale, 30 MHz against the tone} -body {
    set result [wakeup_run quiet 0 $line_30]
    list [near [figure $result spur_40m_dbc] [decibels [expr {$line_40 / $full_scale}]] 0.1] \
         [near [figure $result spur_30m_dbc] [decibels [expr {$line_30 / $tone}]] 0.1]
} -result {1 1}

test wakeup-absent {lines that are not there fall under -150 dB} -body {
    set result [wakeup_run quiet 0 $line_30]
    lmap line {80 50 70 90} {expr {[figure $result spur_${line}m_dbc] < -150}}
} -result {1 1 1 1}

test wakeup-signal {with signal = 1 the gain is printed and no spur line} -body {
    set result [wakeup_run signal 1 $line_30]
    list [regexp $number [figure $result gain_10m_db]] [reported $result] \
         [dict keys [dict filter [dict get $result figures] key spur_*]]
} -result {1 0 {}}

# The tone triples over the window, from 0.1 V at 1.2 us to 0.3 V at 2.2 us.
# Through a plain window its leakage 20 bins away comes to -48 dBc.
test wakeup-growing {a tone growing over the window stays out of the 30 MHz line} -body {
    set edits {
        {^vtp .*$} {btp   outp  l40   v =  0.1 * (time - 0.7u) / 1u * sin(2 * pi * 10e6 * time)}
        {^vtn .*$} {btn   outn  0     v = -0.1 * (time - 0.7u) / 1u * sin(2 * pi * 10e6 * time)}
    }
    set result [wakeup_run growing 0 0 $edits]
    expr {[figure $result spur_30m_dbc] < -80}
} -result 1

test wakeup-no-full-scale {a circuit without full_scale gives no 40 MHz line} -body {
    set result [wakeup_run no_full_scale 0 $line_30 {{^\.(cs)?param full_scale .*$} {}}]
    list [reported $result] [figure $result spur_40m_dbc]
} -result {1 {}}

file delete -force $work
cleanupTests
