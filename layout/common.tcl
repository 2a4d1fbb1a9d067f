# Layout helpers shared by the block scripts

namespace eval layout {
    namespace export i rect find new_cell
}

# Convert um to internal units (0.005 um with snap internal)
proc layout::i {um} {
    return [expr {int(round($um * 200.0))}]
}

# Paint a rectangle, corners in um in either order
proc layout::rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# Find the bounding box of one layer in the edit cell, in um
proc layout::find {layer} {
    select top cell
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

# Create an empty cell in memory and edit it
proc layout::new_cell {cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "layout: cell $cell exists already"
    }
    cellname create $cell
    load $cell
    box values 0 0 0 0
}
