# ------------------------------------------------------------------------------
# test_model.tcl   measurements of the model bench, and the model's inputs
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts model.tcl]

proc case {name} {file join $::cases $name}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc refused {script} {
    expr {[catch {uplevel 1 $script}] != 0}
}

# ------------------------------------------------------------------------------
# ngspice figures
# ------------------------------------------------------------------------------

test figures-known {echoed and measured figures of a log} -body {
    set r [model::figures [model::slurp [case model_figures.log]] {vboost r1 gain_10m_db phase_10m_deg}]
    list [dict get $r vboost] [dict get $r r1] [dict get $r gain_10m_db] [dict get $r phase_10m_deg]
} -result {3.5267 9994.59 3.473824e+01 1.098100e+02}

test figures-missing {a figure the log does not hold fails} -body {
    refused {model::figures [model::slurp [case model_figures.log]] {r1 r2}}
} -result 1

test figures-garbled {a figure with no value fails} -body {
    refused {model::figures [model::slurp [case model_figures_garbled.log]] {r1}}
} -result 1

test figures-repeated {a figure given twice fails} -body {
    refused {model::figures [model::slurp [case model_figures_repeated.log]] {r1}}
} -result 1

test figures-error {a failed measure fails the whole log} -body {
    refused {model::figures [model::slurp [case model_figures_error.log]] {r1}}
} -result 1

test figures-no-log {a missing log fails} -body {
    refused {model::slurp [case no_such_model.log]}
} -result 1

# ------------------------------------------------------------------------------
# wire loads
# ------------------------------------------------------------------------------

test wires-known {the resonator's wire loads on A, B and the output} -body {
    set r [model::wire_loads [file join $root spice baures_resonator.spice]]
    list [near [dict get $r wire_a] 30e-15 1e-20] [near [dict get $r wire_b] 20e-15 1e-20] \
         [near [dict get $r wire_out] 40e-15 1e-20]
} -result {1 1 1}

test wires-missing {a netlist with no load on the output fails} -body {
    refused {model::wire_loads [case model_wires_missing.spice]}
} -result 1

test capacitance-suffixes {femto, pico and none} -body {
    list [near [model::capacitance 40f] 40e-15 1e-24] [near [model::capacitance 1.5p] 1.5e-12 1e-24] \
         [near [model::capacitance 2e-12] 2e-12 1e-24]
} -result {1 1 1}

test capacitance-garbled {a value that is no capacitance fails} -body {
    refused {model::capacitance forty}
} -result 1

# ------------------------------------------------------------------------------
# tone gain
# ------------------------------------------------------------------------------

test tone-known {30 dB with the output leading node B by 110 degrees} -body {
    lassign [model::tone_gain [model::samples [case model_tone.dat]] 10e6] gain phase
    list [near $gain 30.0 0.01] [near $phase 110.0 0.1]
} -result {1 1}

test tone-order {node B over the output gives -30 dB and -110 degrees} -body {
    set rows [lmap row [model::samples [case model_tone.dat]] {
        lassign $row t in b out
        list $t $in $out $b
    }]
    lassign [model::tone_gain $rows 10e6] gain phase
    list [near $gain -30.0 0.01] [near $phase -110.0 0.1]
} -result {1 1}

test tone-unsettled {a tone still growing fails} -body {
    refused {model::tone_gain [model::samples [case model_tone_unsettled.dat]] 10e6}
} -result 1

test samples-garbled {a value that is no number fails} -body {
    refused {model::samples [case model_samples_garbled.dat]}
} -result 1

test samples-columns {a row short of a column fails} -body {
    refused {model::samples [case model_samples_columns.dat]}
} -result 1

test samples-short {a record cut short fails} -body {
    refused {model::samples [case model_samples_short.dat]}
} -result 1

test samples-missing {a missing record fails} -body {
    refused {model::samples [case no_such_samples.dat]}
} -result 1

# ------------------------------------------------------------------------------
# centre frequency
# ------------------------------------------------------------------------------

test centre-known {a bandpass at 9 MHz, Q 10, from its impulse response} -body {
    set frequencies [model::grid]
    set f0 [model::centre $frequencies [model::response [model::samples [case model_pulse.dat]] $frequencies]]
    near $f0 9e6 2e3
} -result 1

test centre-grid {the grid of the trim search, 4 to 25 MHz in 841 points} -body {
    set frequencies [model::grid]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end] \
         [near [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}] 25e3 1e-6]
} -result {841 4000000.0 25000000.0 1}

test centre-interpolated {-3 dB points interpolated on a known shape} -body {
    # peak 2 at 5 Hz, edge 1.4142: rises through it between 3 and 4, falls between 7 and 8
    set f0 [model::centre {1 2 3 4 5 6 7 8 9} {0.2 0.5 1.0 1.5 2.0 1.8 1.6 1.0 0.5}]
    set low [expr {3 + (sqrt(2.0) - 1.0) / 0.5}]
    set high [expr {7 + (1.6 - sqrt(2.0)) / 0.6}]
    near $f0 [expr {sqrt($low * $high)}] 1e-9
} -result 1

test centre-below-grid {a resonance below the grid has no rising edge and fails} -body {
    set frequencies [model::grid]
    refused {model::centre $frequencies [model::response [model::samples [case model_pulse_low.dat]] $frequencies]}
} -result 1

test centre-uneven {unevenly spaced samples fail} -body {
    set rows [model::samples [case model_pulse.dat]]
    lset rows 10 0 [expr {[lindex $rows 10 0] + 0.5e-9}]
    refused {model::response $rows {9e6}}
} -result 1

test centre-mismatched {more frequencies than magnitudes fails} -body {
    refused {model::centre {1 2 3 4} {1 2 1}}
} -result 1

# ------------------------------------------------------------------------------
# gain error
# ------------------------------------------------------------------------------

test error-model-low {the model below the transistors} -body {
    model::gain_error 33.5 34.7
} -result 1.2000000000000028

test error-model-high {the model above the transistors} -body {
    model::gain_error 34.7 33.5
} -result 1.2000000000000028

# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

test amplifier-known {gains, time constants and output load of a known amplifier} -body {
    set r [model::amplifier_parameters [case stage_known.dat]]
    set pi [expr {acos(-1.0)}]
    list [near [dict get $r a1] -10 0.01] [near [dict get $r a4] -6 0.006] [near [dict get $r f3] -0.6 0.0006] \
         [near [dict get $r tau2] [expr {1.0 / (2 * $pi * 20e6)}] 1e-12] \
         [near [dict get $r out_res] 2000 2] \
         [near [dict get $r out_cap] [expr {1.0 / (2 * $pi * 15e6 * 2000)}] 5e-15]
} -result {1 1 1 1 1 1}

test amplifier-garbled {a garbled sweep fails} -body {
    expr {[catch {exec tclsh << "source [file join $root scripts model.tcl]\nmodel::amplifier_parameters [case stage_garbled.dat]" 2>@1}] != 0}
} -result 1

test bank-gates {switch and keeper gates at (BAND low, code 16) and (BAND high, code 5)} -body {
    list [model::bank_gates 0 16] [model::bank_gates 1 5]
} -result {{0 0 0 0 hi kg kg kg kg 0 0 kg} {hi 0 hi 0 0 0 kg 0 kg kg hi 0}}

test bank-names {three bank parameters at each of the 64 settings} -body {
    set names [lsearch -all -inline -glob [model::parameter_names] bank_*]
    list [llength $names] [lindex $names 0] [lindex $names end] \
         [expr {"bank_node_band_1_code_0" in $names}] [expr {"bank_common_band_0_code_31" in $names}]
} -result {192 bank_series_band_0_code_0 bank_common_band_1_code_31 1 1}

test bank-reads {the passive run's bank at every setting, band and code apart} -body {
    set r [model::bank_figures [model::slurp [case model_passives.log]]]
    list [dict size $r] \
         [near [dict get $r bank_series_band_0_code_0] 2.25e-12 1e-18] \
         [near [dict get $r bank_series_band_0_code_31] 3.645e-12 1e-18] \
         [near [dict get $r bank_series_band_1_code_0] 3.0e-12 1e-18] \
         [near [dict get $r bank_series_band_1_code_31] 4.395e-12 1e-18] \
         [near [dict get $r bank_node_band_1_code_1] 56.3e-15 1e-20] \
         [near [dict get $r bank_common_band_1_code_2] 69e-15 1e-20]
} -result {192 1 1 1 1 1 1}

test bank-missing-band {a passive run with band 1 missing fails} -body {
    refused {model::bank_figures [model::slurp [case model_passives_missing_band.log]]}
} -result 1

test parameter-text {one NAME VALUE line a parameter, in a fixed order} -body {
    set parameters [dict create]
    foreach name [model::parameter_names] {dict set parameters $name 1.5}
    dict set parameters a1 -5.996988307
    set lines [split [model::parameter_text $parameters "title"] "\n"]
    list [lindex $lines 0] [lindex $lines 2] [llength $lines]
} -result {{# title} {a1                           -5.996988} 218}

test parameter-missing {a parameter left out fails} -body {
    refused {model::parameter_text [dict create vdd 1.8] "title"}
} -result 1

test parameter-garbled {a parameter that is no number fails} -body {
    set parameters [dict create]
    foreach name [model::parameter_names] {dict set parameters $name 1.5}
    dict set parameters rq ""
    refused {model::parameter_text $parameters "title"}
} -result 1

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

test deck-loaded {the transistor bench is benches/loaded_ac.sp with absolute includes} -body {
    set lines [split [model::loaded_deck header.spice cells.spice $root] "\n"]
    list [lindex $lines 1] [lindex $lines 2] \
         [expr {".include [file join $root spice baures_analog.spice]" in $lines}] \
         [llength [lsearch -all -regexp $lines {^meas ac gain_10m_db find gain_db at=10e6$}]]
} -result {{.include header.spice} {.include cells.spice} 1 1}

test deck-amplifier {the input is driven from both sides} -body {
    set lines [split [model::amplifier_deck header.spice cells.spice amp.dat] "\n"]
    list [lsearch -inline -glob $lines "vsp *"] [lsearch -inline -glob $lines "vsn *"]
} -result {{vsp       ainp   vref   dc 0 ac 0.5} {vsn       ainn   vref   dc 0 ac -0.5}}

test deck-passives {every setting has its two banks, gates on the boost level given} -body {
    set lines [split [model::passive_deck header.spice cells.spice 3.61] "\n"]
    list [llength [lsearch -all -glob $lines "xcs*"]] [llength [lsearch -all -glob $lines "xns*"]] \
         [lsearch -inline -glob $lines "xcsb0c16 *"] [lsearch -inline -glob $lines "xnsb1c3 *"] \
         [lsearch -inline -glob $lines "vhi *"] [llength [lsearch -all -glob $lines "tran *"]] \
         [llength [lsearch -all -glob $lines "echo \"bank_series_band_*"]]
} -result {64 64 {xcsb0c16 acb0c16 bcb0c16 vcm 0 0 0 0 0 hi kg kg kg kg 0 0 kg baures_bank} {xnsb1c3 cnb1c3 nnb1c3 vcm 0 hi hi 0 0 0 0 0 kg kg kg hi 0 baures_bank} {vhi       hi     0      3.61} 0 64}

test deck-boost {the replica runs at BAND low, code 16, and prints its level} -body {
    set lines [split [model::boost_deck header.spice cells.spice $root] "\n"]
    list [lsearch -inline -glob $lines "vband *"] [lsearch -inline -glob $lines "vc4 *"] \
         [expr {".param band=0" in $lines}] [expr {".param code=16" in $lines}] \
         [llength [lsearch -all -glob $lines "echo \"vboost = *"]]
} -result {{vband     band   0      0} {vc4       code4  0      {vdd}} 1 1 1}

test deck-loaded-band {the transistor bench gives the band pin, low} -body {
    set lines [split [model::loaded_deck header.spice cells.spice $root] "\n"]
    list [expr {".param band=0" in $lines}] \
         [llength [lsearch -all -regexp $lines {^\+\s+code0 code1 code2 code3 code4 band vboost }]]
} -result {1 1}

# ------------------------------------------------------------------------------
# parameter files read by the model
# ------------------------------------------------------------------------------

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] baures_test_model_[pid]]
file mkdir $work
set image [file join $work model.vvp]
set compiled [expr {[catch {exec iverilog -g2012 -o $image [file join $root model baures_model.sv] \
                                 [file join $root model baures_model_tb.sv] 2>@1} message] == 0}]

proc run_model {parameters args} {
    set samples [file join $::work samples.dat]
    file delete $samples
    set failed [catch {exec vvp -n $::image +baures_params=[case $parameters] +stimulus=tone \
                           +settle_ns=0 +samples=$samples {*}$args 2>@1} output]
    list $failed [file exists $samples] $output
}

# Bank that the model reports at its setting, {series node common}
proc reported_bank {output} {
    if {![regexp {bank at band \d+, code \d+: series (\S+) node (\S+) common (\S+)} $output -> series node common]} {
        error "no bank reported"
    }
    list $series $node $common
}

test model-compiles {the model and its bench compile} -body {
    set compiled
} -result 1

test model-reads {a full parameter file is taken and the run ends} -body {
    lassign [run_model model_params.par] failed written output
    list $failed $written [string match "*BAURES_MODEL_DONE tone*" $output]
} -result {0 1 1}

foreach {band code series node common} {0 0 2.25e-12 39e-15 50e-15  0 31 3.645e-12 203.3e-15 34.5e-15
                                        1 0 3.0e-12 51e-15 70e-15    1 31 4.395e-12 215.3e-15 54.5e-15} {
    test model-setting-$band-$code "the model takes its bank at band $band, code $code" -body {
        lassign [run_model model_params.par +band=$band +code=$code] failed written output
        lassign [reported_bank $output] s n c
        list $failed [near $s $series 1e-17] [near $n $node 1e-19] [near $c $common 1e-19]
    } -result {0 1 1 1}
}

test model-refuses-band {the model bench refuses a band other than 0 or 1} -body {
    lassign [run_model model_params.par +band=2] failed written output
    list $failed $written [string match "*band 2 is out of range*" $output]
} -result {1 0 1}

foreach {name file} {missing model_params_missing.par missing-band model_params_missing_band.par
                     garbled model_params_garbled.par
                     repeated model_params_repeated.par unknown model_params_unknown.par
                     absent no_such_model.par} {
    test model-refuses-$name "the model refuses a parameter file that is $name" -body {
        lassign [run_model $file] failed written output
        list $failed $written [string match "*baures_model:*" $output]
    } -result {1 0 1}
}

file delete -force $work
cleanupTests
