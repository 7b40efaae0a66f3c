# =============================================================================
# pixel.tcl  4T pixel layout with DCG switch and FD correction junction
# =============================================================================

# -----------------------------------------------------------------------------
# Cell, column lines and row lines (um)
# -----------------------------------------------------------------------------

set width  5.8
set height 11.8

# metal2, bottom to top of the cell
set column(vrst) 0.35
set column(col)  3.58
set column(vss)  5.2

# metal3, edge to edge. vdcg runs over the correction junction; the row
# lines of the gates lie above the RST, DG and TX row, away from FD.
set row(sel)  0.5
set row(vdcg) 8.02
set row(tx)   10.3
set row(dcg)  10.9
set row(rst)  11.5

set ports {pd tx rst sel dcg vdcg vrst col vss}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Generate a device with its active centre at (x, y). An nmos cell is
# bounded by its poly and a pmos cell by its well; a gate pad on one side
# only moves the active off the poly centre, by 0.095 um at w = 0.3 and
# 0.1 um on the dogbone of w = 0.15.
proc device {name type w l pad x y {cover 100}} {
    set params [dict create w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 diffcov $cover \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}]]
    place $name sg13_hv_$type $params 0 0
    set offset [expr {$w < 0.3 ? 0.1 : 0.095}]
    set shift [expr {$type eq "pmos" ? 0 : ($pad eq "top" ? -$offset : $offset)}]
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

# via stack from metal1 up to metal3, its pads long along the row lines so
# that stacks on neighbouring rows keep their spacing
proc stack13 {x y} {
    square metal1 $x $y 0.15
    square via1   $x $y 0.1
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    square via2   $x $y 0.1
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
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

# RST, DG and TX in one row at the top: vrst | RST | fdx | DG | fd | TX | pd.
# Their gates leave upwards and FD leaves downwards, past the correction
# junction to the follower. DG is a dogbone whose narrow channel needs
# 0.07 um of its own diffusion on each side, so it stands 0.86 um from its
# neighbours and shares their contacts.
set y_fd  9.45
set x_dg  1.57
set x_rst [expr {$x_dg - 0.86}]
set x_tx  [expr {$x_dg + 0.86}]
set x_fdx [strip $x_rst 0.45 1]
set x_fd  [strip $x_tx 0.45 -1]
set x_sf  2.0
set y_sf  3.96
set x_rs  2.9
set y_rs  1.22

device MRST nmos 0.3  0.45 top $x_rst $y_fd
device MDG  nmos 0.15 0.45 top $x_dg  $y_fd
device MTX  nmos 0.3  0.45 top $x_tx  $y_fd
device MSF  pmos 2    0.5  top $x_sf  $y_sf 40
device MRS  nmos 1    0.45 bottom $x_rs $y_rs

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

# RS stands right of the follower, so that its gate and the sel stack are
# not under FD's gate.
set x_drain [strip $x_sf 0.5 -1]
set x_rs_drain [strip $x_rs 0.45 -1]
rect metal1 [expr {$x_drain - 0.13}] 1.8 [expr {$x_drain + 0.13}] $y_sf
rect metal1 [expr {$x_drain - 0.13}] 1.8 [expr {$x_rs_drain + 0.13}] 2.06
rect metal1 [expr {$x_rs_drain - 0.13}] [expr {$y_rs + 0.3}] [expr {$x_rs_drain + 0.13}] 2.06

# -----------------------------------------------------------------------------
# FD: one metal1 strip from the row down to the follower gate
# -----------------------------------------------------------------------------

rect metal1 [expr {$x_fd - 0.08}] [pad $y_sf 2 1] [expr {$x_fd + 0.08}] $y_fd

# Correction junction: p+ on the strip in an n-well of its own on vdcg,
# outside the thick oxide, 1.8 um above the follower's well (NW.b1) and
# 0.62 um below the row's n+ (NW.d1).
set x_cor $x_fd
set y_cor $row(vdcg)
set x_ntap 4.2
rect nwell [expr {$x_cor - 0.61}] [expr {$y_cor - 0.61}] [expr {$x_ntap + 0.415}] [expr {$y_cor + 0.61}]
square pdiode  $x_cor $y_cor 0.3
square pdiodec $x_cor $y_cor 0.08
square metal1  $x_cor $y_cor 0.15

# well tie on vdcg
square nsd $x_ntap $y_cor 0.175
square nsc $x_ntap $y_cor 0.08
stack13 $x_ntap $y_cor

# -----------------------------------------------------------------------------
# fdx: strip down to the stack, capacitor over the follower
# -----------------------------------------------------------------------------

set y_stack 8.9
rect metal1 [expr {$x_fdx - 0.13}] $y_stack [expr {$x_fdx + 0.13}] $y_fd
square metal1 $x_fdx $y_stack 0.15
square via1   $x_fdx $y_stack 0.1
square metal2 $x_fdx $y_stack 0.19
square via2   $x_fdx $y_stack 0.1
square metal3 $x_fdx $y_stack 0.19
square via3   $x_fdx $y_stack 0.1
square metal4 $x_fdx $y_stack 0.19
square via4   $x_fdx $y_stack 0.1
square metal5 $x_fdx $y_stack 0.31
square via5   $x_fdx $y_stack 0.31

# The generator's own 2 um minimum side is lowered to the schematic's
# 1.65 um, which the kit's rules allow. The top plate's strap is at least
# 1.64 um wide (TM1.a) and encloses the stack's via by 0.42 um (TV1.d).
set y_cap 5.6
place CFD cap_cmim {w 1.65 l 1.65 wmin 1.65 lmin 1.65} 0 0
centre CFD $x_sf $y_cap
rect metal6 [expr {$x_fdx - 0.82}] [expr {$y_cap - 0.82}] [expr {$x_sf + 0.82}] [expr {$y_cap + 0.82}]
rect metal6 [expr {$x_fdx - 0.82}] [expr {$y_cap - 0.82}] [expr {$x_fdx + 0.82}] [expr {$y_stack + 0.75}]

# bottom plate to the vss column
set x_plate $column(vss)
rect metal5 [expr {$x_sf + 1.2}] [expr {$y_cap - 0.3}] [expr {$x_plate + 0.2}] [expr {$y_cap + 0.3}]
square via4   $x_plate $y_cap 0.1
square metal4 $x_plate $y_cap 0.21
square via3   $x_plate $y_cap 0.1
square metal3 $x_plate $y_cap 0.21
square via2   $x_plate $y_cap 0.1

# -----------------------------------------------------------------------------
# Gates to the row lines
# -----------------------------------------------------------------------------

# Each gate climbs straight from its pad; rst steps right of the vrst
# column to land.
set y_pad [pad $y_fd 0.3 1]
foreach {net x x_land} [list rst $x_rst 0.96 dcg $x_dg $x_dg tx $x_tx $x_tx] {
    rect metal1 [expr {$x - 0.1}] [expr {$y_pad - 0.1}] [expr {$x + 0.1}] [expr {$row($net) + 0.15}]
    rect metal1 [expr {min($x, $x_land) - 0.1}] [expr {$row($net) - 0.15}] \
                [expr {max($x, $x_land) + 0.1}] [expr {$row($net) + 0.15}]
    stack13 $x_land $row($net)
}
stack13 $x_rs [pad $y_rs 1 -1]

# RST drain to vrst, TX source as the pd pad
set x_vrst [strip $x_rst 0.45 -1]
set y_vrst [expr {$y_fd - 0.15}]
rect metal1 $column(vrst) [expr {$y_vrst - 0.08}] $x_vrst [expr {$y_fd + 0.08}]
square metal1 $column(vrst) $y_vrst 0.15
square via1   $column(vrst) $y_vrst 0.1
set x_pd [strip $x_tx 0.45 1]
rect metal1 [expr {$x_pd - 0.13}] [expr {$y_fd - 0.1}] [expr {$x_pd + 0.35}] [expr {$y_fd + 0.1}]

# -----------------------------------------------------------------------------
# Lines and labels
# -----------------------------------------------------------------------------

foreach net {vrst col vss} {
    rect metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] $height
}
foreach net {sel tx vdcg dcg rst} {
    rect metal3 0 [expr {$row($net) - 0.15}] $width [expr {$row($net) + 0.15}]
}

foreach net {vrst col vss}          { pin $net metal2 $column($net) 0.2 }
foreach net {sel tx vdcg dcg rst}   { pin $net metal3 0.2 $row($net) }
pin pd    metal1 [expr {$x_pd + 0.15}] $y_fd
pin fd    metal1 $x_fd [expr {$y_fd - 0.6}] 0.08
pin fdx   metal1 $x_fdx [expr {$y_fd - 0.2}] 0.08
pin drain metal1 $x_drain 2.5

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pixel pitch: %.2f um wide, %.2f um high" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write pixel.gds
quit -noprompt
