# ------------------------------------------------------------------------------
# baures_core.tcl   Magic layout of the amplifier core
# ------------------------------------------------------------------------------

# Run from the build folder, where the device generators leave their cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc baures_core.tcl
# Coordinates are in um.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# unit pair and array
# ------------------------------------------------------------------------------

# One unit is the pair row (nf 10, 2 um fingers: dummy AA BBBB AA dummy, shared
# tails) on top of its tail (nf 4, 4 um fingers), both in their own rings.
# Origin at the unit's lower-left corner, pitch 9.04 x 10.56 um.
set unit_w      9.04
set unit_h      10.56
set pair_x      4.52
set pair_y      6.975
set tail_x      3.73
set tail_y      2.715
set pitch       0.79

# row tracks (metal2), centre y
set track(nbias) 0.565
set track(vss)   2.87
set track(tail)  6.15
set track(n)     6.65
set track(p)     7.15
set track(g0)    9.05
set track(g1)    9.55
set track(g2)    10.05
set track(g3)    10.55

# pair stripe k (0..10) and tail stripe k (0..4), centre x in the unit
proc pair_sd {k} { expr {$::pair_x + ($k - 5) * $::pitch} }
proc tail_sd {k} { expr {$::tail_x + ($k - 2) * $::pitch} }
proc pair_gate {k} { expr {$::pair_x + ($k - 4.5) * $::pitch} }
proc tail_gate {k} { expr {$::tail_x + ($k - 1.5) * $::pitch} }

proc unit_cell {} {
    set pair [gen sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 10 guard 1 gbc 0 topc 1 botc 0]
    set tail [gen sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 4 guard 1 topc 0 botc 1]
    load baures_core_unit -silent
    place $pair $::pair_x $::pair_y
    place $tail $::tail_x $::tail_y
    set py $::pair_y
    set ty $::tail_y

    # ring ties: mcon strips on the unit's side edges, shared with the neighbour
    foreach x [list 0 $::unit_w] {
        rect metal1 [expr {$x-0.145}] 0.9 [expr {$x+0.145}] 10.0
        for {set y [expr {$py-1.3}]} {$y <= $py+1.35} {set y [expr {$y+0.5}]} { mcon $x $y }
    }
    foreach x [list [expr {$::tail_x-2.15}] [expr {$::tail_x+2.15}]] {
        for {set y [expr {$ty-2.0}]} {$y <= $ty+2.05} {set y [expr {$y+0.5}]} { mcon $x $y }
        rect metal1 [expr {$x-0.145}] [expr {$ty-2.16}] [expr {$x+0.145}] [expr {$ty+2.16}]
    }
    rect metal1 0 [expr {$::track(vss)-0.15}] [expr {$::tail_x-2.0}] [expr {$::track(vss)+0.15}]
    rect metal1 [expr {$::tail_x+2.0}] [expr {$::track(vss)-0.15}] $::unit_w [expr {$::track(vss)+0.15}]

    # tail: sources on the VSS track, gates on a bar over the NBIAS track
    foreach k {0 2 4} { via1 [tail_sd $k] $::track(vss) }
    foreach x [list 0 $::unit_w] { via1 $x $::track(vss) }
    rect metal1 [expr {[tail_gate 0]-0.23}] 0.415 [expr {[tail_gate 3]+0.23}] [expr {$ty-2.005}]
    via1 [tail_gate 0] $::track(nbias)
    via1 [tail_gate 3] $::track(nbias)
    rect metal2 [expr {[tail_gate 0]-0.13}] 0.415 [expr {[tail_gate 3]+0.13}] 0.715

    # tail drains up to the pair's shared sources
    foreach k {1 3} {
        set x [tail_sd $k]
        rect metal1 [expr {$x-0.115}] [expr {$ty+2.0}] [expr {$x+0.115}] [expr {$py-1.0}]
    }

    # pair: shared sources on a local bar, outer stripes and dummy gates to VSS
    foreach k {1 3 5 7 9} { via1 [pair_sd $k] $::track(tail) }
    rect metal2 [expr {[pair_sd 1]-0.13}] [expr {$::track(tail)-0.15}] [expr {[pair_sd 9]+0.13}] [expr {$::track(tail)+0.15}]
    foreach {k g side} {0 0 -1 10 9 1} {
        set x [pair_sd $k]
        set gx [pair_gate $g]
        set edge [expr {$side < 0 ? 0 : $::unit_w}]
        rect metal1 [expr {$x-0.115}] [expr {$py+0.8}] [expr {$x+0.115}] [expr {$py+1.235}]
        if {$side < 0} {
            rect metal1 [expr {$x-0.115}] [expr {$py+1.005}] [expr {$gx+0.23}] [expr {$py+1.235}]
            rect metal1 $edge [expr {$py-1.155}] [expr {$x+0.115}] [expr {$py-0.855}]
        } else {
            rect metal1 [expr {$gx-0.23}] [expr {$py+1.005}] [expr {$x+0.115}] [expr {$py+1.235}]
            rect metal1 [expr {$x-0.115}] [expr {$py-1.155}] $edge [expr {$py-0.855}]
        }
    }

    # gate bars and risers: A is gates 1 2 and 7 8, B is gates 3 to 6
    foreach {g1 g2} {1 2 3 6 7 8} {
        rect metal1 [expr {[pair_gate $g1]-0.23}] [expr {$py+1.005}] [expr {[pair_gate $g2]+0.23}] [expr {$py+1.235}]
        set x [expr {([pair_gate $g1] + [pair_gate $g2]) / 2.0}]
        rect metal1 [expr {$x-0.13}] [expr {$py+1.005}] [expr {$x+0.13}] [expr {$::track(g3)+0.15}]
    }
    save baures_core_unit
    return baures_core_unit
}

# riser x of the A (left, right) and B gate groups
proc unit_riser {which} {
    switch $which {
        a_left  { expr {([pair_gate 1] + [pair_gate 2]) / 2.0} }
        b       { expr {([pair_gate 3] + [pair_gate 6]) / 2.0} }
        a_right { expr {([pair_gate 7] + [pair_gate 8]) / 2.0} }
    }
}

# ------------------------------------------------------------------ array
# One row a node, bottom to top: name, drain nets, gate nets by track pair,
# tail bias, then a slot each. A unit is {way gp gn}: way s puts DP on the
# row's P bus and c crosses it, and gp, gn are the tracks of its two gates.
set array_rows {
    {ff3   {XP XN}     {INP INN}  NBIASO {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1}}
    {ff3   {XP XN}     {INP INN}  NBIASO {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1}}
    {ff3   {XP XN}     {INP INN}  NBIASO {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1}}
    {ff3   {XP XN}     {INP INN}  NBIASO {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1}}
    {ff3   {XP XN}     {INP INN}  NBIASO {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1}}
    {s4    {OUTP OUTN} {N3P N3N}  NBIASO {} {} {c g0 g1} {} {c g0 g1} {} {c g0 g1} {}}
    {n3    {N3P N3N}   {INP INN N2P N2N} NBIAS {} {} {s g0 g1} {c g2 g3} {s g0 g1} {} {s g0 g1} {}}
    {n2    {N2P N2N}   {INP INN N1P N1N} NBIAS {} {} {c g2 g3} {c g2 g3} {s g0 g1} {} {c g2 g3} {}}
    {s1    {N1P N1N}   {INP INN}  NBIAS {} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {s g0 g1} {}}
}

set array_slots 8

proc array_draw {x0 y0} {
    set unit [unit_cell]
    load $::top
    set xr [expr {$x0 + $::array_slots * $::unit_w}]
    set y $y0
    foreach row $::array_rows {
        lassign $row name drains gates bias
        set units [lrange $row 4 end]
        lassign $drains dp dn
        set slot 0
        foreach u $units {
            set x [expr {$x0 + $slot * $::unit_w}]
            incr slot
            if {$u eq ""} continue
            place $unit $x $y
            lassign $u way ga gb
            set p_tr [expr {$y + $::track(p)}]
            set n_tr [expr {$y + $::track(n)}]
            if {$way eq "c"} { lassign [list $n_tr $p_tr] p_tr n_tr }
            foreach k {2 8} { via1 [expr {$x + [pair_sd $k]}] $p_tr }
            foreach k {4 6} { via1 [expr {$x + [pair_sd $k]}] $n_tr }
            foreach r {a_left a_right} { via1 [expr {$x + [unit_riser $r]}] [expr {$y + $::track($ga)}] }
            via1 [expr {$x + [unit_riser b]}] [expr {$y + $::track($gb)}]
        }

        # row buses to the trunks
        to_trunk left  $dp [expr {$y + $::track(p)}] $xr
        to_trunk right $dn [expr {$y + $::track(n)}] $x0
        set g 0
        foreach {gp gn} $gates {
            to_trunk left  $gp [expr {$y + $::track(g$g)}] $xr
            incr g
            to_trunk right $gn [expr {$y + $::track(g$g)}] $x0
            incr g
        }
        foreach side {left right} {
            to_trunk $side VSS   [expr {$y + $::track(vss)}] [expr {$side eq "left" ? $xr : $x0}]
            to_trunk $side $bias [expr {$y + $::track(nbias)}] [expr {$side eq "left" ? $xr : $x0}]
        }
        set y [expr {$y + $::unit_h}]
    }
    return $y
}

# ------------------------------------------------------------------------------
# node loads and capacitors
# ------------------------------------------------------------------------------

set passive_res_length {1 3.52 2 10.25 3 10.89}
set passive_mim_net    {xc1 {N1P N1N} xc2 {N2P N2N} xc3 {N3P N3N}}
set passive_mim_side   {xc1 81.46 xc2 14.32 xc3 17.24}

# ------------------------------------------------------------------ helpers
# pin or bbox entry on the 5 nm grid
proc passive_grid {args} {
    set out {}
    foreach value $args {
        if {[string is double -strict $value]} {
            lappend out [expr {round($value * 200) / 200.0}]
        } else {
            lappend out $value
        }
    }
    return $out
}

# via1 inside a met1 pad, with met2 over it
proc passive_via1 {x1 y1 x2 y2} {
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal2 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------ node loads
# One generated row of four: dummy, NxP, NxN, dummy. The dummies are shorted
# to VDD over their whole length so that LVS drops them.
proc passive_node {node x0 y0} {
    global passive_res_length
    set length [dict get $passive_res_length $node]
    set cell [gen sky130_fd_pr__res_high_po_1p41 l $length nx 4 guard 1]

    lassign [extent [cell_rects $cell pwell]] ex1 ey1 ex2 ey2
    set cx [expr {$x0 - $ex1}]
    set cy [expr {$y0 - $ey1}]
    place $cell $cx $cy
    set x2 [expr {$x0 + $ex2 - $ex1}]
    set y2 [expr {$y0 + $ey2 - $ey1}]

    # end pads, left to right
    set top {}
    set bottom {}
    foreach r [lsort -real -index 0 [cell_rects $cell viali]] {
        lassign $r a b c d
        set pad [list [expr {$cx + $a - 0.03}] [expr {$cy + $b - 0.06}] \
                      [expr {$cx + $c + 0.03}] [expr {$cy + $d + 0.06}]]
        if {$b > 0} { lappend top $pad } else { lappend bottom $pad }
    }

    # top ends and dummies to VDD
    lassign [extent $top] tx1 ty1 tx2 ty2
    rect metal1 $tx1 $ty1 $tx2 $ty2
    foreach k {0 3} {
        rect metal1 {*}[lrange [lindex $bottom $k] 0 1] {*}[lrange [lindex $top $k] 2 3]
    }
    foreach pad $top { passive_via1 {*}$pad }
    set vy1 [expr {$ty1 + 0.1}]
    set vy2 [expr {$ty2 - 0.1}]
    rect metal2 $x0 $vy1 $x2 $vy2

    # signal ends out to the sides
    set p_pad [lindex $bottom 1]
    set n_pad [lindex $bottom 2]
    passive_via1 {*}$p_pad
    passive_via1 {*}$n_pad
    set py1 [expr {[lindex $p_pad 1] + 0.1}]
    set py2 [expr {[lindex $p_pad 3] - 0.1}]
    rect metal2 $x0 $py1 [lindex $p_pad 2] $py2
    rect metal2 [lindex $n_pad 0] $py1 $x2 $py2

    set pins [list \
        [passive_grid VDD      metal2 $x0 $vy1 [expr {$x0 + 1}] $vy2] \
        [passive_grid VDD      metal2 [expr {$x2 - 1}] $vy1 $x2 $vy2] \
        [passive_grid N${node}P metal2 $x0 $py1 [expr {$x0 + 1}] $py2] \
        [passive_grid N${node}N metal2 [expr {$x2 - 1}] $py1 $x2 $py2]]
    return [dict create bbox [passive_grid $x0 $y0 $x2 $y2] pins $pins]
}

# ------------------------------------------------------------------ node capacitors
# The plate stacks sit below the MIM, 2 um clear of its metal3, so that the
# part is no wider than the bottom plate.
proc passive_mim {name x0 y0} {
    global passive_mim_net passive_mim_side
    lassign [dict get $passive_mim_net $name] top_net bottom_net
    set side [dict get $passive_mim_side $name]
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w $side l $side]

    set gap   2.0
    set stack 1.4
    lassign [extent [cell_rects $cell metal3]] mx1 my1 mx2 my2
    set cx [expr {$x0 - $mx1}]
    set cy [expr {$y0 + $stack + $gap - $my1}]
    place $cell $cx $cy
    set x2 [expr {$x0 + $mx2 - $mx1}]
    set y2 [expr {$cy + $my2}]
    set plate_bottom [expr {$cy + $my1}]

    # top plate down the left side
    lassign [extent [cell_rects $cell mimcapcontact]] px1 py1
    set px1 [expr {$cx + $px1}]
    set py1 [expr {$cy + $py1}]
    plate_stack $x0 $y0
    rect metal4 $px1 [expr {$y0 + 0.2}] [expr {$px1 + 1.0}] [expr {$py1 + 1.0}]

    # bottom plate from its contact strip down the right side
    set contact [extent [cell_rects $cell via3]]
    set sx1 [expr {$cx + [lindex $contact 0] - 0.08}]
    set sx2 [expr {$cx + [lindex $contact 2] + 0.08}]
    plate_stack [expr {$x2 - $stack}] $y0
    rect metal4 $sx1 [expr {$y0 + 0.2}] $sx2 [expr {$plate_bottom + 0.5}]

    set pins [list \
        [passive_grid $top_net    metal2 $x0 $y0 [expr {$x0 + $stack}] [expr {$y0 + $stack}]] \
        [passive_grid $bottom_net metal2 [expr {$x2 - $stack}] $y0 $x2 [expr {$y0 + $stack}]]]
    return [dict create bbox [passive_grid $x0 $y0 $x2 $y2] pins $pins]
}

# ------------------------------------------------------------------------------
# output loads, cascodes and cascode bias
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ helpers

proc output_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc output_rect {layer x1 y1 x2 y2} {
    rect $layer [output_grid $x1] [output_grid $y1] [output_grid $x2] [output_grid $y2]
}

# via.5a wants 0.085 um of metal1 past the cut on one side
proc output_via1 {x y} {
    output_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    output_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc output_via2 {x y} {
    output_rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc output_via3 {x y} {
    output_rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# horizontal metal2 line of height h centred on y
proc output_line {x1 x2 y h} {
    output_rect metal2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# vertical metal3 trunk through every y, with a via2 at each one
proc output_trunk {x ys {landings {}}} {
    set all [concat $ys $landings]
    set low  [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    output_rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    foreach y $ys {
        output_via2 $x $y
    }
}

# bbox and pins on the grid, as the part returns them
proc output_result {bbox pins} {
    set grid_pins {}
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2
        lappend grid_pins [list $net $layer [output_grid $x1] [output_grid $y1] \
            [output_grid $x2] [output_grid $y2]]
    }
    return [dict create bbox [lmap value $bbox {output_grid $value}] pins $grid_pins]
}

# ------------------------------------------------------------------ device cells

proc output_mos_cell {device args} {
    return [gen $device {*}$args guard 1 topc 1 botc 0 viagb 100]
}

# Stripes, gate pads and bottom ring of a MOS cell placed at (x, y), in um.
# Tall li contacts are the source and drain stripes, short ones above the
# centre are gate pads, and the rest are the bottom guard-ring contact.
proc output_geometry {name x y} {
    set stripes {}
    set pads {}
    set ring {}
    foreach r [cell_rects $name viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} {
            lappend stripes [expr {$x + ($x1 + $x2) / 2.0}]
            set stripe_y [list $y1 $y2]
        } elseif {$y1 > 0} {
            lappend pads [expr {$x + ($x1 + $x2) / 2.0}]
            set gate_y [list $y1 $y2]
        } else {
            lappend ring $x1 $x2
            set ring_y [expr {$y + ($y1 + $y2) / 2.0}]
        }
    }
    set stripes [lsort -real $stripes]
    set pads    [lsort -real $pads]
    lassign $stripe_y s1 s2
    lassign $gate_y g1 g2
    return [dict create \
        stripes $stripes \
        pads    $pads \
        sy1     [expr {$y + $s1 - 0.06}] \
        sy2     [expr {$y + $s2 + 0.06}] \
        gy1     [expr {$y + $g1}] \
        gy2     [expr {$y + $g2}] \
        mid     [expr {$y + ($s1 + $s2) / 2.0}] \
        ry      $ring_y \
        rx1     [expr {$x + [tcl::mathfunc::min {*}$ring]}] \
        rx2     [expr {$x + [tcl::mathfunc::max {*}$ring]}]]
}

# stripes of one parity (even are the outer ones, the sources here)
proc output_stripes {g parity} {
    set picked {}
    set index 0
    foreach x [dict get $g stripes] {
        if {($index % 2 == 0) == ($parity eq "even")} {
            lappend picked $x
        }
        incr index
    }
    return $picked
}

# ------------------------------------------------------------------ device wiring

# metal1 bar and a via1 on every gate pad, returning the via row
proc output_gate {g} {
    set pads [dict get $g pads]
    set x1 [expr {[lindex $pads 0] - 0.3}]
    set x2 [expr {[lindex $pads end] + 0.3}]
    set y1 [expr {[dict get $g gy1] - 0.03}]
    set y2 [expr {[dict get $g gy2] + 0.14}]
    output_rect metal1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach x $pads {
        output_via1 $x $y
    }
    return $y
}

# via1 on the bottom guard-ring strip below every stripe
proc output_ring {g} {
    set y [dict get $g ry]
    foreach x [dict get $g stripes] {
        output_via1 $x $y
    }
    return $y
}

# stripes of one parity strapped down to the guard ring in metal1
proc output_tie {g parity} {
    set top [dict get $g sy1]
    set bottom [expr {[dict get $g ry] + 0.1}]
    foreach x [output_stripes $g $parity] {
        output_rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$top + 0.02}]
    }
}

proc output_taps {g parity y} {
    foreach x [output_stripes $g $parity] {
        output_via1 $x $y
    }
}

# ------------------------------------------------------------------ output loads

# xpp and xpn are each drawn as two rows of 24 fingers, xpp on the left.
# Every row carries VDD on its guard ring, the drains in the middle and CMG
# on the gate bar. Metal1 straps outside the rings join the rows.
proc output_loads {x0 y0} {
    set cell [output_mos_cell sky130_fd_pr__pfet_01v8 w 8 l 1 nf 24]

    set margin   3.4
    set half     16.35
    set gap      1.5
    set pitch    10.4
    set xl       [expr {$x0 + $margin + $half}]
    set xr       [expr {$xl + 2 * $half + $gap}]
    set xw       [expr {$xr + $half + $margin}]

    # rows
    set rows {}
    foreach row {0 1} {
        set yc [expr {$y0 + 5.0 + $pitch * $row}]
        foreach xc [list $xl $xr] {
            place $cell $xc $yc
            set g [output_geometry $cell $xc $yc]
            set gate [output_gate $g]
            set ring [output_ring $g]
            output_tie $g even
            output_taps $g odd [dict get $g mid]
        }
        set drains [output_stripes $g odd]
        set reach  [expr {[lindex $drains end] - $xr + 0.3}]
        set mid    [dict get $g mid]
        output_line $x0 $xw $ring 0.6
        output_line $x0 $xw $gate 0.6
        output_line $x0 [expr {$xl + $reach}] $mid 1.0
        output_line [expr {$xr - $reach}] $xw $mid 1.0
        lappend rows [list $ring $mid $gate]
    }

    # straps, outermost first: drain, CMG, VDD
    lassign [lindex $rows 0] ring0 mid0 gate0
    lassign [lindex $rows 1] ring1 mid1 gate1
    set bottom [expr {$ring0 - 0.3}]
    set top    [expr {$gate1 + 0.3}]
    foreach offset {0.6 1.6 2.6} tap {1 2 0} {
        foreach x [list [expr {$x0 + $offset}] [expr {$xw - $offset}]] {
            output_rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
            foreach row $rows {
                output_via1 $x [lindex $row $tap]
            }
        }
    }

    # one well over both columns
    set well_x [expr {$half - 0.035}]
    output_rect nwell [expr {$xl - $well_x}] [expr {$y0 + 0.08}] \
        [expr {$xr + $well_x}] [expr {$y0 + 5.0 + $pitch + 4.92}]

    set left  [expr {$x0 + 0.6}]
    set right [expr {$xw - 0.6}]
    set pins [list \
        [list OUTP metal2 $x0 [expr {$mid0 - 0.5}] $left [expr {$mid0 + 0.5}]] \
        [list OUTN metal2 $right [expr {$mid0 - 0.5}] $xw [expr {$mid0 + 0.5}]] \
        [list CMG metal2 $x0 [expr {$gate0 - 0.3}] $left [expr {$gate0 + 0.3}]] \
        [list CMG metal2 $right [expr {$gate0 - 0.3}] $xw [expr {$gate0 + 0.3}]] \
        [list VDD metal2 $x0 [expr {$ring0 - 0.3}] $left [expr {$ring0 + 0.3}]] \
        [list VDD metal2 $right [expr {$ring0 - 0.3}] $xw [expr {$ring0 + 0.3}]]]
    set bbox [list $x0 $y0 $xw [expr {$y0 + 5.0 + $pitch + 4.92}]]
    return [output_result $bbox $pins]
}

# ------------------------------------------------------------------ cascode bias

# One bias device with a metal2 stub from each terminal to its net's trunk.
# Terminals map to a net, or to "tie" for stripes strapped to the ring.
# Returns the {net y} points where the trunks take the stubs.
proc output_bias_mos {cell x y terminals trunks} {
    place $cell $x $y
    set g [output_geometry $cell $x $y]
    set span [expr {[dict get $g sy2] - [dict get $g sy1]}]
    set step [expr {min(1.0, $span / 4.0)}]
    set points {}
    dict for {terminal net} $terminals {
        switch $terminal {
            gate {
                set yt [output_gate $g]
                set xs [dict get $g pads]
            }
            ring {
                set yt [output_ring $g]
                set xs [dict get $g stripes]
            }
            even - odd {
                if {$net eq "tie"} {
                    output_tie $g $terminal
                    continue
                }
                set sign [expr {$terminal eq "even" ? -1 : 1}]
                set yt [expr {[dict get $g mid] + $sign * $step}]
                set xs [output_stripes $g $terminal]
                output_taps $g $terminal $yt
            }
        }
        set xt [dict get $trunks $net]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.3}]
        output_line $x1 $x2 $yt 0.5
        lappend points $net $yt
    }
    return $points
}

# xrs, standing, with VY at the top pad and VS at the bottom one
proc output_bias_res {cell x y trunks} {
    place $cell $x $y
    set points {}
    foreach net {VY VS VSS} yt [list [expr {$y + 11.66}] [expr {$y - 11.66}] [expr {$y - 13.305}]] {
        set xt [dict get $trunks $net]
        if {$net eq "VSS"} {
            foreach xv {-0.8 0.0 0.8} {
                output_via1 [expr {$x + $xv}] $yt
            }
        } else {
            output_via1 $x $yt
        }
        output_line [expr {min($x - 0.95, $xt - 0.3)}] [expr {max($x + 0.95, $xt + 0.3)}] $yt 0.5
        lappend points $net $yt
    }
    return $points
}

# ------------------------------------------------------------------ output cascodes

# xcasp and xcasn form the bottom row, xcasp on the left. The 3 pF VCAS
# capacitor sits above them, between two columns of bias devices whose
# nets run on metal3 trunks kept 2.4 um clear of the MIM (capm.11).
proc output_cascodes {x0 y0} {
    set xc  [expr {$x0 + 36.0}]
    set xw  [expr {$x0 + 72.0}]
    set top [expr {$y0 + 54.5}]

    set left  [dict create VCAS [expr {$xc - 23}] VSS [expr {$xc - 24}] \
        VDD [expr {$xc - 25}] PB [expr {$xc - 26}] NBIAS [expr {$xc - 27}]]
    set right [dict create VSS [expr {$xc + 23}] VCAS [expr {$xc + 24}] \
        VY [expr {$xc + 25}] VS [expr {$xc + 26}] VDD [expr {$xc + 27}] \
        VCM [expr {$xc + 28}] NBIAS [expr {$xc + 29}]]

    # cascode row
    set cell [output_mos_cell sky130_fd_pr__nfet_01v8 w 4 l 0.3 nf 40]
    set local [output_geometry $cell 0 0]
    set half [expr {[dict get $local rx2] + 0.35}]
    set xl [expr {$xc - 0.75 - $half}]
    set xr [expr {$xc + 0.75 + $half}]
    set yc [expr {$y0 + 3.0}]
    foreach x [list $xl $xr] {
        place $cell $x $yc
        set g [output_geometry $cell $x $yc]
        set gate [output_gate $g]
        set ring [output_ring $g]
        set source [expr {[dict get $g mid] - 1.0}]
        set drain  [expr {[dict get $g mid] + 1.0}]
        output_taps $g even $source
        output_taps $g odd $drain
    }
    set source_reach [expr {[lindex [output_stripes $g even] end] - $xr + 0.3}]
    set drain_reach  [expr {[lindex [output_stripes $g odd] end] - $xr + 0.3}]
    output_line $x0 $xw $ring 0.6
    output_line $x0 [expr {$xl + $source_reach}] $source 0.7
    output_line [expr {$xr - $source_reach}] $xw $source 0.7
    output_line $x0 [expr {$xl + $drain_reach}] $drain 0.7
    output_line [expr {$xr - $drain_reach}] $xw $drain 0.7
    output_line [expr {min($xc - 23.3, $xl - $half)}] [expr {max($xc + 24.3, $xr + $half)}] $gate 0.6

    # top lines for the pins
    set vdd   [expr {$top - 2.3}]
    set nbias [expr {$top - 1.3}]
    set vcm   [expr {$top - 0.3}]
    foreach y [list $vdd $nbias $vcm] {
        output_line $x0 $xw $y 0.6
    }

    # left column: xb1, xb3, xb2
    set nfet [output_mos_cell sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 2]
    set pfet [output_mos_cell sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 2]
    set xb [expr {$xc - 30.6}]
    set points [list VSS $ring VCAS $gate VDD $vdd NBIAS $nbias]
    lappend points {*}[output_bias_mos $nfet $xb [expr {$y0 + 9.6}] \
        {ring VSS even tie odd PB gate NBIAS} $left]
    lappend points {*}[output_bias_mos $pfet $xb [expr {$y0 + 16.8}] \
        {ring VDD even tie odd VCAS gate PB} $left]
    lappend points {*}[output_bias_mos $pfet $xb [expr {$y0 + 22.8}] \
        {ring VDD even tie odd PB gate PB} $left]
    output_rect nwell [expr {$xb - 1.625}] [expr {$y0 + 16.8}] \
        [expr {$xb + 1.625}] [expr {$y0 + 22.8}]

    # VCAS capacitor, top plate out to the left, bottom plate to the right
    set mim [gen sky130_fd_pr__cap_mim_m3_1 w 38.73 l 38.73]
    set ym [expr {$y0 + 26.8}]
    place $mim $xc $ym
    output_rect metal4 [expr {$xc - 23.4}] [expr {$ym - 1.0}] [expr {$xc - 19.6}] [expr {$ym + 1.0}]
    output_rect metal4 [expr {$xc + 19.9}] [expr {$ym - 1.0}] [expr {$xc + 23.4}] [expr {$ym + 1.0}]
    output_via3 [expr {$xc - 23.0}] $ym
    output_via3 [expr {$xc + 23.0}] $ym

    foreach net [dict keys $left] {
        set ys {}
        foreach {name y} $points {
            if {$name eq $net} { lappend ys $y }
        }
        output_trunk [dict get $left $net] $ys [expr {$net eq "VCAS" ? $ym : {}}]
    }

    # right column: xb6, xb5, xrs, xb4
    set wide   [output_mos_cell sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 4]
    set narrow [output_mos_cell sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 4]
    set single [output_mos_cell sky130_fd_pr__nfet_01v8 w 4 l 0.3 nf 1]
    set resistor [gen sky130_fd_pr__res_high_po_1p41 l 21.32 viagb 100]
    set xb [expr {$xc + 32.3}]
    set points [list VSS $ring VCAS $gate VDD $vdd NBIAS $nbias VCM $vcm]
    lappend points {*}[output_bias_mos $wide $xb [expr {$y0 + 9.6}] \
        {ring VSS even tie odd VS gate NBIAS} $right]
    lappend points {*}[output_bias_mos $narrow $xb [expr {$y0 + 15.2}] \
        {ring VSS even VS odd VDD gate VCM} $right]
    lappend points {*}[output_bias_res $resistor $xb [expr {$y0 + 31.35}] $right]
    lappend points {*}[output_bias_mos $single $xb [expr {$y0 + 48.5}] \
        {ring VSS even VY odd VCAS gate VCAS} $right]

    foreach net [dict keys $right] {
        set ys {}
        foreach {name y} $points {
            if {$name eq $net} { lappend ys $y }
        }
        output_trunk [dict get $right $net] $ys [expr {$net eq "VSS" ? $ym : {}}]
    }

    set pins {}
    foreach {net y h side} [list \
            OUTP $drain 0.7 left  XP $source 0.7 left \
            OUTN $drain 0.7 right XN $source 0.7 right \
            VSS $ring 0.6 both VDD $vdd 0.6 both \
            NBIAS $nbias 0.6 both VCM $vcm 0.6 both] {
        set y1 [expr {$y - $h / 2.0}]
        set y2 [expr {$y + $h / 2.0}]
        if {$side ne "right"} {
            lappend pins [list $net metal2 $x0 $y1 [expr {$x0 + 0.6}] $y2]
        }
        if {$side ne "left"} {
            lappend pins [list $net metal2 [expr {$xw - 0.6}] $y1 $xw $y2]
        }
    }
    return [output_result [list $x0 $y0 $xw $top] $pins]
}

# ------------------------------------------------------------------------------
# trunks and channels
# ------------------------------------------------------------------------------

set trunk_nets(left)  {VSS VDD NBIAS NBIASO CMG VCM INP N1P N2P N3P OUTP XP}
set trunk_nets(right) {VSS VDD NBIAS NBIASO CMG VCM INN N1N N2N N3N OUTN XN}
set trunk_wide {VSS 2.0 VDD 2.0}
set trunk_gap  0.6

proc trunk_width {net} {
    if {[dict exists $::trunk_wide $net]} { return [dict get $::trunk_wide $net] }
    return 0.6
}

# trunk centres, from the core's edge inward on each side
proc trunk_place {x_left x_right} {
    foreach side {left right} {
        set edge [expr {$side eq "left" ? $x_left : $x_right}]
        set sign [expr {$side eq "left" ? 1 : -1}]
        foreach net $::trunk_nets($side) {
            set w [trunk_width $net]
            set ::trunk($side,$net) [expr {$edge + $sign * $w / 2.0}]
            set edge [expr {$edge + $sign * ($w + $::trunk_gap)}]
        }
    }
}

proc trunk_x {side net} {
    if {![info exists ::trunk($side,$net)]} { error "no $side trunk for $net" }
    return $::trunk($side,$net)
}

# a metal2 wire from x to a trunk at height y, with its via
proc to_trunk {side net y x} {
    set tx [trunk_x $side $net]
    set w [expr {[trunk_width $net] / 2.0}]
    if {$side eq "left"} {
        rect metal2 [expr {$tx - $w}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    } else {
        rect metal2 $x [expr {$y - 0.15}] [expr {$tx + $w}] [expr {$y + 0.15}]
    }
    via2 $tx $y
    lappend ::trunk_use($side,$net) $y
}

proc side_of {net} {
    if {[string match {*P} $net]} { return left }
    if {[string match {*N} $net]} { return right }
    return both
}

# a part alone in its band: each pin straight out to the trunk on its side
proc route_direct {part} {
    lassign [dict get $part bbox] bx1 by1 bx2 by2
    foreach pin [dict get $part pins] {
        lassign $pin net layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {abs($x1 - $bx1) < 0.01} {
            to_trunk left $net $y $x1
        } elseif {abs($x2 - $bx2) < 0.01} {
            to_trunk right $net $y $x2
        } else {
            error "pin $net of a banded part is not on its edge"
        }
    }
}

# parts side by side: each pin drops on metal3 to its net's track in a
# channel of metal2 tracks below them, and each track runs to its trunk
proc route_channel {parts y0 nets} {
    set k 0
    foreach net $nets {
        set track($net) [expr {$y0 + 0.5 + $k * 0.8}]
        set xs($net) {}
        incr k
    }
    foreach part $parts {
        foreach pin [dict get $part pins] {
            lassign $pin net layer x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]

            # a rail crosses the whole part, so it drops once, outside its left edge
            if {$net eq "VDD"} {
                if {[info exists rail_done($part)]} continue
                set rail_done($part) 1
                set x [expr {$x1 - 1.2}]
                rect metal2 [expr {$x - 0.25}] $y1 $x1 $y2
            }
            via2 $x $y
            rect metal3 [expr {$x - 0.25}] [expr {$track($net) - 0.25}] [expr {$x + 0.25}] $y
            via2 $x $track($net)
            lappend xs($net) $x
        }
    }
    foreach net $nets {
        if {$xs($net) eq ""} continue
        set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.2}]
        set side [side_of $net]
        if {$side in {left both}}  { to_trunk left  $net $track($net) $hi }
        if {$side in {right both}} { to_trunk right $net $track($net) $lo }
    }
    return [expr {$y0 + 0.5 + $k * 0.8}]
}

# trunks over the span of their taps, ports labelled at the top
proc trunks_draw {} {
    foreach side {left right} {
        foreach net $::trunk_nets($side) {
            if {![info exists ::trunk_use($side,$net)]} continue
            set ys $::trunk_use($side,$net)
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
            set x [trunk_x $side $net]
            set w [expr {[trunk_width $net] / 2.0}]
            rect metal3 [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
            set ::trunk_span($side,$net) [list $y1 $y2]
        }
    }
}

proc port_on_trunk {net} {
    foreach side {left right} {
        if {[info exists ::trunk_span($side,$net)]} {
            lassign $::trunk_span($side,$net) y1 y2
            set x [trunk_x $side $net]
            set w [expr {[trunk_width $net] / 2.0}]
            pin $net metal3 [expr {$x - $w}] [expr {$y2 - 1.0}] [expr {$x + $w}] $y2
            return
        }
    }
    error "no trunk for port $net"
}

# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------

# Unit array in the middle, node loads and capacitors above it, cascodes and
# output loads below. P nets run on the left trunks, N nets on the right.
set top   baures_core
set cx    [expr {$array_slots * $unit_w / 2.0}]
set half  40.0
trunk_place [expr {$cx - $half - 17.2}] [expr {$cx + $half + 17.2}]

load $top -silent
set array_top [array_draw 0 0]
load $top

# node loads and their capacitors
set channel_y [expr {$array_top + 0.8}]
set row_y     [expr {$channel_y + 7 * 0.8 + 1.5}]
set x         [expr {$cx - 36.57}]
set parts     {}
foreach item {{mim xc2} {node 2} {node 1} {node 3} {mim xc3}} {
    lassign $item kind name
    if {$kind eq "mim"} {
        set part [passive_mim $name $x $row_y]
    } else {
        set part [passive_node $name $x $row_y]
    }
    lappend parts $part
    set x [expr {[lindex [dict get $part bbox] 2] + 3.0}]
}
load $top
route_channel $parts $channel_y {VDD N1P N1N N2P N2N N3P N3N}

set row_top 0
foreach part $parts { set row_top [expr {max($row_top, [lindex [dict get $part bbox] 3])}] }
set c1_x [expr {$cx - [dict get $passive_mim_side xc1] / 2.0 - 0.93}]
set c1 [passive_mim xc1 $c1_x [expr {$row_top + 3.0}]]
load $top
route_direct $c1

# cascodes with their bias, then the output loads
set cascodes [output_cascodes [expr {$cx - 36.0}] -56.0]
load $top
route_direct $cascodes
set loads [output_loads [expr {$cx - 36.85}] [expr {-56.0 - 3.0 - 20.32}]]
load $top
route_direct $loads

# ------------------------------------------------------------------ ports and output
trunks_draw
foreach net {VDD VSS INP INN OUTP OUTN NBIAS NBIASO CMG VCM} { port_on_trunk $net }

writeall force $top baures_core_unit {*}$generated
gds write $top.gds
quit -noprompt
