# ------------------------------------------------------------------------------
# baures_cmfb.tcl   Magic layout of the common-mode loop
# ------------------------------------------------------------------------------

# Run from the build folder, where the device generators leave their cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc baures_cmfb.tcl
# Coordinates are in um.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------

# Transistor rows on the left, one metal3 trunk per net in the middle,
# resistors and capacitors on the right. Every row has metal2 tracks below it
# for sources, drains and the ring, and above it for the gates. A grounded
# metal3 shield runs between the CMG and sense trunks: 11 fF between the two
# at the minimum spacing closed a positive loop around the CMFB that rang
# during the wake-up.
set top         baures_cmfb
set track_pitch 0.6
set row_gap     0.6
set device_gap  1.0
set trunk_nets  {VSS VDD TAIL_A MIRROR MIRROR_B MIRROR_N DIODE_FOOT SINK_FOOT VCM
                 GATE_A NBIAS NBIASO CMFB_EN CMFB_EN_B RELEASE RELEASE_B RAMP PN PG LIM
                 REPLICA_RETURN REPLICA CMG SENSE OUTP OUTN}
set trunk_wide  {VSS 1.2 VDD 1.2}

# ------------------------------------------------------------------------------
# geometry of generated cells
# ------------------------------------------------------------------------------

# stripes, gate pads, ring and well of a MOS cell, in its own coordinates
proc mos_shape {cell} {
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc} { lappend diff {*}[cell_rects $cell $layer] }
    lassign [extent $diff] - dy1 - dy2
    set stripes {}
    set pads {}
    foreach r [cell_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$yc > $dy2} {
            lappend pads [list $x1 $x2]
            set pad_y [list $y1 $y2]
        } elseif {$yc > $dy1} {
            lappend stripes [expr {($x1 + $x2) / 2.0}]
            set stripe_y [list $y1 $y2]
        }
    }
    set shape [dict create \
        stripes [lsort -real $stripes] \
        pads    [lsort -real -index 0 $pads] \
        pad_y   $pad_y \
        sy1     [expr {[lindex $stripe_y 0] - 0.06}] \
        ring    [extent [cell_rects $cell locali]]]
    set well [cell_rects $cell nwell]
    dict set shape well [expr {$well eq "" ? "" : [extent $well]}]
    return $shape
}

# ------------------------------------------------------------------------------
# tracks and trunks
# ------------------------------------------------------------------------------

proc trunk_width {net} {
    if {[dict exists $::trunk_wide $net]} { return [dict get $::trunk_wide $net] }
    return 0.6
}

proc trunk_place {x} {
    foreach net $::trunk_nets {
        if {$net eq "SENSE"} {
            set ::shield_x [expr {$x + 1.3}]
            set x [expr {$x + 2.6}]
        }
        set w [trunk_width $net]
        set ::trunk($net) [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + 0.4}]
    }
    return $x
}

# a metal2 track from its vias to the net's trunk
proc track {net y xs} {
    set xt $::trunk($net)
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.2}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via2 $xt $y
    lappend ::taps($net) $y
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc ring_tie {x y track_y} {
    rect metal1 [expr {$x - 0.145}] [expr {$track_y - 0.16}] [expr {$x + 0.145}] [expr {$y + 1.0}]
    mcon $x [expr {$y + 0.35}]
    mcon $x [expr {$y + 0.8}]
    via1 $x $track_y
}

proc add_unique {listname items} {
    upvar $listname names
    foreach item $items {
        if {$item ni $names} { lappend names $item }
    }
}

# ------------------------------------------------------------------------------
# transistor rows
# ------------------------------------------------------------------------------

# One device is {cell stripe_nets gate_nets rail}: a net for every stripe and
# every gate, left to right, and the rail its ring ties to. Returns the top.
proc mos_row {y0 devices} {
    set below {}
    set above {}
    foreach device $devices {
        lassign $device cell stripes gates rail
        add_unique below [concat $rail $stripes]
        add_unique above $gates
    }
    foreach net $below {
        set low($net) [expr {$y0 + 0.3 + [lsearch $below $net] * $::track_pitch}]
        set low_xs($net) {}
    }
    set base [expr {$y0 + 0.3 + [llength $below] * $::track_pitch + 0.4}]

    # place the devices, rings on one line
    set x 0.0
    set ring_top $base
    set placed {}
    set well_right ""
    foreach device $devices {
        lassign $device cell stripes gates rail
        set shape [mos_shape $cell]
        lassign [dict get $shape ring] rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1}]
        set cy [expr {$base - $ry1}]
        place $cell $cx $cy
        lappend placed [list $cx $cy $shape $device]
        set ring_top [expr {max($ring_top, $cy + $ry2)}]
        set x [expr {$cx + $rx2 + $::device_gap}]
        set ::left_width [expr {max($::left_width, $cx + $rx2)}]

        # pfets side by side share one well
        set well [dict get $shape well]
        if {$well ne ""} {
            lassign $well wx1 wy1 wx2 wy2
            if {$well_right ne ""} {
                lassign $well_right px py1 py2
                rect nwell $px [expr {max($py1, $cy + $wy1)}] [expr {$cx + $wx1}] [expr {min($py2, $cy + $wy2)}]
            }
            set well_right [list [expr {$cx + $wx2}] [expr {$cy + $wy1}] [expr {$cy + $wy2}]]
        }
    }
    foreach net $above {
        set high($net) [expr {$ring_top + 0.6 + [lsearch $above $net] * $::track_pitch}]
        set high_xs($net) {}
    }

    foreach item $placed {
        lassign $item cx cy shape device
        lassign $device cell stripes gates rail

        # stripes down to their tracks
        set bottom [expr {$cy + [dict get $shape sy1]}]
        foreach sx [dict get $shape stripes] net $stripes {
            set x [expr {$cx + $sx}]
            rect metal1 [expr {$x - 0.115}] [expr {$low($net) - 0.16}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
            via1 $x $low($net)
            lappend low_xs($net) $x
        }

        # gate bars, each with a riser up to its track
        lassign [dict get $shape pad_y] py1 py2
        set pads [dict get $shape pads]
        set first 0
        for {set k 1} {$k <= [llength $gates]} {incr k} {
            if {$k < [llength $gates] && [lindex $gates $k] eq [lindex $gates $first]} continue
            set net [lindex $gates $first]
            set bx1 [expr {$cx + [lindex $pads $first 0] - 0.06}]
            set bx2 [expr {$cx + [lindex $pads [expr {$k - 1}] 1] + 0.06}]
            set by1 [expr {$cy + $py1 - 0.03}]
            rect metal1 $bx1 $by1 $bx2 [expr {$cy + $py2 + 0.03}]
            set x [expr {($bx1 + $bx2) / 2.0}]
            rect metal1 [expr {$x - 0.13}] $by1 [expr {$x + 0.13}] [expr {$high($net) + 0.16}]
            via1 $x $high($net)
            lappend high_xs($net) $x
            set first $k
        }

        # ring to its rail from the left side
        lassign [dict get $shape ring] rx1 ry1
        set x [expr {$cx + $rx1 + 0.085}]
        ring_tie $x [expr {$cy + $ry1}] $low($rail)
        lappend low_xs($rail) $x
    }

    foreach net $below { lappend ::pending [list $net $low($net) $low_xs($net)] }
    foreach net $above { lappend ::pending [list $net $high($net) $high_xs($net)] }
    return [expr {$ring_top + 0.6 + [llength $above] * $::track_pitch + $::row_gap}]
}

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

proc nfet {args} { gen sky130_fd_pr__nfet_01v8 {*}$args guard 1 topc 1 botc 0 }
proc pfet {args} { gen sky130_fd_pr__pfet_01v8 {*}$args guard 1 topc 1 botc 0 }

# stripe nets alternating from the left, n fingers
proc alternate {n even odd} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}

# Error pair rows: finger pairs around a shared drain in the order A B B A A B
# B A, the second row the other way round, and one dummy at each end.
proc pair_row {order} {
    set stripes {VSS TAIL_A}
    set gates {VSS}
    foreach side $order {
        set drain [expr {$side eq "A" ? "MIRROR" : "MIRROR_B"}]
        set gate  [expr {$side eq "A" ? "SENSE" : "VCM"}]
        lappend stripes $drain TAIL_A
        lappend gates $gate $gate
    }
    lappend stripes VSS
    lappend gates VSS
    return [list [nfet w 2 l 1 nf 18] $stripes $gates VSS]
}

# Mirror halves: n fingers between two dummies, all of whose terminals are on
# the rail
proc mirror_half {type w n drain gate} {
    set rail [expr {$type eq "pfet" ? "VDD" : "VSS"}]
    set stripes [concat $rail [alternate $n $rail $drain] $rail]
    set gates [concat $rail [lrepeat $n $gate] $rail]
    return [list [$type w $w l 1 nf [expr {$n + 2}]] $stripes $gates $rail]
}

# upper devices of the nfet mirror, eight fingers a half
proc upper_half {drain source} {
    return [list [nfet w 8 l 0.5 nf 8] [alternate 8 $source $drain] [lrepeat 8 MIRROR_N] VSS]
}

# ------------------------------------------------------------------------------
# left column
# ------------------------------------------------------------------------------

load $top -silent
set pending    {}
set left_width 0.0

# enables and pull-downs
set y 0.0
set y [mos_row $y [list \
    [list [nfet w 1 l 0.5] {GATE_A NBIAS} CMFB_EN VSS] \
    [list [nfet w 1 l 0.15] {VSS GATE_A} CMFB_EN_B VSS] \
    [list [nfet w 1 l 0.15] {VSS CMFB_EN_B} CMFB_EN VSS] \
    [list [nfet w 1 l 0.15] {VSS RELEASE_B} RELEASE VSS]]]

# output tail bias and trickle sink
set y [mos_row $y [list \
    [list [nfet w 1.92 l 2] {VSS RAMP} NBIAS VSS] \
    [list [nfet w 1.92 l 2.5] {VSS NBIASO} NBIASO VSS] \
    [list [nfet w 0.5 l 2] {VSS REPLICA_RETURN} NBIAS VSS]]]

# output tail precharge and its limiter
set y [mos_row $y [list \
    [list [nfet w 4 l 0.5] {VSS PN} NBIAS VSS] \
    [list [nfet w 1 l 0.15] {PN PG} CMFB_EN_B VSS] \
    [list [nfet w 4 l 0.15] {LIM NBIASO} CMFB_EN_B VSS]]]
set y [mos_row $y [list \
    [list [pfet w 4 l 0.5] {VDD PG} PG VDD] \
    [list [pfet w 2 l 1] {VDD NBIASO} PG VDD] \
    [list [pfet w 1 l 0.15] {VDD PG} CMFB_EN_B VDD]]]
set y [mos_row $y [list [list [nfet w 10 l 0.5 nf 32] [alternate 32 VSS LIM] [lrepeat 32 LIM] VSS]]]

# Release switches, four single fingers each. The generator staggers the gate
# contacts of short multi-finger devices, which the rows do not route.
set switches {}
for {set k 0} {$k < 4} {incr k} {
    lappend switches [list [nfet w 5 l 0.15] {REPLICA_RETURN CMG} RELEASE_B VSS]
}
set y [mos_row $y $switches]
set switches {}
for {set k 0} {$k < 4} {incr k} {
    lappend switches [list [pfet w 5 l 0.15] {REPLICA_RETURN CMG} RELEASE VDD]
}
set y [mos_row $y $switches]
set y [mos_row $y [list \
    [list [pfet w 2 l 0.25] {VDD CMFB_EN_B} CMFB_EN VDD] \
    [list [pfet w 2 l 0.25] {VDD RELEASE_B} RELEASE VDD] \
    [list [pfet w 8 l 2] {VDD RAMP} RAMP VDD] \
    [list [pfet w 8 l 2.5] {VDD NBIASO} RAMP VDD]]]

# error tail, its standing quarter, and replica sink
set y [mos_row $y [list \
    [list [nfet w 4 l 0.5 nf 12] [alternate 12 VSS TAIL_A] [lrepeat 12 GATE_A] VSS] \
    [list [nfet w 4 l 0.5 nf 4] [alternate 4 VSS TAIL_A] [lrepeat 4 NBIAS] VSS] \
    [list [nfet w 5.375 l 0.5 nf 8] [alternate 8 VSS REPLICA_RETURN] [lrepeat 8 NBIASO] VSS]]]

# error pair
set y [mos_row $y [list [pair_row {A B B A A B B A}]]]
set y [mos_row $y [list [pair_row {B A A B B A A B}]]]

# Replica load. 51.5 um does not split into six fingers on the grid, so
# each is 8.585 um (51.51 um in all).
set y [mos_row $y [list [list [pfet w 8.585 l 1 nf 6] [alternate 6 VDD REPLICA] [lrepeat 6 REPLICA_RETURN] VDD]]]

# Mirrors, halves crossed over two rows each. The fingers of the output into
# the nfet mirror are 8.125 um, 1.6% over the diode's, to offset its drain
# voltage, which sits 0.45 V lower.
set y [mos_row $y [list [upper_half MIRROR_N DIODE_FOOT] [upper_half CMG SINK_FOOT]]]
set y [mos_row $y [list [upper_half CMG SINK_FOOT] [upper_half MIRROR_N DIODE_FOOT]]]
set y [mos_row $y [list [mirror_half nfet 4 4 DIODE_FOOT MIRROR_N] [mirror_half nfet 4 4 SINK_FOOT MIRROR_N]]]
set y [mos_row $y [list [mirror_half nfet 4 4 SINK_FOOT MIRROR_N] [mirror_half nfet 4 4 DIODE_FOOT MIRROR_N]]]
set y [mos_row $y [list [mirror_half pfet 8 4 MIRROR MIRROR] [mirror_half pfet 8 2 CMG MIRROR]]]
set y [mos_row $y [list [mirror_half pfet 8 2 CMG MIRROR] [mirror_half pfet 8 4 MIRROR MIRROR]]]
set y [mos_row $y [list [mirror_half pfet 8 4 MIRROR_B MIRROR_B] [mirror_half pfet 8.125 2 MIRROR_N MIRROR_B]]]
set y [mos_row $y [list [mirror_half pfet 8.125 2 MIRROR_N MIRROR_B] [mirror_half pfet 8 4 MIRROR_B MIRROR_B]]]

set right_edge [trunk_place [expr {$left_width + 1.0}]]
foreach item $pending { track {*}$item }

# ------------------------------------------------------------------------------
# sense resistors and level-shift resistor
# ------------------------------------------------------------------------------

# R1 and R2 are six 36.04 um segments each, in series, in the order
# A B B A A B B A A B B A. Metal2 links join the segments at the pads.
# The five extra heads put each extracted chain about 2.6% above the
# schematic's single 216.24 um device.
set column_x [expr {$right_edge + 2.4}]
set right_nets {VSS SENSE OUTP OUTN REPLICA_RETURN REPLICA}
foreach net $right_nets {
    set ty($net) [expr {-0.6 - [lsearch $right_nets $net] * $track_pitch}]
    set xs($net) {}
}

set sense [gen sky130_fd_pr__res_high_po_0p69 l 36.04 nx 12]
set pads {}
foreach r [cell_rects $sense viali] { lappend pads $r }
lassign [extent [cell_rects $sense locali]] rx1 ry1 rx2 ry2
set cx [expr {$column_x - $rx1}]
set cy [expr {0.3 - $ry1}]
place $sense $cx $cy
set segment_x {}
foreach r $pads {
    lassign $r x1 y1 x2 y2
    if {$y1 > 0} {
        lappend segment_x [expr {$cx + ($x1 + $x2) / 2.0}]
        set pad_top [expr {$cy + ($y1 + $y2) / 2.0}]
    }
}
set segment_x [lsort -real $segment_x]
set pad_bottom [expr {2 * $cy - $pad_top}]

proc link {a b y} {
    set xa [lindex $::segment_x $a]
    set xb [lindex $::segment_x $b]
    via1 $xa $y
    via1 $xb $y
    rect metal2 [expr {$xa - 0.16}] [expr {$y - 0.15}] [expr {$xb + 0.16}] [expr {$y + 0.15}]
}
foreach {a b} {0 3 4 7 8 11} { link $a $b [expr {$pad_top + 0.5}] }
foreach {a b} {1 2 5 6 9 10} { link $a $b [expr {$pad_top - 0.5}] }
foreach {a b} {3 4 7 8} { link $a $b [expr {$pad_bottom + 0.5}] }
foreach {a b} {2 5 6 9} { link $a $b [expr {$pad_bottom - 0.5}] }

foreach {segment net} {0 OUTP 1 OUTN 10 SENSE 11 SENSE} {
    set x [lindex $segment_x $segment]
    rect metal1 [expr {$x - 0.13}] [expr {$ty($net) - 0.16}] [expr {$x + 0.13}] [expr {$pad_bottom - 0.5}]
    via1 $x $ty($net)
    lappend xs($net) $x
}
set x [expr {$cx + $rx1 + 0.085}]
ring_tie $x [expr {$cy + $ry1}] $ty(VSS)
lappend xs(VSS) $x
set sense_top [expr {$cy + $ry2}]

# R3 standing to the right, REPLICA brought down outside its ring
set shift [gen sky130_fd_pr__res_high_po_1p41 l 9.89]
set pad_y {}
foreach r [cell_rects $shift viali] {
    lassign $r x1 y1 x2 y2
    if {$y1 > 0} { set pad_y [list [expr {($y1 + $y2) / 2.0}] $x2] }
}
lassign $pad_y py px2
lassign [extent [cell_rects $shift locali]] sx1 sy1 sx2 sy2
set cx [expr {$cx + $rx2 + $device_gap - $sx1}]
set cy [expr {0.3 - $sy1}]
place $shift $cx $cy
rect metal1 [expr {$cx - 0.13}] [expr {$ty(REPLICA_RETURN) - 0.16}] [expr {$cx + 0.13}] [expr {$cy - $py}]
via1 $cx $ty(REPLICA_RETURN)
lappend xs(REPLICA_RETURN) $cx
set x [expr {$cx + $sx2 + 0.5}]
rect metal1 [expr {$cx + $px2 - 0.1}] [expr {$cy + $py - 0.2}] [expr {$x + 0.13}] [expr {$cy + $py + 0.2}]
rect metal1 [expr {$x - 0.13}] [expr {$ty(REPLICA) - 0.16}] [expr {$x + 0.13}] [expr {$cy + $py + 0.2}]
via1 $x $ty(REPLICA)
lappend xs(REPLICA) $x
set x [expr {$cx + $sx1 + 0.085}]
ring_tie $x [expr {$cy + $sy1}] $ty(VSS)
lappend xs(VSS) $x

foreach net $right_nets { track $net $ty($net) $xs($net) }

# ------------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------------

# Top plates leave to the left on metal4. The bottom plate's metal4 strip is
# on the right, so it climbs over the capacitor before turning left.
proc mim {size top_net bottom_net y} {
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [extent [cell_rects $cell metal3]] mx1 my1 mx2 my2
    lassign [extent [cell_rects $cell via3]] vx1
    set cx [expr {$::column_x - $mx1}]
    set cy [expr {$y - $my1}]
    place $cell $cx $cy
    set plate [expr {$cx + $mx1 + 0.6}]
    set xt $::trunk($top_net)
    rect metal4 [expr {$xt - 0.3}] [expr {$cy - 0.5}] $plate [expr {$cy + 0.5}]
    via3 $xt $cy
    lappend ::taps($top_net) $cy

    set strip [expr {$cx + $vx1 - 0.08}]
    set yb [expr {$cy + $my2 + 1.2}]
    set xt $::trunk($bottom_net)
    rect metal4 $strip [expr {$cy + $my2 - 0.5}] [expr {$cx + $mx2 - 0.02}] [expr {$yb + 0.4}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yb - 0.4}] [expr {$cx + $mx2 - 0.02}] [expr {$yb + 0.4}]
    via3 $xt $yb
    lappend ::taps($bottom_net) $yb
    return [expr {$yb + 2.0}]
}

set y [expr {$sense_top + 3.0}]
set y [mim 10 CMG OUTP $y]
set y [mim 10 CMG OUTN $y]
set y [mim 5 OUTP SENSE $y]
set y [mim 5 OUTN SENSE $y]

# ------------------------------------------------------------------------------
# trunks and ports
# ------------------------------------------------------------------------------

foreach net $trunk_nets {
    set ys $taps($net)
    set x $trunk($net)
    set w [expr {[trunk_width $net] / 2.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal3 [expr {$x - $w}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {$x + $w}] $y2
    set span($net) [list [expr {$x - $w}] [expr {$y2 - 1.0}] [expr {$x + $w}] $y2]
}
# grounded shield between the CMG and sense trunks, tied to the passives'
# VSS track below them
rect metal3 [expr {$shield_x - 0.3}] [expr {$ty(VSS) - 0.3}] [expr {$shield_x + 0.3}] [lindex $span(SENSE) 3]
via2 $shield_x $ty(VSS)

foreach net {VDD VSS OUTP OUTN VCM NBIAS CMFB_EN RELEASE CMG NBIASO} {
    pin $net metal3 {*}$span($net)
}

writeall force $top {*}$generated
gds write $top.gds
quit -noprompt
