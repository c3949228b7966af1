#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# stage_fit.tcl   stage gains, poles and feed-forward zeros from AC data
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/stage_fit.tcl ?--band LOW HIGH? FILE ?FILE ...?
# FILE holds rows of frequency and then Re and Im of twelve responses
# (ngspice wrdata, one scale): the differential input, nodes 1, 2, 3 and the
# output with the input driven (columns 0 to 4), the impedance of nodes 1, 2,
# 3 and the output with a differential current driven into each in turn
# (5 to 8), and the next node's voltage in the runs that drive nodes 1, 2
# and 3 (9 to 11). Each node is taken as one pole on its load,
#
#   Zk = Rk / (1 + s tk)
#   v1 (1 + s t1) = a1 vin
#   vk (1 + s tk) = ak v(k-1) + f(k-1) vin        k = 2, 3, 4
#
# Each tk comes from the node's own impedance, so that a pole cancelled by
# its zero is still seen. Each ak comes from the run that drives node k-1
# with the input quiet, since below the first pole v1 follows vin too closely
# to tell the two paths apart, and then f(k-1) and a1 from the driven run.
# The zeros are the roots of the numerator of vout/vin,
#
#   a1 a2 a3 a4 + f1 a3 a4 (1+s t1) + f2 a4 (1+s t1)(1+s t2)
#               + f3 (1+s t1)(1+s t2)(1+s t3).
#
# A resonator on the output is no single R and C over the sweep. With --band
# the output's load and the gains into it are fitted on the rows between LOW
# and HIGH Hz alone, so its admittance there stands for the load.
#
# Feed-forward path k bypasses the stages up to k+1, so its zero belongs on
# pole k+1. Each of p2 to p4 is paired with one zero, in the pairing whose
# worst error is least. With several files, one for each bank setting, each
# is fitted in turn and a last line gives the worst zero error of them all.

source [file join [file dirname [info script]] sweep.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

proc fit::fail {message} {
    puts stderr "stage_fit: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

proc fit::read_sweep {path} {
    if {[catch {sweep::read $path 25} rows]} {fail $rows}
    return $rows
}

# ------------------------------------------------------------------------------
# linear least squares
# ------------------------------------------------------------------------------

# Solves rows {x1 .. xn y} in the least-squares sense by modified
# Gram-Schmidt on columns scaled to unit length. The normal equations would
# square the condition number, which the nearly parallel node voltages below
# the first pole cannot afford.
proc fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set j 0} {$j <= $n} {incr j} {
        set column($j) [lmap row $rows {lindex $row $j}]
    }
    for {set j 0} {$j < $n} {incr j} {
        set scale($j) [expr {sqrt([tcl::mathop::+ {*}[lmap x $column($j) {expr {$x * $x}}]])}]
        if {$scale($j) == 0} {fail "the fit is singular: column $j is zero"}
        set column($j) [lmap x $column($j) {expr {$x / $scale($j)}}]
    }

    # Q R = A, applied to y as it goes
    for {set j 0} {$j < $n} {incr j} {
        set norm [expr {sqrt([tcl::mathop::+ {*}[lmap x $column($j) {expr {$x * $x}}]])}]
        if {$norm < 1e-14} {fail "the fit is singular: column $j depends on the others"}
        set r($j,$j) $norm
        set q($j) [lmap x $column($j) {expr {$x / $norm}}]
        for {set k [expr {$j + 1}]} {$k <= $n} {incr k} {
            set dot [tcl::mathop::+ {*}[lmap a $q($j) b $column($k) {expr {$a * $b}}]]
            set r($j,$k) $dot
            set column($k) [lmap a $column($k) b $q($j) {expr {$a - $dot * $b}}]
        }
    }

    # back substitution
    set solution [lrepeat $n 0.0]
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set value $r($j,$n)
        for {set k [expr {$j + 1}]} {$k < $n} {incr k} {
            set value [expr {$value - $r($j,$k) * [lindex $solution $k]}]
        }
        lset solution $j [expr {$value / $r($j,$j)}]
    }
    return [lmap value $solution j [lsearch -all [lrepeat $n x] x] {expr {$value / $scale($j)}}]
}

# Column c of a row as a complex pair
proc fit::value {row column} {
    list [lindex $row [expr {1 + 2 * $column}]] [lindex $row [expr {2 + 2 * $column}]]
}

# Load of one node from its impedance: Z = R - s t Z, and -s Z = w Zi - j w Zr.
# Rows are scaled by |Z| so that every point counts alike.
proc fit::load {rows column} {
    variable pi
    set equations {}
    foreach row $rows {
        set omega [expr {2.0 * $pi * [lindex $row 0]}]
        lassign [value $row $column] zr zi
        set scale [expr {hypot($zr, $zi)}]
        if {$scale == 0} {fail "impedance $column is zero at [lindex $row 0] Hz"}
        lappend equations [list [expr {1.0 / $scale}] [expr {$omega * $zi / $scale}] [expr {$zr / $scale}]]
        lappend equations [list 0.0 [expr {-$omega * $zr / $scale}] [expr {$zi / $scale}]]
    }
    return [least_squares $equations]
}

# Gains into one node with its time constant known: v (1 + s t) = sum of
# gains times inputs, with the inputs given by column, or by a constant
# gain already known as {column gain}.
proc fit::gains {rows output inputs tau {known {}}} {
    variable pi
    set equations {}
    foreach row $rows {
        set omega [expr {2.0 * $pi * [lindex $row 0]}]
        lassign [value $row $output] vr vi
        set scale [expr {hypot($vr, $vi)}]
        if {$scale == 0} {fail "node $output is zero at [lindex $row 0] Hz"}
        set real {}
        set imaginary {}
        foreach input $inputs {
            lassign [value $row $input] ur ui
            lappend real      [expr {$ur / $scale}]
            lappend imaginary [expr {$ui / $scale}]
        }
        set left_real      [expr {$vr - $omega * $tau * $vi}]
        set left_imaginary [expr {$vi + $omega * $tau * $vr}]
        foreach {column gain} $known {
            lassign [value $row $column] ur ui
            set left_real      [expr {$left_real - $gain * $ur}]
            set left_imaginary [expr {$left_imaginary - $gain * $ui}]
        }
        lappend real      [expr {$left_real / $scale}]
        lappend imaginary [expr {$left_imaginary / $scale}]
        lappend equations $real $imaginary
    }
    return [least_squares $equations]
}

# ------------------------------------------------------------------------------
# polynomial roots
# ------------------------------------------------------------------------------

proc fit::poly_multiply {a b} {
    set product [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            set k [expr {$i + $j}]
            lset product $k [expr {[lindex $product $k] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $product
}

proc fit::poly_add {a b} {
    while {[llength $a] < [llength $b]} {lappend a 0.0}
    while {[llength $b] < [llength $a]} {lappend b 0.0}
    set sum {}
    foreach x $a y $b {lappend sum [expr {$x + $y}]}
    return $sum
}

# Roots of a polynomial given lowest power first, by Durand-Kerner
# iteration on complex pairs {re im}.
proc fit::roots {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    if {$degree < 1 || $lead == 0} {fail "no zeros: the numerator has no s term"}
    set monic {}
    foreach c $coefficients {lappend monic [expr {double($c) / $lead}]}

    # starting points on a circle of the roots' scale
    set radius [expr {1.0 + [tcl::mathfunc::max {*}[lmap c [lrange $monic 0 end-1] {expr {abs($c) ** (1.0 / $degree)}}]]}]
    set guesses {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {0.4 + 2.0 * acos(-1.0) * $k / $degree}]
        lappend guesses [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set moved 0.0
        for {set k 0} {$k < $degree} {incr k} {
            lassign [lindex $guesses $k] zr zi
            # p(z) by Horner
            set pr 1.0
            set pi 0.0
            for {set c [expr {$degree - 1}]} {$c >= 0} {incr c -1} {
                set nr [expr {$pr * $zr - $pi * $zi + [lindex $monic $c]}]
                set pi [expr {$pr * $zi + $pi * $zr}]
                set pr $nr
            }
            # product of differences to the other guesses
            set dr 1.0
            set di 0.0
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $k} continue
                lassign [lindex $guesses $j] gr gi
                set er [expr {$zr - $gr}]
                set ei [expr {$zi - $gi}]
                set nr [expr {$dr * $er - $di * $ei}]
                set di [expr {$dr * $ei + $di * $er}]
                set dr $nr
            }
            set norm [expr {$dr * $dr + $di * $di}]
            if {$norm == 0} {set norm 1e-300}
            set qr [expr {($pr * $dr + $pi * $di) / $norm}]
            set qi [expr {($pi * $dr - $pr * $di) / $norm}]
            lset guesses $k [list [expr {$zr - $qr}] [expr {$zi - $qi}]]
            set moved [expr {max($moved, hypot($qr, $qi) / max(1e-300, hypot($zr, $zi)))}]
        }
        if {$moved < 1e-13} break
    }
    return $guesses
}

# ------------------------------------------------------------------------------
# the amplifier
# ------------------------------------------------------------------------------

# Rows whose frequency lies in band {low high}; all rows for an empty band.
proc fit::in_band {rows band} {
    if {$band eq ""} {return $rows}
    lassign $band low high
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] >= $low && [lindex $row 0] <= $high} {lappend kept $row}
    }
    if {[llength $kept] == 0} {fail "no point of the sweep lies in the output band $low to $high Hz"}
    return $kept
}

# The output node is fitted on the rows of band alone when one is given,
# because a resonator load is no single R and C over the whole sweep.
proc fit::amplifier {rows {band {}}} {
    # columns: 0 input, 1 to 3 nodes, 4 output, 5 to 8 their impedances
    set output_rows [in_band $rows $band]
    set taus {}
    foreach column {5 6 7 8} {
        set fitted [expr {$column == 8 ? $output_rows : $rows}]
        lassign [load $fitted $column] resistance tau
        if {$resistance <= 0 || $tau <= 0} {fail "node load [expr {$column - 4}] is not a positive R and C"}
        lappend taus $tau
    }
    lassign $taus t1 t2 t3 t4
    lassign [gains $rows 1 {0} $t1] a1
    lassign [gains $rows 9  {5} $t2] a2
    lassign [gains $rows 10 {6} $t3] a3
    lassign [gains $output_rows 11 {7} $t4] a4
    lassign [gains $rows 2 {0} $t2 [list 1 $a2]] f1
    lassign [gains $rows 3 {0} $t3 [list 2 $a3]] f2
    lassign [gains $output_rows 4 {0} $t4 [list 3 $a4]] f3

    # numerator, lowest power first
    set one_1 [list 1.0 $t1]
    set one_12 [poly_multiply $one_1 [list 1.0 $t2]]
    set one_123 [poly_multiply $one_12 [list 1.0 $t3]]
    set numerator [list [expr {$a1 * $a2 * $a3 * $a4}]]
    set numerator [poly_add $numerator [lmap c $one_1 {expr {$c * $f1 * $a3 * $a4}}]]
    set numerator [poly_add $numerator [lmap c $one_12 {expr {$c * $f2 * $a4}}]]
    set numerator [poly_add $numerator [lmap c $one_123 {expr {$c * $f3}}]]

    return [dict create a1 $a1 a2 $a2 a3 $a3 a4 $a4 f1 $f1 f2 $f2 f3 $f3 \
                        taus [list $t1 $t2 $t3 $t4] zeros [roots $numerator]]
}

proc fit::report {arguments} {
    set usage "usage: stage_fit.tcl ?--band LOW HIGH? FILE ?FILE ...?"
    set band {}
    if {[lindex $arguments 0] eq "--band"} {
        set band [lrange $arguments 1 2]
        set arguments [lrange $arguments 3 end]
        lassign $band low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
            fail "the output band must be two rising frequencies in Hz: $band"
        }
    }
    if {[llength $arguments] < 1} {fail $usage}
    set worst_all ""
    foreach path $arguments {
        set worst [report_one $path $band]
        if {$worst_all eq "" || $worst > $worst_all} {set worst_all $worst}
    }
    if {[llength $arguments] > 1} {puts [format "zero_error_pct = %.4g" $worst_all]}
}

# fits one sweep, prints its figures and returns its worst zero error
proc fit::report_one {path band} {
    variable pi
    set result [amplifier [read_sweep $path] $band]

    foreach key {a1 a2 a3 a4 f1 f2 f3} {puts [format "%s = %.4g" $key [dict get $result $key]]}
    set poles {}
    set index 1
    foreach t [dict get $result taus] {
        set pole [expr {1.0 / (2.0 * $pi * $t)}]
        lappend poles $pole
        puts [format "p%d_mhz = %.4g" $index [expr {$pole / 1e6}]]
        incr index
    }

    # zeros as frequencies; a zero in the right half plane is printed negative
    set zeros {}
    set index 1
    foreach root [lsort -real -decreasing -index 0 [dict get $result zeros]] {
        lassign $root re im
        set frequency [expr {hypot($re, $im) / (2.0 * $pi)}]
        set sign [expr {$re <= 0 ? 1 : -1}]
        lappend zeros [list $re $im]
        puts [format "z%d_mhz = %.4g" $index [expr {$sign * $frequency / 1e6}]]
        puts [format "z%d_imag_mhz = %.4g" $index [expr {abs($im) / (2.0 * $pi * 1e6)}]]
        incr index
    }

    # p2 to p4 against the zeros, one zero each, in the pairing whose worst
    # complex distance is least
    set targets [lmap k {2 3 4} {expr {-2.0 * $pi * [lindex $poles [expr {$k - 1}]]}}]
    set best ""
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set errors {}
        foreach pole $targets index $order {
            lassign [lindex $zeros $index] re im
            lappend errors [expr {100.0 * hypot($re - $pole, $im) / abs($pole)}]
        }
        if {$best eq "" || [tcl::mathfunc::max {*}$errors] < [tcl::mathfunc::max {*}$best]} {set best $errors}
    }
    foreach k {2 3 4} error $best {puts [format "zero_error_p%d_pct = %.4g" $k $error]}
    set worst [tcl::mathfunc::max {*}$best]
    puts [format "zero_error_pct = %.4g" $worst]
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fit::report $argv
}
