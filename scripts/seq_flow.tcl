#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# seq_flow.tcl    sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "seq_flow.tcl: $message"
    exit 1
}

proc usage {} {
    fail "usage: seq_flow.tcl ?-parse LAYOUT SLOW FAST?"
}

# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

set gate_cell sky130_fd_sc_hd__dlclkp_1
set part_keys [dict create \
    layout {clock_gate drc_markers antenna_nets open_supplies} \
    slow   {max_slew max_capacitance max_fanout setup_ns hold_ns} \
    fast   {max_slew max_capacitance max_fanout setup_ns hold_ns}]

# A report holds one "key value" line for its part and each figure, then a
# closing line. A missing close means the openroad session stopped early.
proc read_report {path part} {
    if {![file readable $path]} { fail "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set keys   [concat part [dict get $::part_keys $part]]
    set found  [dict create]
    set closed 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {$closed} { fail "$path: text after the closing line" }
        if {$line eq "end"} {
            set closed 1
            continue
        }
        if {![regexp {^(\w+) +(\S+)$} $line -> key value]} { fail "$path: unparsed line '$line'" }
        if {$key ni $keys} { fail "$path: unknown key $key" }
        if {[dict exists $found $key]} { fail "$path: $key given twice" }
        switch -glob -- $key {
            part       -
            clock_gate { set pattern {^\w+$} }
            *_ns       { set pattern {^-?[0-9]+\.[0-9]+$} }
            default    { set pattern {^[0-9]+$} }
        }
        if {![regexp $pattern $value]} { fail "$path: garbled value in '$line'" }
        dict set found $key $value
    }
    if {!$closed} { fail "$path: no closing line" }

    foreach key $keys {
        if {![dict exists $found $key]} { fail "$path: no $key" }
    }
    if {[dict get $found part] ne $part} { fail "$path: report of [dict get $found part], expected $part" }
    return $found
}

# Violations add up over the layout and both corners, and each slack is the
# worse of the two corners.
proc figures {layout_path slow_path fast_path} {
    set layout [read_report $layout_path layout]
    set corners [list [read_report $slow_path slow] [read_report $fast_path fast]]

    if {[dict get $layout clock_gate] ne $::gate_cell} {
        fail "the clock gate is [dict get $layout clock_gate], not $::gate_cell"
    }

    set violations 0
    foreach key {drc_markers antenna_nets open_supplies} {
        incr violations [scan [dict get $layout $key] %d]
    }
    set setup {}
    set hold  {}
    foreach corner $corners {
        foreach key {max_slew max_capacitance max_fanout} {
            incr violations [scan [dict get $corner $key] %d]
        }
        lappend setup [dict get $corner setup_ns]
        lappend hold  [dict get $corner hold_ns]
    }
    return [list \
        violations     $violations \
        setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]] \
        hold_slack_ns  [format %.4f [tcl::mathfunc::min {*}$hold]]]
}

proc report {figures} {
    dict for {name value} $figures { puts "$name = $value" }
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    -parse {
        if {[llength $argv] != 4} { usage }
        report [figures {*}[lrange $argv 1 end]]
        exit 0
    }
    "" {}
    default { usage }
}

# ------------------------------------------------------------------------------
# Tools, kit and run folder
# ------------------------------------------------------------------------------

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq {}} { fail "$tool not found" }
}
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set flow_home $::env(FLOW_HOME)
set pdk       [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set libs      $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The kit has no view at 1.71 V or 1.89 V, so each corner takes the nearest
# view outside the specification's range. The cold ss view is the slower of
# the two at 1.60 V, and the hot ff view the faster at 1.95 V.
set corner_libs [dict create \
    slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $libs/sky130_fd_sc_hd__ff_100C_1v95.lib]

set sources [list $flow_home/Makefile $root/rtl/baures_seq.sv $root/rtl/baures_seq.sdc \
    $root/scripts/seq_flow_check.tcl {*}[dict values $corner_libs]]
foreach path $sources {
    if {![file readable $path]} { fail "missing $path" }
}

set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$root/build/seq_flow"}]
set work [file normalize $work]
file mkdir $work
foreach folder {logs objects reports results} { file delete -force $work/$folder }
set results $work/results/sky130hd/baures_seq/base

# ------------------------------------------------------------------------------
# Flow configuration
# ------------------------------------------------------------------------------

file copy -force $root/rtl/baures_seq.sdc $work/baures_seq.sdc

# The flow reads the SDC's period as picoseconds, so the synthesis target is
# given here. Port buffers stay out because the flow picks clkdlybuf4s15_1,
# which cannot drive the boost pump's 0.2 pF on CLKG, and the RTL already
# buffers CLKG with the kit's clkbuf_4.
set config [open $work/config.mk w]
puts $config [string trim [subst {
export DESIGN_NAME            = baures_seq
export PLATFORM               = sky130hd
export VERILOG_FILES          = $root/rtl/baures_seq.sv
export SDC_FILE               = $work/baures_seq.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

export DIE_AREA               = 0 0 60 60
export CORE_AREA              = 5.52 5.44 54.28 54.40
export DONT_BUFFER_PORTS      = 1
export DONT_USE_CELLS        += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

export CORNERS                = slow fast
export SLOW_LIB_FILES         = [dict get $corner_libs slow]
export FAST_LIB_FILES         = [dict get $corner_libs fast]
export HOLD_SLACK_MARGIN      = 0.1

export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL      = $work/pre_floorplan.tcl
export POST_CTS_TCL           = $work/post_cts.tcl
}]]
close $config

# The flow removes clkbuf_4 as a plain buffer unless its output net is kept.
# The larger clock gates are barred instead of marking the gate dont_touch,
# because global_connect skips a dont_touch instance and leaves its supply
# pins open.
set hook [open $work/pre_floorplan.tcl w]
puts $hook "set_dont_touch \[get_nets CLKG\]"
close $hook

# The port budgets follow the built tree, so the SDC is read again before
# timing repair. SDC_FILE is no longer set at this stage.
set hook [open $work/post_cts.tcl w]
puts $hook [join [list \
    "set ::clock_tree_built 1" \
    "source $work/baures_seq.sdc" \
    "repair_timing_helper" \
    "detailed_placement"] "\n"]
close $hook

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# A caller's make flags must not reach the flow, and abc can hang with a long
# TMPDIR.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($name) }
set ::env(TMPDIR) /tmp

set start [clock seconds]
cd $work
set status [catch {
    exec make -f $flow_home/Makefile DESIGN_CONFIG=$work/config.mk WORK_HOME=$work \
        NUM_CORES=2 >& $work/flow.log
} message]
if {$status} {
    set channel [open $work/flow.log r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-19 end] "\n"]
    fail "the flow failed ($message), see $work/flow.log"
}
puts stderr "seq_flow.tcl: flow took [expr {[clock seconds] - $start}] s"

# ------------------------------------------------------------------------------
# Figures from the routed database
# ------------------------------------------------------------------------------

foreach part {layout slow fast} {
    set ::env(SEQ_FLOW_PART)    $part
    set ::env(SEQ_FLOW_RESULTS) $results
    set ::env(SEQ_FLOW_REPORT)  $work/$part.rpt
    set ::env(SEQ_FLOW_SDC)     $work/baures_seq.sdc
    set ::env(SEQ_FLOW_LIB)     [expr {$part eq "layout" ? "" : [dict get $corner_libs $part]}]
    file delete $work/$part.rpt
    if {[catch {
        exec openroad -no_init -exit -threads 1 $root/scripts/seq_flow_check.tcl >& $work/check_$part.log
    } message]} {
        fail "the $part check failed ($message), see $work/check_$part.log"
    }
}

report [figures $work/layout.rpt $work/slow.rpt $work/fast.rpt]
