# =============================================================================
# pixel.tcl  4T pixel layout: TX, RST, follower, row select, FD capacitor
# =============================================================================

# -----------------------------------------------------------------------------
# Cell, column lines and row lines (um)
# -----------------------------------------------------------------------------

set width  5.8
set height 8.9

# metal2, bottom to top of the cell
set column(vrst) 0.35
set column(col)  3.58
set column(vss)  5.2

# metal3, edge to edge. The vss guard shields FD's stack from the rst line.
set row(sel)   0.5
set row(guard) 7.3
set row(tx)    7.9
set row(rst)   8.5

set ports {pd tx rst sel vrst col vss}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Generate a device with its active centre at (x, y). An nmos cell is
# bounded by its poly and a pmos cell by its well; a gate pad on one side
# only moves the active 0.095 um off the poly centre.
proc device {name type w l pad x y {cover 100}} {
    set params [dict create w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 diffcov $cover \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}]]
    place $name sg13_hv_$type $params 0 0
    set shift [expr {$type eq "pmos" ? 0 : ($pad eq "top" ? -0.095 : 0.095)}]
    centre $name $x [expr {$y - $shift}]
}

# strip and gate pad positions of a single-finger device
proc strip {x l side} { expr {$x + $side * ($l / 2.0 + 0.19)} }
proc pad {y w side}   { expr {$y + $side * ($w / 2.0 + 0.22)} }

# well or substrate tie, strapped on metal1 to its net's column
proc tie {type net x1 y1 x2 y2} {
    global column
    rect [dict get {n hvnsd p hvpsd} $type] $x1 $y1 $x2 $y2
    rect [dict get {n hvnsc p hvpsc} $type] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
                                            [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {($x1 + $x2) / 2.0}] [expr {$y - 0.15}] $column($net) [expr {$y + 0.15}]
    square metal1 $column($net) $y 0.15
    square via1   $column($net) $y 0.1
}

# via stack from metal1 up to metal3
proc stack13 {x y} {
    square metal1 $x $y 0.15
    square via1   $x $y 0.1
    square metal2 $x $y 0.21
    square via2   $x $y 0.1
    square metal3 $x $y 0.21
}

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------

drc off
snap internal
load pixel -silent
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# TX and RST share FD's strip, with the follower's gate pad under it.
# Contacts over 40 % of the follower's strips keep its source and drain
# metal short beside the FD gate.
set y_fd  6.35
set x_fd  1.83
set x_rst [expr {$x_fd - 0.415}]
set x_tx  [expr {$x_fd + 0.415}]
set x_sf  $x_fd
set y_sf  3.96
set x_rs  2.2
set y_rs  1.22

device MRST nmos 0.3 0.45 top $x_rst $y_fd
device MTX  nmos 0.3 0.45 top $x_tx  $y_fd
device MSF  pmos 2   0.5  top $x_sf  $y_sf 40
device MRS  nmos 1   0.45 bottom $x_rs $y_rs

# -----------------------------------------------------------------------------
# Follower well, tied to col
# -----------------------------------------------------------------------------

set well_bottom [expr {$y_sf - 1.62}]
set well_top    [expr {$y_sf + 1.62}]
rect nwell [expr {$x_sf - 1.21}] $well_bottom 4.4 $well_top
tie n col 3.4 [expr {$y_sf - 0.75}] 3.76 [expr {$y_sf + 0.75}]

# source strip to col on metal2, apart from the tap
set x_source [strip $x_sf 0.5 1]
square via1 $x_source $y_sf 0.1
rect metal2 [expr {$x_source - 0.15}] [expr {$y_sf - 0.15}] $column(col) [expr {$y_sf + 0.15}]

# -----------------------------------------------------------------------------
# Substrate tie and vss
# -----------------------------------------------------------------------------

tie p vss 4.45 [expr {$y_rs - 0.18}] 5.2 [expr {$y_rs + 0.18}]
rect metal1 [expr {[strip $x_rs 0.45 1] - 0.13}] [expr {$y_rs - 0.1}] $column(vss) [expr {$y_rs + 0.1}]

# -----------------------------------------------------------------------------
# Follower drain to row select
# -----------------------------------------------------------------------------

set x_drain [strip $x_sf 0.5 -1]
set x_rs_drain [strip $x_rs 0.45 -1]
rect metal1 [expr {$x_drain - 0.13}] 1.8 [expr {$x_drain + 0.13}] $y_sf
rect metal1 [expr {$x_drain - 0.13}] 1.8 [expr {$x_rs_drain + 0.13}] 2.06
rect metal1 [expr {$x_rs_drain - 0.13}] [expr {$y_rs + 0.3}] [expr {$x_rs_drain + 0.13}] 2.06

# -----------------------------------------------------------------------------
# FD: strip down to the follower gate, stack up to the capacitor
# -----------------------------------------------------------------------------

set y_stack 5.35
rect metal1 [expr {$x_fd - 0.08}] [pad $y_sf 2 1] [expr {$x_fd + 0.08}] $y_fd
square metal1 $x_fd $y_stack 0.15
square via1   $x_fd $y_stack 0.1
square metal2 $x_fd $y_stack 0.19
square via2   $x_fd $y_stack 0.1
square metal3 $x_fd $y_stack 0.19
square via3   $x_fd $y_stack 0.1
square metal4 $x_fd $y_stack 0.19
square via4   $x_fd $y_stack 0.1
square metal5 $x_fd $y_stack 0.31
square via5   $x_fd $y_stack 0.31

# Capacitor under the stack, over the follower, with its top plate up to
# the stack on metal6. The generator's own 2 um minimum side is lowered to
# the schematic's 1.65 um, which the kit's rules allow.
set y_cap [expr {$y_stack - 2.335}]
place CFD cap_cmim {w 1.65 l 1.65 wmin 1.65 lmin 1.65} 0 0
centre CFD $x_fd $y_cap
rect metal6 [expr {$x_fd - 0.82}] $y_cap [expr {$x_fd + 0.82}] [expr {$y_stack + 0.63}]

# bottom plate to the vss column
set x_plate $column(vss)
rect metal5 [expr {$x_fd + 1.2}] [expr {$y_cap - 0.3}] [expr {$x_plate + 0.2}] [expr {$y_cap + 0.3}]
square via4   $x_plate $y_cap 0.1
square metal4 $x_plate $y_cap 0.21
square via3   $x_plate $y_cap 0.1
square metal3 $x_plate $y_cap 0.21
square via2   $x_plate $y_cap 0.1

# -----------------------------------------------------------------------------
# Gates to the row lines
# -----------------------------------------------------------------------------

# rst leaves its pad to the left, away from FD
set y_pad [pad $y_fd 0.3 1]
set x_rise(rst) 0.95
set x_rise(tx)  $x_tx
rect metal1 [expr {$x_rise(rst) - 0.1}] [expr {$y_pad - 0.08}] $x_rst [expr {$y_pad + 0.08}]
foreach net {rst tx} {
    set x $x_rise($net)
    rect metal1 [expr {$x - 0.1}] [expr {$y_pad - 0.08}] [expr {$x + 0.1}] $row($net)
    stack13 $x $row($net)
}
stack13 $x_rs [pad $y_rs 1 -1]

# RST drain to vrst, TX source as the pd pad
rect metal1 $column(vrst) [expr {$y_fd - 0.08}] [strip $x_rst 0.45 -1] [expr {$y_fd + 0.08}]
square metal1 $column(vrst) $y_fd 0.15
square via1   $column(vrst) $y_fd 0.1
set x_pd [strip $x_tx 0.45 1]
rect metal1 [expr {$x_pd - 0.13}] [expr {$y_fd - 0.1}] [expr {$x_pd + 0.35}] [expr {$y_fd + 0.1}]

# -----------------------------------------------------------------------------
# Lines and labels
# -----------------------------------------------------------------------------

foreach net {vrst col vss} {
    rect metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] $height
}
foreach net {sel guard tx rst} {
    rect metal3 0 [expr {$row($net) - 0.15}] $width [expr {$row($net) + 0.15}]
}
square via2 $column(vss) $row(guard) 0.1

foreach net {vrst col vss} { pin $net metal2 $column($net) 0.2 }
foreach net {sel tx rst}   { pin $net metal3 0.2 $row($net) }
pin pd metal1 [expr {$x_pd + 0.15}] $y_fd
pin fd    metal1 $x_fd [expr {$y_fd - 0.5}]
pin drain metal1 $x_drain 2.5

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pixel pitch: %.2f um wide, %.2f um high" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write pixel.gds
quit -noprompt
