#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_sweep.tcl   model against transistors over the 32 codes
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/model_sweep.tcl             (make model_sweep)
#        tclsh scripts/model_sweep.tcl --saved     tables and plot from the last run
#
# The model bench and the trim search run at every corner through signoff,
# and the model then runs its pulse at every code on the parameters of its
# own bench. The script writes doc/model_sweep_table.rst and
# doc/baures_f0_code.png.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here crossings.tcl]
source [file join $here tune.tcl]

namespace eval sweep_model {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable folder  build/model_sweep
    variable corners {tt ss_cold ff_hot}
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

# Model pulses at every code, two at a time. Returns code -> path or error.
proc sweep_model::pulses {image parameters corner} {
    variable folder
    variable jobs
    variable running
    variable outcome
    set work [file join $folder $corner]
    file mkdir $work
    set waiting {}
    for {set code 0} {$code < $model::codes} {incr code} {lappend waiting $code}
    set running 0
    array unset outcome
    while {[llength $waiting] || $running} {
        while {$running < $jobs && [llength $waiting]} {
            set code [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set samples [file join $work pulse_c$code.dat]
            file delete $samples
            set pipe [open "|vvp -n $image +baures_params=$parameters +stimulus=pulse +code=$code +samples=$samples 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list sweep_model::collect $pipe $code $samples]
            incr running
        }
        vwait sweep_model::running
    }
    return [array get outcome]
}

proc sweep_model::collect {pipe code samples} {
    variable running
    variable outcome
    variable log
    append log($code) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    if {$failed} {
        set outcome($code) [list error "vvp: [lindex [split [string trim "$log($code) $message"] "\n"] 0]"]
    } elseif {[string first "BAURES_MODEL_DONE pulse" $log($code)] < 0} {
        set outcome($code) [list error "the model run did not finish"]
    } else {
        set outcome($code) [list ok $samples]
    }
    unset log($code)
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

    # per corner: the bench's figures, transistor and model f0 by code
    set bench_rows {}
    set code_rows {}
    for {set code 0} {$code < $model::codes} {incr code} {lappend code_rows [list $code]}
    set best_rows {}
    set plot {}
    foreach corner $corners {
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

        set transistor {}
        set tune_log [file join $runs tune $corner tune.log]
        if {[catch {tune::read_log $tune_log} transistor]} {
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
            for {set code 0} {$code < $model::codes} {incr code} {
                lassign [dict get $outcome $code] status value
                if {$status eq "ok" && [catch {model::f0_mhz $value} value]} {set status error}
                if {$status ne "ok"} {
                    lappend failures "model $corner code $code: $value"
                    set value ""
                }
                lappend model_f0 $value
            }
        }

        for {set code 0} {$code < $model::codes} {incr code} {
            set m [lindex $model_f0 $code]
            set t [lindex $transistor $code]
            set error ""
            if {$m ne "" && $t ne ""} {
                set error [format %.2f [percent $m $t]]
                if {abs($error) > $f0_tolerance_pct} {
                    lappend misses [format "%s code %d: model %.4f MHz against %.4f MHz (%s%%)" $corner $code $m $t $error]
                    append error " (miss)"
                }
            }
            set row [lindex $code_rows $code]
            lappend row [expr {$m eq "" ? "no value" : [format %.4f $m]}] \
                        [expr {$t eq "" ? "no value" : [format %.4f $t]}] $error
            lset code_rows $code $row
            lappend plot [list $corner $code $m $t]
        }

        # trim search on each
        set row [list $corner]
        foreach values [list $model_f0 $transistor] {
            if {[llength $values] != $model::codes || "" in $values} {
                lappend row "no value" "no value"
                continue
            }
            set found [tune::search $values]
            lappend row [dict get $found best_code] [format %.3f [dict get $found f0_error_pct]]
        }
        lappend best_rows $row
    }

    set made [revision $saved]
    write_table $made $bench_rows $code_rows $best_rows $parsed $misses $failures
    write_plot $made $plot
    foreach line $misses {puts "miss: $line"}
    foreach line $failures {puts "failed: $line"}
    puts "[llength $misses] misses and [llength $failures] failures in [expr {[clock seconds] - $start}] s"
    if {[llength $failures]} {fail "[llength $failures] runs gave no result"}
}

proc sweep_model::saved_pulses {corner} {
    variable folder
    set outcome {}
    for {set code 0} {$code < $model::codes} {incr code} {
        set path [file join $folder $corner pulse_c$code.dat]
        dict set outcome $code [expr {[file readable $path] ? [list ok $path] : [list error "no saved pulse"]}]
    }
    return $outcome
}

# ------------------------------------------------------------------------------
# table and plot
# ------------------------------------------------------------------------------

proc sweep_model::write_table {made bench_rows code_rows best_rows parsed misses failures} {
    variable corners
    variable f0_tolerance_pct
    set rule ".. [string repeat - 78]"
    set text "$rule\n.. model_sweep_table.rst   model against transistors over the codes\n$rule\n"
    append text ".. Generated by scripts/model_sweep.tcl (make model_sweep). Do not edit.\n"
    append text "\nFigures of the real-number model and of the transistors (core, bias and CMFB\n"
    append text "extracted, other blocks schematic), from \`\`make model_sweep\`\` on $made.\n"

    append text "\nThe model bench at code 16 gave the following figures.\n\n"
    append text [crossings::table {Corner "Model gain (dB)" "Transistor gain (dB)" "Error (dB)" "Model f0 (MHz)"} $bench_rows]
    append text "\n"
    lassign [crossings::verdicts $parsed "tt, ss_cold and ff_hot"] more
    append text $more

    append text "\nThe centre frequency of each code is given below, from the model's pulse\n"
    append text "response and from the transistor trim search. A difference of more than\n"
    append text "$f0_tolerance_pct% is marked as a miss.\n\n"
    set header [list Code]
    foreach corner $corners {lappend header "$corner, model (MHz)" "$corner, transistors (MHz)" "$corner, error (%)"}
    append text [crossings::table $header $code_rows]
    append text "\n"

    append text "\nThe trim search picks the following codes on each.\n\n"
    append text [crossings::table {Corner "Model best code" "Model error (%)" "Transistor best code" "Transistor error (%)"} $best_rows]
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

proc sweep_model::write_plot {made points} {
    variable folder
    variable corners
    if {[auto_execok gnuplot] eq ""} {error "gnuplot not found"}
    set data [file join $folder f0_code.dat]
    set lines {}
    foreach corner $corners {
        lappend lines "# $corner: code model_mhz transistor_mhz"
        foreach point $points {
            lassign $point at code m t
            if {$at ne $corner} continue
            lappend lines "$code [expr {$m eq "" ? "NaN" : $m}] [expr {$t eq "" ? "NaN" : $t}]"
        }
        lappend lines "" ""
    }
    model::write_file $data "[join $lines "\n"]\n"

    set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}
    set plots {}
    set index 0
    foreach corner $corners {
        set colour [dict get $colours $corner]
        lappend plots "'$data' index $index using 1:2 with lines lw 2 lc rgb '$colour' title '$corner, model'"
        lappend plots "'$data' index $index using 1:3 with points pt 7 ps 0.8 lc rgb '$colour' title '$corner, transistors'"
        incr index
    }
    set script [join [list \
        "set terminal pngcairo size 800,500 font 'Sans,10' noenhanced" \
        "set output 'doc/baures_f0_code.png'" \
        "set title 'Centre frequency against code, model and transistors (make model_sweep, $made)'" \
        "set xlabel 'Code'" \
        "set ylabel 'Centre frequency (MHz)'" \
        "set xrange \[-0.5:31.5\]" \
        "set grid" \
        "set key top right" \
        "plot [join $plots {, }]"] "\n"]
    set path [file join $folder f0_code.gp]
    model::write_file $path "$script\n"
    if {[catch {exec gnuplot $path 2>@1} message]} {error "gnuplot failed: $message"}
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
