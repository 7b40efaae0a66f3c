# =============================================================================
# column_amp.tcl  CDS amplifier layout: OTA, capacitor array, switches
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes: finger width and length (um), fingers, cells, rows
# -----------------------------------------------------------------------------

set unit_cap 8.6

set size(MT)   {13  2    12 4  2}
set size(M12)  {10  0.5  16 8  1}
set size(M78)  {6   0.4  2  2  1}
set size(M910) {5   0.5  5  1  1}
set size(M56)  {10  0.8  3  1  1}
set size(M34)  {8   8    18 18 6}

# name type w l drain source gate, bottom up
set switches {
    MRP  pmos 4 0.4  out  sum amp_rst_b
    M2P  pmos 2 0.4  col  in2 en_g2_b
    M4P  pmos 2 0.4  col  in4 en_g4_b
    M2RP pmos 1 0.4  vref in2 en_g2
    M4RP pmos 1 0.4  vref in4 en_g4
    MRN  nmos 4 0.45 out  sum amp_rst
    M2N  nmos 1 0.45 col  in2 en_g2
    M4N  nmos 1 0.45 col  in4 en_g4
    M2RN nmos 1 0.45 vref in2 en_g2_b
    M4RN nmos 1 0.45 vref in4 en_g4_b
}

# -----------------------------------------------------------------------------
# Routing channel and spacing
# -----------------------------------------------------------------------------

set ports {col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
           vbp vbpc vbn vbnc vdd vss vquiet}

# Trunks from the left, each moving net between quiet ones. The summing
# node has no trunk here: it runs straight down from the array beside the
# switches to the input pair, and no other net's line crosses it.
set trunks {vbp tail vdd vss fa vbn fb vbnc mg vbpc pa amp_rst pb
            amp_rst_b vquiet en_g2 col en_g2_b in2 en_g4 in4 en_g4_b vref out}

set trunk_pitch 1.0
set gap_cap     3.4
set row_gap     1.2
set well_gap    4.5

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# where a line meets its net's trunk: a metal3 line through via3, a metal1
# line through a via stack, a metal4 line directly
proc tap_point {net y layer} {
    global trunk_y
    lappend trunk_y($net) [list $y $layer]
}

# metal3 line from the trunk to x_end, with via2 drops at the listed x
proc bus {net y x_end drops} {
    global trunk_x
    set xs [concat $trunk_x($net) $x_end $drops]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.105}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.105}]
    foreach x $drops { square via2 $x $y 0.1 }
    tap_point $net $y metal3
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# A row is a list of {name type w l nf drain source gate}. Drain and source
# strips alternate from the left, and their buses run over the diffusion on
# metal3. Gates join on metal1 over the top pads, or in a split row (two
# gate nets) on metal3 over the top and bottom pads.
proc device_row {row y_bottom x_left well {gate_mode top}} {
    global trunk_x
    set x $x_left
    set height 0
    set strips [dict create]
    set pads [dict create]
    set widths {}

    # place
    foreach unit $row {
        lassign $unit name type w l nf drain source gate
        set params [list w $w l $l nf $nf viagate [expr {$gate_mode eq "split" ? 100 : 0}]]
        if {$gate_mode eq "apart"} {
            lappend params viasrc 0 viadrn 0 diffcov [expr {56.0 / ($w - 0.14)}]
        } elseif {$gate_mode eq "split"} {
            lappend params viadrn -45 viasrc +45
        }
        lassign [place $name sg13_hv_$type $params $x $y_bottom] cell_w cell_h
        set centre [expr {$x + $cell_w / 2.0}]
        set step [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$centre + ($k - $nf / 2.0) * $step}]
            dict lappend strips [expr {$k % 2 ? $source : $drain}] $sx
        }
        for {set k 0} {$k < $nf} {incr k} {
            dict lappend pads $gate [expr {$centre + ($k - ($nf - 1) / 2.0) * $step}]
        }
        set height [expr {max($height, $cell_h)}]
        set x [expr {$x + $cell_w + ($type eq "pmos" ? -0.1 : 0.6)}]
        lappend widths $w
    }
    set x_right [expr {$x - ($type eq "pmos" ? -0.1 : 0.6)}]
    set w [tcl::mathfunc::min {*}$widths]
    set yc [expr {$y_bottom + $height / 2.0}]

    # A lone switch takes its source bus under the device, on its strips
    # drawn down, so that no bus crosses the other strip.
    if {$gate_mode eq "switch"} {
        set net [lindex [dict keys $strips] end]
        set y [expr {$y_bottom - 0.25}]
        foreach sx [dict get $strips $net] {
            rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.15}] [expr {$sx + 0.1}] [expr {$yc - $w / 2.0 + 0.2}]
        }
        bus $net $y [lindex [dict get $strips $net] end] [dict get $strips $net]
        dict unset strips $net
    }

    # The reset switches across Cf get no via column and two contacts
    # (0.56 um) on each strip. Each terminal leaves in metal1 on its own side,
    # so that out and sum face each other only across the gate, at the
    # contacts.
    if {$gate_mode eq "apart"} {
        foreach net [dict keys $strips] side {-1 1} {
            set sx [dict get $strips $net]
            set x [expr {$sx + $side * 1.0}]
            rect metal1 $sx [expr {$yc - 0.13}] $x [expr {$yc + 0.13}]
            square metal1 $x $yc 0.15
            square via1 $x $yc 0.1
            square metal2 $x $yc 0.21
            bus $net $yc $x [list $x]
        }
        set strips [dict create]
    }

    # source and drain buses
    set names [dict keys $strips]
    if {$gate_mode eq "split"} {
        # The pair's drain via columns cover the upper part of each strip and
        # the tail's the lower part, so that no drain metal2 runs beside tail
        # metal2. Drain buses run over the upper half, the tail's below.
        set high [expr {$w / 2.0 - 1.0}]
        set sources [lmap unit $row {lindex $unit 6}]
        set y [expr {$yc + $high}]
        foreach net $names {
            set xs [dict get $strips $net]
            if {$net in $sources} {
                bus $net [expr {$yc - $high}] [lindex [lsort -real $xs] end] $xs
            } else {
                bus $net $y [lindex [lsort -real $xs] end] $xs
                set y [expr {$y - $high / 2.0}]
            }
        }
    } else {
        set high [expr {$w / 2.0 - 0.35}]
        set low  [expr {-($w / 2.0 - 0.18)}]
        set count [llength $names]
        set index 0
        foreach net $names {
            set y [expr {$count == 1 ? $yc : $yc + $high - $index * ($high - $low) / ($count - 1)}]
            bus $net $y [lindex [lsort -real [dict get $strips $net]] end] [dict get $strips $net]
            incr index
        }
    }

    # gates
    set pad_y [expr {$yc + $w / 2.0 + 0.22}]
    if {$gate_mode eq "split"} {
        # every pad gets enough metal2 for its minimum area
        foreach gx [concat {*}[dict values $pads]] {
            foreach side {1 -1} {
                rect metal2 [expr {$gx - 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.075)}] \
                            [expr {$gx + 0.14}] [expr {$yc + $side * ($w / 2.0 + 0.625)}]
            }
        }
        set gate_names [dict keys $pads]
        foreach net $gate_names side {1 -1} {
            set y [expr {$yc + $side * ($w / 2.0 + 0.225)}]
            bus $net $y [lindex [lsort -real [dict get $pads $net]] end] [dict get $pads $net]
        }
    } else {
        set net [lindex [dict keys $pads] 0]
        rect metal1 [expr {$trunk_x($net) - 0.2}] [expr {$pad_y - 0.08}] \
                    [expr {[lindex [lsort -real [dict get $pads $net]] end] + 0.1}] [expr {$pad_y + 0.08}]
        tap_point $net $pad_y metal1

        # bottom pads joined for their minimum area
        set xs [lsort -real [dict get $pads $net]]
        rect metal1 [expr {[lindex $xs 0] - 0.3}] [expr {2 * $yc - $pad_y - 0.08}] \
                    [expr {[lindex $xs end] + 0.3}] [expr {2 * $yc - $pad_y + 0.08}]
    }

    # substrate or well tap along the bottom
    set tap_y [expr {$y_bottom - 0.6}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x_left}] [expr {$tap_y - 0.8}] [expr {$x_right}] [expr {$y_bottom + 0.5}]
        set inset 0.7
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set inset 0.0
        set diffusion hvpsd
        set contact hvpsc
    }
    set tap_left  [expr {$x_left + $inset}]
    set tap_right [expr {$x_right - $inset}]
    rect $diffusion $tap_left [expr {$tap_y - 0.18}] $tap_right [expr {$tap_y + 0.18}]
    rect $contact [expr {$tap_left + 0.2}] [expr {$tap_y - 0.08}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.08}]
    rect metal1 [expr {$trunk_x($well) - 0.2}] [expr {$tap_y - 0.1}] $tap_right [expr {$tap_y + 0.1}]
    tap_point $well $tap_y metal1

    return [expr {$y_bottom + $height}]
}

# A device, or a pair interdigitated ABBA for an even cell count and ABAB
# otherwise, as rows of cells from y up; returns the next free y
proc pair_rows {key names type drains sources gates well y {gate_mode top}} {
    global size row_gap x_rows
    lassign $size($key) w l fingers count rows
    set nf [expr {$fingers / $count}]
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {[llength $names] == 1} {
            lappend order 0
        } elseif {$count % 2 == 0 && $i % 2} {
            lappend order 1 0
        } else {
            lappend order 0 1
        }
    }
    set next {0 0}
    set units {}
    foreach pick $order {
        set index [lindex $next $pick]
        lset next $pick [expr {$index + 1}]
        lappend units [list [lindex $names $pick]_$index $type $w $l $nf \
            [lindex $drains $pick] [lindex $sources $pick] [lindex $gates $pick]]
    }
    set per_row [expr {([llength $units] + $rows - 1) / $rows}]
    for {set start 0} {$start < [llength $units]} {incr start $per_row} {
        set row [lrange $units $start [expr {$start + $per_row - 1}]]
        set top [device_row $row [expr {$y + 1.4}] $x_rows $well $gate_mode]
        set y [expr {$top + $row_gap}]
    }
    return $y
}

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------

drc off
snap internal
load column_amp -silent
box values 0 0 0 0

foreach net $trunks {
    set trunk_x($net) [expr {[llength [array names trunk_x]] * $trunk_pitch}]
}
set x_rows [expr {[llength $trunks] * $trunk_pitch + 2.0}]

# the array's unit, to place the summing node's line in the array's gap
set cap_params [list w $unit_cap l $unit_cap]
lassign [place C_0_0 cap_cmim $cap_params 0 0] cap_size
set cap_pitch [expr {$cap_size + $gap_cap}]
set array_x $x_rows

proc gap_x {k} { global array_x gap_cap cap_pitch; expr {$array_x + $k * $cap_pitch + $gap_cap / 2.0} }
set trunk_x(sum) [gap_x 2]

# -----------------------------------------------------------------------------
# OTA rows, bottom up
# -----------------------------------------------------------------------------

set y 0.0

# mirror M7 M8 and cascodes M9 M10
set y [pair_rows M78 {M7 M8} pmos {pa pb} {vdd vdd} {mg mg} vdd $y]
set y [pair_rows M910 {M9 M10} pmos {mg out} {pa pb} {vbpc vbpc} vdd $y]

# cascodes M5 M6 and folding sinks M3 M4
set y [pair_rows M56 {M5 M6} nmos {mg out} {fa fb} {vbnc vbnc} vss [expr {$y + $well_gap}]]
set y [pair_rows M34 {M3 M4} nmos {fa fb} {vss vss} {vbn vbn} vss $y]

# tail MT and input pair M1 M2, whose well is on tail
set y [pair_rows MT {MT} pmos {tail} {vdd} {vbp} vdd [expr {$y + $well_gap}]]
set y [pair_rows M12 {M1 M2} pmos {fa fb} {tail tail} {vref sum} tail [expr {$y + $well_gap}] split]

# -----------------------------------------------------------------------------
# Switches, one to a row
# -----------------------------------------------------------------------------

# MRP's well is on vquiet: it faces the summing node, which floats through
# the read, so it must not follow vdd.
set last ""
foreach {name type w l drain source gate} $switches {
    set well [expr {$name eq "MRP" ? "vquiet" : ($type eq "pmos" ? "vdd" : "vss")}]
    if {$well ne $last} { set y [expr {$y + $well_gap}] }
    set last $well
    set size($name) [list $w $l 1 1 1]
    set y [pair_rows $name $name $type $drain $source $gate $well $y \
        [expr {$name in {MRP MRN} ? "apart" : "switch"}]]
}

# -----------------------------------------------------------------------------
# Capacitor array: Cf in the centre, dummies in the corners and around
# -----------------------------------------------------------------------------

# Units (i, j) from the lower left, gaps between them. Cf is at (2, 2), in4
# at (2, 1) and (2, 3), col at (1, 2), in2 at (3, 2), the rest dummies.

set array_y [expr {$y + 12.0}]
set plate [expr {$unit_cap / 2.0 - 0.2}]

proc cx {i} { global array_x gap_cap cap_pitch cap_size; expr {$array_x + $gap_cap + $i * $cap_pitch + $cap_size / 2.0} }
proc cy {j} { global array_y gap_cap cap_pitch cap_size; expr {$array_y + $gap_cap + $j * $cap_pitch + $cap_size / 2.0} }
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {[cx $i] - $cap_size / 2.0}]
        set y [expr {[cy $j] - $cap_size / 2.0}]
        if {$i || $j} {
            place C_${i}_$j cap_cmim $cap_params $x $y
        } else {
            select cell C_0_0
            move to [um $x] [um $y]
            select clear
        }
    }
}

# strap two neighbouring units on top plate (metal6) or bottom plate (metal5)
proc strap {layers i1 j1 i2 j2} {
    global plate cap_size
    foreach layer $layers {
        set inset [expr {$layer eq "metal5" ? $cap_size / 2.0 - 0.5 : $plate - 0.5}]
        if {$j1 == $j2} {
            rect $layer [expr {[cx $i1] + $inset}] [expr {[cy $j1] - 0.85}] \
                        [expr {[cx $i2] - $inset}] [expr {[cy $j1] + 0.85}]
        } else {
            rect $layer [expr {[cx $i1] - 0.85}] [expr {[cy $j1] + $inset}] \
                        [expr {[cx $i1] + 0.85}] [expr {[cy $j2] - $inset}]
        }
    }
}

# Top-plate stub past the unit's edge. With the stubs every active unit has
# its top plate cross its bottom-plate rim four times, as Cf does. A stub
# reaches 2.2 um into the gap, as Cf's straps do, so that each input unit
# sees about as much of the summing node as Cf; at 0.5 um the input units
# saw 0.22 fF less, a gain-4 error of -0.2 %.
proc stub {i j sides {reach 2.2}} {
    global plate cap_size
    foreach side $sides {
        lassign [dict get {n {0 1} s {0 -1} e {1 0} w {-1 0}} $side] dx dy
        set near [expr {$plate - 0.5}]
        set far  [expr {$cap_size / 2.0 + $reach}]
        set along [expr {$dx ? [cy $j] : [cx $i]}]
        set from  [expr {$dx ? [cx $i] + $dx * $near : [cy $j] + $dy * $near}]
        set to    [expr {$dx ? [cx $i] + $dx * $far : [cy $j] + $dy * $far}]
        if {$dx} {
            rect metal6 $from [expr {$along - 0.85}] $to [expr {$along + 0.85}]
        } else {
            rect metal6 [expr {$along - 0.85}] $from [expr {$along + 0.85}] $to
        }
    }
}

# summing node on the top plates
strap metal6 1 2 2 2
strap metal6 2 2 3 2
strap metal6 2 1 2 2
strap metal6 2 2 2 3
stub 1 2 {n s w}
stub 3 2 {n s e}
stub 2 3 {n e}
stub 2 1 {s e}

# short, beside the output wire
stub 2 3 {w} 0.5

# dummy ring and corners, both plates joined; the gap at (1,0)-(2,0) lets sum out
foreach {i1 j1 i2 j2} {0 0 1 0  2 0 3 0  3 0 4 0  0 4 1 4  1 4 2 4  2 4 3 4  3 4 4 4
                       0 0 0 1  0 1 0 2  0 2 0 3  0 3 0 4  4 0 4 1  4 1 4 2  4 2 4 3  4 3 4 4
                       0 1 1 1  0 3 1 3  3 1 4 1  3 3 4 3} {
    strap {metal5 metal6} $i1 $j1 $i2 $j2
}

# bottom-plate tab into a gap, with a via to metal4, near the unit's upper
# corner and clear of the top-plate straps
proc tab_y {j} { global cap_size; expr {[cy $j] + $cap_size / 2.0 - 1.2} }

proc tab {i j side} {
    global cap_size gap_cap
    set edge [expr {[cx $i] + $side * $cap_size / 2.0}]
    set x [expr {$edge + $side * $gap_cap / 2.0}]
    rect metal5 [expr {$edge - $side * 0.5}] [expr {[tab_y $j] - 0.6}] [expr {$x + $side * 0.35}] [expr {[tab_y $j] + 0.6}]
    square via4 $x [tab_y $j] 0.1
    return $x
}

proc wire4 {args} {
    foreach {x1 y1 x2 y2} $args {
        rect metal4 [expr {min($x1,$x2) - 0.2}] [expr {min($y1,$y2) - 0.2}] \
                    [expr {max($x1,$x2) + 0.2}] [expr {max($y1,$y2) + 0.2}]
    }
}

# jog line from an exit at x to the trunk
proc jog {net x} {
    global array_y trunk_x
    set slot [lsearch {vss col in4 in2 out} $net]
    set y [expr {$array_y - 3.5 - $slot}]
    square via3 $x $y 0.1
    rect metal3 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    tap_point $net $y metal3
    return $y
}

set x [tab 1 2 -1]
wire4 $x [tab_y 2] $x [jog col $x]

set x [tab 2 3 1]
tab 2 1 1
wire4 $x [tab_y 3] $x [jog in4 $x]

set x [tab 3 2 1]
wire4 $x [tab_y 2] $x [jog in2 $x]

# output leaves upwards and around the array, away from every unit
set x [tab 2 2 -1]
set top [expr {[cy 4] + $cap_pitch / 2.0 + 1.0}]
set side [expr {$array_x - 1.5}]
wire4 $x [tab_y 2] $x $top  $x $top $side $top  $side $top $side [jog out $side]

# summing node down the gap on metal6, over the jogs, then on metal4
set x [gap_x 2]
set y_sum [expr {$array_y - 10.0}]
rect metal6 [expr {$x - 0.85}] [expr {[cy 1] - 0.85}] [expr {[cx 2] - $plate + 0.5}] [expr {[cy 1] + 0.85}]
rect metal6 [expr {$x - 0.85}] [expr {[cy 1] + 0.85}] [expr {$x + 0.85}] [expr {$y_sum - 0.85}]
square via5 $x $y_sum 0.31
square via4 $x $y_sum 0.1
tap_point sum $y_sum metal4

# dummies to vss from the corner unit
set x [cx 0]
set y_tie [expr {$array_y - 1.8}]
rect metal5 [expr {$x - 1.5}] [expr {[cy 0] - $cap_size / 2.0 + 0.5}] [expr {$x + 1.5}] [expr {$y_tie - 0.5}]
rect metal6 [expr {$x - 1.5}] [expr {[cy 0] - $plate + 0.5}] [expr {$x + 1.5}] [expr {$y_tie - 0.85}]
square via5 $x $y_tie 0.31
square via4 $x $y_tie 0.1
wire4 $x $y_tie $x [jog vss $x]

# -----------------------------------------------------------------------------
# Trunks, stacks and labels
# -----------------------------------------------------------------------------
# Every trunk is labelled, so that the inner nets keep their names in the
# extracted netlist (sum, in2 and in4 are probed by the benches).

foreach net [concat $trunks sum] {
    set x $trunk_x($net)
    set ys [lmap point $trunk_y($net) {lindex $point 0}]
    set y_low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    rect metal4 [expr {$x - 0.15}] $y_low [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach point $trunk_y($net) {
        if {[lindex $point 1] eq "metal4"} continue
        lassign $point y layer
        if {$layer eq "metal1"} {
            square metal1 $x $y 0.15
            square via1 $x $y 0.1
            square metal2 $x $y 0.21
            square via2 $x $y 0.1
            square metal3 $x $y 0.21
        }
        square via3 $x $y 0.1
    }
    box values [um [expr {$x - 0.15}]] [um $y_low] [um [expr {$x + 0.15}]] [um [expr {$y_low + 0.3}]]
    label $net c metal4
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
puts "column_amp bounding box: [box values]"
gds write column_amp.gds
quit -noprompt
