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

# crossings_sim_loaded.out is the output of loaded_ac that make crossings kept
# in build/crossings.
test parse-real {loaded_ac at the crossings as signoff printed it, nothing left unread} -body {
    set parsed [crossings::parse [case crossings_sim_loaded.out] loaded_ac [lindex [crossings::bench_corners loaded_ac] 0]]
    list [dict get $parsed results loaded_ac ss_85_1v71_low figures tail1_headroom_mv] \
         [dict get $parsed results loaded_ac ff_hot_lv figures gain_10m_db] [dict get $parsed unread] \
         [lindex [dict get $parsed rows] 0 1]
} -result {-15.443 34.86 {} {met on the schematic}}

test section-real {the short tails of loaded_ac at the crossings} -body {
    lassign [crossings::bench_corners loaded_ac] corners titles
    set parsed [crossings::parse [case crossings_sim_loaded.out] loaded_ac $corners]
    lassign [crossings::bench_section loaded_ac Loaded $parsed $corners $titles] text misses failures
    list [lsearch -all -inline -glob $misses "*tail*"] $failures
} -result {{{triode: loaded_ac.tail1_headroom_mv = -15.443 at ss_85_1v71_low} {under 50 mV: loaded_ac.tail1_headroom_mv = 18.793 at ff_hot_lv} {under 50 mV: loaded_ac.tail2_headroom_mv = 39.588 at ss_85_1v71_low} {under 50 mV: loaded_ac.tail3_headroom_mv = 46.9 at ss_85_1v71_low}} {}}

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

test tail-state {under 0 mV is triode, under 50 mV short, 50 mV and above kept} -body {
    lmap value {-28.235 14.562 0 49.99 50 173.3 -3..60 none} {crossings::tail_state $value}
} -result {triode short short short kept kept triode {}}

test tail-state-range {a range is judged at its lower end, in either order} -body {
    lmap value {45..60 60..45 55..70 70..55} {crossings::tail_state $value}
} -result {short short kept kept}

test tail-state-garbled {a garbled headroom fails} -body {
    catch {crossings::tail_state 4x.5}
} -result 1

test section-tails {short and triode tails are marked, a missing headroom fails} -body {
    set parsed [crossings::parse $sim {amp_ac loop} {cold hot}]
    lassign [crossings::bench_section amp_ac Amplifier $parsed {cold hot} {Cold Hot}] text misses failures
    list [regexp {\ntail1_headroom_mv +-28.235 \(triode\) +14.562 \(under 50 mV\)\n} $text] \
         [regexp {\ngain_10m_db +50.19 to 50.52 +41.612 to 41.55\n} $text] \
         [regexp {\ntail2_headroom_mv +16.462 \(under 50 mV\) +no value\n} $text] \
         $misses $failures
} -result {1 1 1 {{triode: amp_ac.tail1_headroom_mv = -28.235 at cold} {under 50 mV: amp_ac.tail1_headroom_mv = 14.562 at hot} {under 50 mV: amp_ac.tail2_headroom_mv = 16.462 at cold} {row loop_pm, missed on the schematic: 22.5 deg (at least 45) at hot}} {{amp_ac hot: no value of tail2_headroom_mv}}}

test section-failed {a failed run is shown and listed with signoff's rows} -body {
    set parsed [crossings::parse $sim {amp_ac loop} {cold hot}]
    lassign [crossings::bench_section loop Loop $parsed {cold hot} {Cold Hot}] text misses failures
    list [regexp {\npm_deg +no result +22.5\n} $text] \
         [regexp {\nloop_pm +missed on the schematic +22.5 deg \(at least 45\) at hot\n} $text] \
         [string match "*No result at ``cold``: ngspice: Error*" $text] [llength $misses] [llength $failures]
} -result {1 1 1 1 1}

test section-shared {two benches of one call, the rows under the last alone} -body {
    set parsed [crossings::parse [case crossings_sim_wakeup.out] {wakeup_low wakeup_high} {hot cold}]
    lassign [crossings::bench_section wakeup_low Low $parsed {hot cold} {Hot Cold} 0] low low_misses low_failures
    lassign [crossings::bench_section wakeup_high High $parsed {hot cold} {Hot Cold} 1] high high_misses high_failures
    list [regexp {\ncm_excursion_mv +61.5 +48.25\n} $low] [string match "*wake_cm*" $low] \
         [regexp {\nwake_cm +met +7.25 mV} $high] [regexp {\ncm_excursion_mv +72 +no result\n} $high] \
         $low_failures $high_failures [dict get $parsed unread]
} -result {1 0 1 1 {} {{wakeup_high cold: ngspice: Error: timestep too small; see run.log}} {}}

# ------------------------------------------------------------------------------
# corners and runs
# ------------------------------------------------------------------------------

test corners-tailed {the tail benches add ff_hot_lv after the three crossings} -body {
    lindex [crossings::bench_corners amp_ac] 0
} -result {ff_85_1v89_low ss_85_1v71_low ss_m40_1v89_high ff_hot_lv}

test corners-plain {every other bench runs at the three crossings} -body {
    list [lindex [crossings::bench_corners loop] 0] [llength [lindex [crossings::bench_corners wakeup] 1]]
} -result {{ff_85_1v89_low ss_85_1v71_low ss_m40_1v89_high} 3}

test corners-configured {every crossing and extra corner is in a configuration} -body {
    set handle [open [file join $root benches crossings crossings.toml] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $root signoff baures.limits.toml] r]
    append text [read $handle]
    close $handle
    set names [regexp -all -inline -line {^name\s*=\s*"(\w+)"} $text]
    set wanted [concat [dict keys $crossings::corners] ff_hot_lv $crossings::parasitic_corners]
    lmap corner $wanted {expr {$corner in $names}}
} -result {1 1 1 1 1 1 1}

test runs-listed {every bench runs once, the wake-ups at their end settings and code 16} -body {
    set listed [concat {*}$crossings::runs]
    list [lsort $listed] [expr {[llength $listed] == [dict size $crossings::benches]}] \
         [lsearch -inline $crossings::runs "wakeup_low *"]
} -result {{amp_ac amp_clamp amp_cmfb bank_cap bias_start boost_rise boost_shift cmfb_loop loaded_ac loop seq_tran stages tune wakeup wakeup_high wakeup_low} 1 {wakeup_low wakeup_high}}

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

test parasitic-rows {band, code and figures of both benches side by side} -body {
    set parsed [crossings::parse [case crossings_parasitic.out] {tune tune_parasitic} {tt fast}]
    lassign [crossings::parasitic_rows $parsed {tune tune_parasitic} {tt fast}] rows failures
    list [lindex $rows 0] [lrange [lindex $rows 1] 0 5]
} -result {{tt low 12 9.9777 0.2235 60.431 low 11 10.0204 0.204 60.381} {fast high 3 10.0312 0.312 58.612}}

test parasitic-band {a band other than 0 or 1 fails} -body {
    set parsed [crossings::parse [case crossings_parasitic.out] {tune tune_parasitic} {tt fast}]
    lindex [crossings::parasitic_rows $parsed {tune tune_parasitic} {tt fast}] 1
} -result {{tune_parasitic fast: best_band is '2', not 0 or 1}}

test parasitic-missing {a missing band or run fails} -body {
    set text "tune tt: best_code=12, f0_best_mhz=9.9777, f0_error_pct=0.2235, range_pct=60.431"
    set parsed [crossings::parse $text {tune tune_parasitic} tt]
    lassign [crossings::parasitic_rows $parsed {tune tune_parasitic} tt] rows failures
    list [lindex $rows 0 1] $failures
} -result {{no value} {{tune tt: no value of best_band} {tune_parasitic tt: no result from signoff sim}}}

test parasitic-corners {tt and the RC extremes} -body {
    set crossings::parasitic_corners
} -result {tt ss_cold_rc_low ff_hot_rc_high}

test usage {the script refuses an unknown target} -body {
    expr {[catch {exec tclsh [file join $root scripts crossings.tcl] nothing 2>@1}] != 0}
} -result 1

cleanupTests
