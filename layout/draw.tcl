# =============================================================================
# draw.tcl  drawing helpers shared by the layout scripts
# =============================================================================

# Magic coordinates on the 5 nm grid (um)
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

# Generates a kit device with the lower left of its bounding box at (x, y).
# Returns its width and height.
proc place {name device params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name \
        {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um $x] [um $y]
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Moves a placed cell so that the centre of its bounding box is at (x, y)
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Label at (x, y), made a port where the net is one of the global ports
proc pin {net layer x y {half 0.1}} {
    global ports
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $net c $layer
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}
