# =============================================================================
# column_source.tcl  cascoded PMOS column source layout
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes (um) and lines
# -----------------------------------------------------------------------------

# name, finger width, length, fingers; the source at the bottom, its
# cascode above, both in one n-well on vdd
set devices {
    M1 6  2 1
    M2 10 1 2
}

set x_device 1.2
set y_source 1.6
set device_gap 1.6

# metal2 from top to bottom, metal3 across
set column(vdd) 0.35
set ports {col vbp vbpc vdd}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Generates a device with the lower left of its well at (x, y). Returns
# the x of its strips, left to right, and the y of its bottom and top gate
# pads, all in cell coordinates.
proc place_pmos {name w l nf x y} {
    lassign [place $name sg13_hv_pmos [list w $w l $l nf $nf] $x $y] width height
    set centre [expr {$x + $width / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$centre + ($k - $nf / 2.0) * ($l + 0.38)}]
    }
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend pads [expr {$centre + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]
    }
    return [list $strips $pads [expr {$y + 0.4}] [expr {$y + $height - 0.4}] [expr {$y + $height}]]
}

# metal3 from x1 to x2 at y, with a via2 onto metal2 at each listed x
proc line3 {y x1 x2 drops} {
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach x $drops { square via2 $x $y 0.1 }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

drc off
snap internal
load column_source -silent
box values 0 0 0 0

set y $y_source
foreach {name w l nf} $devices {
    lassign [place_pmos $name $w $l $nf $x_device $y] strips($name) pads($name) low($name) high($name) top
    set y [expr {$top + $device_gap}]
}
set column(col) [expr {[lindex $strips(M2) end] + 1.5}]
set width [expr {$column(col) + 0.35}]

# -----------------------------------------------------------------------------
# Well taps on vdd, below the source and above the cascode
# -----------------------------------------------------------------------------

# No P+ may lie more than 20 um from an n-well tie (LU.a), so the well has
# one at each end.
set x_left  [lindex $strips(M1) 0]
set x_right [lindex $strips(M2) end]
proc tap {y} {
    global x_left x_right column
    rect hvnsd $x_left [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
    rect hvnsc [expr {$x_left + 0.2}] [expr {$y - 0.08}] [expr {$x_right - 0.2}] [expr {$y + 0.08}]
    rect metal1 $column(vdd) [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
    square metal1 $column(vdd) $y 0.15
    square via1 $column(vdd) $y 0.1
}
set y_top_tap [expr {$top + 0.7}]
tap 0.7
tap $y_top_tap
rect nwell [expr {$x_device - 0.3}] -0.2 [expr {$x_right + 0.77}] [expr {$y_top_tap + 0.9}]
set height [expr {$y_top_tap + 1.1}]

# -----------------------------------------------------------------------------
# Source: vdd on the left strip, cs on the right, gate on vbp
# -----------------------------------------------------------------------------

lassign $strips(M1) x_vdd x_cs
set y_mid [expr {($low(M1) + $high(M1)) / 2.0}]
rect metal2 $column(vdd) [expr {$y_mid - 0.3}] $x_vdd [expr {$y_mid + 0.3}]

set y_vbp $low(M1)
line3 $y_vbp 0 $width $pads(M1)

# -----------------------------------------------------------------------------
# Cascode: cs on the outer strips, col in the middle, gates on vbpc
# -----------------------------------------------------------------------------

lassign $strips(M2) x_cs_left x_col x_cs_right

# cs from the source's drain up the right side to both outer strips
set y_drain [expr {$high(M1) - 0.6}]
set y_cs [expr {$low(M2) + 1.2}]
line3 $y_drain $x_cs $x_cs_right [list $x_cs]
rect metal3 [expr {$x_cs_right - 0.15}] $y_drain [expr {$x_cs_right + 0.15}] $y_cs
line3 $y_cs $x_cs_left $x_cs_right [list $x_cs_left $x_cs_right]

set y_col [expr {($low(M2) + $high(M2)) / 2.0 + 1.0}]
line3 $y_col $x_col $column(col) [list $x_col $column(col)]

set y_vbpc $high(M2)
line3 $y_vbpc 0 $width $pads(M2)

# -----------------------------------------------------------------------------
# Column lines, labels and ports
# -----------------------------------------------------------------------------

foreach net {vdd col} {
    rect metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] $height
}

pin vdd  metal2 $column(vdd) [expr {$height - 0.3}]
pin col  metal2 $column(col) [expr {$height - 0.3}]
pin vbp  metal3 0.2 $y_vbp
pin vbpc metal3 0.2 $y_vbpc

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
puts [format "column_source width %.2f um, height %.2f um" $width $height]
gds write column_source.gds
quit -noprompt
