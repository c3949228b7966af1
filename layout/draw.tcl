# ------------------------------------------------------------------------------
# draw.tcl   drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------

# Coordinates are in um. The device generators leave their cells in the
# working folder, where cell_rects reads them back.
snap internal
set generated {}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a kit device cell, saved at once so that its geometry can be read back
proc gen {device args} {
    set name [magic::gencell_makecell sky130::$device {*}$args]
    if {$name ni $::generated} {
        lappend ::generated $name
        writeall force $name
    }
    return $name
}

proc place {name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

# rects of one layer in a generated cell, in um
proc cell_rects {name layer} {
    set fh [open $name.mag]
    set rects {}
    set on 0
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $fh
    return $rects
}

# bounding box of a list of rects
proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# each via carries its own metal, 0.03 past the cut's box in one direction
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc mcon {x y} { rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }

# metal2 up to metal4, 1.4 um square, for a MIM plate
proc plate_stack {x y} {
    set x2 [expr {$x + 1.4}]
    set y2 [expr {$y + 1.4}]
    foreach layer {metal2 metal3 metal4} { rect $layer $x $y $x2 $y2 }
    rect via2 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via3 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# a port on the box, on metal
proc pin {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}
