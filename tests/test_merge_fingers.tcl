# ------------------------------------------------------------------------------
# test_merge_fingers.tcl   known answers for the finger merge
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set out   [file join [temporaryDirectory] merged.spice]

proc merged {name} {
    exec tclsh [file join $::root scripts merge_fingers.tcl] [file join $::cases $name] $::out
    set handle [open $::out r]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

proc device {lines pattern} {
    lsearch -inline -regexp $lines $pattern
}

proc value {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return $value
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9}
}

proc refused {args} {
    set command [list tclsh [file join $::root scripts merge_fingers.tcl] {*}$args]
    expr {[catch {exec {*}$command 2>@1}] != 0}
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

test three-fingers {three 2 um fingers become one device of W 6, nf 3} -body {
    set line [device [merged fingers.spice] {nf=3}]
    list [lrange $line 1 5] [near [value $line w] 6] [value $line l] \
         [near [value $line ad] 0.87] [near [value $line as] 1.74] \
         [near [value $line pd] 6.87] [near [value $line ps] 13.74]
} -result {{A G B VSS sky130_fd_pr__nfet_01v8} 1 0.5 1 1 1 1}

test other-width {a finger of another width stays apart} -body {
    set line [device [merged fingers.spice] {w=4 }]
    list [lrange $line 1 4] [value $line nf] [near [value $line ad] 0.58]
} -result {{A G B VSS} 1 1}

test reversed-first {a group that starts on a reversed finger keeps its sides} -body {
    set handle [open [file join [temporaryDirectory] reversed.spice] w]
    puts $handle ".subckt cell VSS A B G"
    puts $handle "X0 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=2 l=0.5"
    puts $handle "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=2 l=0.5"
    puts $handle ".ends"
    close $handle
    exec tclsh [file join $root scripts merge_fingers.tcl] [file join [temporaryDirectory] reversed.spice] $out
    set handle [open $out r]
    set line [device [split [read $handle] "\n"] {nf=2}]
    close $handle
    list [lrange $line 1 3] [near [value $line ad] 0.6] [near [value $line as] 0.2]
} -result {{A G B} 1 1}

test copied {other lines are copied, continuations joined} -body {
    set lines [merged fingers.spice]
    list [llength [lsearch -all -regexp $lines {^X}]] \
         [expr {[device $lines {res_high_po_1p41 l=7.41}] ne ""}] \
         [expr {[device $lines {^C0 A VSS 1.5e-15}] ne ""}] \
         [value [device $lines {pfet}] nf]
} -result {4 1 1 1}

# ------------------------------------------------------------------------------
# refused input
# ------------------------------------------------------------------------------

test garbled {a finger with no width is refused} -body {
    refused [file join $cases fingers_garbled.spice] $out
} -result 1

test missing {a missing netlist is refused} -body {
    refused [file join $cases no_such_netlist.spice] $out
} -result 1

test no-devices {a netlist with no MOS is refused} -body {
    refused [file join $cases crossings_deck.sp] $out
} -result 1

file delete -force $out [file join [temporaryDirectory] reversed.spice]
cleanupTests
