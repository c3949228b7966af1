#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    Icarus runner of the sequencer testbench
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog

set models [list $kit/primitives.v $kit/sky130_fd_sc_hd.v]

# The logic bench checks the sequencer alone, the macro bench the wake-up of
# the real-number model around it.
set benches [dict create \
    logic [list baures_seq_tb   [list $root/tests/seq/baures_seq_tb.sv]] \
    macro [list baures_macro_tb [list $root/model/baures_model.sv $root/model/baures_macro.sv \
                                      $root/tests/seq/baures_macro_tb.sv]]]
set views  [dict create \
    rtl  $root/rtl/baures_seq.sv \
    gate $root/build/seq/baures_seq.v]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc usage {} {
    fail "usage: run.tcl ?-view rtl|gate|all? ?-parse LOG?"
}

# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------

# The bench prints one result line and then a closing line. Anything else, a
# second result or a missing close, means the run was cut or garbled.
proc parse {text} {
    set results [regexp -all -inline -line {^SEQ_RESULT.*$} $text]
    if {[llength $results] != 1} { fail "expected one result line, found [llength $results]" }
    set line [lindex $results 0]
    if {![regexp {^SEQ_RESULT failures=([0-9]+) unknown_outputs=([0-9]+)$} $line -> failures unknowns]} {
        fail "garbled result line: $line"
    }
    set closes [regexp -all -line {^SEQ_DONE$} $text]
    if {$closes != 1} { fail "expected one closing line, found $closes" }
    if {[string first SEQ_DONE $text] < [string first SEQ_RESULT $text]} { fail "closing line before the result" }
    return [list [scan $failures %d] [scan $unknowns %d]]
}

proc slurp {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc report {failures unknowns} {
    puts "failures = $failures"
    puts "unknown_outputs = $unknowns"
}

# Run a program, keep its output in a log, fail on a non-zero exit
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { fail "[lindex $args 0] exited [lindex $code 2], see $log" }
        if {[lindex $code 0] ne "NONE"} { fail "[lindex $args 0] failed ($code), see $log" }
    }
    return $output
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set view  all
set saved {}
if {[llength $argv] % 2} { usage }
foreach {option value} $argv {
    switch -- $option {
        -view   { set view $value }
        -parse  { set saved $value }
        default { usage }
    }
}

if {$saved ne {}} {
    report {*}[parse [slurp $saved]]
    exit 0
}

switch -- $view {
    all     { set chosen {rtl gate} }
    rtl     -
    gate    { set chosen $view }
    default { usage }
}

# ------------------------------------------------------------------------------
# Compile and run each view
# ------------------------------------------------------------------------------

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq {}} { fail "$tool not found" }
}
set sources $models
dict for {name bench} $benches { lappend sources {*}[lindex $bench 1] }
foreach path $sources {
    if {![file readable $path]} { fail "missing $path" }
}

set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$root/build/seq/tests"}]
file mkdir $work

set total_failures 0
set total_unknowns 0
foreach name $chosen {
    set design [dict get $views $name]
    if {![file readable $design]} { fail "missing $design" }

    dict for {kind bench} $benches {
        lassign $bench top files
        set run $name.$kind
        set image $work/$run.vvp
        file delete $image
        run $work/$run.compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
            -s $top -o $image {*}$models $design {*}$files
        if {![file exists $image]} { fail "no image from iverilog, see $work/$run.compile.log" }

        set output [run $work/$run.log vvp -n $image]
        lassign [parse $output] failures unknowns
        puts stderr "$name, $kind bench: failures $failures, unknown outputs $unknowns"
        incr total_failures $failures
        incr total_unknowns $unknowns
    }
}

report $total_failures $total_unknowns
