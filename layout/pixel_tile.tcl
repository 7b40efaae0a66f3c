# =============================================================================
# pixel_tile.tcl  2 x 2 pixels over their two column sources
# =============================================================================

set build [file join [file dirname [file dirname [file normalize [info script]]]] build layout]

set ports {pd_a0 pd_a1 pd_b0 pd_b1 tx0 rst0 sel0 dcg0 tx1 rst1 sel1 dcg1
           col_a col_b vrst vdcg vbp vbpc vdd vss}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# tile net of a cell's port in a column (a, b) and row (0, 1)
proc net {port column row} {
    switch -- $port {
        pd                   { return pd_$column$row }
        tx - rst - sel - dcg { return $port$row }
        col                  { return col_$column }
        default              { return $port }
    }
}

# bounding box and port labels (name, layer, x, y) of a drawn cell
proc read_cell {cell} {
    global bounds labels
    load $cell -silent
    box values 0 0 0 0
    select top cell
    set bounds($cell) [box values]
    set labels($cell) {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        select clear
        select area label
        lappend labels($cell) [list $name [lindex [setlabel layer] 0] \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

# Places an instance with the lower left of its bounding box at (x, y)
# and labels its ports with the tile's nets.
proc instance {cell name x y column row} {
    global bounds labels
    box values [um $x] [um $y] [um $x] [um $y]
    select cell [getcell $cell]
    identify $name
    move to [um $x] [um $y]
    select clear
    lassign $bounds($cell) x1 y1
    foreach label $labels($cell) {
        lassign $label port layer label_x label_y
        pin [net $port $column $row] $layer [expr {$x + $label_x - $x1}] [expr {$y + $label_y - $y1}]
    }
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

drc off
snap internal
gds readonly true
gds read [file join $build pixel.gds]
gds read [file join $build column_source.gds]
read_cell pixel
read_cell column_source

lassign $bounds(pixel) x1 y1 x2 y2
set pitch [expr {$x2 - $x1}]
set pixel_height [expr {$y2 - $y1}]
lassign $bounds(column_source) x1 y1 x2 y2
set source_height [expr {$y2 - $y1}]
if {abs($x2 - $x1 - $pitch) > 0.001} {
    error "column source is [expr {$x2 - $x1}] um wide, the pixel pitch $pitch um"
}

# -----------------------------------------------------------------------------
# Instances: each pixel column on its column source
# -----------------------------------------------------------------------------

load pixel_tile -silent
foreach column {a b} x [list 0 $pitch] {
    instance column_source xsource_$column $x 0 $column 0
    foreach row {0 1} {
        instance pixel xpixel_$column$row $x [expr {$source_height + $row * $pixel_height}] $column $row
    }
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pixel_tile width %.2f um, height %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write pixel_tile.gds
quit -noprompt
