# ------------------------------------------------------------------------------
# test_swing_sweep.tcl   known answers for the swing sweep tables
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set cases  [file join $root tests cases]
set script [file join $root scripts swing_sweep.tcl]
set work   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] baures_test_swing_sweep_[pid]]
file delete -force $work
file mkdir $work
source $script

# The small cases hold both corners at three amplitudes.
set small {0.1 0.2 0.4}

proc case {name} {
    swing_sweep::read_text [file join $::cases $name]
}

proc parsed {name {amplitudes ""}} {
    if {$amplitudes eq ""} {set amplitudes $::small}
    swing_sweep::parse [case $name] $swing_sweep::corners $amplitudes
}

proc results {name {amplitudes ""}} {
    dict get [parsed $name $amplitudes] results
}

proc slopes {amplitudes values} {
    lmap slope [swing_sweep::slopes $amplitudes $values] {
        if {$slope eq ""} {string cat ""} else {format %.2f $slope}
    }
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# slopes
# ------------------------------------------------------------------------------

test slope-cubic {HD3 rising 12.04 dB for each doubling of amplitude gives 2} -body {
    slopes {0.1 0.2 0.4 0.8} {-80 -67.96 -55.92 -43.88}
} -result {{} 2.00 2.00 2.00}

test slope-power {HD3 rising 6.02 dB for each doubling of power gives 2} -body {
    slopes [list 0.1 [expr {0.1 * sqrt(2)}] 0.2] {-80 -73.98 -67.96}
} -result {{} 2.00 2.00}

# A slope taken on 10 log10 of the amplitude would give 2 here, and one of
# opposite sign would give -1.
test slope-scale {HD3 rising 6.02 dB for each doubling of amplitude gives 1} -body {
    slopes {0.1 0.2 0.4} {-80 -73.98 -67.96}
} -result {{} 1.00 1.00}

test slope-sign {HD3 falling as the amplitude rises gives a negative slope} -body {
    slopes {0.1 0.2 0.4} {-60 -72.04 -84.08}
} -result {{} -2.00 -2.00}

test slope-limit {a hard limit rises far steeper than a cubic term} -body {
    slopes {0.5 0.6 0.7 0.8} {-51.341 -45 -35 -27}
} -result {{} 4.00 7.47 6.90}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

test table-every {every corner, setting and amplitude has its cells, the first slope blank} -body {
    set results [results swing_sweep_full.out $swing_sweep::amplitudes]
    lmap corner $swing_sweep::corners {
        set rows [swing_sweep::rows $results $corner $swing_sweep::amplitudes]
        set blank {}
        set index 0
        foreach row $rows {
            set column 0
            foreach cell $row {
                if {$cell eq ""} {lappend blank [list $index $column]}
                incr column
            }
            incr index
        }
        list [lmap row $rows {lindex $row 0}] [lsort -unique [lmap row $rows {llength $row}]] $blank
    }
} -result [lrepeat 2 {{0.1 0.2 0.3 0.4 0.46 0.5 0.6 0.7 0.8} 9 {{0 3} {0 7}}}]

test table-known {ss_cold at 0.7 V, a cubic at BAND low and a hard limit at BAND high} -body {
    set results [results swing_sweep_full.out $swing_sweep::amplitudes]
    lindex [swing_sweep::rows $results ss_cold $swing_sweep::amplitudes] 7
} -result {0.7 0.6922 -46.2 2.00 0.098 0.6647 -35.0 7.47 0.450}

test table-cubic {ss_cold_rc_low holds a slope of 2 at both settings} -body {
    set results [results swing_sweep_full.out $swing_sweep::amplitudes]
    set rows [lrange [swing_sweep::rows $results ss_cold_rc_low $swing_sweep::amplitudes] 1 end]
    lsort -unique [concat [lmap row $rows {lindex $row 3}] [lmap row $rows {lindex $row 7}]]
} -result 2.00

test table-sorted {lines out of amplitude order give the same rows, in order} -body {
    set ordered [results swing_sweep_small.out]
    set shuffled [results swing_sweep_shuffled.out]
    lmap corner $swing_sweep::corners {
        set rows [swing_sweep::rows $shuffled $corner {0.4 0.1 0.2}]
        list [expr {$rows eq [swing_sweep::rows $ordered $corner $::small]}] [lmap row $rows {lindex $row 0}]
    }
} -result {{1 {0.1 0.2 0.4}} {1 {0.1 0.2 0.4}}}

test table-text {banner, generated line, command and one table a corner} -body {
    set text [swing_sweep::table_text [results swing_sweep_full.out $swing_sweep::amplitudes] \
                  $swing_sweep::corners $swing_sweep::amplitudes]
    set lines [split $text "\n"]
    list [lindex $lines 1] [lindex $lines 3] \
         [expr {[string first "    signoff sim signoff/baures.toml swing --corner ss_cold,ss_cold_rc_low --at swing_pk=0.1,0.2,0.3,0.4,0.46,0.5,0.6,0.7,0.8 -j 8\n" $text] > 0}] \
         [regexp -all {\nAmplitude \(V\) } $text] [regexp -all {\nThe figures at ss_cold are} $text] \
         [regexp -all {\nThe figures at ss_cold_rc_low are} $text]
} -result {{.. swing_sweep_table.rst   third harmonic against output swing} {.. Generated by scripts/swing_sweep.tcl (make swing_sweep). Do not edit.} 1 2 1 1}

test data-known {plot data, a column a corner and setting under a header} -body {
    swing_sweep::data_text [results swing_sweep_shuffled.out] $swing_sweep::corners {0.4 0.2 0.1}
} -result {amplitude_v "ss_cold, BAND low, code 0" "ss_cold, BAND high, code 31" "ss_cold_rc_low, BAND low, code 0" "ss_cold_rc_low, BAND high, code 31"
0.1 -80 -79.3 -76 -78
0.2 -67.959 -67.259 -63.959 -65.959
0.4 -55.918 -55.218 -51.918 -53.918
}

# ------------------------------------------------------------------------------
# output of signoff sim
# ------------------------------------------------------------------------------

test parse-rows {row lines and the closing line are skipped, the misses counted} -body {
    list [dict get [parsed swing_sweep_small.out] misses] \
         [dict get [parsed swing_sweep_full.out $swing_sweep::amplitudes] misses] \
         [dict get [results swing_sweep_small.out] ss_cold_rc_low 0.2 compression_b1c31_db]
} -result {1 2 0.01}

test parse-garbled {a swing line that does not parse} -body {
    parsed swing_sweep_garbled.out
} -returnCodes error -result {line 2: garbled line: swing ss_cold swing_pk=0.2 vboost_v=3.3568, hd3_b0c0_dbc=-67.959, compression_b0c0_db=0.008, swing_b0c0_v=0.19982, hd3_b1c31_dbc=-67.259, compression_b1c31_db=0.0072, swing_b1c31_v=0.19983, hd3_dbc=-67.259, compression_db=0.008}

test parse-missing-figure {a line without one of its figures} -body {
    parsed swing_sweep_missing_figure.out
} -returnCodes error -result {line 5, ss_cold_rc_low swing_pk=0.2: no figure compression_b1c31_db}

test parse-missing-amplitude {one corner without one amplitude} -body {
    parsed swing_sweep_missing_amplitude.out
} -returnCodes error -result {no line for ss_cold_rc_low swing_pk=0.2}

test parse-failed {a failed run in place of the figures} -body {
    parsed swing_sweep_failed.out
} -returnCodes error -match glob -result {line 2, ss_cold swing_pk=0.2 failed: ngspice: Error: no such vector fourier11*}

test parse-stray {a line of no known kind} -body {
    parsed swing_sweep_stray.out
} -returnCodes error -result {line 4: unknown line: Warning: the folder build/signoff/baures.sim.swing was not emptied}

test parse-none {a figure with no value} -body {
    parsed swing_sweep_none.out
} -returnCodes error -result {line 4, ss_cold_rc_low swing_pk=0.1: no value of hd3_b1c31_dbc}

test parse-repeated {a second line for one corner and amplitude} -body {
    parsed swing_sweep_repeated.out
} -returnCodes error -result {line 4: a second line for ss_cold swing_pk=0.4}

test parse-cut {output without its closing line} -body {
    parsed swing_sweep_cut.out
} -returnCodes error -match glob -result {no closing line *}

test parse-late {a swing line after the closing line} -body {
    parsed swing_sweep_late.out
} -returnCodes error -match glob -result {line 9: unknown line after the closing line: swing ss_cold swing_pk=0.4: *}

test parse-unknown-corner {a corner that the sweep did not ask for} -body {
    swing_sweep::parse [case swing_sweep_small.out] ss_cold $::small
} -returnCodes error -result {line 4: unknown corner ss_cold_rc_low}

test parse-unknown-amplitude {an amplitude that the sweep did not ask for} -body {
    swing_sweep::parse [case swing_sweep_small.out] $swing_sweep::corners {0.1 0.4}
} -returnCodes error -result {line 2: unknown amplitude swing_pk=0.2}

test parse-amplitude-value {amplitudes are matched by value} -body {
    dict keys [dict get [parsed swing_sweep_small.out {0.10 0.2 4e-1}] results ss_cold]
} -result {0.10 0.2 4e-1}

# ------------------------------------------------------------------------------
# exit status of signoff
# ------------------------------------------------------------------------------

test status-missed {a non-zero exit with a missed row is kept} -body {
    list [swing_sweep::check_status 0 0] [swing_sweep::check_status 1 2]
} -result {{} {}}

test status-other {a non-zero exit with no missed row stops the sweep} -body {
    swing_sweep::check_status 1 0
} -returnCodes error -result {signoff sim exited with status 1 and missed no row}

# ------------------------------------------------------------------------------
# script
# ------------------------------------------------------------------------------

proc parse_file {name} {
    set table [file join $::work table.rst]
    set data [file join $::work swing_sweep.dat]
    file delete $table $data
    set status [catch {exec tclsh $::script --parse [file join $::cases $name] --table $table --data $data} message]
    list $status [file exists $table] [file exists $data] $message
}

test script-parse {the full case gives the table and the plot data} -body {
    lassign [parse_file swing_sweep_full.out] status table data
    list $status $table $data \
         [lindex [split [swing_sweep::read_text [file join $work table.rst]] "\n"] 3] \
         [llength [split [string trim [swing_sweep::read_text [file join $work swing_sweep.dat]]] "\n"]]
} -result {0 1 1 {.. Generated by scripts/swing_sweep.tcl (make swing_sweep). Do not edit.} 10}

test script-refused {a garbled line: non-zero exit, message on stderr, nothing written} -body {
    lassign [parse_file swing_sweep_garbled.out] status table data message
    list $status $table $data [lindex $::errorCode 0] [string match "swing_sweep: *swing_sweep_garbled.out: line 2: garbled line:*" $message]
} -result {1 0 0 CHILDSTATUS 1}

test script-usage {options other than --parse, --table and --data} -body {
    list [catch {exec tclsh $script --parse [file join $cases swing_sweep_full.out] 2>@1}] \
         [catch {exec tclsh $script --parse x --table y --table z 2>@1}] \
         [catch {exec tclsh $script --parse x --table y --output z 2>@1}]
} -result {1 1 1}

# A stand-in for signoff prints a case and exits with a given status.
set bin [file join $work bin]
file mkdir $bin
write_text [file join $bin signoff] \
    "#!/bin/sh\necho \"\$*\" > \"\$SWING_SWEEP_ARGUMENTS\"\ncat \"\$SWING_SWEEP_CASE\"\nexit \"\$SWING_SWEEP_STATUS\"\n"
file attributes [file join $bin signoff] -permissions 0755
set saved_path $::env(PATH)
set swing_sweep::log   [file join $work run swing_sweep.log]
set swing_sweep::table [file join $work run swing_sweep_table.rst]
set swing_sweep::data  [file join $work run swing_sweep.dat]

proc sweep {case status {path ""}} {
    if {$path eq ""} {set path "$::bin:$::saved_path"}
    file delete -force [file join $::work run]
    set ::env(SWING_SWEEP_CASE) $case
    set ::env(SWING_SWEEP_STATUS) $status
    set ::env(SWING_SWEEP_ARGUMENTS) [file join $::work arguments]
    set ::env(PATH) $path
    set here [pwd]
    set failed [catch {swing_sweep::run} message]
    cd $here
    set ::env(PATH) $::saved_path
    list $failed [file exists $swing_sweep::table] [file exists $swing_sweep::data] $message
}

test run-missed {signoff exits with 1 on its missed rows, and the tables are written} -body {
    lassign [sweep [file join $cases swing_sweep_full.out] 1] failed table data
    list $failed $table $data [string trim [swing_sweep::read_text [file join $work arguments]]] \
         [expr {[swing_sweep::read_text $swing_sweep::log] eq [case swing_sweep_full.out]}]
} -output {*} -match glob -result {0 1 1 {sim signoff/baures.toml swing --corner ss_cold,ss_cold_rc_low --at swing_pk=0.1,0.2,0.3,0.4,0.46,0.5,0.6,0.7,0.8 -j 8} 1}

test run-broken {a non-zero exit with no missed row writes nothing} -body {
    set text [join [lsearch -all -inline -not -glob [split [case swing_sweep_full.out] "\n"] "row *"] "\n"]
    write_text [file join $work no_rows.out] $text
    sweep [file join $work no_rows.out] 1
} -output {*} -match glob -result {1 0 0 {signoff sim exited with status 1 and missed no row, see */swing_sweep.log}}

test run-short {output short of an amplitude writes nothing, whatever the exit} -body {
    sweep [file join $cases swing_sweep_small.out] 1
} -output {*} -match glob -result {1 0 0 {*/swing_sweep.log: no line for ss_cold swing_pk=0.3}}

test run-no-tool {signoff that cannot be started} -body {
    sweep [file join $cases swing_sweep_full.out] 0 [file join $work empty]
} -output {*} -match glob -result {1 0 0 {signoff sim did not finish: *}}

file delete -force $work
cleanupTests
