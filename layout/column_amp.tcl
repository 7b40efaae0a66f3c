# =============================================================================
# column_amp.tcl  CDS amplifier layout: OTA, capacitor array, switches
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes: finger width, length, fingers, cells
# -----------------------------------------------------------------------------

set unit_cap 8.0

set size(MT)  {8   2    32 4}
set size(M12) {10  0.5  8  4}
set size(M78) {6   0.4  2  2}
set size(M910) {10 0.5  5  1}
set size(M56) {7   0.7  8  1}
set size(M34) {8   8    13 13}

set switches {
    MRN  nmos 2 0.45 sum out  amp_rst
    MRP  pmos 2 0.4  sum out  amp_rst_b
    M2N  nmos 1 0.45 col in2  en_g2
    M2RN nmos 1 0.45 vref in2 en_g2_b
    M4N  nmos 1 0.45 col in4  en_g4
    M4RN nmos 1 0.45 vref in4 en_g4_b
    M2P  pmos 2 0.4  col in2  en_g2_b
    M2RP pmos 1 0.4  vref in2 en_g2
    M4P  pmos 2 0.4  col in4  en_g4_b
    M4RP pmos 1 0.4  vref in4 en_g4
}

# -----------------------------------------------------------------------------
# Rules used by the hand routing
# -----------------------------------------------------------------------------

set ports {col out vref amp_rst amp_rst_b en_g2 en_g2_b en_g4 en_g4_b
           vbp vbpc vbn vbnc vdd vss}
set nets  [concat $ports {sum in2 in4 tail fa fb mg pa pb}]

set pitch_trunk 0.8
set gap_cap     3.4
set row_gap     2.5
set well_gap    4.5

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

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

# generate a device and put its bounding box centre at (x, y)
proc place {name device params x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name \
        {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a point where a net meets its trunk on metal3, or on metal1 through a stack
proc tap_point {net y layer} {
    global trunk_y
    lappend trunk_y($net) [list $y $layer]
}

# metal3 line from the trunk to x_end, with via2 drops at the listed x
proc bus {net y x_end drops} {
    global trunk_x
    rect metal3 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.105}] \
                [expr {$x_end + 0.15}] [expr {$y + 0.105}]
    foreach x $drops { square via2 $x $y 0.1 }
    tap_point $net $y metal3
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# A row is a list of {name type w l nf drain source gate}. Drain and source
# strips alternate from the left; buses run over the diffusion on metal3.
proc device_row {row y_bottom x_left well {gate_mode top}} {
    global trunk_x
    set x $x_left
    set height 0
    set strips [dict create]
    set pads [dict create]
    set units {}

    # place
    foreach unit $row {
        lassign $unit name type w l nf drain source gate
        set params [list w $w l $l nf $nf]
        if {$gate_mode eq "split"} { lappend params viagate 100 } else { lappend params viagate 0 }
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type $name \
            {*}[dict merge [sg13g2::sg13_hv_${type}_defaults] $params]
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set cell_w [expr {$x2 - $x1}]
        set cell_h [expr {$y2 - $y1}]
        move to [um $x] [um $y_bottom]
        select clear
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
        lappend units $w
    }
    set x_right [expr {$x - ($type eq "pmos" ? -0.1 : 0.6)}]
    set w [tcl::mathfunc::min {*}$units]
    set yc [expr {$y_bottom + $height / 2.0}]

    # source and drain buses
    set names [dict keys $strips]
    set high [expr {$w / 2.0 - 0.35}]
    set low  [expr {$gate_mode eq "split" ? -$high : -($w / 2.0 - 0.18)}]
    set count [llength $names]
    set index 0
    foreach net $names {
        set y [expr {$count == 1 ? $yc : $yc + $high - $index * ($high - $low) / ($count - 1)}]
        bus $net $y [lindex [lsort -real [dict get $strips $net]] end] [dict get $strips $net]
        incr index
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

    return [list [expr {$tap_y - 0.8}] [expr {$y_bottom + $height}] $x_right]
}

# split a device into cells: list of {name type w l nf}
proc cells {device type} {
    global size
    lassign $size($device) w l fingers count
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [list ${device}_$i $type $w $l [expr {$fingers / $count}]]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------

drc off
snap internal
load column_amp -silent
box values 0 0 0 0

set x0 0.0
foreach net $nets {
    set trunk_x($net) [expr {$x0 + [llength [array names trunk_x]] * $pitch_trunk}]
}
set x_rows [expr {$x0 + [llength $nets] * $pitch_trunk + 2.0}]

# -----------------------------------------------------------------------------
# Switches, bottom up, one to a row
# -----------------------------------------------------------------------------

set y 0.0
set last nmos
foreach {name type w l drain source gate} $switches {
    if {$type ne $last} { set y [expr {$y + $well_gap}] }
    set last $type
    set well [expr {$type eq "pmos" ? "vdd" : "vss"}]
    lassign [device_row [list [list $name $type $w $l 1 $drain $source $gate]] \
        [expr {$y + 1.4}] $x_rows $well] bottom top
    set y [expr {$top + $row_gap}]
}

# -----------------------------------------------------------------------------
# OTA rows: sinks, cascodes, mirror, input pair, tail
# -----------------------------------------------------------------------------

set y [expr {$y + $well_gap}]

proc interleave {a b pattern drains source gate} {
    set row {}
    set ia 0
    set ib 0
    foreach pick [split $pattern ""] {
        if {$pick eq "A"} {
            lappend row [concat [lindex $a $ia] [lindex $drains 0] $source $gate]
            incr ia
        } else {
            lappend row [concat [lindex $b $ib] [lindex $drains 1] $source $gate]
            incr ib
        }
    }
    return $row
}

# folding sinks M3 and M4, interdigitated over two rows
set m3 [cells M34 nmos]
set m4 [cells M34 nmos]
set m3 [lmap c $m3 {lreplace $c 0 0 [string map {M34 M3} [lindex $c 0]]}]
set m4 [lmap c $m4 {lreplace $c 0 0 [string map {M34 M4} [lindex $c 0]]}]
set half [expr {([llength $m3] + 1) / 2}]
lassign [device_row [interleave [lrange $m3 0 $half-1] [lrange $m4 0 $half-2] \
    [string range ABABABABABABABABABAB 0 [expr {2 * $half - 2}]] {fa fb} vss vbn] \
    [expr {$y + 1.4}] $x_rows vss] bottom top
set y [expr {$top + $row_gap}]
lassign [device_row [interleave [lrange $m3 $half end] [lrange $m4 $half-1 end] \
    [string range BABABABABABABABABABA 0 [expr {2 * $half - 2}]] {fa fb} vss vbn] \
    [expr {$y + 1.4}] $x_rows vss] bottom top
set y [expr {$top + $row_gap}]

# cascodes M5 and M6
lassign $size(M56) w l nf
lassign [device_row [list [list M5 nmos $w $l $nf mg fa vbnc] [list M6 nmos $w $l $nf out fb vbnc]] \
    [expr {$y + 1.4}] $x_rows vss] bottom top
set y [expr {$top + $well_gap}]

# cascodes M9 and M10
lassign $size(M910) w l nf
lassign [device_row [list [list M9 pmos $w $l $nf mg pa vbpc] [list M10 pmos $w $l $nf out pb vbpc]] \
    [expr {$y + 1.4}] $x_rows vdd] bottom top
set y [expr {$top + $row_gap}]

# mirror M7 and M8, interdigitated
set m7 [lmap c [cells M78 pmos] {lreplace $c 0 0 [string map {M78 M7} [lindex $c 0]]}]
set m8 [lmap c [cells M78 pmos] {lreplace $c 0 0 [string map {M78 M8} [lindex $c 0]]}]
lassign [device_row [interleave $m7 $m8 ABBA {pa pb} vdd mg] [expr {$y + 1.4}] $x_rows vdd] bottom top
set y [expr {$top + $well_gap}]

# input pair M1 and M2, interdigitated, in their own well on tail
set m1 [lmap c [cells M12 pmos] {lreplace $c 0 0 [string map {M12 M1} [lindex $c 0]]}]
set m2 [lmap c [cells M12 pmos] {lreplace $c 0 0 [string map {M12 M2} [lindex $c 0]]}]
set pair [interleave $m1 $m2 ABBAABBA {fa fb} tail x]
set pair [lmap u $pair {lreplace $u end end [expr {[string match M1* [lindex $u 0]] ? "vref" : "sum"}]}]
lassign [device_row $pair [expr {$y + 1.4}] $x_rows tail split] bottom top
set y [expr {$top + $well_gap}]

# tail MT
lassign [device_row [lmap c [cells MT pmos] {concat $c tail vdd vbp}] [expr {$y + 1.4}] $x_rows vdd] bottom top
set y [expr {$top + $well_gap}]

# -----------------------------------------------------------------------------
# Capacitor array: Cf in the centre, dummies in the corners and around
# -----------------------------------------------------------------------------

set roles {
    {d d   d   d   d}
    {d d   in4 d   d}
    {d col out in2 d}
    {d d   in4 d   d}
    {d d   d   d   d}
}

set array_x $x_rows
set array_y [expr {$y + 8.0}]
set cap_params [list w $unit_cap l $unit_cap]

lassign [place C_0_0 cap_cmim $cap_params 0 0] cap_size
set cap_pitch [expr {$cap_size + $gap_cap}]
set plate [expr {$unit_cap / 2.0 - 0.2}]

proc cx {i} { global array_x gap_cap cap_pitch cap_size; expr {$array_x + $gap_cap + $i * $cap_pitch + $cap_size / 2.0} }
proc cy {j} { global array_y gap_cap cap_pitch cap_size; expr {$array_y + $gap_cap + $j * $cap_pitch + $cap_size / 2.0} }
proc gap_x {k} { global array_x gap_cap cap_pitch; expr {$array_x + $k * $cap_pitch + $gap_cap / 2.0} }

for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        if {$i || $j} { place C_${i}_$j cap_cmim $cap_params [cx $i] [cy $j] }
    }
}
select cell C_0_0
move to [um [expr {[cx 0] - $cap_size / 2.0}]] [um [expr {[cy 0] - $cap_size / 2.0}]]
select clear

# strap two neighbouring units on top plate (metal6) or bottom plate (metal5)
proc strap {layers i1 j1 i2 j2} {
    global plate cap_size
    set inset [expr {"metal5" in $layers ? $cap_size / 2.0 : $plate}]
    foreach layer $layers {
        set inset [expr {$layer eq "metal5" ? $cap_size / 2.0 - 0.5 : $plate - 0.5}]
        if {$j1 == $j2} {
            rect $layer [expr {[cx $i1] + $inset}] [expr {[cy $j1] - 1.5}] \
                        [expr {[cx $i2] - $inset}] [expr {[cy $j1] + 1.5}]
        } else {
            rect $layer [expr {[cx $i1] - 1.5}] [expr {[cy $j1] + $inset}] \
                        [expr {[cx $i1] + 1.5}] [expr {[cy $j2] - $inset}]
        }
    }
}

# summing node on the top plates
strap metal6 1 2 2 2
strap metal6 2 2 3 2
strap metal6 2 1 2 2
strap metal6 2 2 2 3

# dummy ring and corners, both plates joined; the gap at (1,0)-(2,0) lets sum out
foreach {i1 j1 i2 j2} {0 0 1 0  2 0 3 0  3 0 4 0  0 4 1 4  1 4 2 4  2 4 3 4  3 4 4 4
                       0 0 0 1  0 1 0 2  0 2 0 3  0 3 0 4  4 0 4 1  4 1 4 2  4 2 4 3  4 3 4 4
                       0 1 1 1  0 3 1 3  3 1 4 1  3 3 4 3} {
    strap {metal5 metal6} $i1 $j1 $i2 $j2
}

# bottom-plate tab into a gap, with a via to metal4
proc tab {i j side} {
    global cap_size gap_cap
    set edge [expr {[cx $i] + $side * $cap_size / 2.0}]
    set x [expr {$edge + $side * $gap_cap / 2.0}]
    rect metal5 [expr {$edge - $side * 0.5}] [expr {[cy $j] - 0.6}] [expr {$x + $side * 0.35}] [expr {[cy $j] + 0.6}]
    square via4 $x [cy $j] 0.1
    return $x
}

proc wire4 {args} {
    foreach {x1 y1 x2 y2} $args {
        rect metal4 [expr {min($x1,$x2) - 0.2}] [expr {min($y1,$y2) - 0.2}] \
                    [expr {max($x1,$x2) + 0.2}] [expr {max($y1,$y2) + 0.2}]
    }
}

# exits to the jog lines under the array
set jog 0
proc jog {net x} {
    global array_y jog trunk_x
    set y [expr {$array_y - 3.5 - $jog}]
    incr jog
    square via3 $x $y 0.1
    rect metal3 [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    tap_point $net $y metal3
    return $y
}

set x [tab 1 2 -1]
wire4 $x [cy 2] $x [jog col $x]

set x [tab 2 3 1]
tab 2 1 1
wire4 $x [cy 3] $x [jog in4 $x]

set x [tab 3 2 1]
wire4 $x [cy 2] $x [jog in2 $x]

# output leaves upwards and around the array, away from every unit
set x [tab 2 2 -1]
set top [expr {[cy 4] + $cap_pitch / 2.0 + 1.0}]
set side [expr {$array_x - 1.5}]
wire4 $x [cy 2] $x $top  $x $top $side $top  $side $top $side [jog out $side]

# summing node down the gap on metal6, then down to metal3
set x [gap_x 2]
set y_via [expr {$array_y - 1.8}]
rect metal6 [expr {$x - 0.85}] [expr {[cy 1] - 0.85}] [expr {[cx 2] - $plate + 0.5}] [expr {[cy 1] + 0.85}]
rect metal6 [expr {$x - 0.85}] [expr {[cy 1] + 0.85}] [expr {$x + 0.85}] [expr {$y_via - 0.85}]
square via5 $x $y_via 0.31
square via4 $x $y_via 0.1
wire4 $x $y_via $x [jog sum $x]

# dummies to vss from the corner unit
set x [cx 0]
rect metal5 [expr {$x - 1.5}] [expr {[cy 0] - $cap_size / 2.0 + 0.5}] [expr {$x + 1.5}] [expr {$y_via - 0.5}]
rect metal6 [expr {$x - 1.5}] [expr {[cy 0] - $plate + 0.5}] [expr {$x + 1.5}] [expr {$y_via - 0.85}]
square via5 $x $y_via 0.31
square via4 $x $y_via 0.1
wire4 $x $y_via $x [jog vss $x]

# -----------------------------------------------------------------------------
# Trunks, stacks and port labels
# -----------------------------------------------------------------------------

foreach net $nets {
    set x $trunk_x($net)
    set ys [lmap point $trunk_y($net) {lindex $point 0}]
    set y_low [expr {min([tcl::mathfunc::min {*}$ys], 0.0) - 1.0}]
    rect metal4 [expr {$x - 0.15}] $y_low [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach point $trunk_y($net) {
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
    if {$net in $ports} {
        box values [um [expr {$x - 0.15}]] [um [expr {$y_low}]] [um [expr {$x + 0.15}]] [um [expr {$y_low + 0.5}]]
        label $net c metal4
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
