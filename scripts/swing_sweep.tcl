#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# swing_sweep.tcl   third harmonic against output swing
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/swing_sweep.tcl      (make swing_sweep)
#        tclsh scripts/swing_sweep.tcl --parse FILE --table OUT.rst --data OUT.dat

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval swing_sweep {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable config     signoff/baures.toml
    variable corners    {ss_cold ss_cold_rc_low}
    variable amplitudes {0.1 0.2 0.3 0.4 0.46 0.5 0.6 0.7 0.8}
    variable jobs       8
    variable log        build/plots/swing_sweep.log
    variable table      doc/swing_sweep_table.rst
    variable data       build/plots/swing_sweep.dat
    variable number     {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # setting   BAND    code
    variable settings {
        b0c0        {low    0}
        b1c31       {high   31}
    }
}

proc swing_sweep::fail {message} {
    puts stderr "swing_sweep: $message"
    exit 1
}

proc swing_sweep::command {} {
    variable config
    variable corners
    variable amplitudes
    variable jobs
    list signoff sim $config swing --corner [join $corners ,] --at swing_pk=[join $amplitudes ,] -j $jobs
}

# ------------------------------------------------------------------------------
# output of signoff sim
# ------------------------------------------------------------------------------

# Figures of one run, each a plain number. A failed run prints its message
# in place of the figures.
proc swing_sweep::figures {text where} {
    variable number
    variable settings
    set items [split $text ,]
    if {![regexp {^\w+=} [string trim [lindex $items 0]]]} {error "$where failed: $text"}

    set figures [dict create]
    foreach item $items {
        set item [string trim $item]
        if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {error "$where: garbled figure '$item'"}
        if {$value eq "none"} {error "$where: no value of $name"}
        if {![regexp $number $value]} {error "$where: $name has a garbled value '$value'"}
        if {[dict exists $figures $name]} {error "$where: $name is given twice"}
        dict set figures $name $value
    }
    foreach setting [dict keys $settings] {
        foreach name [list swing_${setting}_v hd3_${setting}_dbc compression_${setting}_db] {
            if {![dict exists $figures $name]} {error "$where: no figure $name"}
        }
    }
    return $figures
}

# The swing lines of one call, as corner -> amplitude -> figures, and the
# number of rows that signoff missed. Every corner must have a line at every
# amplitude. The amplitudes are matched by value, since signoff prints them
# as numbers.
proc swing_sweep::parse {text corners amplitudes} {
    set results [dict create]
    set misses 0
    set closed 0
    set index 0
    foreach line [split $text "\n"] {
        incr index
        set line [string trimright $line]
        if {$line eq ""} continue
        if {$closed} {error "line $index: unknown line after the closing line: $line"}
        if {[string match "Not a sign-off.*" $line]} {
            set closed 1
            continue
        }
        if {[string match "row *" $line]} {
            if {[regexp {^row [\w.+-]+, missed} $line]} {incr misses}
            continue
        }
        if {![string match "swing *" $line]} {error "line $index: unknown line: $line"}

        if {![regexp {^swing (\S+) swing_pk=(\S+): (.+)$} $line -> corner printed rest]} {
            error "line $index: garbled line: $line"
        }
        if {$corner ni $corners} {error "line $index: unknown corner $corner"}
        set amplitude ""
        if {[string is double -strict $printed]} {
            foreach listed $amplitudes {
                if {$listed == $printed} {set amplitude $listed}
            }
        }
        if {$amplitude eq ""} {error "line $index: unknown amplitude swing_pk=$printed"}
        if {[dict exists $results $corner $amplitude]} {
            error "line $index: a second line for $corner swing_pk=$amplitude"
        }
        dict set results $corner $amplitude [figures $rest "line $index, $corner swing_pk=$amplitude"]
    }

    foreach corner $corners {
        foreach amplitude $amplitudes {
            if {![dict exists $results $corner $amplitude]} {error "no line for $corner swing_pk=$amplitude"}
        }
    }
    if {!$closed} {error "no closing line 'Not a sign-off.', so the output is cut short"}
    return [dict create results $results misses $misses]
}

# signoff exits with 1 when a row is missed, which the sweep expects above
# full scale. Any other non-zero exit stops the sweep.
proc swing_sweep::check_status {status misses} {
    if {$status != 0 && $misses == 0} {error "signoff sim exited with status $status and missed no row"}
}

# ------------------------------------------------------------------------------
# slopes and tables
# ------------------------------------------------------------------------------

# Rise of HD3 in dB per dB of amplitude against the amplitude before, blank
# for the first. The amplitudes must be in rising order.
proc swing_sweep::slopes {amplitudes values} {
    set result {}
    set before ""
    foreach amplitude $amplitudes value $values {
        if {$before eq ""} {
            lappend result ""
        } else {
            lassign $before last_amplitude last_value
            lappend result [expr {($value - $last_value) / (20 * log10(double($amplitude) / $last_amplitude))}]
        }
        set before [list $amplitude $value]
    }
    return $result
}

# Table rows of one corner: amplitude, then swing, HD3, slope and
# compression of each setting
proc swing_sweep::rows {results corner amplitudes} {
    variable settings
    set amplitudes [lsort -real $amplitudes]
    set rows [lmap amplitude $amplitudes {list $amplitude}]
    foreach setting [dict keys $settings] {
        set hd3 [lmap amplitude $amplitudes {dict get $results $corner $amplitude hd3_${setting}_dbc}]
        set index 0
        foreach amplitude $amplitudes slope [slopes $amplitudes $hd3] {
            set figures [dict get $results $corner $amplitude]
            if {$slope ne ""} {set slope [format %.2f $slope]}
            set row [lindex $rows $index]
            lappend row [format %.4f [dict get $figures swing_${setting}_v]] \
                        [format %.1f [dict get $figures hd3_${setting}_dbc]] $slope \
                        [format %.3f [dict get $figures compression_${setting}_db]]
            lset rows $index $row
            incr index
        }
    }
    return $rows
}

proc swing_sweep::table_text {results corners amplitudes} {
    variable settings
    set rule ".. [string repeat - 78]"
    set text "$rule\n.. swing_sweep_table.rst   third harmonic against output swing\n$rule\n"
    append text ".. Generated by scripts/swing_sweep.tcl (make swing_sweep). Do not edit.\n"

    append text "\nThe loaded resonator was driven to each 10 MHz output swing below at BAND low,\n"
    append text "code 0 and at BAND high, code 31, by the testbench ``swing`` as follows. ::\n"
    append text "\n    [join [command]]\n"
    append text "\nThe amplitude is the differential peak ``swing_pk`` that the input is set for\n"
    append text "from the small-signal gain, and the swing is the 10 MHz output that results.\n"
    append text "The slope is the rise of HD3 in dB per dB of amplitude from the amplitude\n"
    append text "before. A cubic term alone gives a slope of 2, while a hard limit gives a\n"
    append text "much steeper rise. The compression is the size of the change of the 10 MHz\n"
    append text "gain against the small-signal gain.\n"

    set header [list "Amplitude (V)"]
    dict for {setting words} $settings {
        set band [lindex $words 0]
        lappend header "BAND $band, swing (V)" "BAND $band, HD3 (dBc)" "BAND $band, slope (dB/dB)" \
                       "BAND $band, compression (dB)"
    }
    foreach corner $corners {
        append text "\nThe figures at $corner are as follows.\n\n"
        append text [crossings::table $header [rows $results $corner $amplitudes]]
        append text "\n"
    }
    return $text
}

# Plot data: amplitude, then HD3 of each corner and setting. The header
# names each curve in quotes, which gnuplot takes as its title.
proc swing_sweep::data_text {results corners amplitudes} {
    variable settings
    set header [list amplitude_v]
    foreach corner $corners {
        dict for {setting words} $settings {
            lassign $words band code
            lappend header "\"$corner, BAND $band, code $code\""
        }
    }
    set lines [list [join $header " "]]
    foreach amplitude [lsort -real $amplitudes] {
        set line [list $amplitude]
        foreach corner $corners {
            foreach setting [dict keys $settings] {
                lappend line [dict get $results $corner $amplitude hd3_${setting}_dbc]
            }
        }
        lappend lines [join $line " "]
    }
    return "[join $lines "\n"]\n"
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

proc swing_sweep::read_text {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The table and the plot data, both made before either is written, so a
# failure leaves neither.
proc swing_sweep::texts {parsed} {
    variable corners
    variable amplitudes
    set results [dict get $parsed results]
    list [table_text $results $corners $amplitudes] [data_text $results $corners $amplitudes]
}

proc swing_sweep::write_results {parsed table data} {
    lassign [texts $parsed] table_text data_text
    foreach path [list $table $data] {file mkdir [file dirname $path]}
    crossings::write_file $table $table_text
    crossings::write_file $data $data_text
    puts "$table and $data written"
}

proc swing_sweep::parse_file {source table data} {
    variable corners
    variable amplitudes
    if {[catch {parse [read_text $source] $corners $amplitudes} parsed]} {error "$source: $parsed"}
    write_results $parsed $table $data
}

proc swing_sweep::run {} {
    variable root
    variable corners
    variable amplitudes
    variable log
    variable table
    variable data
    cd $root
    file mkdir [file dirname $log]
    set start [clock seconds]

    puts [join [command]]
    set status 0
    if {[catch {exec {*}[command] >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "signoff sim did not finish: $message"}
        set status [lindex $code 2]
    }

    if {[catch {parse [read_text $log] $corners $amplitudes} parsed]} {error "$log: $parsed"}
    if {[catch {check_status $status [dict get $parsed misses]} message]} {error "$message, see $log"}
    write_results $parsed $table $data
    puts "[dict get $parsed misses] rows missed in [expr {[clock seconds] - $start}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: swing_sweep.tcl ?--parse FILE --table OUT.rst --data OUT.dat?"
    if {$argc == 0} {
        if {[catch {swing_sweep::run} message]} {swing_sweep::fail $message}
    } elseif {$argc == 6 && [lsort [dict keys $argv]] eq {--data --parse --table} && [dict size $argv] == 3} {
        if {[catch {swing_sweep::parse_file [dict get $argv --parse] [dict get $argv --table] \
                        [dict get $argv --data]} message]} {
            swing_sweep::fail $message
        }
    } else {
        swing_sweep::fail $usage
    }
}
