# Layout procedures

proc fail {message} {
    puts "layout: error: $message"
    exit 1
}

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Draw a kit device into a cell of its own
# Returns the cell's name and its box, x1 y1 x2 y2 in um about its origin.
proc device {cell model params} {
    set parent [cellname list self]
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    sky130::sky130_fd_pr__${model}_draw $params
    select top cell
    set bounds [sky130::getbox]
    save
    load $parent
    return [list $cell {*}[lmap value $bounds {grid $value}]]
}

# Place a device cell with its origin at x y
proc place {device x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell [lindex $device 0] child 0 0
}

# Paint a contact stack over a rectangle centred at x y
# Magic fills each contact layer with as many cuts as the rectangle holds, so its size sets the
# cut count, and the contact type carries the metal on both sides of it.
proc via_array {x y width height layers} {
    foreach layer $layers {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# Size, spacing and border of each cut, from the kit's cifoutput rules
set cut_rules {mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06}}

# Count the cuts that Magic writes into a contact of this size
proc cuts {layer width height} {
    lassign [dict get $::cut_rules $layer] size space border
    set across [expr {int(($width - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    set along [expr {int(($height - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# Give the side of a contact that holds this many cuts in a line
proc cut_length {layer count} {
    lassign [dict get $::cut_rules $layer] size space border
    return [expr {2 * $border + $count * $size + ($count - 1) * $space}]
}

# Label a port on a small square of its layer
proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um \
        [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}
