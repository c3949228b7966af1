#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_sweep.tcl   model against transistors over both bands and 32 codes
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/model_sweep.tcl             (make model_sweep)
#        tclsh scripts/model_sweep.tcl --saved     tables and plot from the last run
#
# The model bench and the trim search run at every corner through signoff,
# and the model then runs its pulse at every code of both bands on the
# parameters of its own bench. The script writes doc/model_sweep_table.rst and
# doc/baures_f0_code.png.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here crossings.tcl]
source [file join $here tune.tcl]

namespace eval sweep_model {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable folder  build/model_sweep
    variable corners {tt ss_cold ff_hot_lv ss_cold_rc_low ff_hot_rc_high}
    variable jobs    2

    # The model's centre frequency is held to the specification's 1% of
    # centre-frequency accuracy, since the trim search picks its code on it.
    variable f0_tolerance_pct 1.0
}

proc sweep_model::fail {message} {
    puts stderr "model_sweep: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

# signoff sim of both benches at every corner. Returns its output and the
# folder of its runs.
proc sweep_model::signoff_runs {saved} {
    variable folder
    variable corners
    variable jobs
    set path [file join $folder signoff.out]
    if {$saved} {
        set text [model::slurp $path]
    } else {
        puts "signoff sim signoff/baures.toml model tune --corner [join $corners ,] -j $jobs"
        catch {exec signoff sim signoff/baures.toml model tune --corner [join $corners ,] -j $jobs 2>@1} text
        model::write_file $path "$text\n"
    }
    set found [regexp -all -inline -line {runs in (\S+)$} $text]
    if {[llength $found] != 2} {error "no single folder of runs in the output of signoff sim ($path)"}
    return [list $text [lindex $found 1]]
}

# Settings in the trim search's order, {band code}
proc sweep_model::settings {} {
    set result {}
    for {set band 0} {$band < $model::bands} {incr band} {
        for {set code 0} {$code < $model::codes} {incr code} {lappend result [list $band $code]}
    }
    return $result
}

# Model pulses at every setting, two at a time. Returns {band code} -> path
# or error.
proc sweep_model::pulses {image parameters corner} {
    variable folder
    variable jobs
    variable running
    variable outcome
    set work [file join $folder $corner]
    file mkdir $work
    set waiting [settings]
    set running 0
    array unset outcome
    while {[llength $waiting] || $running} {
        while {$running < $jobs && [llength $waiting]} {
            set setting [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lassign $setting band code
            set samples [file join $work pulse_b${band}c$code.dat]
            file delete $samples
            set pipe [open "|vvp -n $image +baures_params=$parameters +stimulus=pulse +band=$band +code=$code +samples=$samples 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list sweep_model::collect $pipe $setting $samples]
            incr running
        }
        vwait sweep_model::running
    }
    return [array get outcome]
}

proc sweep_model::collect {pipe setting samples} {
    variable running
    variable outcome
    variable log
    append log($setting) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    if {$failed} {
        set outcome($setting) [list error "vvp: [lindex [split [string trim "$log($setting) $message"] "\n"] 0]"]
    } elseif {[string first "BAURES_MODEL_DONE pulse" $log($setting)] < 0} {
        set outcome($setting) [list error "the model run did not finish"]
    } else {
        set outcome($setting) [list ok $samples]
    }
    unset log($setting)
    incr running -1
}

# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

# The revision that the runs were made on, kept with them for --saved
proc sweep_model::revision {saved} {
    variable root
    variable folder
    set path [file join $folder revision]
    if {$saved} {return [string trim [model::slurp $path]]}
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        set made "an unknown revision"
    } else {
        set made "revision $hash"
        if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
            append made " with local changes"
        }
    }
    model::write_file $path "$made\n"
    return $made
}

proc sweep_model::percent {value reference} {
    expr {100.0 * ($value - $reference) / $reference}
}

proc sweep_model::run {saved} {
    variable root
    variable folder
    variable corners
    variable f0_tolerance_pct
    cd $root
    file mkdir $folder
    set start [clock seconds]
    set failures {}
    set misses {}

    lassign [signoff_runs $saved] text runs
    set parsed [crossings::parse $text {model tune} $corners]
    set image [file join $folder baures_model.vvp]
    if {!$saved} {model::compile $image $folder}

    # per corner: the bench's figures, transistor and model f0 by setting
    set bench_rows {}
    set code_tables [dict create]
    set best_rows {}
    set plot {}
    foreach corner $corners {
        set code_rows {}
        for {set code 0} {$code < $model::codes} {incr code} {lappend code_rows [list $code]}
        set result [dict get $parsed results model $corner]
        if {[dict get $result status] ne "ok"} {
            lappend failures "model $corner: [dict get $result message]"
            lappend bench_rows [list $corner "no result" "" "" "" ""]
        } else {
            set figures [dict get $result figures]
            set row [list $corner]
            foreach name {model_gain_db transistor_gain_db gain_error_db model_f0_mhz} {
                lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : "no value"}]
            }
            lappend bench_rows $row
        }

        # transistor f0 in the order of the settings
        set transistor {}
        set tune_log [file join $runs tune $corner tune.log]
        if {[catch {concat {*}[tune::read_log $tune_log]} transistor]} {
            lappend failures "tune $corner: $transistor"
            set transistor {}
        }
        set parameters [file join $runs model $corner baures_model.par]
        set model_f0 {}
        if {![file readable $parameters]} {
            lappend failures "model $corner: no parameter file $parameters"
        } else {
            if {$saved} {
                set outcome [saved_pulses $corner]
            } else {
                set outcome [pulses $image $parameters $corner]
            }
            foreach setting [settings] {
                lassign $setting band code
                lassign [dict get $outcome $setting] status value
                if {$status eq "ok" && [catch {model::f0_mhz $value} value]} {set status error}
                if {$status ne "ok"} {
                    lappend failures "model $corner band $band code $code: $value"
                    set value ""
                }
                lappend model_f0 $value
            }
        }

        set index 0
        foreach setting [settings] {
            lassign $setting band code
            set m [lindex $model_f0 $index]
            set t [lindex $transistor $index]
            set error ""
            if {$m ne "" && $t ne ""} {
                set error [format %.2f [percent $m $t]]
                if {abs($error) > $f0_tolerance_pct} {
                    lappend misses [format "%s band %d code %d: model %.4f MHz against %.4f MHz (%s%%)" \
                        $corner $band $code $m $t $error]
                    append error " (miss)"
                }
            }
            set row [lindex $code_rows $code]
            lappend row [expr {$m eq "" ? "no value" : [format %.4f $m]}] \
                        [expr {$t eq "" ? "no value" : [format %.4f $t]}] $error
            lset code_rows $code $row
            lappend plot [list $corner $band $code $m $t]
            incr index
        }

        # trim search on each, over both bands
        set row [list $corner]
        foreach values [list $model_f0 $transistor] {
            if {[llength $values] != $model::bands * $model::codes || "" in $values} {
                lappend row "no value" "no value" "no value"
                continue
            }
            set table {}
            for {set band 0} {$band < $model::bands} {incr band} {
                lappend table [lrange $values [expr {$band * $model::codes}] [expr {($band + 1) * $model::codes - 1}]]
            }
            set found [tune::search $table]
            lappend row [dict get $found best_band] [dict get $found best_code] \
                [format %.3f [dict get $found f0_error_pct]]
        }
        lappend best_rows $row
        dict set code_tables $corner $code_rows
    }

    set made [revision $saved]
    write_table $made $bench_rows $code_tables $best_rows $parsed $misses $failures
    write_plot $made $plot
    foreach line $misses {puts "miss: $line"}
    foreach line $failures {puts "failed: $line"}
    puts "[llength $misses] misses and [llength $failures] failures in [expr {[clock seconds] - $start}] s"
    if {[llength $failures]} {fail "[llength $failures] runs gave no result"}
}

proc sweep_model::saved_pulses {corner} {
    variable folder
    set outcome {}
    foreach setting [settings] {
        lassign $setting band code
        set path [file join $folder $corner pulse_b${band}c$code.dat]
        dict set outcome $setting [expr {[file readable $path] ? [list ok $path] : [list error "no saved pulse"]}]
    }
    return $outcome
}

# ------------------------------------------------------------------------------
# table and plot
# ------------------------------------------------------------------------------

proc sweep_model::write_table {made bench_rows code_tables best_rows parsed misses failures} {
    variable corners
    variable f0_tolerance_pct
    set rule ".. [string repeat - 78]"
    set text "$rule\n.. model_sweep_table.rst   model against transistors over bands and codes\n$rule\n"
    append text ".. Generated by scripts/model_sweep.tcl (make model_sweep). Do not edit.\n"
    append text "\nFigures of the real-number model and of the transistors (core, bias and CMFB\n"
    append text "extracted, other blocks schematic), from \`\`make model_sweep\`\` on $made.\n"

    append text "\nThe model bench at BAND low, code 16 gave the following figures.\n\n"
    append text [crossings::table {Corner "Model gain (dB)" "Transistor gain (dB)" "Error (dB)" "Model f0 (MHz)"} $bench_rows]
    append text "\n"
    lassign [crossings::verdicts $parsed "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"] more
    append text $more

    append text "\nThe centre frequency of each band and code is given below for each corner,\n"
    append text "from the model's pulse response and from the transistor trim search. A\n"
    append text "difference of more than $f0_tolerance_pct% is marked as a miss.\n"
    set header [list Code]
    foreach band {low high} {
        lappend header "BAND $band, model (MHz)" "BAND $band, transistors (MHz)" "BAND $band, error (%)"
    }
    foreach corner $corners {
        append text "\nThe centre frequencies at $corner are as follows.\n\n"
        append text [crossings::table $header [dict get $code_tables $corner]]
        append text "\n"
    }

    append text "\nThe trim search picks the following settings on each.\n\n"
    append text [crossings::table {Corner "Model band" "Model code" "Model error (%)"
        "Transistor band" "Transistor code" "Transistor error (%)"} $best_rows]
    append text "\n"

    if {[llength $misses]} {
        append text "\nThe following codes missed:\n\n"
        foreach line $misses {append text "- $line\n"}
    } else {
        append text "\nNo code missed.\n"
    }
    if {[llength $failures]} {
        append text "\nThe following runs gave no result:\n\n"
        foreach line $failures {append text "- $line\n"}
    }
    model::write_file doc/model_sweep_table.rst $text
    puts "doc/model_sweep_table.rst written"
}

# A missing value is NaN to gnuplot
proc sweep_model::plot_value {value} {
    if {$value eq ""} {return NaN}
    return $value
}

proc sweep_model::write_plot {made points} {
    variable root
    variable folder
    variable corners
    if {[auto_execok gnuplot] eq ""} {error "gnuplot not found"}
    set data [file join $folder f0_code.dat]
    set lines {}
    foreach corner $corners {
        for {set band 0} {$band < $model::bands} {incr band} {
            lappend lines "# $corner, band $band: code model_mhz transistor_mhz"
            foreach point $points {
                lassign $point at point_band code m t
                if {$at ne $corner || $point_band != $band} continue
                lappend lines "$code [plot_value $m] [plot_value $t]"
            }
            lappend lines "" ""
        }
    }
    model::write_file $data "[join $lines "\n"]\n"

    set script [file join $root doc plots f0_code.gp]
    set settings "data='$data'; output='doc/baures_f0_code.png'; corners='$corners'; made='$made'"
    if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {error "gnuplot failed: $message"}
    puts "doc/baures_f0_code.png written"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- $argv {
        ""      {set saved 0}
        --saved {set saved 1}
        default {sweep_model::fail "usage: model_sweep.tcl ?--saved?"}
    }
    if {[catch {sweep_model::run $saved} message]} {sweep_model::fail $message}
}
