# ------------------------------------------------------------------------------
# test_crossings.tcl   known answers for the corner-crossing tables
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts crossings.tcl]

proc case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set sim [case crossings_sim.out]

# ------------------------------------------------------------------------------
# bench lines
# ------------------------------------------------------------------------------

test parse-real {one crossing as signoff printed it, nothing left unread} -body {
    set parsed [crossings::parse [case crossings_sim_loaded.out] {loaded_ac cmfb_loop} ss_m40_1v71_high]
    list [dict get $parsed results loaded_ac ss_m40_1v71_high figures tail1_headroom_mv] \
         [dict get $parsed results cmfb_loop ss_m40_1v71_high figures pm_deg] [dict get $parsed unread]
} -result {11.988 121.64 {}}

test parse-known {figures, ranges and failed measures by corner} -body {
    set results [dict get [crossings::parse $sim {amp_ac loop} {cold hot}] results]
    list [dict get $results amp_ac cold figures gain_10m_db] [dict get $results amp_ac cold figures tail1_headroom_mv] \
         [dict get $results amp_ac hot figures tail2_headroom_mv] [dict size [dict get $results amp_ac hot figures]]
} -result {50.19..50.52 -28.235 none 4}

test parse-failed {an ngspice error is a failed run with its message} -body {
    set results [dict get [crossings::parse $sim {amp_ac loop} {cold hot}] results loop]
    list [dict get $results cold status] [string match "ngspice: Error: unknown subckt*" [dict get $results cold message]] \
         [dict get $results hot figures pm_deg]
} -result {failed 1 22.5}

test parse-missing {a corner with no line is a failed run} -body {
    set results [dict get [crossings::parse $sim {amp_ac loop} {cold hot warm}] results]
    list [dict get $results loop warm] [dict get [crossings::parse "" loop warm "no saved result"] results loop warm]
} -result {{status failed message {no result from signoff sim}} {status failed message {no saved result}}}

test parse-garbled {garbled, repeated and unexpected lines are left unread} -body {
    set parsed [crossings::parse [case crossings_sim_garbled.out] loop {cold hot}]
    list [dict get $parsed results loop cold status] [dict get $parsed results loop hot figures pm_deg] \
         [llength [dict get $parsed unread]] [dict get $parsed rows]
} -result {failed 64.843 7 {}}

# ------------------------------------------------------------------------------
# row lines
# ------------------------------------------------------------------------------

test rows-known {verdicts are copied as signoff printed them} -body {
    dict get [crossings::parse $sim {amp_ac loop} {cold hot}] rows
} -result {{loop_pm {missed on the schematic} {22.5 deg (at least 45) at hot}} {loop_gm met {26.789 dB (at least 6) at hot; 2 values from 26.789 to 27.5}}}

test rows-listed {a miss is listed in signoff's words, nothing fails} -body {
    lrange [crossings::verdicts [crossings::parse $sim {amp_ac loop} {cold hot}] "the crossings"] 1 2
} -result {{{row loop_pm, missed on the schematic: 22.5 deg (at least 45) at hot}} {}}

test rows-not-measured {a row with no result fails} -body {
    set parsed [crossings::parse "row cmfb_pm, not measured: the bench failed at hot" cmfb_loop hot]
    lindex [crossings::verdicts $parsed "the crossings"] 2
} -result {{row cmfb_pm, not measured: the bench failed at hot}}

test rows-unread {a line not read fails} -body {
    set parsed [crossings::parse "row cmfb_pm is fine" cmfb_loop hot]
    lindex [crossings::verdicts $parsed "the crossings"] 2
} -result {{unread line: row cmfb_pm is fine}}

# ------------------------------------------------------------------------------
# tail headroom
# ------------------------------------------------------------------------------

test tail-state {negative headroom is triode, zero and above saturation} -body {
    lmap value {-28.235 14.562 0 -3..5 none} {crossings::tail_state $value}
} -result {triode saturation saturation triode {}}

test section-tails {triode tails are marked, a missing headroom fails} -body {
    set parsed [crossings::parse $sim {amp_ac loop} {cold hot}]
    lassign [crossings::bench_section amp_ac Amplifier $parsed {cold hot} {Cold Hot}] text misses failures
    list [regexp {\ntail1_headroom_mv +-28.235 \(triode\) +14.562\n} $text] \
         [regexp {\ngain_10m_db +50.19 to 50.52 +41.612 to 41.55\n} $text] \
         [regexp {\ntail2_headroom_mv +16.462 +no value\n} $text] \
         [lindex $misses 0] $failures
} -result {1 1 1 {triode: amp_ac.tail1_headroom_mv = -28.235 at cold} {{amp_ac hot: no value of tail2_headroom_mv}}}

test section-failed {a failed run is shown and listed with signoff's rows} -body {
    set parsed [crossings::parse $sim {amp_ac loop} {cold hot}]
    lassign [crossings::bench_section loop Loop $parsed {cold hot} {Cold Hot}] text misses failures
    list [regexp {\npm_deg +no result +22.5\n} $text] \
         [regexp {\nloop_pm +missed on the schematic +22.5 deg \(at least 45\) at hot\n} $text] \
         [string match "*No result at ``cold``: ngspice: Error*" $text] [llength $misses] [llength $failures]
} -result {1 1 1 1 1}

test table-columns {columns are padded to the widest cell} -body {
    crossings::table {A Long} {{xyz 1} {x 22}}
} -result "===  ====\nA    Long\n===  ====\nxyz  1\nx    22\n===  ===="

# ------------------------------------------------------------------------------
# decks with the tail headroom
# ------------------------------------------------------------------------------

test tail-deck {vds less vdsat of each stage, before the last .endc} -body {
    set deck [crossings::tail_deck [case crossings_deck.sp] /work/benches/blocks xcore deck.sp]
    set lines [split $deck "\n"]
    set end [lsearch $lines .endc]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] \
         [lindex $lines [lsearch -glob $lines "let tail1_headroom_mv*"]] \
         [expr {[lsearch -glob $lines "echo \"tail4_headroom_mv*"] < $end}] \
         [llength [lsearch -all -glob $lines "let tail*_headroom_mv*"]]
} -result {{Deck for the crossing tests} {.include /work/spice/core.spice} {.include /opt/absolute.spice} {let tail1_headroom_mv = tail1_vds_mv - 1000 * @m.xcore.x1a.xm3.msky130_fd_pr__nfet_01v8[vdsat]} 1 4}

test tail-deck-vds {the drain-source voltage in millivolts} -body {
    set lines [split [crossings::tail_deck [case crossings_deck.sp] /work xdut.xcore deck.sp] "\n"]
    lindex $lines [lsearch -glob $lines "let tail3_vds_mv*"]
} -result {let tail3_vds_mv = 1000 * @m.xdut.xcore.x3a.xm3.msky130_fd_pr__nfet_01v8[vds]}

test tail-deck-no-control {a deck with no .endc fails} -body {
    catch {crossings::tail_deck "Title\nr1 a 0 1k\n.end" /work xcore deck.sp}
} -result 1

# ------------------------------------------------------------------------------
# trim search with node parasitics
# ------------------------------------------------------------------------------

test node-cap {the added capacitance is read from the configuration} -body {
    crossings::node_cap [file join $root benches crossings crossings.toml]
} -result 50f

test node-cap-missing {a configuration with no such bench fails} -body {
    catch {crossings::node_cap [file join $root signoff baures.toml]}
} -result 1

test usage {the script refuses an unknown target} -body {
    expr {[catch {exec tclsh [file join $root scripts crossings.tcl] nothing 2>@1}] != 0}
} -result 1

cleanupTests
