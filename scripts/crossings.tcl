#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# crossings.tcl   corner crossings and trim search with node parasitics
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/crossings.tcl crossings [--saved]  (make crossings)
#        tclsh scripts/crossings.tcl tune_parasitic        (make tune_parasitic)

namespace eval crossings {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable config  benches/crossings/crossings.toml
    variable jobs    2
    variable number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable trailer "child process exited abnormally"

    # crossing                column title
    variable corners {
        ff_85_1v89_low        "ff, 85 C, 1.89 V, RC low"
        ss_85_1v71_low        "ss, 85 C, 1.71 V, RC low"
        ss_m40_1v89_high      "ss, -40 C, 1.89 V, RC high"
    }

    # The tails must keep 50 mV at ff_hot_lv as well, which is a locked corner
    # that no other crossing repeats, so the tail benches also run there.
    # bench                   corner       column title
    variable extra_corners {
        amp_ac                {ff_hot_lv   "ff_hot_lv, ff, 85 C, 1.71 V, RC low"}
        loaded_ac             {ff_hot_lv   "ff_hot_lv, ff, 85 C, 1.71 V, RC low"}
    }

    # bench                   block
    variable benches {
        amp_ac                "Amplifier with its CMFB and a 100 uA bias"
        amp_cmfb              "Output common-mode loop"
        bias_start            "Bias start-up"
        bank_cap              "Tuning bank"
        tune                  "Trim search over both bands and the 32 codes"
        boost_rise            "Charge pump"
        boost_shift           "Level shifter"
        amp_clamp             "Output clamp"
        seq_tran              "Sequencer netlist"
        loaded_ac             "Loaded resonator, amplifier gain"
        loop                  "Loaded resonator, loop gain at the three settings"
        cmfb_loop             "Loaded resonator, common-mode loop gain"
        stages                "Amplifier stage poles and zeros in place"
        wakeup_low            "Whole circuit, wake-up at BAND low, code 0"
        wakeup_high           "Whole circuit, wake-up at BAND high, code 31"
        wakeup                "Whole circuit, wake-up at BAND low, code 16"
    }

    # The two end wake-ups share one call, so that their six runs keep both
    # jobs busy. Neither has a locked row, so no verdict is shared.
    variable runs {
        amp_ac amp_cmfb bias_start bank_cap tune boost_rise boost_shift amp_clamp
        seq_tran loaded_ac loop cmfb_loop stages {wakeup_low wakeup_high} wakeup
    }

    # bench                   source deck                   amplifier instance
    variable tailed {
        amp_ac                {benches/blocks/amp_ac.sp     xcore}
        loaded_ac             {benches/loaded_ac.sp         xdut.xcore}
    }
    variable tail_units  {x1a x2a x3a x4a}
    variable tail_device xm3.msky130_fd_pr__nfet_01v8
    variable tail_minimum 50

    variable parasitic_corners {tt ss_cold_rc_low ff_hot_rc_high}
}

proc crossings::fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# output of signoff sim
# ------------------------------------------------------------------------------

# The result of a bench line, or the line's text as a failure message when
# it is not a list of name=value. A value is a number, a range LOW..HIGH
# where a figure was printed more than once, or none for a failed measure.
# Anything else is an error.
proc crossings::figures {text} {
    variable number
    set figures [dict create]
    foreach item [split $text ,] {
        if {![regexp {^(\w+)=(\S+)$} [string trim $item] -> name value]} {
            return [dict create status failed message [string trim $text]]
        }
        set ends [split [string map {.. |} $value] |]
        if {$value ne "none" && ([llength $ends] > 2 || [lsearch -not -regexp $ends $number] >= 0)} {
            error "$name has a garbled value '$value'"
        }
        if {[dict exists $figures $name]} {error "$name is given twice"}
        dict set figures $name $value
    }
    return [dict create status ok figures $figures]
}

# The output of one call of signoff sim, as a dict of
#   results  bench, corner: {status ok figures DICT} or {status failed message TEXT}
#   rows     {name verdict text} of each row line, as signoff printed it
#   unread   lines that are none of the above
proc crossings::parse {text benches corners {missing "no result from signoff sim"}} {
    variable trailer
    set results [dict create]
    set rows {}
    set unread {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line in [list "" $trailer] || [string match "Not a sign-off. *" $line]} continue

        if {[string match "row *" $line]} {
            set pattern {^row ([\w.+-]+), ((met|missed|measured|not measured)( on the schematic)?):(.*)$}
            if {[regexp $pattern $line -> name verdict - - said] && $name ni [lmap row $rows {lindex $row 0}]} {
                lappend rows [list $name $verdict [string trim $said]]
            } else {
                lappend unread $line
            }
            continue
        }

        if {![regexp {^(\w+) (\S+): (.+)$} $line -> bench corner rest]
                || $bench ni $benches || $corner ni $corners || [dict exists $results $bench $corner]
                || [catch {figures $rest} found]} {
            lappend unread $line
            continue
        }
        dict set results $bench $corner $found
    }

    foreach bench $benches {
        foreach corner $corners {
            if {![dict exists $results $bench $corner]} {
                dict set results $bench $corner [dict create status failed message $missing]
            }
        }
    }
    return [dict create results $results rows $rows unread $unread]
}

# ------------------------------------------------------------------------------
# tail headroom
# ------------------------------------------------------------------------------

# The project's own verdict on a tail: kept at a headroom of 50 mV or more,
# short below that, triode below 0 mV, and nothing for a missing value. A
# range is taken at its lower end.
proc crossings::tail_state {value} {
    variable tail_minimum
    if {$value in {"" none}} {return ""}
    set lowest [tcl::mathfunc::min {*}[split [string map {.. |} $value] |]]
    if {$lowest < 0} {return triode}
    if {$lowest < $tail_minimum} {return short}
    return kept
}

# A copy of a deck whose includes point at the original's folder, with the
# drain-source voltage less the saturation voltage of one tail a stage
# printed at the operating point before the last .endc.
proc crossings::tail_deck {text folder prefix source} {
    variable tail_units
    variable tail_device
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $folder $path]]"
        }
        lappend lines $line
    }
    set ends [lsearch -all -regexp -nocase $lines {^\s*\.endc\s*$}]
    if {[llength $ends] == 0} {error "$source: no .endc"}

    set added [list "" "* tail headroom, one unit a stage" "op"]
    set stage 0
    foreach unit $tail_units {
        incr stage
        set device "@m.$prefix.$unit.$tail_device"
        lappend added \
            "let tail${stage}_vds_mv = 1000 * $device\[vds\]" \
            "let tail${stage}_headroom_mv = tail${stage}_vds_mv - 1000 * $device\[vdsat\]" \
            "echo \"tail${stage}_vds_mv = \$&tail${stage}_vds_mv\"" \
            "echo \"tail${stage}_headroom_mv = \$&tail${stage}_headroom_mv\""
    }
    set lines [linsert $lines [lindex $ends end] {*}$added]
    set lines [linsert $lines 1 "* copy of $source made by scripts/crossings.tcl"]
    return [join $lines "\n"]
}

proc crossings::prepare {} {
    variable tailed
    file mkdir build/crossings
    dict for {bench deck} $tailed {
        lassign $deck source prefix
        if {![file readable $source]} {fail "cannot read $source"}
        set handle [open $source r]
        set text [read $handle]
        close $handle
        if {[catch {tail_deck $text [file dirname [file normalize $source]] $prefix $source} deck]} {fail $deck}
        set handle [open build/crossings/$bench.sp w]
        puts $handle $deck
        close $handle
    }
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# The output of signoff sim, kept in build/crossings. A non-zero exit leaves
# Tcl's own trailer as the last line, which parse skips. The tail probes name
# schematic devices, which an extraction renumbers, so the benches that carry
# them run on the schematic.
proc crossings::simulate {label benches corners} {
    variable config
    variable jobs
    variable tailed
    set options {}
    foreach bench $benches {
        if {[dict exists $tailed $bench]} {set options --schematic}
    }
    file mkdir build/crossings
    puts "signoff sim $config $benches --corner [join $corners ,] -j $jobs $options"
    catch {exec signoff sim $config {*}$benches --corner [join $corners ,] -j $jobs {*}$options 2>@1} output
    write_file build/crossings/$label.out "$output\n"
    return $output
}

proc crossings::saved {label} {
    set path build/crossings/$label.out
    if {![file readable $path]} {return ""}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

# A reStructuredText simple table, columns padded to their widest cell.
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header {lappend widths [string length $cell]}
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {lappend lines [string trimright [format $format {*}$row]]}
    lappend lines $rule
    return [join $lines "\n"]
}

proc crossings::cell {value {mark ""}} {
    if {$value eq "none"} {return "no value"}
    set text [string map {.. " to "} $value]
    if {$mark ne ""} {append text " ($mark)"}
    return $text
}

# The rows that signoff judged in one call, and the lines that could not be
# read. Returns the text, the misses and the failures.
proc crossings::verdicts {parsed span} {
    set text ""
    set misses {}
    set failures {}
    set rows [dict get $parsed rows]
    if {[llength $rows]} {
        append text "\nThe following rows were judged by signoff over $span.\n\n[table {Row Verdict Result} $rows]\n"
    }
    foreach row $rows {
        lassign $row name verdict said
        if {[string match "missed*" $verdict]} {lappend misses "row $name, $verdict: $said"}
        if {[string match "not measured*" $verdict]} {lappend failures "row $name, $verdict: $said"}
    }
    set unread [dict get $parsed unread]
    if {[llength $unread]} {
        append text "\nThe following lines of the output could not be read::\n\n"
        foreach line $unread {
            append text "    $line\n"
            lappend failures "unread line: $line"
        }
    }
    return [list $text $misses $failures]
}

# The section of one bench: its figures at every corner, with the short tails
# marked, the runs with no result and, unless verdicts is 0, signoff's rows
# and the lines not read. Returns the text, the misses and the failures.
proc crossings::bench_section {bench block parsed corners titles {verdicts 1}} {
    variable tail_minimum
    set results [dict get $parsed results $bench]
    set names {}
    foreach corner $corners {
        set result [dict get $results $corner]
        if {[dict get $result status] ne "ok"} continue
        foreach name [dict keys [dict get $result figures]] {
            if {$name ni $names} {lappend names $name}
        }
    }

    set misses {}
    set failures {}
    set rows {}
    foreach name $names {
        set row [list $name]
        foreach corner $corners {
            set result [dict get $results $corner]
            if {[dict get $result status] ne "ok"} {
                lappend row "no result"
                continue
            }
            set value ""
            if {[dict exists $result figures $name]} {set value [dict get $result figures $name]}
            if {![regexp {^tail\d+_headroom_mv$} $name]} {
                lappend row [expr {$value eq "" ? "" : [cell $value]}]
                continue
            }
            switch -- [tail_state $value] {
                "" {
                    lappend failures "$bench $corner: no value of $name"
                    lappend row "no value"
                }
                triode {
                    lappend misses "triode: $bench.$name = $value at $corner"
                    lappend row [cell $value triode]
                }
                short {
                    lappend misses "under $tail_minimum mV: $bench.$name = $value at $corner"
                    lappend row [cell $value "under $tail_minimum mV"]
                }
                kept {
                    lappend row [cell $value]
                }
            }
        }
        lappend rows $row
    }

    set text "$block, testbench ``$bench``.\n"
    if {[llength $rows]} {append text "\n[table [list Figure {*}$titles] $rows]\n"}
    set lost [dict create]
    foreach corner $corners {
        set result [dict get $results $corner]
        if {[dict get $result status] eq "ok"} continue
        dict lappend lost [dict get $result message] "``$corner``"
        lappend failures "$bench $corner: [dict get $result message]"
    }
    dict for {message where} $lost {
        if {[llength $where] > 1} {set where "[join [lrange $where 0 end-1] ", "] and [lindex $where end]"}
        append text "\nNo result at $where: $message\n"
    }
    if {$verdicts} {
        lassign [verdicts $parsed "the crossings"] more found failed
        append text $more
        lappend misses {*}$found
        lappend failures {*}$failed
    }
    return [list $text $misses $failures]
}

proc crossings::banner {name description made} {
    set rule ".. [string repeat - 78]"
    return "$rule\n.. $name   $description\n$rule\n.. Generated by scripts/crossings.tcl ($made). Do not edit.\n"
}

proc crossings::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc crossings::report {misses failures start} {
    foreach line $misses {puts $line}
    foreach line $failures {puts "failed: $line"}
    puts "[llength $misses] misses and [llength $failures] failures in [expr {[clock seconds] - $start}] s"
    if {[llength $failures]} {fail "[llength $failures] runs, tails or lines gave no result"}
}

# ------------------------------------------------------------------------------
# make crossings
# ------------------------------------------------------------------------------

# The crossings of a bench and their column titles, with its extra corner.
proc crossings::bench_corners {bench} {
    variable corners
    variable extra_corners
    set found $corners
    if {[dict exists $extra_corners $bench]} {lappend found {*}[dict get $extra_corners $bench]}
    return [list [dict keys $found] [dict values $found]]
}

# With --saved, the tables are written again from the outputs that the last
# run left in build/crossings, and nothing is simulated.
proc crossings::run_crossings {saved} {
    variable root
    variable benches
    variable runs
    cd $root
    set start [clock seconds]
    if {!$saved} {prepare}

    set made [expr {$saved ? "crossings --saved" : "make crossings"}]
    set text [banner crossings_table.rst "block figures at the corner crossings" $made]
    set misses {}
    set failures {}
    foreach group $runs {
        lassign [bench_corners [lindex $group 0]] names titles
        set label [join $group +]
        if {$saved} {
            set parsed [parse [saved $label] $group $names "no saved result"]
        } else {
            set parsed [parse [simulate $label $group $names] $group $names]
        }
        foreach bench $group {
            set last [expr {$bench eq [lindex $group end]}]
            lassign [bench_section $bench [dict get $benches $bench] $parsed $names $titles $last] section found failed
            append text "\n$section"
            lappend misses {*}$found
            lappend failures {*}$failed
        }
    }
    write_file doc/crossings_table.rst $text
    puts "doc/crossings_table.rst written"
    report $misses $failures $start
}

# ------------------------------------------------------------------------------
# make tune_parasitic
# ------------------------------------------------------------------------------

# The capacitance that the tune_parasitic bench adds, from its command.
proc crossings::node_cap {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*command\s*=\s*"tclsh scripts/tune.tcl --node-cap (\S+)"} $text -> value]} {
        error "$path: no tune.tcl --node-cap command"
    }
    return $value
}

# The table rows of the trim search, a corner a row and each bench's band,
# code, centre frequency, error and range side by side. Returns the rows and
# the failures.
proc crossings::parasitic_rows {parsed benches corners} {
    set failures {}
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach bench $benches {
            set result [dict get $parsed results $bench $corner]
            if {[dict get $result status] ne "ok"} {
                lappend failures "$bench $corner: [dict get $result message]"
                lappend row "no result" "" "" "" ""
                continue
            }
            foreach name {best_band best_code f0_best_mhz f0_error_pct range_pct} {
                set value none
                if {[dict exists $result figures $name]} {set value [dict get $result figures $name]}
                if {$value eq "none"} {
                    lappend failures "$bench $corner: no value of $name"
                    lappend row [cell $value]
                } elseif {$name ne "best_band"} {
                    lappend row [cell $value]
                } elseif {$value in {0 1}} {
                    lappend row [lindex {low high} $value]
                } else {
                    lappend failures "$bench $corner: best_band is '$value', not 0 or 1"
                    lappend row [cell $value]
                }
            }
        }
        lappend rows $row
    }
    return [list $rows $failures]
}

proc crossings::run_parasitic {} {
    variable root
    variable config
    variable parasitic_corners
    cd $root
    set start [clock seconds]
    if {[catch {node_cap $config} added]} {fail $added}
    regexp {^(.*[0-9])([fp]?)$} $added -> value prefix
    set added "$value ${prefix}F"

    set benches {tune tune_parasitic}
    set parsed [parse [simulate tune_parasitic $benches $parasitic_corners] $benches $parasitic_corners]

    lassign [parasitic_rows $parsed $benches $parasitic_corners] rows failures
    set span "[join [lrange $parasitic_corners 0 end-1] ", "] and [lindex $parasitic_corners end]"
    lassign [verdicts $parsed $span] more misses failed
    lappend failures {*}$failed

    set header [list Corner Band Code "f0 (MHz)" "Error (%)" "Range (%)" \
                    "Band, $added" "Code, $added" "f0, $added (MHz)" "Error, $added (%)" "Range, $added (%)"]
    write_file doc/tune_parasitic_table.rst \
        "[banner tune_parasitic_table.rst "trim search with added node capacitance" "make tune_parasitic"]\n[table $header $rows]\n$more"
    puts "doc/tune_parasitic_table.rst written"
    report $misses $failures $start
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- $argv {
        crossings           {crossings::run_crossings 0}
        "crossings --saved" {crossings::run_crossings 1}
        tune_parasitic      {crossings::run_parasitic}
        default             {crossings::fail "usage: crossings.tcl crossings \[--saved\] | tune_parasitic"}
    }
}
