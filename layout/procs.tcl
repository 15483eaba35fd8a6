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

# Draw a unit cell of transistor fingers with the kit's generator
# The core's rows and the bias block's tail copy share it, so that the copy's finger, contacts and
# metal 1 match a tail unit's. Columns marked full keep metal 1 over their whole height.
proc draw_unit {cell model nf w l full_even full_odd} {
    set rules $sky130::ruleset
    set contact [dict get $rules contact_size]
    set pad_half [expr {$contact / 2 + [dict get $rules poly_surround]}]
    set column_end [expr {$contact + 2 * [dict get $rules diff_surround]}]
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf $nf guard 0]]

    # Contact every finger at both ends
    # Under 0.26 um the generator alternates the ends, so ask for both and join the pads of each
    # end into one bar.
    dict set params min_allc 0

    # Leave the other columns in li, with metal 1 only where each meets its own track
    dict set params viadrn [expr {$full_even ? 100 : 0}]
    dict set params viasrc [expr {$full_odd ? 100 : 0}]
    sky130::sky130_fd_pr__${model}_draw $params
    select top cell
    lassign [sky130::getbox] x1 y1 x2 y2
    set top [grid $y2]
    set pitch [grid [expr {($x2 - $x1 - $column_end) / $nf}]]
    set first [expr {-($nf - 1) / 2.0 * $pitch}]
    set last [expr {-$first}]

    # Join each end's gate pads into a bar
    foreach side {1 -1} {
        set middle [expr {$side * ($top - $pad_half)}]
        rect poly [expr {$first - $pad_half}] [expr {$middle - $pad_half}] \
            [expr {$last + $pad_half}] [expr {$middle + $pad_half}]
        rect li [expr {$first - $pad_half}] [expr {$middle - $contact / 2}] \
            [expr {$last + $pad_half}] [expr {$middle + $contact / 2}]
        rect m1 [expr {$first - 0.145}] [expr {$middle - 0.115}] \
            [expr {$last + 0.145}] [expr {$middle + 0.115}]
    }
    save
    return [dict create cell $cell nf $nf w $w l $l half [grid [expr {($x2 - $x1) / 2}]] \
        top $top pitch $pitch bar [expr {$top - $pad_half}]]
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

# Paint a tap strip of diffusion and li with a row of contacts along its length
proc tap_strip {diffusion contact x1 y1 x2 y2} {
    foreach layer [list $diffusion li] {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset [expr {(min($x2 - $x1, $y2 - $y1) - 0.17) / 2}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Paint a tap ring inside the outer corners x1 y1 x2 y2
proc tap_ring {diffusion contact x1 y1 x2 y2 width} {
    tap_strip $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $diffusion $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip $diffusion $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tap_strip $diffusion $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# Join the gate contacts of a multi-finger device into one bar at height y
# Takes the x of every diffusion column, so the bar spans the gates between them.
proc join_gates {columns y} {
    set first [expr {[lindex $columns 0] + ([lindex $columns 1] - [lindex $columns 0]) / 2}]
    set last [expr {[lindex $columns end] - ([lindex $columns end] - [lindex $columns end-1]) / 2}]
    rect poly [expr {$first - 0.165}] [expr {$y - 0.165}] [expr {$last + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
    rect m1 [expr {$first - 0.145}] [expr {$y - 0.115}] [expr {$last + 0.145}] [expr {$y + 0.115}]
}

# Paint a stack of contacts centred at x y, each given as layer width height
# The kit wants more metal round a cut than Magic's contact area carries, so both metals of each
# contact grow past it first, and the contacts go in after them.
proc via_enclosed {x y contacts} {
    set metals {mcon {m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    set grow {mcon 0.06 via1 0.04 via2 0.05 via3 0.05}
    foreach contact $contacts {
        lassign $contact layer width height
        set margin [dict get $grow $layer]
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {$x - $width / 2.0 - $margin}] [expr {$y - $height / 2.0 - $margin}] \
                [expr {$x + $width / 2.0 + $margin}] [expr {$y + $height / 2.0 + $margin}]
        }
    }
    foreach contact $contacts {
        lassign $contact layer width height
        via_array $x $y $width $height $layer
    }
}

# Read one layer's rectangles from a saved cell, in um about its origin
proc rects {cell layer} {
    set file [open $cell.mag]
    set current ""
    set result {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den] && ($num != 1 || $den != 2)} {
            fail "$cell.mag has magscale $num $den"
        }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend result [lmap value [list $a $b $c $d] {expr {$value * 0.005}}]
        }
    }
    close $file
    return $result
}

# Save a finished cell, write its GDS beside its folder and leave Magic
proc write_cell {cell} {
    select top cell
    lassign [sky130::getbox] x1 y1 x2 y2
    puts [format "layout: $cell %.2f x %.2f um, area %.1f um2" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    save $cell
    gds write ../$cell.gds
    puts "layout: wrote build/layout/$cell.gds"
    quit -noprompt
}
