# lna_core layout

source layout/procs.tcl

# Sizes: kit device, fingers, finger width and length in um
set sizes {
    pair     nfet_01v8      20  4.0  0.15
    replica  nfet_01v8       4  3.3  0.15
    tail     nfet_01v8       6  2.0  0.15
    cascode  nfet_01v8_lvt  10  4.0  0.15
    clamp    nfet_01v8       1  1.0  0.15
}
set dummy_fingers 2

# Units as device, gate, net of the even columns, net of the odd columns
# A unit whose nets are all the row's tap net is a dummy.
set M1 {pair ginp d1p inp}
set M3 {pair ginn d1n inn}
set replica {replica gin replica_drain replica}
set well_dummy {replica well well well}
set Mf1 {tail gtp vss inp}
set Mf2 {tail gtn vss inn}
set tail_dummy {tail vss vss vss}
set M2 {cascode gcasp d1p outp}
set M4 {cascode gcasn d1n outn}
set cascode_dummy {cascode vss vss vss}

# Rows from the bottom
# Each row has its tap net, its units from the left, its tracks from the top, its gate buses as
# gate {top level, bottom level, side of the join}, and the nets it leads out sideways.
# A join on the clamp side is the riser from that gate's clamp, carried through the row.
# A row may set its own bus_gap between bus levels and track_most, its tallest track. The tails
# take wider bus gaps and thinner tracks, since noise is most sensitive to their gate capacitance.
# The tails are units of one finger, so that each of their columns carries one finger of tail
# current, which two via1 cuts hold at the largest corner. Each lands on its track through a pad,
# given as its height and its reach past the track's outer edge, that holds two via1 cuts.
# A row may set unit_gap, its units then standing that far apart with no tap between them, which
# keeps the one-finger tail row as short as the three-finger one was. The tails' source stacks
# are stack_height tall, low enough to pass between the drain pads.
# The pair's columns take such pads too, which halves the via resistance in series with the inputs.
# A link may feed most of a side's current into the tails' input track, so that track widens
# outward by widen um over the whole row. The cascodes' output tracks carry a whole side's current
# past their outer units, so they widen outward by grow um over theirs.
set rows [list \
    clamps [dict create tap vss \
        units [list {clamp clamp vss gtp} {clamp clamp vss well} {clamp clamp vss gtn}] \
        tracks {{gtp well gtn}} buses {clamp {0 0 left}} out {}] \
    tails [dict create tap vss \
        units [list $tail_dummy $Mf1 $Mf2 $Mf2 $Mf1 $Mf1 $Mf2 $Mf2 $Mf1 $Mf1 $Mf2 $Mf2 $Mf1 $tail_dummy] \
        tracks {inp vss inn} buses {gtp {0 1 clamp} gtn {1 0 right}} bus_gap 0.70 track_most 0.36 \
        pad {0.64 0.06} widen 0.26 unit_gap 0.28 stack_height 0.40 out {}] \
    pair [dict create tap well \
        units [list $well_dummy $M1 $M3 $M3 $M1 $M3 $M1 $M1 $M3 $replica] \
        tracks {{d1p replica_drain} inp inn {d1n replica}} \
        buses {ginp {0 1 left} ginn {1 0 right} gin {0 1 right}} pad {0.64 0.035} \
        out {replica_drain right replica right}] \
    cascodes [dict create tap vss \
        units [list $cascode_dummy $M2 $M4 $M4 $M2 $cascode_dummy] \
        tracks {outp d1p d1n outn} buses {gcasp {0 1 left} gcasn {1 0 right}} track_most 0.85 \
        grow {outp 0.20 outn 0.20} \
        out {outp left outn right}] \
]
set isolated pair

# Link the inputs of the pair and of the tails on both sides, once past the n-well ring and once
# through the pair row just past the tails' ring
# Fed from one side, the tails' input track would carry a whole side's current over the fingers.
set side_links {inp {left outer right inner} inn {left inner right outer}}

# Columns on these nets keep metal 1 over their whole height, since li alone would put tens
# of ohms in each input and tail source column. The others meet metal 1 only at their tracks,
# which keeps a drain from facing the source beside it in metal 1.
set full_metal {inp inn vss}

set ports {outp outn inp inn gtp gtn ginp ginn gcasp gcasn gin replica_drain replica well clamp vdd vss}

# Spacings in um
set tap_width 0.41
set tap_gap 0.27
set ring_gap 0.30
set bus_width 0.40
set gap 0.30
set track_gap 0.30
set track_most 0.65
set row_gap 0.60
set nwell_width 1.60
set nwell_outside 0.40

set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set pad_half [expr {$contact / 2 + [dict get $rules poly_surround]}]
set column_end [expr {$contact + 2 * [dict get $rules diff_surround]}]

proc size_of {device} {
    foreach {name model fingers width length} $::sizes {
        if {$name eq $device} {return [list $model $fingers $width $length]}
    }
    fail "no size for $device"
}

# Start from an empty folder, since Magic would load and draw over cells left by an earlier run
puts "layout: drawing lna_core"
file delete -force build/layout/lna_core build/layout/lna_core.gds
file mkdir build/layout/lna_core
cd build/layout/lna_core

# Draw the unit cells
set cells [dict create]
foreach {row spec} $rows {
    set tap [dict get $spec tap]
    set copies [dict create]
    foreach unit [dict get $spec units] {
        dict incr copies $unit
    }
    set placed {}
    foreach unit [dict get $spec units] {
        lassign $unit device gate even odd
        lassign [size_of $device] model fingers w l
        if {$gate eq $tap && $even eq $tap && $odd eq $tap} {
            # The well dummy mirrors the replica at the other end of the pair row
            set nf $dummy_fingers
            if {$device eq "replica"} {set nf $fingers}
        } else {
            set count [dict get $copies $unit]
            if {$fingers % $count} {fail "$fingers fingers of $device do not split into $count units"}
            set nf [expr {$fingers / $count}]
        }
        set full [list [expr {$even in $full_metal}] [expr {$odd in $full_metal}]]
        set cell lna_core_${device}_${nf}
        if {![dict exists $cells $cell]} {
            puts "layout: unit $cell, $nf fingers of $w x $l um, $model"
            dict set cells $cell [dict merge [draw_unit $cell $model $nf $w $l {*}$full] \
                [dict create full $full]]
        } elseif {[dict get $cells $cell full] ne $full} {
            fail "units of $cell differ in which columns keep full metal 1"
        }
        lappend placed [dict merge [dict get $cells $cell] \
            [dict create gate $gate even $even odd $odd dummy [expr {$gate eq $tap}]]]
    }
    dict set rows $row units $placed
}

# Plan each row about its own centre
proc plan_row {spec} {
    global tap_width tap_gap ring_gap bus_width gap track_gap track_most
    set units [dict get $spec units]
    set x 0.0
    set taps [list $x]
    set centres {}
    set top 0.0
    set narrowest 1e9
    set edge [expr {$tap_width / 2 + $tap_gap}]
    set inner $edge
    if {[dict exists $spec unit_gap]} {set inner [expr {[dict get $spec unit_gap] / 2}]}
    set last [expr {[llength $units] - 1}]
    set index 0
    foreach unit $units {
        set x [expr {$x + ($index == 0 ? $edge : $inner) + [dict get $unit half]}]
        lappend centres $x
        set x [expr {$x + [dict get $unit half] + ($index == $last ? $edge : $inner)}]
        lappend taps $x
        incr index
        set top [expr {max($top, [dict get $unit top])}]
        if {![dict get $unit dummy]} {set narrowest [expr {min($narrowest, [dict get $unit w])}]}
    }
    set shift [expr {-$x / 2}]
    set taps [lmap t $taps {grid [expr {$t + $shift}]}]
    set centres [lmap t $centres {grid [expr {$t + $shift}]}]
    set ring [grid [expr {$top + $ring_gap + $tap_width / 2}]]
    set levels 0
    dict for {gate bus} [dict get $spec buses] {
        set levels [expr {max($levels, [lindex $bus 0] + 1, [lindex $bus 1] + 1)}]
    }
    set bus_gap $gap
    if {[dict exists $spec bus_gap]} {set bus_gap [dict get $spec bus_gap]}
    set bus_y {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend bus_y [grid [expr {$ring + $tap_width / 2 + $gap + $bus_width / 2 \
            + $level * ($bus_width + $bus_gap)}]]
    }
    set outer [expr {[lindex $bus_y end] + $bus_width / 2 + $gap}]

    # Spread the tracks over the diffusion contact height
    set count [llength [dict get $spec tracks]]
    set reach [expr {$narrowest - 0.12}]
    set most $track_most
    if {[dict exists $spec track_most]} {set most [dict get $spec track_most]}
    set height [expr {min($most, ($reach - ($count - 1) * $track_gap) / $count)}]
    if {$height < 0.3} {fail "fingers of $narrowest um leave no room for $count tracks"}
    set height [grid $height]
    set pitch [expr {$count > 1 ? ($reach - $height) / ($count - 1) : 0}]
    set track_y {}
    for {set level 0} {$level < $count} {incr level} {
        lappend track_y [grid [expr {(($count - 1) / 2.0 - $level) * $pitch}]]
    }

    # Make room for the joins on each side
    set slots 0
    foreach side {left right} {
        set joins 0
        dict for {gate bus} [dict get $spec buses] {
            if {[lindex $bus 2] eq $side} {incr joins}
        }
        set slots [expr {max($slots, $joins)}]
    }
    set ring_edge [expr {[lindex $taps end] + $tap_width / 2}]
    set join_x {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend join_x [grid [expr {$ring_edge + $gap + $bus_width / 2 + $slot * ($bus_width + $gap)}]]
    }
    set edge [expr {$ring_edge + $gap + $slots * ($bus_width + $gap)}]
    return [dict merge $spec [dict create centres $centres taps $taps ring $ring bus_y $bus_y \
        outer $outer track_y $track_y track_height $height join_x $join_x edge $edge join {}]]
}

foreach {row spec} $rows {
    dict set rows $row [plan_row $spec]
}

# Grow the isolated row by the n-well ring
set well_x [grid [dict get $rows $isolated edge]]
set well_y [grid [dict get $rows $isolated outer]]
set outer_x [expr {$well_x + $nwell_width}]
set outer_y [expr {$well_y + $nwell_width}]
dict set rows $isolated edge $outer_x
dict set rows $isolated outer $outer_y

# Stack the rows
set y 0.0
set first 1
foreach {row spec} $rows {
    set outer [dict get $spec outer]
    if {!$first} {set y [expr {$y + $row_gap + $outer}]}
    dict set rows $row y0 [grid $y]
    set y [expr {$y + $outer}]
    set first 0
}

# Give each column its x and its net
proc columns {unit centre} {
    set nf [dict get $unit nf]
    set pitch [dict get $unit pitch]
    set result {}
    for {set index 0} {$index <= $nf} {incr index} {
        set net [dict get $unit [expr {$index % 2 ? "odd" : "even"}]]
        lappend result [list [grid [expr {$centre + ($index - $nf / 2.0) * $pitch}]] $net $index]
    }
    return $result
}

proc track_of {spec net} {
    set level 0
    foreach nets [dict get $spec tracks] {
        if {$net in $nets} {return $level}
        incr level
    }
    return -1
}

proc track_y {spec net} {
    set level [track_of $spec $net]
    if {$level < 0} {fail "no track for $net"}
    return [expr {[dict get $spec y0] + [lindex [dict get $spec track_y] $level]}]
}

# Give the pad where a column meets its track, y1 y2
# An outer track's pad reaches past the track's outer edge and grows toward the row's middle. A
# middle track's pad grows both ways.
proc column_pad {spec net} {
    set y [track_y $spec $net]
    set half [expr {[dict get $spec track_height] / 2}]
    if {![dict exists $spec pad]} {return [list [expr {$y - $half}] [expr {$y + $half}]]}
    lassign [dict get $spec pad] height reach
    set offset [expr {$y - [dict get $spec y0]}]
    if {$offset > 0.001} {
        set top [expr {$y + $half + $reach}]
        return [list [expr {$top - $height}] $top]
    } elseif {$offset < -0.001} {
        set bottom [expr {$y - $half - $reach}]
        return [list $bottom [expr {$bottom + $height}]]
    }
    return [list [expr {$y - $height / 2}] [expr {$y + $height / 2}]]
}

# Note how far each track and bus must reach
set spans {}
proc span {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] from to
        dict set spans $key [list [expr {min($from, $x)}] [expr {max($to, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

load lna_core
set stubs {}
set pads {}
set half_tap [expr {$tap_width / 2}]
foreach {row spec} $rows {
    set y0 [dict get $spec y0]
    puts "layout: row $row at y $y0"
    set tap [dict get $spec tap]
    set ring [dict get $spec ring]
    set taps [dict get $spec taps]
    set height [dict get $spec track_height]

    # Place the units
    foreach unit [dict get $spec units] centre [dict get $spec centres] {
        box values [grid $centre]um [grid $y0]um [grid $centre]um [grid $y0]um
        getcell [dict get $unit cell] child 0 0
    }

    # Draw the tap ring and the taps between units
    set left [lindex $taps 0]
    set right [lindex $taps end]
    set drawn $taps
    if {[dict exists $spec unit_gap]} {set drawn [list $left $right]}
    foreach t $drawn {
        foreach layer {psd li} {
            rect $layer [expr {$t - $half_tap}] [expr {$y0 - $ring - $half_tap}] \
                [expr {$t + $half_tap}] [expr {$y0 + $ring + $half_tap}]
        }
        rect psc [expr {$t - $contact / 2}] [expr {$y0 - $ring}] \
            [expr {$t + $contact / 2}] [expr {$y0 + $ring}]
    }
    foreach side {1 -1} {
        set y_ring [expr {$y0 + $side * $ring}]
        foreach layer {psd li} {
            rect $layer [expr {$left - $half_tap}] [expr {$y_ring - $half_tap}] \
                [expr {$right + $half_tap}] [expr {$y_ring + $half_tap}]
        }
        rect psc $left [expr {$y_ring - $contact / 2}] $right [expr {$y_ring + $contact / 2}]
    }

    # Tie the dummies and the edge columns on the tap net to the taps
    # A row with a track on its tap net drops those columns onto the track instead, so that no
    # device current runs through li into the ring.
    set tap_track [expr {[track_of $spec $tap] >= 0}]
    set index 0
    foreach unit [dict get $spec units] centre [dict get $spec centres] {
        set tap_left [lindex $taps $index]
        set tap_right [lindex $taps [expr {$index + 1}]]
        set half_width [expr {[dict get $unit w] / 2}]
        if {[dict get $unit dummy]} {
            rect li $tap_left [expr {$y0 - [dict get $unit top]}] \
                $tap_right [expr {$y0 + [dict get $unit top]}]
        } else {
            foreach column [columns $unit $centre] {
                lassign $column x net number
                if {$net ne $tap || $tap_track} continue
                if {$number == 0} {
                    rect li $tap_left [expr {$y0 - $half_width + 0.1}] $x [expr {$y0 + $half_width - 0.1}]
                } elseif {$number == [dict get $unit nf]} {
                    rect li $x [expr {$y0 - $half_width + 0.1}] $tap_right [expr {$y0 + $half_width - 0.1}]
                } else {
                    fail "an inner column of unit $index in row $row is on $tap, which has no track"
                }
            }
        }
        incr index
    }

    # Drop the columns onto their tracks
    foreach unit [dict get $spec units] centre [dict get $spec centres] {
        if {[dict get $unit dummy]} continue
        foreach column [columns $unit $centre] {
            lassign $column x net number
            if {$net eq $tap && !$tap_track} continue
            lassign [column_pad $spec $net] y1 y2
            if {$net ni $full_metal} {
                rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] \
                    [expr {$x + 0.085}] [expr {$y2 - 0.06}]
            }
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            dict lappend pads $row [list $x $net $y1 $y2]
            span [list $row track [track_of $spec $net] $net] $x
        }
    }
    lassign [lindex [dict get $pads $row] 0] x net y1 y2
    set counts [list "[cuts via1 0.26 [expr {$y2 - $y1}]] via1"]
    if {$net ni $full_metal} {lappend counts "[cuts mcon 0.17 [expr {$y2 - $y1 - 0.12}]] mcon"}
    puts [format "layout: %s column pads 0.26 x %.2f um, %s" $row [expr {$y2 - $y1}] [join $counts ", "]]

    # Lead the gates to their buses at both ends
    foreach unit [dict get $spec units] centre [dict get $spec centres] {
        if {[dict get $unit dummy]} continue
        set gate [dict get $unit gate]
        lassign [dict get $spec buses $gate] top_level bottom_level
        lappend stubs [list $row $centre]
        foreach side {1 -1} level [list $top_level $bottom_level] {
            set y_bus [expr {$y0 + $side * [lindex [dict get $spec bus_y] $level]}]
            set y_bar [expr {$y0 + $side * ([dict get $unit top] - $pad_half - 0.115)}]
            set y_end [expr {$y_bus + $side * $bus_width / 2}]
            rect m1 [expr {$centre - 0.15}] [expr {min($y_bar, $y_end)}] \
                [expr {$centre + 0.15}] [expr {max($y_bar, $y_end)}]
            rect via1 [expr {$centre - 0.15}] [expr {$y_bus - $bus_width / 2}] \
                [expr {$centre + 0.15}] [expr {$y_bus + $bus_width / 2}]
            span [list $row bus $side $level $gate] $centre
        }
    }

    # Join the top and bottom buses of each gate beside the ring
    set used {left 0 right 0}
    dict for {gate bus} [dict get $spec buses] {
        lassign $bus top_level bottom_level side
        if {$side eq "clamp"} continue
        set x [lindex [dict get $spec join_x] [dict get $used $side]]
        dict incr used $side
        if {$side eq "left"} {set x [expr {-$x}]}
        dict set rows $row join $gate $x
        set y_top [expr {$y0 + [lindex [dict get $spec bus_y] $top_level]}]
        set y_bottom [expr {$y0 - [lindex [dict get $spec bus_y] $bottom_level]}]
        rect m3 [expr {$x - $bus_width / 2}] [expr {$y_bottom - $bus_width / 2}] \
            [expr {$x + $bus_width / 2}] [expr {$y_top + $bus_width / 2}]
        foreach y_bus [list $y_top $y_bottom] {
            rect via2 [expr {$x - $bus_width / 2}] [expr {$y_bus - $bus_width / 2}] \
                [expr {$x + $bus_width / 2}] [expr {$y_bus + $bus_width / 2}]
        }
        span [list $row bus 1 $top_level $gate] $x
        span [list $row bus -1 $bottom_level $gate] $x
    }
}

# Draw the isolated well with its n-well ring on vdd
set y0 [dict get $rows $isolated y0]
set deep_x [expr {$outer_x - $nwell_outside}]
set deep_y [expr {$outer_y - $nwell_outside}]
rect dnwell -$deep_x [expr {$y0 - $deep_y}] $deep_x [expr {$y0 + $deep_y}]
rect pwell -$well_x [expr {$y0 - $well_y}] $well_x [expr {$y0 + $well_y}]
foreach {x1 y1 x2 y2} [list \
    -$outer_x $well_y $outer_x $outer_y \
    -$outer_x -$outer_y $outer_x -$well_y \
    -$outer_x -$well_y -$well_x $well_y \
    $well_x -$well_y $outer_x $well_y] {
    rect nwell $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
}
set middle_x [expr {$well_x + $nwell_width / 2}]
set middle_y [expr {$well_y + $nwell_width / 2}]
foreach {x1 y1 x2 y2} [list \
    -$middle_x $middle_y $middle_x $middle_y \
    -$middle_x -$middle_y $middle_x -$middle_y \
    -$middle_x -$middle_y -$middle_x $middle_y \
    $middle_x -$middle_y $middle_x $middle_y] {
    set y1 [expr {$y0 + $y1}]
    set y2 [expr {$y0 + $y2}]
    foreach layer {nsd li m1} {
        rect $layer [expr {$x1 - $half_tap}] [expr {$y1 - $half_tap}] \
            [expr {$x2 + $half_tap}] [expr {$y2 + $half_tap}]
    }
    foreach layer {nsc mcon} {
        rect $layer [expr {$x1 - $contact / 2}] [expr {$y1 - $contact / 2}] \
            [expr {$x2 + $contact / 2}] [expr {$y2 + $contact / 2}]
    }
}
set well_area [expr {4 * $well_x * $well_y}]
set well_perimeter [expr {4 * ($well_x + $well_y)}]
puts [format "layout: isolated p-well %.3f x %.3f um, area %.2f um2, perimeter %.2f um" \
    [expr {2 * $well_x}] [expr {2 * $well_y}] $well_area $well_perimeter]

proc unit_x {row net} {
    global rows
    foreach unit [dict get $rows $row units] centre [dict get $rows $row centres] {
        if {[dict get $unit odd] eq $net && ![dict get $unit dummy]} {return $centre}
    }
    fail "no unit on $net in row $row"
}

set risers {}
proc riser {x y1 y2} {
    global bus_width risers
    set bottom [expr {min($y1, $y2) - $bus_width / 2}]
    set top [expr {max($y1, $y2) + $bus_width / 2}]
    rect m3 [expr {$x - $bus_width / 2}] $bottom [expr {$x + $bus_width / 2}] $top
    lappend risers [list $x $bottom $top]
}

proc via2_at {x y height} {
    global bus_width
    rect via2 [expr {$x - $bus_width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $bus_width / 2}] [expr {$y + $height / 2}]
}

# Report the cuts of a contact stack that carries core current
proc report_stack {what x width height layers} {
    set counts [lmap layer $layers {format "%d %s" [cuts $layer $width $height] $layer}]
    puts [format "layout: %s at x %.2f, %.2f x %.2f um, %s" \
        $what $x $width $height [join $counts ", "]]
}

set clamps [dict get $rows clamps]
set tails [dict get $rows tails]
set pair [dict get $rows pair]
set cascodes [dict get $rows cascodes]

# Rise from the clamp drains to the tail gate buses
foreach net {gtp gtn} {
    set x [unit_x clamps $net]
    lassign [dict get $tails buses $net] top_level bottom_level side
    set y_bus [expr {[dict get $tails y0] - [lindex [dict get $tails bus_y] $bottom_level]}]
    set y_track [track_y $clamps $net]
    set y_end $y_bus
    if {$side eq "clamp"} {
        set y_end [expr {[dict get $tails y0] + [lindex [dict get $tails bus_y] $top_level]}]
        via2_at $x $y_end $bus_width
        span [list tails bus 1 $top_level $net] $x
        set label_at($net) [list m3 $x [dict get $tails y0]]
    }
    riser $x $y_track $y_end
    via2_at $x $y_track [dict get $clamps track_height]
    via2_at $x $y_bus $bus_width
    span [list clamps track 0 $net] $x
    span [list tails bus -1 $bottom_level $net] $x
}

# Rise from the well clamp to the well's tap ring
set x_well [unit_x clamps well]
set y_track [track_y $clamps well]
set y_ring [expr {[dict get $pair y0] - [dict get $pair ring]}]
riser $x_well $y_track $y_ring
via2_at $x_well $y_track [dict get $clamps track_height]
span [list clamps track 0 well] $x_well
via_array $x_well $y_ring 0.8 $tap_width {mcon via1 via2}
set label_at(well) [list m3 $x_well [expr {($y_track + $y_ring) / 2}]]

# Give m3 room around via2 and via3 cuts, past the cut border that Magic leaves
set m3_margin 0.03
proc contact_side {layer count} {
    return [expr {[cut_length $layer $count] + 2 * $::m3_margin}]
}

# Rise from the pair's drains to the cascode sources under each cascode unit
# Each end lands on four via2 cuts in a line, or eight where the track holds two lines, since
# one riser may carry 60% of a side's current.
set riser_width [contact_side via2 4]
foreach net {d1p d1n} {
    foreach unit [dict get $cascodes units] centre [dict get $cascodes centres] {
        if {[dict get $unit even] ne $net || [dict get $unit dummy]} continue
        set y_from [track_y $pair $net]
        set y_to [track_y $cascodes $net]
        riser $centre $y_from $y_to
        foreach y [list $y_from $y_to] spec [list $pair $cascodes] {
            via_array $centre $y $riser_width [dict get $spec track_height] {via2}
        }
        report_stack "$net riser, pair end" $centre $riser_width \
            [dict get $pair track_height] {via2}
        report_stack "$net riser, cascode end" $centre $riser_width \
            [dict get $cascodes track_height] {via2}
        span [list pair track [track_of $pair $net] $net] $centre
        span [list cascodes track [track_of $cascodes $net] $net] $centre
    }
}

# Place the input links
# Each link is wide enough for two by two via2 cuts at the tails' end, where its landing is taller
# than wide, for the enclosure that via2 needs on two adjacent sides. An inner link stands on
# the first tap of the pair row that clears the tails' ring.
set link_width [contact_side via2 2]
set link_height 0.80
set ring_x [expr {[lindex [dict get $tails taps] end]}]
set link_x(outer) [expr {$outer_x + $gap + $link_width / 2}]
foreach t [dict get $pair taps] {
    if {$t >= $ring_x + $half_tap + $gap + $link_width / 2} {
        set link_x(inner) $t
        break
    }
}
set outmost [expr {$link_x(outer) + $link_width / 2}]

# Land the links on the pair's input tracks within their height, in one line of four cuts
# where the track holds only one, since a taller landing would meet the next track. An inner
# link carries up to 60% of a side's current.
set pair_height [dict get $pair track_height]
set land_width $link_width
if {[cuts via2 $link_width $pair_height] < 4} {set land_width [contact_side via2 4]}

# Link the inputs of the pair and of the tails
# The tails' input tracks widen outward from each link over the whole row, and the links land
# on the widened part.
set widen [dict get $tails widen]
set landings {}
set outer_unit [lindex [dict get $tails units] end-1]
set edge_x [expr {[lindex [dict get $tails centres] end-1] + [dict get $outer_unit half]}]
dict for {net slots} $side_links {
    set level [track_of $tails $net]
    set outward [expr {$level == 0 ? 1 : -1}]
    set height [dict get $tails track_height]
    set y_inner [expr {[track_y $tails $net] - $outward * $height / 2}]
    set y_outer [expr {[track_y $tails $net] + $outward * ($height / 2 + $widen)}]
    set y_land [expr {($y_inner + $y_outer) / 2}]
    set y_pair [track_y $pair $net]
    foreach {side slot} $slots {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set x [expr {$sign * $link_x($slot)}]
        set end [expr {$x + $sign * $link_width / 2}]
        set bottom [expr {$y_land - $link_height / 2}]
        set top [expr {$y_pair + $pair_height / 2}]
        rect m3 [expr {$x - $link_width / 2}] $bottom [expr {$x + $link_width / 2}] $top
        lappend risers [list $x $bottom $top]
        set start [expr {-$sign * $edge_x}]
        rect m2 [expr {min($start, $end)}] [expr {min($y_inner, $y_outer)}] \
            [expr {max($start, $end)}] [expr {max($y_inner, $y_outer)}]
        via_array $x $y_land $link_width $link_height {via2}
        via_array $x $y_pair $land_width $pair_height {via2}
        lappend landings [list $x $net]
        report_stack "$net $slot link, tail end" $x $link_width $link_height {via2}
        report_stack "$net $slot link, pair end" $x $land_width $pair_height {via2}
        span [list tails track $level $net] [expr {$end - $sign * 0.3}]
        span [list pair track [track_of $pair $net] $net] [expr {$end - $sign * 0.3}]
        if {$slot eq "outer"} {
            set label_at($net) [list m2 [expr {$end - $sign * 1.3}] $y_pair]
        }
    }
}

# Check the risers and links against the joins, and the well's via stack against the gate stubs
foreach item $risers {
    lassign $item x bottom top
    foreach {row spec} $rows {
        set y0 [dict get $spec y0]
        set outer [dict get $spec outer]
        if {$top < $y0 - $outer || $bottom > $y0 + $outer} continue
        dict for {gate x_join} [dict get $spec join] {
            if {abs($x - $x_join) < $link_width / 2 + $bus_width / 2 + $gap} {
                fail "riser or link at $x meets the join of $gate"
            }
        }
    }
}
foreach stub $stubs {
    lassign $stub row x
    if {$row eq $isolated && abs($x - $x_well) < 0.6} {fail "well riser at $x_well meets a gate stub"}
}

# Lead nets out sideways
foreach {row spec} $rows {
    foreach {net side} [dict get $spec out] {
        if {$row eq $isolated} {
            set x $outmost
        } else {
            set x [expr {[dict get $spec edge] + $gap}]
        }
        set inward 1.0
        if {$side eq "left"} {
            set x [expr {-$x}]
            set inward -1.0
        }
        span [list $row track [track_of $spec $net] $net] $x
        set label_at($net) [list m2 [expr {$x - $inward}] [track_y $spec $net]]
    }
}

# Take the tails' source track up to an m4 strap at the taps between units
# Each stack sits as near its tap as the other nets' pads and the m3 risers allow, and takes up
# to four cuts in a line where there is room.
set stack_width [contact_side via3 2]
set y_vss [track_y $tails vss]
set level [track_of $tails vss]
set pitch [expr {abs([lindex [dict get $tails track_y] 1] - [lindex [dict get $tails track_y] 0])}]
set stack_height [expr {2 * ($pitch - [dict get $tails track_height] / 2 - 0.15)}]
if {[dict exists $tails stack_height]} {set stack_height [dict get $tails stack_height]}
set stack_y1 [expr {$y_vss - $stack_height / 2}]
set stack_y2 [expr {$y_vss + $stack_height / 2}]
set stacks 0
foreach t [lrange [dict get $tails taps] 1 end-1] {
    set low -1e9
    set high 1e9
    foreach item [dict get $pads tails] {
        lassign $item x net y1 y2
        if {$net eq "vss" || $y2 + 0.15 <= $stack_y1 || $y1 - 0.15 >= $stack_y2} continue
        if {$x < $t} {
            set low [expr {max($low, $x + 0.13 + 0.15)}]
        } else {
            set high [expr {min($high, $x - 0.13 - 0.15)}]
        }
    }
    foreach item $risers {
        lassign $item x y1 y2
        if {$y2 + $gap <= $stack_y1 || $y1 - $gap >= $stack_y2} continue
        set half [expr {$bus_width / 2 + $gap}]
        if {$x < $t} {
            set low [expr {max($low, $x + $half)}]
        } else {
            set high [expr {min($high, $x - $half)}]
        }
    }
    if {$high - $low < $stack_width} {
        puts [format "layout: no vss stack at the tap at x %.2f, a riser leaves no room" $t]
        continue
    }
    set width $stack_width
    foreach count {3 4} {
        if {$high - $low >= [contact_side via3 $count]} {set width [contact_side via3 $count]}
    }
    set x [expr {min(max($t, $low + $width / 2), $high - $width / 2)}]
    via_array $x $y_vss $width $stack_height {via2 via3}
    report_stack "tails vss stack" $x $width $stack_height {via2 via3}

    # Fill between the stack and a near source pad, at the lower of their heights, which would
    # leave a notch in m2
    foreach item [dict get $pads tails] {
        lassign $item x_pad net y1 y2
        if {$net ne "vss" || abs($x_pad - $x) > $width / 2 + 0.13 + 0.3} continue
        rect m2 [expr {min($x, $x_pad)}] [expr {max($y1, $stack_y1)}] \
            [expr {max($x, $x_pad)}] [expr {min($y2, $stack_y2)}]
    }
    span [list tails track $level vss] $x
    incr stacks
}
if {$stacks < 4} {fail "only $stacks vss stacks fit in the tail row"}

# Paint the tracks and buses, and check that no two nets share a level
set painted {}
dict for {key reach} $spans {
    lassign $key row kind
    set spec [dict get $rows $row]
    set y0 [dict get $spec y0]
    lassign $reach from to
    if {$kind eq "track"} {
        lassign $key row kind level net
        set y [expr {$y0 + [lindex [dict get $spec track_y] $level]}]
        set height [dict get $spec track_height]
        set from [expr {$from - 0.3}]
        set to [expr {$to + 0.3}]
        set place [list $row track $level]
    } else {
        lassign $key row kind side level net
        set y [expr {$y0 + $side * [lindex [dict get $spec bus_y] $level]}]
        set height $bus_width
        set from [expr {$from - $bus_width / 2}]
        set to [expr {$to + $bus_width / 2}]
        set place [list $row bus $side $level]
    }
    foreach other $painted {
        lassign $other other_place other_net other_from other_to
        if {$other_place eq $place && $other_net ne $net
                && $from < $other_to + $gap && $other_from < $to + $gap} {
            fail "$net and $other_net overlap on $place"
        }
    }
    lappend painted [list $place $net $from $to]
    rect m2 $from [expr {$y - $height / 2}] $to [expr {$y + $height / 2}]

    # Grow an outer track outward where its row asks
    if {$kind eq "track" && [dict exists $spec grow $net]} {
        set outward [expr {$y > $y0 ? 1 : -1}]
        set edge [expr {$y + $outward * $height / 2}]
        set grown [expr {$edge + $outward * [dict get $spec grow $net]}]
        rect m2 $from [expr {min($edge, $grown)}] $to [expr {max($edge, $grown)}]
        puts [format "layout: %s track in row %s %.2f um wide from x %.2f to %.2f" \
            $net $row [expr {$height + [dict get $spec grow $net]}] $from $to]
    }
}

# Widen each input track on its port's side, past the pair's units, over the other input's level
# Only the replica's and the well dummy's columns pass under the widened part, which starts
# past the other input's inner link.
foreach net {inp inn} other {inn inp} {
    set sign [expr {[dict get $side_links $net left] eq "outer" ? -1 : 1}]
    lassign [dict get $spans [list pair track [track_of $pair $other] $other]] from to
    set limit [expr {$sign < 0 ? $from : $to}]
    foreach item [dict get $pads pair] {
        lassign $item x pad_net
        if {$pad_net in [list $net replica replica_drain]} continue
        if {$sign * $x > $sign * $limit} {set limit $x}
    }
    foreach item $landings {
        lassign $item x land_net
        set x [expr {$x + $sign * ($land_width / 2 - 0.3)}]
        if {$land_net eq $other && $sign * $x > $sign * $limit} {set limit $x}
    }
    set inner [expr {$limit + $sign * (0.3 + $gap)}]
    set y_own [track_y $pair $net]
    set y_other [track_y $pair $other]
    set y1 [expr {min($y_own, $y_other) - $pair_height / 2}]
    set y2 [expr {max($y_own, $y_other) + $pair_height / 2}]
    rect m2 [expr {min($inner, $sign * $outmost)}] $y1 [expr {max($inner, $sign * $outmost)}] $y2
    puts [format "layout: %s track %.2f um wide from x %.2f to the link" $net [expr {$y2 - $y1}] $inner]
}

# Join the vss rings by m4 spines at both sides, and the spines by the tails' strap
# Each ring meets its spine through a stack that runs up the ring's side from its bottom corner.
set spine [expr {$outmost + $gap + $bus_width / 2}]
set low $y_vss
set high $y_vss
set ring_stack 0.8
foreach {row spec} $rows {
    if {[dict get $spec tap] ne "vss"} continue
    foreach sign {-1 1} {
        set x [expr {$sign * [lindex [dict get $spec taps] end]}]
        set y [expr {[dict get $spec y0] - [dict get $spec ring] - $half_tap + $ring_stack / 2}]
        via_array $x $y $bus_width $ring_stack {mcon via1 via2 via3}
        rect m4 [expr {min($x, $sign * $spine) - $bus_width / 2}] [expr {$y - $bus_width / 2}] \
            [expr {max($x, $sign * $spine) + $bus_width / 2}] [expr {$y + $bus_width / 2}]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    report_stack "$row ring stack" $x $bus_width $ring_stack {mcon via1 via2 via3}
}
foreach sign {-1 1} {
    rect m4 [expr {$sign * $spine - $bus_width / 2}] [expr {$low - $bus_width / 2}] \
        [expr {$sign * $spine + $bus_width / 2}] [expr {$high + $bus_width / 2}]
}

# Spread the strap over the tails' row, from 0.4 um over their ring stacks, the spacing of wide
# m4, to over their top buses
# Past the ring it narrows to the gap between the input tracks, since it carries no current
# there and would load the inputs.
set strap_low [expr {[dict get $tails y0] - [dict get $tails ring] - $half_tap + $ring_stack + 0.4}]
set strap_high [expr {[dict get $tails y0] + [lindex [dict get $tails bus_y] end]}]
set strap_x [expr {$ring_x + $half_tap}]
rect m4 -$strap_x $strap_low $strap_x $strap_high
set strap_narrow 0.8
rect m4 [expr {-$spine - $bus_width / 2}] [expr {$y_vss - $strap_narrow / 2}] \
    [expr {$spine + $bus_width / 2}] [expr {$y_vss + $strap_narrow / 2}]
puts [format "layout: m4 strap %.2f um wide over the tails, %.2f um out to the spines at x %.2f" \
    [expr {$strap_high - $strap_low}] $strap_narrow $spine]

# Label the ports in the schematic's order
foreach {row gates} {tails {gtp gtn} pair {ginp ginn gin} cascodes {gcasp gcasn} clamps {clamp}} {
    foreach gate $gates {
        if {[info exists label_at($gate)]} continue
        set label_at($gate) [list m3 [dict get $rows $row join $gate] [dict get $rows $row y0]]
    }
}
set label_at(vdd) [list m1 0 [expr {[dict get $pair y0] + $middle_y}]]
set label_at(vss) [list m4 0 $y_vss]
set index 1
foreach port $ports {
    if {![info exists label_at($port)]} {fail "port $port has no label"}
    lassign $label_at($port) layer x y
    port_label $port $layer $x $y $index
    incr index
}

# Write the layout
write_cell lna_core
