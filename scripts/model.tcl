#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl   model parameters from block runs, model against transistors
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/model.tcl      run under the sign-off tool
#
# At one corner the script simulates the amplifier alone, the boost replica's
# level, the network's resistors, the bank at every code of both bands, the
# load resistors and the clamp, writes the model's parameters to
# baures_model.par in $SIGNOFF_DIR, runs the model with a 10 MHz tone and with
# a pulse at BAND low, code 16, and runs the transistor loaded gain of
# benches/loaded_ac.sp.
#
# The amplifier is simulated alone, with nothing on its outputs but its own
# CMFB and clamp, because the model adds the network itself: a fit on the
# network's admittance would count the network twice. Its input is driven
# from both sides, as node B drives it in the resonator.

source [file join [file dirname [info script]] stage_fit.tcl]

namespace eval model {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable codes      32
    variable bands      2
    variable code       16
    variable band       0
    variable tone_hz    10e6
    variable pi         [expr {acos(-1.0)}]

    # The output is fitted from 5 to 20 MHz, the span of the centre
    # frequency over the codes and corners.
    variable output_band {5e6 20e6}

    # centre frequency as scripts/tune.tcl measures it
    variable grid_low   4e6
    variable grid_high  25e6
    variable grid_count 841

    # largest change of the tone gain between the two halves of its record
    variable settled_db  0.02
    variable settled_deg 0.2

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

proc model::title_and_includes {title header netlist} {
    list $title ".include $header" ".include $netlist"
}

# Amplifier alone: its bias, core, CMFB and clamp (off), the input driven
# from both sides. Stage-fit runs as in benches/stages.sp, then the input
# admittance at 10 MHz.
proc model::amplifier_deck {header netlist data} {
    set lines [title_and_includes "Baures model, amplifier alone" $header $netlist]
    lappend lines \
        "vdd       vdd    0      {vdd}" \
        "vref      vref   0      {0.6*vdd}" \
        "vpd       pd     0      0" \
        "vben      ben    0      {vdd}" \
        "vcen      cen    0      {vdd}" \
        "vclamp    clamp  0      0" \
        "vsp       ainp   vref   dc 0 ac 0.5" \
        "vsn       ainn   vref   dc 0 ac -0.5" \
        "xbias     vdd 0 pd ben nbias vcm                        baures_bias" \
        "xcore     vdd 0 ainp ainn outp outn nbias nbiaso cmg vcm  baures_core" \
        "xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso   baures_cmfb" \
        "xclamp    outp outn clamp 0                             baures_clamp" \
        "cwnb      nbias  0      150f" \
        "cwvc      vcm    0      50f"
    foreach {name node} {1p xcore.n1p 1n xcore.n1n 2p xcore.n2p 2n xcore.n2n 3p xcore.n3p 3n xcore.n3n 4p outp 4n outn} {
        lappend lines "i$name       0      $node  dc 0 ac 0"
    }
    lappend lines \
        ".save v(ainp) v(ainn) v(outp) v(outn) i(vsp) i(vsn)" \
        ".save v(xcore.n1p) v(xcore.n1n) v(xcore.n2p) v(xcore.n2n) v(xcore.n3p) v(xcore.n3n)" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "" \
        "* input driven" \
        "ac dec 20 1e6 3e9" \
        "let vin = v(ainp) - v(ainn)" \
        "let v1 = v(xcore.n1p) - v(xcore.n1n)" \
        "let v2 = v(xcore.n2p) - v(xcore.n2n)" \
        "let v3 = v(xcore.n3p) - v(xcore.n3n)" \
        "let vout = v(outp) - v(outn)" \
        "set driven = \$curplot" \
        "alter vsp ac = 0" \
        "alter vsn ac = 0"
    set next {1 {xcore.n2p xcore.n2n} 2 {xcore.n3p xcore.n3n} 3 {outp outn} 4 {}}
    set nodes {1 {xcore.n1p xcore.n1n} 2 {xcore.n2p xcore.n2n} 3 {xcore.n3p xcore.n3n} 4 {outp outn}}
    foreach k {1 2 3 4} {
        lassign [dict get $nodes $k] p n
        lappend lines "" "* node $k driven" "alter i${k}p ac = 1" "alter i${k}n ac = -1" \
            "ac dec 20 1e6 3e9" "let z = (v($p) - v($n)) / 2"
        if {$k < 4} {
            lassign [dict get $next $k] np nn
            lappend lines "let t = (v($np) - v($nn)) / 2"
        }
        lappend lines "set run$k = \$curplot" "alter i${k}p ac = 0" "alter i${k}n ac = 0"
    }
    lappend lines \
        "" \
        "setplot \$driven" \
        "let z1 = {\$run1}.z" "let z2 = {\$run2}.z" "let z3 = {\$run3}.z" "let z4 = {\$run4}.z" \
        "let t1 = {\$run1}.t" "let t2 = {\$run2}.t" "let t3 = {\$run3}.t" \
        "wrdata $data vin v1 v2 v3 vout z1 z2 z3 z4 t1 t2 t3" \
        "" \
        "* input admittance of each side at 10 MHz" \
        "alter vsp ac = 0.5" \
        "alter vsn ac = -0.5" \
        "ac lin 1 10e6 10e6" \
        "let admittance = (i(vsn) - i(vsp)) / 2 / 0.5" \
        "let in_cond = real(admittance)" \
        "let in_cap = imag(admittance) / (2 * pi * 10e6)" \
        "echo \"in_cond = \$&in_cond\"" \
        "echo \"in_cap = \$&in_cap\"" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Switch and keeper gates of one bank at a setting, S0 to S4, K0 to K4, then
# SB and KB
proc model::bank_gates {band code} {
    set switches {}
    set keepers {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend switches hi
            lappend keepers 0
        } else {
            lappend switches 0
            lappend keepers kg
        }
    }
    set band_gates [expr {$band ? {hi 0} : {0 kg}}]
    return [concat $switches $keepers $band_gates]
}

# Suffix of a bank parameter at a setting
proc model::setting {band code} {
    return "band_${band}_code_$code"
}

# Level that the boost replica holds at the model's own setting, in a run of
# its own, so that its transient does not carry the passive run's 128 banks.
proc model::boost_deck {header netlist root} {
    variable code
    variable band
    set lines [title_and_includes "Baures model, boost level" $header $netlist]
    lappend lines \
        ".param code=$code" \
        ".param band=$band" \
        ".include $root/benches/lib/boost_replica.sp" \
        "vdd       vdd    0      {vdd}"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [format "%-9s %-6s 0      %s" vc$bit code$bit [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]]
    }
    lappend lines \
        [format "vband     band   0      %s" [expr {$band ? "{vdd}" : 0}]] \
        ".save v(rboost)" \
        ".control" \
        "set num_threads=1" \
        "tran 0.2n 600n" \
        "meas tran vboost_v min v(rboost) from=450n to=600n" \
        "echo \"vboost = \$&vboost_v\"" \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Passives at 10 MHz: the bank at every code of both bands with its switch
# gates on the boost level VBOOST, the network's resistors, a load resistor
# and the clamp, on.
proc model::passive_deck {header netlist vboost} {
    variable codes
    variable bands
    set lines [title_and_includes "Baures model, passives" $header $netlist]
    lappend lines \
        "vcm       vcm    0      {0.6*vdd}" \
        "vhi       hi     0      $vboost" \
        "vkg       kg     0      {vdd}" \
        "" \
        "* bank: COMMON driven with NODE sensed, then NODE driven with COMMON sensed"
    for {set band 0} {$band < $bands} {incr band} {
        for {set code 0} {$code < $codes} {incr code} {
            set gates [bank_gates $band $code]
            set at b${band}c$code
            lappend lines \
                "vac$at ac$at vcm dc 0 ac 1" \
                "vbc$at bc$at vcm 0" \
                "xcs$at ac$at bc$at vcm 0 $gates baures_bank" \
                "vnn$at nn$at vcm dc 0 ac 1" \
                "vcn$at cn$at vcm 0" \
                "xns$at cn$at nn$at vcm 0 $gates baures_bank"
        }
    }
    lappend lines \
        "" \
        "* network: R1 from INP, R2 from BP, Rq from OUTN, each sensed at its other end" \
        "vr1 r1d vcm dc 0 ac 1" \
        "vs1 r1s vcm 0" \
        "xnet1 r1d vcm r1s vcm vcm vcm vcm vcm 0 baures_network" \
        "vr2 r2d vcm dc 0 ac 1" \
        "vs2 r2s vcm 0" \
        "xnet2 vcm vcm vcm vcm r2d vcm r2s vcm 0 baures_network" \
        "vrq rqd vcm dc 0 ac 1" \
        "vsq rqs vcm 0" \
        "xnet3 vcm vcm rqs vcm vcm vcm vcm rqd 0 baures_network" \
        "" \
        "* load resistor, as the benches place it" \
        "vrl rld vcm dc 0 ac 1" \
        "vsl rls vcm 0" \
        "xload rld rls 0 sky130_fd_pr__res_high_po W=1 L=29.6" \
        "" \
        "* clamp, gate on the boost level" \
        "vkd kd vcm dc 0 ac 1" \
        "vks ks vcm 0" \
        "xclamp kd ks hi 0 baures_clamp" \
        "" \
        ".save i(vs1) i(vs2) i(vsq) i(vsl) i(vks)"
    for {set band 0} {$band < $bands} {incr band} {
        set saves {}
        for {set code 0} {$code < $codes} {incr code} {
            set at b${band}c$code
            lappend saves "i(vac$at) i(vbc$at) i(vnn$at) i(vcn$at)"
        }
        lappend lines ".save [join $saves { }]"
    }
    lappend lines \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 10e6 10e6" \
        "let w = 2 * pi * 10e6"
    for {set band 0} {$band < $bands} {incr band} {
        for {set code 0} {$code < $codes} {incr code} {
            set at b${band}c$code
            set suffix [setting $band $code]
            lappend lines \
                "let series = imag(i(vbc$at)) / w" \
                "let common = imag(-i(vac$at)) / w - series" \
                "let node = imag(-i(vnn$at)) / w - imag(i(vcn$at)) / w" \
                "echo \"bank_series_$suffix = \$&series\"" \
                "echo \"bank_common_$suffix = \$&common\"" \
                "echo \"bank_node_$suffix = \$&node\""
        }
    }
    foreach {name source} {r1 vs1 r2 vs2 rq vsq r_load vsl clamp_res vks} {
        lappend lines "let resistance = 1 / real(i($source))" "echo \"$name = \$&resistance\""
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# benches/loaded_ac.sp under the corner's header and cells, its includes
# made absolute
proc model::loaded_deck {header netlist root} {
    set source [file join $root benches loaded_ac.sp]
    if {![file readable $source]} {error "cannot read $source"}
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set lines [title_and_includes "Baures model, transistor loaded gain" $header $netlist]
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

proc model::slurp {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Figures NAME = VALUE of an ngspice log, each exactly once and a plain
# number. An ngspice error or a failed measure fails the whole log.
proc model::figures {text names} {
    variable number
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line] || [regexp {failed!} $line]} {error "ngspice: [string trim $line]"}
    }
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $found] != 2} {error "no single value of $name"}
        set value [lindex $found 1]
        if {![regexp $number $value]} {error "$name: '$value' is not a number"}
        dict set result $name $value
    }
    return $result
}

# Bank figures of the passive run at all 64 settings
proc model::bank_figures {text} {
    figures $text [lsearch -all -inline -glob [parameter_names] bank_*]
}

# Wire loads of nodes A, B and the output, from the resonator's netlist
proc model::wire_loads {path} {
    set text [slurp $path]
    set result [dict create]
    foreach {name node} {wire_a SUMP wire_b BP wire_out OUTP} {
        set found [regexp -all -inline -line "^\\s*c\\w+\\s+$node\\s+VSS\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {error "$path: no single wire load on $node"}
        dict set result $name [capacitance [lindex $found 1]]
    }
    return $result
}

# A SPICE capacitance with an f or p suffix, in farads
proc model::capacitance {text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(e[-+]?[0-9]+)?)([fp]?)$} $text -> value - suffix]} {
        error "'$text' is not a capacitance"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# Samples of the model bench, rows {time in b out}, time rising
proc model::samples {path} {
    variable number
    set rows {}
    foreach line [split [slurp $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] != 4} {error "$path: expected 4 columns in '$line'"}
        foreach word $words {
            if {![regexp $number $word]} {error "$path: '$word' is not a number"}
        }
        if {[llength $rows] && [lindex $words 0] <= [lindex $rows end 0]} {error "$path: time must rise at [lindex $words 0]"}
        lappend rows $words
    }
    if {[llength $rows] < 100} {error "$path: only [llength $rows] samples"}
    return $rows
}

# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------

# Hann-weighted single-bin DFT of column of rows at frequency, {re im}
proc model::dft {rows column frequency} {
    variable pi
    set count [llength $rows]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach row $rows {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / ($count - 1))}]
        set angle [expr {2.0 * $pi * $frequency * [lindex $row 0]}]
        set value [expr {$weight * [lindex $row $column]}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    list $real $imaginary
}

# Ratio of two DFTs as {gain_db phase_deg}
proc model::ratio {top bottom} {
    variable pi
    lassign $top tr ti
    lassign $bottom br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {error "the reference signal is zero"}
    set re [expr {($tr * $br + $ti * $bi) / $norm}]
    set im [expr {($ti * $br - $tr * $bi) / $norm}]
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {error "the measured signal is zero"}
    list [expr {20.0 * log10($magnitude)}] [expr {180.0 / $pi * atan2($im, $re)}]
}

# Loaded gain, v(out)/v(B) at the tone, over the whole record. Each half of
# the record must give the same gain, or the tone has not settled.
proc model::tone_gain {rows frequency} {
    variable settled_db
    variable settled_deg
    set half [expr {[llength $rows] / 2}]
    lassign [ratio [dft $rows 3 $frequency] [dft $rows 2 $frequency]] gain phase
    lassign [ratio [dft [lrange $rows 0 $half-1] 3 $frequency] [dft [lrange $rows 0 $half-1] 2 $frequency]] gain1 phase1
    lassign [ratio [dft [lrange $rows $half end] 3 $frequency] [dft [lrange $rows $half end] 2 $frequency]] gain2 phase2
    set phase_step [expr {abs(fmod($phase2 - $phase1 + 540.0, 360.0) - 180.0)}]
    if {abs($gain2 - $gain1) > $settled_db || $phase_step > $settled_deg} {
        error [format "the tone has not settled: %.4f dB and %.3f deg between the halves of its record" \
            [expr {$gain2 - $gain1}] $phase_step]
    }
    list $gain $phase
}

# |OUT/IN| of a pulse response at each frequency, by plain DFTs over the
# whole record, which holds the ring until it has died away. The samples
# must be evenly spaced, so that each DFT can turn one phasor by a fixed step.
proc model::response {rows frequencies} {
    variable pi
    set start [lindex $rows 0 0]
    set step [expr {([lindex $rows end 0] - $start) / ([llength $rows] - 1)}]
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $start - $index * $step) > 1e-3 * $step} {
            error "the samples are not evenly spaced at [lindex $row 0] s"
        }
        incr index
    }
    set inputs [lmap row $rows {lindex $row 1}]
    set outputs [lmap row $rows {lindex $row 3}]

    set magnitudes {}
    foreach frequency $frequencies {
        set turn_re [expr {cos(2.0 * $pi * $frequency * $step)}]
        set turn_im [expr {-sin(2.0 * $pi * $frequency * $step)}]
        set phasor_re [expr {cos(2.0 * $pi * $frequency * $start)}]
        set phasor_im [expr {-sin(2.0 * $pi * $frequency * $start)}]
        set in_re 0.0
        set in_im 0.0
        set out_re 0.0
        set out_im 0.0
        foreach in $inputs out $outputs {
            set in_re  [expr {$in_re  + $in  * $phasor_re}]
            set in_im  [expr {$in_im  + $in  * $phasor_im}]
            set out_re [expr {$out_re + $out * $phasor_re}]
            set out_im [expr {$out_im + $out * $phasor_im}]
            set next   [expr {$phasor_re * $turn_re - $phasor_im * $turn_im}]
            set phasor_im [expr {$phasor_re * $turn_im + $phasor_im * $turn_re}]
            set phasor_re $next
        }
        set in_magnitude [expr {hypot($in_re, $in_im)}]
        if {$in_magnitude == 0} {error "the pulse has no content at $frequency Hz"}
        lappend magnitudes [expr {hypot($out_re, $out_im) / $in_magnitude}]
    }
    return $magnitudes
}

proc model::grid {} {
    variable grid_low
    variable grid_high
    variable grid_count
    set step [expr {($grid_high - $grid_low) / ($grid_count - 1)}]
    set frequencies {}
    for {set k 0} {$k < $grid_count} {incr k} {lappend frequencies [expr {$grid_low + $k * $step}]}
    return $frequencies
}

# First crossing of level, rising or falling, by linear interpolation
proc model::crossing {frequencies magnitudes level direction} {
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set before [lindex $magnitudes [expr {$k - 1}]]
        set after [lindex $magnitudes $k]
        if {$direction eq "rise" ? ($before < $level && $after >= $level) : ($before > $level && $after <= $level)} {
            set f0 [lindex $frequencies [expr {$k - 1}]]
            set f1 [lindex $frequencies $k]
            return [expr {$f0 + ($f1 - $f0) * ($level - $before) / ($after - $before)}]
        }
    }
    error "|OUT| never [expr {$direction eq "rise" ? "rises" : "falls"}] through its -3 dB level between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

# Centre frequency as scripts/tune.tcl defines it: the geometric mean of the
# -3 dB points of |OUT| around its largest value on the grid
proc model::centre {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 3} {
        error "centre: [llength $frequencies] frequencies against [llength $magnitudes] magnitudes"
    }
    set edge [expr {[tcl::mathfunc::max {*}$magnitudes] / sqrt(2.0)}]
    set low [crossing $frequencies $magnitudes $edge rise]
    set high [crossing $frequencies $magnitudes $edge fall]
    if {$high <= $low} {error "|OUT| falls through its -3 dB level below where it rises"}
    expr {sqrt($low * $high)}
}

proc model::gain_error {model transistor} {
    expr {abs($model - $transistor)}
}

# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

# Amplifier parameters from the stage-fit sweep: gains, time constants, and
# the output's own resistance and capacitance fitted over the output band
proc model::amplifier_parameters {path} {
    variable output_band
    set rows [fit::read_sweep $path]
    set result [fit::amplifier $rows $output_band]
    lassign [fit::load [fit::in_band $rows $output_band] 8] resistance tau
    set parameters [dict create]
    foreach key {a1 a2 a3 a4 f1 f2 f3} {dict set parameters $key [dict get $result $key]}
    foreach key {tau1 tau2 tau3} node_tau [lrange [dict get $result taus] 0 2] {dict set parameters $key $node_tau}
    dict set parameters out_res $resistance
    dict set parameters out_cap [expr {$tau / $resistance}]
    return $parameters
}

proc model::parameter_names {} {
    variable codes
    variable bands
    set names {vdd a1 a2 a3 a4 f1 f2 f3 tau1 tau2 tau3 out_res out_cap in_cap in_cond
               r1 r2 rq r_dac r_load wire_a wire_b wire_out clamp_res}
    for {set band 0} {$band < $bands} {incr band} {
        for {set code 0} {$code < $codes} {incr code} {
            set suffix [setting $band $code]
            lappend names bank_series_$suffix bank_node_$suffix bank_common_$suffix
        }
    }
    return $names
}

# The parameter file: NAME VALUE lines in SI units under a comment header
proc model::parameter_text {parameters header} {
    set lines [lmap line [split $header "\n"] {string cat "# " $line}]
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {error "no parameter $name"}
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {error "parameter $name: '$value' is not a number"}
        lappend lines [format "%-28s %.7g" $name $value]
    }
    return "[join $lines "\n"]\n"
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

proc model::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ngspice runs in the deck's folder, where any wrdata of the deck lands
proc model::ngspice {deck log} {
    set deck [file normalize $deck]
    set log  [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    return [slurp $log]
}

# Compiles the model and its bench into image
proc model::compile {image folder} {
    variable root
    set log [file join $folder model.compile.log]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model baures_model.sv] \
                    [file join $root model baures_model_tb.sv] > $log 2>@1} message]} {
        error "iverilog failed: $message (see $log)"
    }
    if {![file exists $image]} {error "no image from iverilog (see $log)"}
}

# One run of the model bench; returns the samples' path
proc model::run_model {image parameters stimulus band code folder} {
    set samples [file join $folder model_${stimulus}_b${band}c$code.dat]
    set log [file join $folder model_${stimulus}_b${band}c$code.log]
    file delete $samples
    if {[catch {exec vvp -n $image +baures_params=$parameters +stimulus=$stimulus +band=$band \
                    +code=$code +samples=$samples > $log 2>@1} message]} {
        error "vvp failed: $message (see $log)"
    }
    if {[string first "BAURES_MODEL_DONE $stimulus" [slurp $log]] < 0} {error "the model run did not finish (see $log)"}
    return $samples
}

proc model::f0_mhz {samples} {
    set frequencies [grid]
    expr {[centre $frequencies [response [model::samples $samples] $frequencies]] / 1e6}
}

proc model::simulate {} {
    variable root
    variable code
    variable band
    variable tone_hz
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {error "$name is not set: run under the sign-off tool"}
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)

    # amplifier alone
    set sweep [file join $folder model_amplifier.dat]
    file delete $sweep
    write_file [file join $folder model_amplifier.sp] [amplifier_deck $header $netlist $sweep]
    set text [ngspice [file join $folder model_amplifier.sp] [file join $folder model_amplifier.log]]
    set parameters [dict merge [figures $text {in_cond in_cap}] [amplifier_parameters $sweep]]

    # boost level, then the passives with their gates on it
    write_file [file join $folder model_boost.sp] [boost_deck $header $netlist $root]
    set text [ngspice [file join $folder model_boost.sp] [file join $folder model_boost.log]]
    set boost [figures $text vboost]
    write_file [file join $folder model_passives.sp] [passive_deck $header $netlist [dict get $boost vboost]]
    set text [ngspice [file join $folder model_passives.sp] [file join $folder model_passives.log]]
    set passives [dict merge $boost [bank_figures $text] [figures $text {r1 r2 rq r_load clamp_res}]]
    dict set passives r_dac [dict get $passives r_load]
    set parameters [dict merge $parameters $passives \
        [wire_loads [file join $root spice baures_resonator.spice]]]
    dict set parameters vdd $::env(SIGNOFF_VDD)

    set path [file join $folder baures_model.par]
    write_file $path [parameter_text $parameters \
        "baures_model.par   model parameters at $::env(SIGNOFF_CORNER)\nWritten by scripts/model.tcl from its block runs. SI units."]

    # model
    set image [file join $folder baures_model.vvp]
    compile $image $folder
    lassign [tone_gain [samples [run_model $image $path tone $band $code $folder]] $tone_hz] model_gain model_phase
    set model_f0 [f0_mhz [run_model $image $path pulse $band $code $folder]]

    # transistors
    write_file [file join $folder model_loaded.sp] [loaded_deck $header $netlist $root]
    set text [ngspice [file join $folder model_loaded.sp] [file join $folder model_loaded.log]]
    set transistor [figures $text {gain_10m_db phase_10m_deg}]

    puts [format "model_gain_db = %.4f" $model_gain]
    puts [format "model_phase_deg = %.3f" $model_phase]
    puts [format "transistor_gain_db = %.4f" [dict get $transistor gain_10m_db]]
    puts [format "transistor_phase_deg = %.3f" [dict get $transistor phase_10m_deg]]
    puts [format "gain_error_db = %.4f" [gain_error $model_gain [dict get $transistor gain_10m_db]]]
    puts [format "model_f0_mhz = %.4f" $model_f0]
    foreach key {a1 a2 a3 a4 f1 f2 f3} {puts [format "%s = %.4g" $key [dict get $parameters $key]]}
    foreach key {tau1 tau2 tau3} index {1 2 3} {
        puts [format "p%d_mhz = %.4g" $index [expr {1e-6 / (2.0 * acos(-1.0) * [dict get $parameters $key])}]]
    }
    puts [format "out_res_kohm = %.4g" [expr {[dict get $parameters out_res] / 1e3}]]
    puts [format "out_cap_pf = %.4g" [expr {[dict get $parameters out_cap] * 1e12}]]
    puts [format "in_cap_pf = %.4g" [expr {[dict get $parameters in_cap] * 1e12}]]
    puts [format "bank_c%d_pf = %.4g" $code [expr {[dict get $parameters bank_series_[setting $band $code]] * 1e12}]]
    puts [format "band_cap_pf = %.4g" [expr {([dict get $parameters bank_series_[setting 1 $code]]
        - [dict get $parameters bank_series_[setting 0 $code]]) * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/model.tcl (under the sign-off tool)"
        exit 1
    }
    if {[catch {model::simulate} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
