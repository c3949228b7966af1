# ------------------------------------------------------------------------------
# test_seq_flow.tcl   report reading of the sequencer flow script
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts seq_flow.tcl]
set cases  [file join $root tests cases seq_flow]

proc parse {layout slow fast} {
    set paths [lmap name [list $layout $slow $fast] {file join $::cases $name}]
    set code [catch {exec [info nameofexecutable] $::script -parse {*}$paths 2>/dev/null} result]
    list $code $result
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

test known {violations add up over all three reports, slow setup and fast hold are worse} -body {
    parse layout.rpt slow.rpt fast.rpt
} -result [list 0 "violations = 12\nsetup_slack_ns = 17.2424\nhold_slack_ns = -0.2203"]

test reversed {fast setup and slow hold are worse} -body {
    parse layout.rpt slow_reversed.rpt fast.rpt
} -result [list 0 "violations = 11\nsetup_slack_ns = 18.9114\nhold_slack_ns = -0.4100"]

# ------------------------------------------------------------------------------
# reports that must be refused
# ------------------------------------------------------------------------------

test missing {a missing corner report fails} -body {
    lindex [parse layout.rpt slow.rpt no_such.rpt] 0
} -result 1

test garbled {a slack that is no number fails} -body {
    lindex [parse layout.rpt slow_garbled.rpt fast.rpt] 0
} -result 1

test unclosed {a report with no closing line fails} -body {
    lindex [parse layout.rpt slow_unclosed.rpt fast.rpt] 0
} -result 1

test repeated {a figure given twice fails} -body {
    lindex [parse layout.rpt slow_repeated.rpt fast.rpt] 0
} -result 1

test swapped {a fast report in place of the slow one fails} -body {
    lindex [parse layout.rpt fast.rpt fast.rpt] 0
} -result 1

test resized-gate {a clock gate other than the kit's dlclkp_1 fails} -body {
    lindex [parse layout_resized.rpt slow.rpt fast.rpt] 0
} -result 1

# ------------------------------------------------------------------------------
# missing tools
# ------------------------------------------------------------------------------

test missing-tools {no tools on the path stop the script} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {exec [info nameofexecutable] $script 2>/dev/null}]
    set ::env(PATH) $path
    set code
} -result 1

test missing-flow {a flow folder with no Makefile stops the script} -body {
    set saved [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) /nonexistent
    set code [catch {exec [info nameofexecutable] $script 2>/dev/null}]
    if {$saved eq ""} {unset ::env(FLOW_HOME)} else {set ::env(FLOW_HOME) $saved}
    set code
} -result 1

cleanupTests
