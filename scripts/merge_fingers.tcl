#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# merge_fingers.tcl   parallel MOS fingers of an extraction into nf devices
# ------------------------------------------------------------------------------
#
# usage: tclsh merge_fingers.tcl IN.spice OUT.spice
# Magic extracts every gate finger as a device of its own. Fingers with the
# same model, gate, body, length and width, between the same two nets, become
# one device of total W with nf fingers, the form the schematics use, and their
# junction areas and perimeters add up. A finger drawn source for drain counts
# its areas on the matching side. Every other line is copied as it is.

namespace eval merge {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc merge::fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# logical lines, with continuations joined
proc merge::lines {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc merge::is_mos {line} {
    expr {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\S+} $line]}
}

# name d g s b model and the value of each of ad pd as ps w l
proc merge::parse {line} {
    variable number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {fail "short device line: $line"}
    lassign $words name d g s b model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {fail "unreadable parameter '$word' in: $line"}
        dict set values [string tolower $key] $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $values $key]} {fail "no $key in: $line"}
        if {![regexp $number [dict get $values $key]]} {fail "$key is no number in: $line"}
    }
    foreach key [dict keys $values] {
        if {$key ni {ad pd as ps w l}} {fail "parameter $key cannot be merged in: $line"}
    }
    return [list $name $d $g $s $b $model $values]
}

proc merge::run {in out} {
    if {![file readable $in]} {fail "cannot read $in"}
    set handle [open $in r]
    set text [read $handle]
    close $handle

    set result {}
    set groups [dict create]
    set order {}
    set devices 0
    foreach line [lines $text] {
        if {[string match -nocase ".ends*" [string trim $line]]} {
            foreach key $order {lappend result [emit [dict get $groups $key]]}
            set groups [dict create]
            set order {}
            lappend result $line
            continue
        }
        if {![is_mos $line]} {
            lappend result $line
            continue
        }
        incr devices
        lassign [parse $line] name d g s b model values
        set w [dict get $values w]
        set l [dict get $values l]
        set flip [expr {[string compare $d $s] > 0}]
        set ends [expr {$flip ? [list $s $d] : [list $d $s]}]
        set key [list $model $g $b {*}$ends $w $l]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name d [lindex $ends 0] g $g s [lindex $ends 1] \
                b $b model $model w $w l $l nf 0 ad 0.0 pd 0.0 as 0.0 ps 0.0]
            lappend order $key
        }
        set group [dict get $groups $key]
        dict incr group nf
        set drain  [expr {$flip ? "s" : "d"}]
        set source [expr {$flip ? "d" : "s"}]
        dict set group ad [expr {[dict get $group ad] + [dict get $values a$drain]}]
        dict set group pd [expr {[dict get $group pd] + [dict get $values p$drain]}]
        dict set group as [expr {[dict get $group as] + [dict get $values a$source]}]
        dict set group ps [expr {[dict get $group ps] + [dict get $values p$source]}]
        dict set groups $key $group
    }
    if {[llength $order] > 0} {fail "device lines after the last .ends"}
    if {$devices == 0} {fail "$in holds no MOS device"}

    set handle [open $out w]
    puts $handle [join $result "\n"]
    close $handle
}

proc merge::emit {group} {
    dict with group {
        set total [expr {$w * $nf}]
        return [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            $name $d $g $s $b $model $ad $pd $as $ps $total $l $nf]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {merge::fail "usage: merge_fingers.tcl IN.spice OUT.spice"}
    merge::run {*}$argv
}
