# ------------------------------------------------------------------------------
# baures_bias.tcl   Magic layout of the bias and VCM divider
# ------------------------------------------------------------------------------

# Run from the build folder, where the device generators leave their cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc baures_bias.tcl
# Coordinates are in um.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------
set top          baures_bias
set r1_length    5.49
set rt_length    60.22
set rb_length    61.08
set line_h       0.3
set trunk_w      0.4
set trunk_pitch  0.8

# Trunks of the left column come first, then those of the right column.
# VSS, VDD and ENB have one trunk per column, joined by straps at the bottom.
set trunk_nets(A) {VSS VDD ENB PD BIAS_EN PDB NAND EN PG NBIAS NR SU}
set trunk_nets(B) {VT VCM ENB VDD VSS}
set shared        {VSS VDD ENB}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
proc on_grid {value} { expr {round($value * 200.0) / 200.0} }

proc cell_bbox {name} {
    set fh [open $name.mag]
    set text [read $fh]
    close $fh
    if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d]} {
        return [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
    }

    # a resistor without its guard ring has no fixed box
    return [extent [cell_rects $name xpolycontact]]
}

# the end of a list of x that lies farthest from the trunks
proc far {xs} {
    if {$::side eq "A"} { return [tcl::mathfunc::min {*}$xs] }
    return [tcl::mathfunc::max {*}$xs]
}

# ------------------------------------------------------------------------------
# trunks
# ------------------------------------------------------------------------------
proc trunk_place {x} {
    foreach side {A B} {
        foreach net $::trunk_nets($side) {
            set ::trunk($side,$net) $x
            set ::taps($side,$net) {}
            set x [expr {$x + $::trunk_pitch}]
        }
    }
    return [expr {$x - $::trunk_pitch + $::trunk_w / 2.0}]
}

# a metal2 line from x to the net's trunk at height y
proc stub {net y x} {
    set key $::side,$net
    set tx $::trunk($key)
    set h [expr {$::line_h / 2.0}]
    rect metal2 [on_grid [expr {min($x, $tx) - 0.2}]] [on_grid [expr {$y - $h}]] \
        [on_grid [expr {max($x, $tx) + 0.2}]] [on_grid [expr {$y + $h}]]
    via2 $tx [on_grid $y]
    lappend ::taps($key) $y
}

proc trunks_draw {} {
    set w [expr {$::trunk_w / 2.0}]
    foreach key [array names ::taps] {
        set ys $::taps($key)
        if {$ys eq ""} continue
        set x $::trunk($key)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal3 [expr {$x - $w}] [on_grid $y1] [expr {$x + $w}] [on_grid $y2]
        set ::span($key) [list $y1 $y2]
    }
}

# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------
proc mos {type w l nf} {
    gen sky130_fd_pr__${type}_01v8 w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100
}

# Contacts of a cell placed at (x, y): the lowest row is the bottom ring, the
# highest the gate pads, and the rest the source and drain stripes.
proc geometry {name x y} {
    set contacts [cell_rects $name viali]
    set centres [lmap r $contacts {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}]
    set low  [tcl::mathfunc::min {*}$centres]
    set high [tcl::mathfunc::max {*}$centres]
    set stripes {}
    set pads {}
    foreach r $contacts yc $centres {
        lassign $r x1 y1 x2 y2
        if {abs($yc - $low) < 0.01} {
            set ring_y [expr {$y + $yc}]
        } elseif {abs($yc - $high) < 0.01} {
            lappend pads [list [expr {$x + $x1}] [expr {$x + $x2}]]
            set gate_y [list $y1 $y2]
        } else {
            lappend stripes [expr {$x + ($x1 + $x2) / 2.0}]
            set stripe_y [list $y1 $y2]
        }
    }
    lassign $stripe_y s1 s2
    lassign $gate_y g1 g2
    dict create \
        stripes [lsort -real $stripes] \
        pads    [lsort -real -index 0 $pads] \
        sy1     [expr {$y + $s1 - 0.06}] \
        sy2     [expr {$y + $s2 + 0.06}] \
        gy1     [expr {$y + $g1}] \
        gy2     [expr {$y + $g2}] \
        ry      $ring_y
}

# One device cell with its lower-left corner at (x0, y0). Stripes on the ring's
# net are strapped down to the ring; every other net of a stripe or a gate
# gets its own metal2 line out to its trunk. Returns the top of what it drew.
proc device {cell x0 y0 ring stripes gates} {
    lassign [cell_bbox $cell] bx1 by1 bx2 by2
    set x [expr {$x0 - $bx1}]
    set y [expr {$y0 - $by1}]
    place $cell $x $y
    set g [geometry $cell $x $y]
    set xs [dict get $g stripes]
    set pads [dict get $g pads]
    if {[llength $xs] != [llength $stripes] || [llength $pads] != [llength $gates]} {
        error "$cell: [llength $xs] stripes and [llength $pads] pads"
    }

    # ring
    set ry [dict get $g ry]
    set k 0
    foreach sx $xs {
        if {$k % 2 == 0} { via1 $sx $ry }
        incr k
    }
    stub $ring $ry [far $xs]

    # stripes
    set sy1 [dict get $g sy1]
    set sy2 [dict get $g sy2]
    set nets {}
    foreach sx $xs net $stripes {
        if {$net eq $ring} {
            rect metal1 [expr {$sx - 0.115}] [expr {$ry - 0.1}] [expr {$sx + 0.115}] [expr {$sy1 + 0.02}]
        } elseif {$net ni $nets} {
            lappend nets $net
        }
    }
    set n [llength $nets]
    set mid [expr {($sy1 + $sy2) / 2.0}]
    set pitch [expr {$n > 1 ? max(0.44, min(0.7, ($sy2 - $sy1 - 0.32) / ($n - 1))) : 0}]
    set j 0
    foreach net $nets {
        set ty [on_grid [expr {$mid + ($j - ($n - 1) / 2.0) * $pitch}]]
        set taps {}
        foreach sx $xs sn $stripes {
            if {$sn eq $net} { via1 $sx $ty; lappend taps $sx }
        }
        stub $net $ty [far $taps]
        incr j
    }

    # gate groups of adjacent fingers on one net
    set groups {}
    set last ""
    foreach pad $pads net $gates {
        if {$net eq $last} {
            lset groups end 2 [lindex $pad 1]
        } else {
            lappend groups [list $net [lindex $pad 0] [lindex $pad 1]]
        }
        set last $net
    }
    set gnets {}
    foreach group $groups {
        if {[lindex $group 0] ni $gnets} { lappend gnets [lindex $group 0] }
    }
    set gy1 [expr {[dict get $g gy1] - 0.03}]
    set gy2 [expr {[dict get $g gy2] + 0.14}]
    set bar [expr {($gy1 + $gy2) / 2.0}]
    set top $bar
    foreach group $groups {
        lassign $group net x1 x2
        set xc [expr {($x1 + $x2) / 2.0}]
        rect metal1 [on_grid [expr {min($x1 - 0.06, $xc - 0.23)}]] [on_grid $gy1] \
            [on_grid [expr {max($x2 + 0.06, $xc + 0.23)}]] [on_grid $gy2]
    }
    set k 0
    foreach net $gnets {
        set ty [on_grid [expr {$bar + $k * 0.7}]]
        set taps {}
        foreach group $groups {
            lassign $group gnet x1 x2
            if {$gnet ne $net} continue
            if {$k == 0} {
                foreach pad $pads gn $gates {
                    if {$gn ne $net} continue
                    set px [on_grid [expr {([lindex $pad 0] + [lindex $pad 1]) / 2.0}]]
                    via1 $px $ty
                    lappend taps $px
                }
            } else {
                set xc [on_grid [expr {($x1 + $x2) / 2.0}]]
                rect metal1 [expr {$xc - 0.13}] [on_grid $bar] [expr {$xc + 0.13}] [expr {$ty + 0.16}]
                via1 $xc $ty
                lappend taps $xc
            }
        }
        stub $net $ty [far $taps]
        set top $ty
        incr k
    }
    return [expr {max($y0 + $by2 - $by1, $top + 0.3)}]
}

# nwell rect of a placed pfet cell
proc well {cell x0 y0} {
    lassign [cell_bbox $cell] bx1 by1
    lassign [extent [cell_rects $cell nwell]] wx1 wy1 wx2 wy2
    list [expr {$x0 - $bx1 + $wx1}] [expr {$y0 - $by1 + $wy1}] \
         [expr {$x0 - $bx1 + $wx2}] [expr {$y0 - $by1 + $wy2}]
}

# ------------------------------------------------------------------------------
# resistors and capacitor
# ------------------------------------------------------------------------------
proc resistor {length} {
    gen sky130_fd_pr__res_high_po_2p85 l $length guard 0
}

# end pads of a placed resistor, {bottom top}, each {x1 y1 x2 y2}
proc res_pads {cell x y} {
    set pads [lsort -real -index 1 [cell_rects $cell viali]]
    lmap r $pads {
        lassign $r a b c d
        list [expr {$x + $a - 0.03}] [expr {$y + $b - 0.06}] [expr {$x + $c + 0.03}] [expr {$y + $d + 0.06}]
    }
}

# R1 standing, NR at the top and VSS at the bottom
proc bias_resistor {x0 y0} {
    set cell [resistor $::r1_length]
    lassign [cell_bbox $cell] bx1 by1 bx2 by2
    set x [expr {$x0 - $bx1}]
    set y [expr {$y0 - $by1}]
    place $cell $x $y
    foreach pad [res_pads $cell $x $y] net {VSS NR} {
        lassign $pad a b c d
        set px [on_grid [expr {($a + $c) / 2.0}]]
        set py [on_grid [expr {($b + $d) / 2.0}]]
        via1 $px $py
        stub $net $py $px
    }
    return [expr {$y0 + $by2 - $by1}]
}

# ------------------------------------------------------------------ VCM divider
# Seven units in a row: dummy RB1 RT1 RB2 RT2 RB3 dummy, so that both halves of
# the divider share one centroid. The dummies are shorted to VSS along their
# length. Nets of each unit are {bottom top}; each net gets a metal2 track
# above or below the row.
set divider_units {
    dummy {VSS VSS}
    long  {VD2 VCM}
    short {VD1 VT}
    long  {VD2 VD3}
    short {VD1 VCM}
    long  {VSS VD3}
    dummy {VSS VSS}
}
set divider_tracks(top)    {VD3 VCM VT}
set divider_tracks(bottom) {VD1 VD2 VSS}

proc divider {x0 y0 gap} {
    set cells(long)  [resistor $::rb_length]
    set cells(dummy) $cells(long)
    set cells(short) [resistor $::rt_length]
    lassign [cell_bbox $cells(long)] bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + $gap}]

    # room for three tracks below the row
    set depth 1.9
    set y [expr {$y0 + $depth - $by1}]
    set x [expr {$x0 - $bx1}]

    set pads {}
    foreach {kind nets} $::divider_units {
        place $cells($kind) $x $y
        set p [res_pads $cells($kind) $x $y]
        lappend pads [list $nets $p]
        if {$kind eq "dummy"} {
            lassign [lindex $p 0] a b
            lassign [lindex $p 1] - - c d
            rect metal1 $a $b $c $d
        }
        set x [expr {$x + $pitch}]
    }
    set x2 [expr {$x - $pitch - $bx1 + $bx2}]

    # tracks, nearest the row first
    set bottom 1e9
    set high -1e9
    foreach unit $pads {
        set bottom [expr {min($bottom, [lindex $unit 1 0 1])}]
        set high [expr {max($high, [lindex $unit 1 1 3])}]
    }
    foreach end {bottom top} index {0 1} sign {-1 1} edge [list $bottom $high] {
        set k 0
        foreach net $::divider_tracks($end) {
            set ty [on_grid [expr {$edge + $sign * (0.6 + 0.5 * $k)}]]
            set taps {}
            foreach unit $pads {
                lassign $unit nets p
                if {[lindex $nets $index] ne $net} continue
                lassign [lindex $p $index] a b c d
                set px [on_grid [expr {($a + $c) / 2.0}]]
                set py [expr {($b + $d) / 2.0}]
                rect metal1 [expr {$px - 0.25}] [on_grid [expr {min($py, $ty)}]] [expr {$px + 0.25}] [on_grid [expr {max($py, $ty)}]]
                via1 $px $ty
                lappend taps $px
            }
            if {$net in {VD1 VD2 VD3}} {
                rect metal2 [expr {[tcl::mathfunc::min {*}$taps] - 0.2}] [expr {$ty - 0.15}] \
                    [expr {[tcl::mathfunc::max {*}$taps] + 0.2}] [expr {$ty + 0.15}]
            } else {
                stub $net $ty [far $taps]
            }
            incr k
        }
    }
    return [list $x0 $y0 $x2 [expr {$y0 + 2 * $depth + $by2 - $by1}]]
}

# ------------------------------------------------------------------ VCM capacitor
# The plate stacks sit 2 um above the plates, the top plate's on the left and
# the bottom plate's on the right, higher so that the other line passes under.
# Both lines run right to the trunks, clear of every other line.
proc capacitor {x0 y0} {
    set cell [gen sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
    set gap   2.0
    set size  1.4
    lassign [extent [cell_rects $cell metal3]] mx1 my1 mx2 my2
    set cx [expr {$x0 - $mx1}]
    set cy [expr {$y0 - $my1}]
    place $cell $cx $cy
    set x2 [expr {$cx + $mx2}]
    set plate_top [expr {$cy + $my2}]
    set low  [expr {$plate_top + $gap}]
    set high [expr {$low + $size + 0.6}]

    # top plate up the left side
    lassign [extent [cell_rects $cell mimcapcontact]] px1 - - py2
    set px1 [expr {$cx + $px1}]
    set py2 [expr {$cy + $py2}]
    plate_stack $x0 $low
    rect metal4 [on_grid $px1] [on_grid [expr {$py2 - 1.0}]] [on_grid [expr {$px1 + 1.0}]] [expr {$low + $size - 0.2}]
    set ::side B
    stub VCM [expr {$low + 0.7}] $x0

    # bottom plate from its contact strip up the right side
    set contact [extent [cell_rects $cell via3]]
    set sx1 [on_grid [expr {$cx + [lindex $contact 0] - 0.08}]]
    set sx2 [on_grid [expr {$cx + [lindex $contact 2] + 0.08}]]
    set right [on_grid [expr {$x2 - $size}]]
    plate_stack $right $high
    rect metal4 $sx1 [on_grid [expr {$plate_top - 0.5}]] $sx2 [expr {$high + $size - 0.2}]
    set ::side A
    stub VSS [expr {$high + 0.7}] $right
    return [list $x0 $y0 $x2 [expr {$high + $size}]]
}

# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
set nmirror [mos nfet 4 0.5 26]
set pmirror [mos pfet 4 0.5 18]
set switch  [mos pfet 4 0.25 1]

# M1 and M2 in one row of two-finger units (M2 M2 M1 M2 M2 M2 M2 M1 M2 M2).
# M1's sources are on VSS and M2's on NR, so an off finger on VSS separates
# them wherever the two meet and closes both ends.
set nm_stripes {VSS}
set nm_gates   {}
foreach unit {M2 M2 M1 M2 M2 M2 M2 M1 M2 M2} {
    lassign [expr {$unit eq "M1" ? {VSS NBIAS} : {NR PG}}] source drain
    if {[lindex $nm_stripes end] ne $source} {
        lappend nm_gates VSS
        lappend nm_stripes $source
    }
    lappend nm_gates NBIAS NBIAS
    lappend nm_stripes $drain $source
}
lappend nm_gates VSS
lappend nm_stripes VSS

# M3 and M4 in one row, drains ABBAABBA, a dummy on VDD at each end
set pm_stripes {VDD VDD}
set pm_gates   {VDD}
foreach unit {PG NBIAS NBIAS PG PG NBIAS NBIAS PG} {
    lappend pm_gates PG PG
    lappend pm_stripes $unit VDD
}
lappend pm_gates VDD
lappend pm_stripes VDD

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# Left column: R1, the nfets, the pfets under one well and the capacitor on
# top. Right of it run the metal3 trunks, then the divider and MPD.
set column_a {
    res  R1    {}
    nfet M12   {}
    nfet MNG   {2    0.15 1 {VSS NBIAS} {ENB}}
    nfet MS3   {2    0.5  1 {VSS SU}    {NBIAS}}
    nfet MS4   {0.42 0.15 1 {VSS SU}    {ENB}}
    nfet MS1   {1    0.5  1 {VSS PG}    {SU}}
    nfet MLN1  {0.42 0.15 1 {VSS PDB}   {PD}}
    nfet MLN2  {0.84 0.15 1 {NAND ENB}  {BIAS_EN}}
    nfet MLN3  {0.84 0.15 1 {VSS NAND}  {PDB}}
    nfet MLN4  {0.84 0.15 1 {VSS EN}    {ENB}}
    pfet M34   {}
    pfet MPG   {1    0.25 1 {VDD PG}    {EN}}
    pfet MS2   {0.42 8    1 {VDD SU}    {ENB}}
    pfet MLP1  {0.84 0.25 1 {VDD PDB}   {PD}}
    pfet MLP2  {0.84 0.25 1 {VDD ENB}   {BIAS_EN}}
    pfet MLP3  {0.84 0.25 1 {VDD ENB}   {PDB}}
    pfet MLP4  {1.68 0.25 1 {VDD EN}    {ENB}}
}

load $top -silent
set column_w [expr {[lindex [cell_bbox $nmirror] 2] - [lindex [cell_bbox $nmirror] 0]}]
set channel_x [expr {$column_w + 1.5}]
set channel_end [trunk_place $channel_x]

# ------------------------------------------------------------------ left column
set side A
set y 0
set last ""
set wells {}
foreach {kind name spec} $column_a {
    if {$last ne "" && $kind ne $last} {
        set y [expr {$y + 1.0}]
    }
    switch $name {
        R1  { set y [bias_resistor 0 $y] }
        M12 { set y [device $nmirror 0 $y VSS $nm_stripes $nm_gates] }
        M34 {
            lappend wells [well $pmirror 0 $y]
            set y [device $pmirror 0 $y VDD $pm_stripes $pm_gates]
        }
        default {
            lassign $spec w l nf stripes gates
            set cell [mos $kind $w $l $nf]
            if {$kind eq "pfet"} { lappend wells [well $cell 0 $y] }
            set y [device $cell 0 $y [expr {$kind eq "pfet" ? "VDD" : "VSS"}] $stripes $gates]
        }
    }
    set y [expr {$y + 0.6}]
    set last $kind
}
set column_top $y
rect nwell {*}[extent $wells]

# capacitor over the column, 2.5 um clear of the trunks
lassign [extent [cell_rects [gen sky130_fd_pr__cap_mim_m3_1 w 22 l 22] metal3]] mx1 - mx2
capacitor [on_grid [expr {$channel_x - 2.5 - ($mx2 - $mx1)}]] [expr {$column_top + 0.4}]

# ------------------------------------------------------------------ right column
set side B
set xb [expr {$channel_end + 1.5}]
lassign [divider $xb 0 1.2] - - dx2 dy2
set y [expr {$dy2 + 1.0}]

# MPD is drawn as eight single fingers, because at 0.25 um the generator puts
# the gate contacts of a multi-finger row on alternate ends. The cells stand
# 0.6 um apart under one well, as the mcon rows of abutted rings come too close.
lassign [cell_bbox $switch] bx1 - bx2
set wells {}
foreach k {0 1 2 3 4 5 6 7} {
    set x [expr {$xb + $k * ($bx2 - $bx1 + 0.6)}]
    lappend wells [well $switch $x $y]
    device $switch $x $y VDD {VDD VT} {ENB}
}
rect nwell {*}[extent $wells]

# ------------------------------------------------------------------ straps and ports
set y -1.5
foreach net $shared {
    foreach side {A B} { stub $net $y $trunk(A,$net) }
    set y [expr {$y - 0.8}]
}
trunks_draw

foreach {net key} {VDD A,VDD VSS A,VSS PD A,PD BIAS_EN A,BIAS_EN NBIAS A,NBIAS VCM B,VCM} {
    lassign $span($key) y1 y2
    set x $trunk($key)
    pin $net metal3 [expr {$x - 0.2}] [on_grid [expr {$y2 - 1.0}]] [expr {$x + 0.2}] [on_grid $y2]
}

writeall force $top {*}$generated
gds write $top.gds
quit -noprompt
