# =============================================================================
# column_source.tcl  cascoded PMOS column source at the pixel pitch
# =============================================================================

# -----------------------------------------------------------------------------
# Cell, devices and lines (um)
# -----------------------------------------------------------------------------

set width 5.8

# metal2, the pixel's three tracks and vdd's own
set column(vrst) 0.35
set column(vdd)  1.0
set column(col)  3.58
set column(vss)  5.2

# name, finger width, length, fingers, gate pad side and device centre.
# The cascode's middle strip lies under the col track, and the source's
# drain strip under the cascode's right one.
set devices {
    M1 6  2 1 bottom 3.77 4.92
    M2 10 1 2 top    3.58 13.6
}

# well taps and metal3 lines, bottom to top
set y_bottom_tap 0.9
set y_top_tap    19.5
set well_top     20.4
set height       20.6

set ports {col vbp vbpc vdd}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Generates a device with its active centred at (x, y) and no vias of its
# own. Returns the x of its strips, left to right, the x of its gate pads,
# the y of its pads and the y of its strip ends.
proc place_pmos {name w l nf pad x y} {
    set params [dict create w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}]]
    place $name sg13_hv_pmos $params 0 0
    centre $name $x $y
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend pads [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set side [expr {$pad eq "top" ? 1 : -1}]
    set half [expr {$w / 2.0}]
    return [list $strips $pads [expr {$y + $side * ($half + 0.22)}] \
        [expr {$y - $half + 0.07}] [expr {$y + $half - 0.07}]]
}

# via stack from metal1 up to metal3
proc stack13 {x y} {
    square metal1 $x $y 0.15
    square via1   $x $y 0.1
    square metal2 $x $y 0.21
    square via2   $x $y 0.1
    square metal3 $x $y 0.21
}

# metal3 line edge to edge
proc line3 {y} {
    global width
    rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# well tap strapped on metal1 to the vdd track
proc tap {x1 x2 y} {
    global column
    rect hvnsd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect hvnsc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal1 [expr {$column(vdd) - 0.15}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    square via1 $column(vdd) $y 0.1
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

drc off
snap internal
load column_source -silent
box values 0 0 0 0

foreach {name w l nf pad x y} $devices {
    lassign [place_pmos $name $w $l $nf $pad $x $y] \
        strips($name) pads($name) y_pad($name) low($name) high($name)
}

# -----------------------------------------------------------------------------
# Well and its taps on vdd
# -----------------------------------------------------------------------------

# The well fills the cell's width, so that the wells of abutting column
# sources merge. No P+ may lie more than 20 um from a well tie (LU.a), so
# there is one at each end.
rect nwell 0 0 $width $well_top
tap 1.6 5.1 $y_bottom_tap
tap 1.6 5.1 $y_top_tap

# -----------------------------------------------------------------------------
# Source: vdd on the left strip, cs on the right, gate on vbp
# -----------------------------------------------------------------------------

lassign $strips(M1) x_vdd x_cs
set y_mid [expr {($low(M1) + $high(M1)) / 2.0}]
rect metal1 [expr {$column(vdd) - 0.15}] [expr {$y_mid - 0.15}] $x_vdd [expr {$y_mid + 0.15}]
square via1 $column(vdd) $y_mid 0.1

set x_vbp 4.3
stack13 $x_vbp $y_pad(M1)
line3 $y_pad(M1)

# -----------------------------------------------------------------------------
# Cascode: cs on the outer strips, col in the middle, gates on vbpc
# -----------------------------------------------------------------------------

lassign $strips(M2) x_cs_left x_col x_cs_right

# cs on metal1 below the cascode, under the end of its middle strip
set y_cs [expr {$high(M1) + 0.3}]
rect metal1 [expr {$x_cs_left - 0.13}] [expr {$y_cs - 0.1}] [expr {$x_cs_right + 0.13}] [expr {$y_cs + 0.1}]
rect metal1 [expr {$x_cs_left - 0.13}] $y_cs [expr {$x_cs_left + 0.13}] $low(M2)
rect metal1 [expr {$x_cs - 0.13}] $high(M1) [expr {$x_cs + 0.13}] $low(M2)

# col strip onto its track
foreach fraction {0.2 0.5 0.8} {
    square via1 $x_col [expr {$low(M2) + $fraction * ($high(M2) - $low(M2))}] 0.1
}

foreach x $pads(M2) { stack13 $x $y_pad(M2) }
line3 $y_pad(M2)

# -----------------------------------------------------------------------------
# Column lines, labels and ports
# -----------------------------------------------------------------------------

# vrst and vss only pass through, for the pixel column above
foreach net {vrst col vss} {
    rect metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] $height
}

# vdd across the cell with vbp and vbpc, and up its own track to the taps
rect metal2 [expr {$column(vdd) - 0.15}] 0 [expr {$column(vdd) + 0.15}] [expr {$y_top_tap + 0.15}]
line3 $y_bottom_tap
square via2 $column(vdd) $y_bottom_tap 0.1

pin vdd  metal3 0.2 $y_bottom_tap
pin vbp  metal3 0.2 $y_pad(M1)
pin vbpc metal3 0.2 $y_pad(M2)
pin col  metal2 $column(col) [expr {$height - 0.3}]

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "column_source width %.2f um, height %.2f um" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write column_source.gds
quit -noprompt
